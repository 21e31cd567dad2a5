// Conversions of the loop model (model/loop_model.sv) with the sequencer and the CoI filter (rtl/), in Icarus:
// the bench that benches/model.py and benches/conv.py run. Not product logic.
//
// Plusargs: +inputs=FILE (one differential input in volts a line), +out=FILE, +long=0|1 (M = 64 or 512), and the
// model's parameters (+c1=... etc., model/loop_model.sv). For each input it starts one conversion, waits for the
// filter's valid, and writes a line
//   vin code over bitsA bitsB x1_peak x2_peak
// with each half's decisions b[0..M-1] as a string of 0 and 1 (the code's own record), and the largest |x1| and |x2|
// of the loop since the previous line. It ends with a line "end N" after N conversions, and stops with $fatal on a
// missing file, an unread line or a conversion that does not finish within its clock count.
`timescale 1ns/1ps
`default_nettype none

module model_tb;
    localparam real T = 500.0;         // 2 MHz clock, ns

    reg clk = 1'b0, rst_n = 1'b0, start = 1'b0, long = 1'b0;
    wire rst, pol, busy, done, cmrst, b, over, valid;
    wire signed [19:0] code;

    sequencer  seq  (.clk(clk), .rst_n(rst_n), .start(start), .long(long), .b(b),
                     .rst(rst), .pol(pol), .busy(busy), .done(done), .cmrst(cmrst));
    coi_filter filt (.clk(clk), .rst_n(rst_n), .rst(rst), .pol(pol), .busy(busy), .long(long), .b(b),
                     .code(code), .over(over), .valid(valid));
    loop_model loop (.clk(clk), .rst(rst), .pol(pol), .b(b));

    always #(T / 2) clk = ~clk;

    // each half's decisions as the filter takes them: on a rising edge where rst is 0
    reg [0:511] bits_a, bits_b;
    integer na = 0, nb = 0;
    always @(posedge clk) if (rst_n && !rst) begin
        if (!pol) begin bits_a[na] = b; na = na + 1; end
        else      begin bits_b[nb] = b; nb = nb + 1; end
    end

    integer fin, fout, n, r, k, m, lng, waited;
    reg [1023:0] inputs_path, out_path;
    real vin;

    initial begin
        if (!$value$plusargs("inputs=%s", inputs_path)) $fatal(1, "model_tb: no +inputs=FILE");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "model_tb: no +out=FILE");
        if (!$value$plusargs("long=%d", lng)) $fatal(1, "model_tb: no +long=0|1");
        if (lng != 0 && lng != 1) $fatal(1, "model_tb: +long=%0d is not 0 or 1", lng);
        long = lng[0];
        m = lng ? 512 : 64;
        fin = $fopen(inputs_path, "r");
        if (fin == 0) $fatal(1, "model_tb: cannot read %0s", inputs_path);
        fout = $fopen(out_path, "w");
        if (fout == 0) $fatal(1, "model_tb: cannot write %0s", out_path);
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        n = 0;
        while (!$feof(fin)) begin
            r = $fscanf(fin, "%f\n", vin);
            if (r != 1) begin
                if ($feof(fin)) break;
                $fatal(1, "model_tb: line %0d of %0s is not a number", n + 1, inputs_path);
            end
            waited = 0;
            while (busy) begin
                @(negedge clk);
                waited = waited + 1;
                if (waited > 64) $fatal(1, "model_tb: busy did not fall");
            end
            loop.vin = vin;
            loop.x1_peak = 0.0;
            loop.x2_peak = 0.0;
            na = 0;
            nb = 0;
            start = 1'b1;
            @(negedge clk);
            start = 1'b0;
            waited = 0;
            while (valid) begin                    // the last conversion's code holds until half A begins
                @(negedge clk);
                waited = waited + 1;
                if (waited > 8) $fatal(1, "model_tb: conversion %0d did not start", n + 1);
            end
            while (!valid) begin
                @(negedge clk);
                waited = waited + 1;
                if (waited > 2 * m + 16) $fatal(1, "model_tb: conversion %0d did not finish", n + 1);
            end
            if (na != m || nb != m) $fatal(1, "model_tb: halves of %0d and %0d clocks, not %0d", na, nb, m);
            $fwrite(fout, "%.9f %0d %0d ", vin, code, over);
            for (k = 0; k < m; k = k + 1) $fwrite(fout, "%0d", bits_a[k]);
            $fwrite(fout, " ");
            for (k = 0; k < m; k = k + 1) $fwrite(fout, "%0d", bits_b[k]);
            $fwrite(fout, " %.6f %.6f\n", loop.x1_peak, loop.x2_peak);
            n = n + 1;
        end
        $fwrite(fout, "end %0d\n", n);
        $fclose(fout);
        $finish;
    end
endmodule

`default_nettype wire
