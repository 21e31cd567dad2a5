// Reset test of the logic (rtl/tempbridge_logic.sv) in Icarus: no output unknown over the reset and after it.
// benches/logic.py runs it; not product logic.
//
// rst_n is driven low at time 0 (a procedural assignment, an edge from X), with start, long and b unknown; while it
// is low, the clock runs and the inputs are driven in turn (each alone to 0 then 1 with the others unknown, then all
// 1, then all 0). rst_n is released between clock edges (the RTL asks for a synchronous release) with the inputs
// still unknown through the first two wake clocks, which ignore them; then start and long are driven and b comes
// from the loop model (model/loop_model.sv, ideal) through a conversion at M = 64 and +0.32 V; rst_n is pulled low
// again in the middle of half A, inside a clock, with the inputs unknown again, released, and the logic runs through
// its wake and some idle clocks. Every output bit (rst, pol, busy, done, cmrst, code[19:0], over, valid: 27) is
// sampled every 50 ns from 1 ns on, never on a clock edge. The last line on stdout is
// "logic_reset_tb: samples S unknown_bits U unknown_samples N wrong_values W" with U the output bits that were X or Z
// in any sample, N the bit-samples that were, and W the samples taken with rst_n low whose outputs were not the reset
// values (rst 1, pol 0, busy 1, done 0, cmrst 1, code 0, over 0, valid 0) or a conversion that did not finish.
`timescale 1ns/1ps
`default_nettype none

module logic_reset_tb;
    localparam real T = 500.0;                      // 2 MHz clock, ns

    reg clk = 1'b0;
    reg rst_n, start, long, b_drv;                  // unknown until driven
    reg use_model = 1'b0;
    wire b_model, b;
    wire rst, pol, busy, done, cmrst, over, valid;
    wire signed [19:0] code;

    assign b = use_model ? b_model : b_drv;

    tempbridge_logic dut (.clk(clk), .rst_n(rst_n), .start(start), .long(long), .b(b),
                          .rst(rst), .pol(pol), .busy(busy), .done(done), .cmrst(cmrst),
                          .code(code), .over(over), .valid(valid));
    loop_model loop (.clk(clk), .rst(rst), .pol(pol), .b(b_model));

    always #(T / 2) clk = ~clk;

    // ---- sampling: every 50 ns from 1 ns on (edges fall on multiples of 250 ns) ----
    wire [26:0] outs = {rst, pol, busy, done, cmrst, code, over, valid};
    reg  [26:0] ever_unknown = 27'd0;
    integer samples = 0, unknown_samples = 0, wrong = 0, k;
    reg running = 1'b1;

    initial begin
        #1;
        while (running) begin
            samples = samples + 1;
            for (k = 0; k < 27; k = k + 1)
                if (outs[k] === 1'bx || outs[k] === 1'bz) begin
                    unknown_samples = unknown_samples + 1;
                    if (!ever_unknown[k]) $display("UNKNOWN %0d ns: output bit %0d of {rst pol busy done cmrst code over valid} is %b",
                                                   $time, 26 - k, outs[k]);
                    ever_unknown[k] = 1'b1;
                end
            if (rst_n === 1'b0 && outs !== {1'b1, 1'b0, 1'b1, 1'b0, 1'b1, 20'd0, 1'b0, 1'b0}) begin
                wrong = wrong + 1;
                if (wrong <= 10) $display("WRONG %0d ns: outputs %b with rst_n low", $time, outs);
            end
            #50;
        end
    end

    integer c, u;
    initial begin
        rst_n = 1'b0;                               // from time 0
        repeat (3) @(negedge clk);                  // all inputs unknown
        start = 1'b0; repeat (1) @(negedge clk); start = 1'b1; repeat (1) @(negedge clk); start = 1'bx;
        long  = 1'b0; repeat (1) @(negedge clk); long  = 1'b1; repeat (1) @(negedge clk); long  = 1'bx;
        b_drv = 1'b0; repeat (1) @(negedge clk); b_drv = 1'b1; repeat (1) @(negedge clk); b_drv = 1'bx;
        {start, long, b_drv} = 3'b111; repeat (2) @(negedge clk);
        {start, long, b_drv} = 3'b000; repeat (2) @(negedge clk);
        {start, long, b_drv} = 3'bxxx; repeat (1) @(negedge clk);
        rst_n = 1'b1;                               // released between edges, inputs still unknown
        repeat (2) @(negedge clk);
        start = 1'b0; long = 1'b0; use_model = 1'b1;
        loop.vin = 0.32;
        c = 0;
        while (busy !== 1'b0 && c < 16) begin @(negedge clk); c = c + 1; end
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        c = 0;
        while (valid !== 1'b1 && c < 2 * 64 + 16) begin @(negedge clk); c = c + 1; end
        if (valid !== 1'b1 || code !== 20'sd1292) begin
            wrong = wrong + 1;
            $display("WRONG %0d ns: the conversion after reset gave valid %b code %0d, not 1 and 1292", $time, valid, code);
        end
        repeat (3) @(negedge clk);
        // a second conversion, and rst_n pulled low inside a clock of its half A with the inputs unknown
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (2 + 20) @(negedge clk);
        #(T / 4);
        rst_n = 1'b0;
        {start, long} = 2'bxx; use_model = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        start = 1'b0; long = 1'b1; use_model = 1'b1;
        repeat (16) @(negedge clk);                 // the 12-clock wake and some idle clocks
        running = 1'b0;
        #100;
        u = 0;
        for (k = 0; k < 27; k = k + 1) u = u + ever_unknown[k];
        $display("logic_reset_tb: samples %0d unknown_bits %0d unknown_samples %0d wrong_values %0d",
                 samples, u, unknown_samples, wrong);
        $finish;
    end
endmodule

`default_nettype wire
