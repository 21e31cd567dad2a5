// Self-checking bench of the logic (rtl/tempbridge_logic.sv: sequencer and CoI filter) around the loop model
// (model/loop_model.sv), in Icarus at the 2 MHz converter clock. benches/logic.py runs it; not product logic.
//
// Plusargs: +out=FILE (the conversion record), and the model's parameters (+c1=... etc., model/loop_model.sv);
// without them the model is the ideal loop of the Python reference (python/tempbridge/refloop.py).
//
// Checks, each failure counted and printed (the first 40 in full):
//   every clock    rst, pol, busy, done, cmrst and valid against the sequence that the RTL comments document,
//                  predicted here from start, long and rst_n alone: wake WAKE clocks (cmrst in its first RECHARGE), idle, reset A 2, half A M,
//                  reset B 2 (pol rises between its clocks), half B M, done 1; start taken only on an edge where
//                  busy is 0, long latched on that edge; valid rises on the edge that ends done and falls on the
//                  edge that ends half A's clock 0; reset values while rst_n is low
//                  pol, and the M that sequencer and filter hold, change only where rst is 1 on both sides of the
//                  edge; while busy both hold the M latched with the start
//                  code and over change only on the edge where valid rises
//   each conversion  code = the two-half CoI sum of the decisions the bench saw, in its own form
//                  2*(sum_k (M-1-k)*bA[k] + sum_k (M-1-k)*(1-bB[k])) - M*(M-1); over = |code| > 0.4*M*(M-1);
//                  code and over equal those of the same input and M run fresh after rst_n (first part);
//                  with the ideal model, |code/(M*(M-1)) - vin| within the ideal bound (1.27 mV at M = 64,
//                  20 uV at M = 512, architecture, section "Loop and filter") for |vin| <= 0.4 V, and over set
//                  exactly for |vin| >= 0.401 V
// Parts (the record's case names; wake records no conversion), each followed on stdout by
// "logic_tb part NAME failures F", its own failed checks:
//   fresh       each known input at M = 64 and 512, each after its own rst_n and wake
//   wake        start high through rst_n low and the WAKE wake clocks, low before the first idle edge: ignored
//   wake_held   start held from rst_n low on: taken on the first edge with busy = 0, the (WAKE + 1)th after rst_n
//   restart     conversions back to back (start on the first idle edge), inputs and M changing each time
//   toggle      long toggled while busy (and opposite to the latched value on the edge that makes the code)
//   start_pulse start pulsed for one clock in reset A, half A, reset B, half B and done: all ignored
//   start_held  start held high through the whole conversion: ignored until idle
//   both        start pulses and long toggled together, on an over-range input (these three: part start_busy)
//   abort       rst_n pulled low inside a half, then a conversion at another input and M
// Record (+out): "# tempbridge logic record v1", a line "model" with the model's parameters, a line a
// conversion "conv n case vin M code over bitsA bitsB" (each half's decisions b[0..M-1] as 0 and 1, as the
// filter takes them, x for one that the documented sequence takes and the logic did not), and "end N" after N
// conversions. The last line on stdout is
// "logic_tb: clocks C conversions N failures F ideal I", I = 1 when the model is the ideal loop (the bound and
// over-range checks above ran).
`timescale 1ns/1ps
`default_nettype none

module logic_tb;
    localparam real T = 500.0;                      // 2 MHz clock, ns
    localparam int  NIN = 15;                       // known inputs
    localparam int  WAKE = 12;                      // wake clocks after rst_n (rtl/sequencer.sv, its header)
    localparam int  RECHARGE = 4;                   // of them, the first with cmrst high
    localparam int  P_WAKE = 0, P_IDLE = 1, P_RA = 2, P_HA = 3, P_RB = 4, P_HB = 5, P_DONE = 6;
    localparam int  F_TOGGLE = 1, F_RA = 2, F_HA = 4, F_RB = 8, F_HB = 16, F_DONE = 32, F_HELD = 64;

    reg clk = 1'b0, rst_n = 1'b0, start = 1'b0, long = 1'b0;
    wire rst, pol, busy, done, cmrst, b, over, valid;
    wire signed [19:0] code;

    tempbridge_logic dut (.clk(clk), .rst_n(rst_n), .start(start), .long(long), .b(b),
                          .rst(rst), .pol(pol), .busy(busy), .done(done), .cmrst(cmrst),
                          .code(code), .over(over), .valid(valid));
    loop_model loop (.clk(clk), .rst(rst), .pol(pol), .b(b));

    always #(T / 2) clk = ~clk;

    // ---- failures ----
    integer failures = 0;
    task automatic fail(input string what);
        failures = failures + 1;
        if (failures <= 40) $display("FAIL %0d ns: %0s", $time, what);
        else if (failures == 41) $display("FAIL ... (further failures counted, not printed)");
    endtask

    // ---- the documented sequence, predicted from start, long and rst_n ----
    // ph is the phase of the clock that begins at the last edge, pn the clocks already spent in it before that
    // clock, pm the M latched with the start; vexp the expected valid. Each half's decisions are taken here on the
    // edge that ends each of its clocks: bits_a, bits_b, na, nb.
    integer ph = P_WAKE, pn = 0, pm = 64;
    reg     vexp = 1'b0;
    reg [0:511] bits_a, bits_b;
    integer na = 0, nb = 0;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ph = P_WAKE; pn = 0; pm = 64; vexp = 1'b0;
        end else begin
            if (ph == P_HA) begin bits_a[pn] = b; na = na + 1; end
            if (ph == P_HB) begin bits_b[pn] = b; nb = nb + 1; end
            if (ph == P_HA && pn == 0) vexp = 1'b0;
            if (ph == P_DONE) vexp = 1'b1;
            pn = pn + 1;
            case (ph)
                P_WAKE: if (pn == WAKE) begin ph = P_IDLE; pn = 0; end
                P_IDLE: begin
                    pn = 0;
                    if (start) begin ph = P_RA; pm = long ? 512 : 64; end
                end
                P_RA:   if (pn == 2)  begin ph = P_HA; pn = 0; end
                P_HA:   if (pn == pm) begin ph = P_RB; pn = 0; end
                P_RB:   if (pn == 2)  begin ph = P_HB; pn = 0; end
                P_HB:   if (pn == pm) begin ph = P_DONE; pn = 0; end
                P_DONE: begin ph = P_IDLE; pn = 0; end
                default: fail("bench: unknown phase");
            endcase
        end
    end

    // ---- every clock, a quarter clock after its falling edge: outputs settled since the rising edge, and the
    // bench's own input changes (made on falling edges, rst_n's included) settled too ----
    reg e_rst, e_pol, e_busy, e_done, e_cmrst;
    reg p_rst = 1'b1, p_pol = 1'b0, p_sm = 1'b0, p_fm = 1'b0;
    reg signed [19:0] p_code = 20'sd0;
    reg p_over = 1'b0, p_valid = 1'b0;
    integer clocks = 0;

    always @(negedge clk) begin
        #(T / 4);
        clocks = clocks + 1;
        e_rst   = !(ph == P_HA || ph == P_HB);
        e_pol   = (ph == P_HB || ph == P_DONE || (ph == P_RB && pn == 1));
        e_busy  = (ph != P_IDLE);
        e_done  = (ph == P_DONE);
        e_cmrst = (ph == P_WAKE && pn < RECHARGE);
        if (rst !== e_rst)     fail($sformatf("rst %b, expected %b (phase %0d, clock %0d)", rst, e_rst, ph, pn));
        if (pol !== e_pol)     fail($sformatf("pol %b, expected %b (phase %0d, clock %0d)", pol, e_pol, ph, pn));
        if (busy !== e_busy)   fail($sformatf("busy %b, expected %b (phase %0d, clock %0d)", busy, e_busy, ph, pn));
        if (done !== e_done)   fail($sformatf("done %b, expected %b (phase %0d, clock %0d)", done, e_done, ph, pn));
        if (cmrst !== e_cmrst) fail($sformatf("cmrst %b, expected %b (phase %0d, clock %0d)", cmrst, e_cmrst, ph, pn));
        if (valid !== vexp)    fail($sformatf("valid %b, expected %b (phase %0d, clock %0d)", valid, vexp, ph, pn));
        if (!rst_n && (code !== 20'sd0 || over !== 1'b0))
            fail($sformatf("code %0d over %b while rst_n is low", code, over));
        // pol moves only on an edge where rst has been 1 for the clock before it and stays 1 for the clock after it
        if (rst_n && pol !== p_pol && !(p_rst === 1'b1 && rst === 1'b1))
            fail("pol moved on an edge where rst was not 1 on both sides");
        // the M of sequencer and filter: moves only where rst is 1 on both sides, and is the latched one while busy
        if (rst_n && (dut.u_seq.long_q !== p_sm || dut.u_filt.long_q !== p_fm)
            && !(p_rst === 1'b1 && rst === 1'b1)) fail("M moved on an edge where rst was not 1 on both sides");
        if (rst_n && ph != P_WAKE && ph != P_IDLE) begin
            if (dut.u_seq.long_q !== (pm == 512)) fail($sformatf("sequencer holds long %b in a conversion of M = %0d", dut.u_seq.long_q, pm));
            if (dut.u_filt.long_q !== (pm == 512)) fail($sformatf("filter holds long %b in a conversion of M = %0d", dut.u_filt.long_q, pm));
        end
        // code and over hold, except on the edge where valid rises
        if (rst_n && !(valid && !p_valid) && (code !== p_code || over !== p_over))
            fail($sformatf("code or over moved (%0d %b to %0d %b) without valid rising", p_code, p_over, code, over));
        p_rst = rst; p_pol = pol; p_sm = dut.u_seq.long_q; p_fm = dut.u_filt.long_q;
        p_code = code; p_over = over; p_valid = valid;
    end

    // ---- known inputs ----
    real    vins [0:NIN-1];
    integer fresh_code [0:1][0:NIN-1];
    integer fresh_over [0:1][0:NIN-1];
    integer fresh_done [0:1][0:NIN-1];
    integer fout, nconv = 0, ideal = 0;

    task automatic set_inputs;
        vins[0]  =  0.0;      vins[1]  =  0.32;     vins[2]  = -0.32;
        vins[3]  =  0.001;    vins[4]  = -0.001;    vins[5]  =  0.0001;  vins[6] = -0.00005;  // small
        vins[7]  =  0.399;    vins[8]  = -0.399;    vins[9]  =  0.4;     vins[10] = -0.4;     // near the range
        vins[11] =  0.401;    vins[12] = -0.401;    vins[13] =  0.6;     vins[14] = -0.45;    // over the range
    endtask

    function automatic integer ref_code(input integer m);
        integer k, s;
        s = 0;
        for (k = 0; k < m; k = k + 1) s = s + (m - 1 - k) * (bits_a[k] + (1 - bits_b[k]));
        return 2 * s - m * (m - 1);
    endfunction

    // before a conversion: no decision taken yet (x in the record where the logic never takes one)
    task automatic clear_halves;
        na = 0; nb = 0;
        bits_a = {512{1'bx}};
        bits_b = {512{1'bx}};
    endtask

    // rst_n low for two clocks, released between edges (synchronous release), start and long low
    task automatic reset_pulse;
        @(negedge clk);
        rst_n = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
    endtask

    task automatic wait_idle;
        integer w;
        w = 0;
        while (busy !== 1'b0) begin
            @(negedge clk);
            w = w + 1;
            if (w > 2 * 512 + 16) begin fail("busy never fell"); disable wait_idle; end
        end
    endtask

    // One conversion from the negedge after the edge that accepted the start (clock c = 0 of reset A) to the
    // negedge after valid rose (c = 2M+5, idle); flags perturb start and long on the way. Checks and records it.
    task automatic run_conversion(input string name, input integer i, input integer lng, input integer flags);
        integer m, c, mi, code_r;
        reg over_r;
        real err, bound;
        m = lng ? 512 : 64;
        mi = lng ? 1 : 0;
        if (ph != P_RA) fail($sformatf("%0s: the start was not taken", name));
        for (c = 0; c < 2 * m + 5; c = c + 1) begin
            // the value driven now is sampled on the edge that ends clock c
            start = ((flags & F_HELD) != 0)
                 || ((flags & F_RA) != 0 && c == 0) || ((flags & F_HA) != 0 && c == 2 + 5)
                 || ((flags & F_RB) != 0 && c == m + 2) || ((flags & F_HB) != 0 && c == m + 4 + m / 2)
                 || ((flags & F_DONE) != 0 && c == 2 * m + 4);
            if ((flags & F_TOGGLE) != 0)
                long = (c == 2 * m + 4) ? !lng[0] : (!lng[0] ^ ((c % 5) == 1));
            @(negedge clk);
        end
        start = 1'b0;
        long = lng[0];
        if (na != m || nb != m) fail($sformatf("%0s: halves of %0d and %0d clocks, not %0d", name, na, nb, m));
        if (valid !== 1'b1) fail($sformatf("%0s: valid is %b after the conversion", name, valid));
        code_r = ref_code(m);
        over_r = 5 * (code_r < 0 ? -code_r : code_r) > 2 * m * (m - 1);
        if (code !== code_r) fail($sformatf("%0s vin %.6f M %0d: code %0d, decisions give %0d", name, vins[i], m, code, code_r));
        if (over !== over_r) fail($sformatf("%0s vin %.6f M %0d: over %b with code %0d", name, vins[i], m, over, code_r));
        if (fresh_done[mi][i]) begin
            if (code !== fresh_code[mi][i] || over !== fresh_over[mi][i])
                fail($sformatf("%0s vin %.6f M %0d: code %0d over %b, fresh %0d %0d", name, vins[i], m, code, over,
                               fresh_code[mi][i], fresh_over[mi][i]));
        end else begin
            fresh_code[mi][i] = code_r;
            fresh_over[mi][i] = over_r;
            fresh_done[mi][i] = 1;
        end
        if (ideal) begin
            bound = lng ? 20.0e-6 : 1.27e-3;
            err = 1.0 * code_r / (m * (m - 1)) - vins[i];
            if ((vins[i] <= 0.4 && vins[i] >= -0.4) && (err > bound || err < -bound))
                fail($sformatf("%0s vin %.6f M %0d: code %0d is %.3g V off", name, vins[i], m, code_r, err));
            if (over_r !== (vins[i] >= 0.401 || vins[i] <= -0.401))
                fail($sformatf("%0s vin %.6f M %0d: over %b", name, vins[i], m, over_r));
        end
        $fwrite(fout, "conv %0d %0s %.9f %0d %0d %0d ", nconv, name, vins[i], m, code, over);
        for (c = 0; c < m; c = c + 1) $fwrite(fout, "%0d", bits_a[c]);
        $fwrite(fout, " ");
        for (c = 0; c < m; c = c + 1) $fwrite(fout, "%0d", bits_b[c]);
        $fwrite(fout, "\n");
        nconv = nconv + 1;
    endtask

    // start a conversion from idle: at a negedge with busy = 0, start high for one edge
    task automatic convert(input string name, input integer i, input integer lng, input integer flags);
        wait_idle;
        loop.vin = vins[i];
        long = lng[0];
        clear_halves;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        run_conversion(name, i, lng, flags);
    endtask

    integer i, k, lng, c, part_failures = 0;
    reg [1023:0] out_path;

    // the failed checks since the previous part, on stdout
    task automatic part_done(input string name);
        $display("logic_tb part %0s failures %0d", name, failures - part_failures);
        part_failures = failures;
    endtask

    initial begin
        set_inputs;
        for (i = 0; i < NIN; i = i + 1) begin
            fresh_done[0][i] = 0; fresh_done[1][i] = 0;
        end
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "logic_tb: no +out=FILE");
        fout = $fopen(out_path, "w");
        if (fout == 0) $fatal(1, "logic_tb: cannot write %0s", out_path);
        #1;                                          // after the model has read its plusargs
        ideal = (loop.vref == 1.0 && loop.c1 == 0.4 && loop.c2 == 0.625 && loop.a1 == 5.0 && loop.a2 == 4.0
                 && loop.ksum > 0.0 && loop.p1 == 1.0 && loop.p2 == 1.0 && loop.vos1 == 0.0
                 && loop.vos2 == 0.0 && loop.vos_cmp == 0.0 && loop.xsw1 >= 1.0e3 && loop.xsw2 >= 1.0e3);
        $fwrite(fout, "# tempbridge logic record v1\n");
        $fwrite(fout, "model vref %g c1 %g c2 %g a1 %g a2 %g ksum %g a_ota1 %g a_ota2 %g vos1 %g vos2 %g vos_cmp %g xsw1 %g xsw2 %g\n",
                loop.vref, loop.c1, loop.c2, loop.a1, loop.a2, loop.ksum, loop.a_ota1, loop.a_ota2,
                loop.vos1, loop.vos2, loop.vos_cmp, loop.xsw1, loop.xsw2);
        repeat (2) @(negedge clk);
        rst_n = 1'b1;

        // fresh: each known input at each M after its own rst_n
        for (lng = 0; lng < 2; lng = lng + 1)
            for (i = 0; i < NIN; i = i + 1) begin
                reset_pulse;
                convert("fresh", i, lng, 0);
            end
        part_done("fresh");

        // wake: start high from rst_n low through the WAKE wake clocks, low before the first idle edge
        @(negedge clk);
        rst_n = 1'b0;
        start = 1'b1;
        long = 1'b1;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        for (c = 0; c < WAKE; c = c + 1) begin
            if (busy !== 1'b1) fail($sformatf("wake: busy %b in wake clock %0d", busy, c));
            @(negedge clk);
        end
        start = 1'b0;
        for (c = 0; c < 8; c = c + 1) begin           // idle: nothing starts
            if (rst !== 1'b1 || busy !== 1'b0 || ph != P_IDLE) fail("wake: a start in the wake was taken");
            @(negedge clk);
        end
        part_done("wake");

        // wake_held: start held from rst_n low on; taken on edge WAKE + 1 after rst_n, the first with busy = 0
        rst_n = 1'b0;
        start = 1'b1;
        long = 1'b0;
        loop.vin = vins[1];
        clear_halves;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        for (c = 0; c < WAKE + 1; c = c + 1) @(negedge clk);
        start = 1'b0;
        run_conversion("wake_held", 1, 0, 0);
        part_done("wake_held");

        // restart: back to back, start on the first idle edge, inputs and M changing each time
        for (k = 0; k < NIN; k = k + 1) convert("restart", (k * 4) % NIN, (k % 3 == 2) ? 1 : 0, 0);
        part_done("restart");

        // long toggled while busy
        convert("toggle", 1, 0, F_TOGGLE);
        convert("toggle", 4, 0, F_TOGGLE);
        convert("toggle", 11, 0, F_TOGGLE);
        convert("toggle", 1, 1, F_TOGGLE);
        convert("toggle", 10, 1, F_TOGGLE);
        part_done("toggle");

        // start during a conversion
        convert("start_pulse", 2, 0, F_RA | F_HA | F_RB | F_HB | F_DONE);
        convert("start_pulse", 5, 1, F_RA | F_HA | F_RB | F_HB | F_DONE);
        convert("start_held", 7, 0, F_HELD);
        convert("start_held", 3, 1, F_HELD);
        convert("both", 13, 0, F_TOGGLE | F_RA | F_HA | F_RB | F_HB | F_DONE);
        convert("both", 14, 1, F_TOGGLE | F_HELD);
        part_done("start_busy");

        // abort: rst_n low in half A (M = 512), then a conversion at another input and M; rst_n low in half B
        // (M = 64), then one at M = 512
        wait_idle;
        loop.vin = vins[1]; long = 1'b1; start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (2 + 100) @(negedge clk);
        rst_n = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        convert("abort", 2, 0, 0);
        wait_idle;
        loop.vin = vins[13]; long = 1'b0; start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (64 + 4 + 30) @(negedge clk);
        rst_n = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        convert("abort", 9, 1, 0);
        part_done("abort");

        repeat (4) @(negedge clk);
        $fwrite(fout, "end %0d\n", nconv);
        $fclose(fout);
        $display("logic_tb: clocks %0d conversions %0d failures %0d ideal %0d", clocks, nconv, failures, ideal);
        $finish;
    end
endmodule

`default_nettype wire
