// tempbridge decimation filter: second-order cascade of integrators (CoI) over the two polarity halves
// (architecture, section "Loop and filter"; design review R1, R2, R11).
//
// 1.2 V logic on the 2 MHz converter clock, beside the sequencer (rtl/sequencer.sv), whose rst and pol
// outputs it reads; b is the comparator's decision (dl, the 1.2 V copy). Clock k of a half is the clock
// that begins at the edge where rst falls, plus k; b[k] is the decision at that clock's strobe and is
// taken on the edge that starts clock k+1. On that edge rst and pol still hold their values of clock k
// (they are the sequencer's flip-flops, one clock-to-q after the edge), so:
//
//   rst = 0 on the edge:            acc2 += acc1 first, then acc1 += b XOR pol      (b' = b XOR pol)
//   rst = 1 on the edge:            acc1 and acc2 are frozen; on the first such edge after a half (the
//                                   edge that ends the sequencer's clock after the half's last one) the
//                                   half's acc2 is taken and both accumulators are cleared:
//                                     half A (pol = 0): S = acc2(A)
//                                     half B (pol = 1): code = 2*(S + acc2(B)) - M*(M-1), valid = 1
//
//   over = |code| > 0.4*M*(M-1): |code| > 1612 at M = 64, |code| > 104652 at M = 512 (0.4*M*(M-1) is 1612.8 and
//          104652.8; codes are integers).
//
// M = 64 when the latched long is 0, 512 when it is 1. The filter latches long on every edge where busy
// is 0, the same edge on which the sequencer accepts a start and latches it, so both hold one M for the
// whole conversion and a long toggled while busy changes neither (R11). valid falls on the edge that ends
// the next conversion's first clock of half A; code and over hold their last values until then. rst_n clears everything
// asynchronously, so no output is unknown after it.
// Widths: |acc2| <= M*(M-1)/2 = 130816 and S <= M*(M-1) = 261632 at M = 512 (18 bits unsigned);
// |code| <= M*(M-1) = 261632 < 2^19, so a 20-bit signed code holds every result.
`timescale 1ns/1ps
`default_nettype none

module coi_filter (
    input  wire               clk,
    input  wire               rst_n,
    input  wire               rst,      // sequencer: integrators in reset (high between halves)
    input  wire               pol,      // sequencer: 1 in half B (input crossed, decisions complemented)
    input  wire               busy,     // sequencer: 0 only in its idle state
    input  wire               long,     // 0: M = 64, 1: M = 512; latched while busy = 0
    input  wire               b,        // decision of the clock that ends on this edge
    output reg  signed [19:0] code,
    output reg                over,
    output reg                valid
);
    localparam int M_SHORT = 64;
    localparam int M_LONG  = 512;
    localparam logic [18:0] MM_SHORT = 19'(M_SHORT * (M_SHORT - 1));   //   4032
    localparam logic [18:0] MM_LONG  = 19'(M_LONG * (M_LONG - 1));     // 261632
    localparam logic [19:0] OVER_SHORT = 20'(MM_SHORT * 2 / 5);          //   1612 = floor(0.4*4032)
    localparam logic [19:0] OVER_LONG  = 20'(MM_LONG * 2 / 5);           // 104652 = floor(0.4*261632)

    logic        long_q;               // M of the conversion under way
    logic [9:0]  acc1;                 // ones of b' so far in this half, <= 512
    logic [17:0] acc2;                 // sum of acc1 over the half's clocks, <= 130816
    logic [17:0] s_a;                  // half A's acc2
    logic        rst_q;                // rst on the previous edge: 0 means a half's clock ended there
    logic        in_b;                 // pol of the half that ends

    logic [18:0] mm;
    logic [18:0] sum;
    logic signed [19:0] code_n;
    logic [19:0] mag;

    assign mm     = long_q ? MM_LONG : MM_SHORT;
    assign sum    = 19'(s_a) + 19'(acc2);
    assign code_n = $signed({sum, 1'b0}) - $signed({1'b0, mm});
    assign mag    = code_n[19] ? 20'(-code_n) : 20'(code_n);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            long_q <= 1'b0;
            acc1   <= '0;
            acc2   <= '0;
            s_a    <= '0;
            rst_q  <= 1'b1;
            in_b   <= 1'b0;
            code   <= '0;
            over   <= 1'b0;
            valid  <= 1'b0;
        end else begin
            rst_q <= rst;
            if (!busy) long_q <= long;
            if (!rst) begin
                // a half's clock ends on this edge: b is its decision
                acc2 <= acc2 + 18'(acc1);
                acc1 <= acc1 + 10'(b ^ pol);
                in_b <= pol;
                if (rst_q && !pol) valid <= 1'b0;          // half A's first clock: a new conversion
            end else if (!rst_q) begin
                // first reset edge after a half: take its acc2, clear the accumulators
                acc1 <= '0;
                acc2 <= '0;
                if (!in_b) begin
                    s_a <= acc2;
                end else begin
                    code  <= code_n;
                    over  <= mag > (long_q ? OVER_LONG : OVER_SHORT);
                    valid <= 1'b1;
                end
            end
        end
    end
endmodule

`default_nettype wire
