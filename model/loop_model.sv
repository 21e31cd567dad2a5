// tempbridge loop model: the two-half second-order CIFF modulator as real numbers
// (architecture, sections "Loop and filter", "Signs" and "Model"; design review R9).
//
// One clock of the circuit is one event here, at the falling clk edge (the comparator's strobe, pc, lies
// late in phase 1, at about 200 ns of the 500 ns clock): the comparator decides on the integrators' present
// outputs, then phase 2 integrates. Volts throughout; x1 and x2 are the differential outputs V(x1p) - V(x1n)
// and V(x2p) - V(x2n), vin the differential bridge voltage, vref the differential reference.
//
//   u     = pol ? -vin : vin                                  polarity cross-over, ahead of every tap
//   y     = ksum * (u + a1*x1 + a2*x2)                        passive summer into the comparator (sp - sn)
//   b     = y > vos_cmp                                       StrongARM with its offset; d = 1 puts refp on Cs1p
//   v     = b ? +vref : -vref
//   x1   <= lim(p1*x1 + c1*(u - v + vos1), xsw1)              integrator 1, phase 2
//   x2   <= lim(p2*x2 + c2*(x1 + vos2), xsw2)                 integrator 2, phase 2, on the old x1
//   p     = (1 + 1/A) / (1 + (1 + c)/A)                       leak of a switched-capacitor integrator whose
//                                                             OTA has DC gain A (charge kept on Ci, error
//                                                             -x/A at the virtual ground)
//   rst   : x1 = x2 = 0                                       every reset clock (the integrators' resets)
//
// c1 and c2 are the integrators' charge transfer at the clock (gain error of finite A and the incomplete
// settling of phase 2 included), as a block run measures them; a1, a2 and ksum the summer's weights and gain;
// vos1 and vos2 each OTA's input-referred offset (after the cross-over, so it keeps its sign in both halves
// and cancels in the two-half code); vos_cmp the comparator's; A1 and A2 the OTAs' DC gains; xsw1 and xsw2
// the differential swing where each OTA's output stops (lim clips to +-xsw). The defaults are the design's
// values with ideal blocks (c1 = Cs1/Ci1 = 0.4, c2 = Cs2/Ci2 = 0.625, summer 1 : 5 : 4 of 50 fF units in
// 10 units, ideal gain and no offset); a bench sets each from its block runs as a plusarg, +c1=0.3981 etc.
`timescale 1ns/1ps
`default_nettype none

module loop_model (
    input  wire clk,
    input  wire rst,      // sequencer's rst: integrators held at zero through the clock
    input  wire pol,      // sequencer's pol: input crossed over in half B
    output reg  b         // comparator decision of the present clock, valid from the strobe on
);
    real vin = 0.0;       // differential input, V: set by the bench (hierarchical assignment)
    real vref = 1.0;
    real c1 = 0.4, c2 = 0.625;
    real a1 = 5.0, a2 = 4.0, ksum = 0.2;   // summer: 2*Cu/(Cu + Cx1 + Cx2) of its 1 : 5 : 4 units
    real a_ota1 = 1.0e30, a_ota2 = 1.0e30;   // ideal: the leak p rounds to exactly 1
    real vos1 = 0.0, vos2 = 0.0, vos_cmp = 0.0;
    real xsw1 = 1.0e3, xsw2 = 1.0e3;

    real x1 = 0.0, x2 = 0.0;
    real p1, p2, u, y, v, x1_next, x2_next;
    real x1_peak = 0.0, x2_peak = 0.0;   // largest |x| since time 0, for the bench's report

    function automatic real lim(input real x, input real sw);
        lim = (x > sw) ? sw : ((x < -sw) ? -sw : x);
    endfunction

    function automatic real leak(input real c, input real a);
        leak = (1.0 + 1.0 / a) / (1.0 + (1.0 + c) / a);
    endfunction

    initial begin
        b = 1'b0;
        if ($value$plusargs("vref=%f", vref)) ;
        if ($value$plusargs("c1=%f", c1)) ;
        if ($value$plusargs("c2=%f", c2)) ;
        if ($value$plusargs("a1=%f", a1)) ;
        if ($value$plusargs("a2=%f", a2)) ;
        if ($value$plusargs("ksum=%f", ksum)) ;
        if ($value$plusargs("a_ota1=%f", a_ota1)) ;
        if ($value$plusargs("a_ota2=%f", a_ota2)) ;
        if ($value$plusargs("vos1=%f", vos1)) ;
        if ($value$plusargs("vos2=%f", vos2)) ;
        if ($value$plusargs("vos_cmp=%f", vos_cmp)) ;
        if ($value$plusargs("xsw1=%f", xsw1)) ;
        if ($value$plusargs("xsw2=%f", xsw2)) ;
        p1 = leak(c1, a_ota1);
        p2 = leak(c2, a_ota2);
    end

    always @(negedge clk) begin
        u = pol ? -vin : vin;
        y = ksum * (u + a1 * x1 + a2 * x2);
        b <= (y > vos_cmp);
        v = (y > vos_cmp) ? vref : -vref;
        if (rst) begin
            x1 = 0.0;
            x2 = 0.0;
        end else begin
            x1_next = lim(p1 * x1 + c1 * (u - v + vos1), xsw1);
            x2_next = lim(p2 * x2 + c2 * (x1 + vos2), xsw2);
            x1 = x1_next;
            x2 = x2_next;
            if ((x1 > 0.0 ? x1 : -x1) > x1_peak) x1_peak = (x1 > 0.0 ? x1 : -x1);
            if ((x2 > 0.0 ? x2 : -x2) > x2_peak) x2_peak = (x2 > 0.0 ? x2 : -x2);
        end
    end
endmodule

`default_nettype wire
