// tempbridge sequencer: wake, idle, and the two polarity halves of a conversion
// (architecture, sections "Logic" and "Timing"; design review R10, R11).
//
// 1.2 V logic on the 2 MHz converter clock. Every output is a flip-flop, so rst, pol and cmrst reach
// the level shifters glitch-free, one clock-to-q after a rising clk edge (the start of p1).
//
//   WAKE     12 clocks after rst_n rises          rst = 1, busy = 1, cmrst = 1 in its first 4 clocks
//   IDLE     until a start is sampled             rst = 1, busy = 0
//   RESET_A  2 clocks                             rst = 1, busy = 1
//   HALF_A   M clocks                             rst = 0, pol = 0
//   RESET_B  2 clocks                             rst = 1            pol 0 -> 1 between its clocks
//   HALF_B   M clocks                             rst = 0, pol = 1
//   DONE     1 clock                              rst = 1, done = 1  pol 1 -> 0 at its end
//
// cmrst is high while rst_n is low and through the first 4 clocks of the wake, and low in every other
// clock. It drives the OTAs' CMFB recharge (cells/ota.spice) through clkgen, which gates it with the
// phases: the sense capacitors take their rest charge in the non-overlap gaps of those clocks, and the
// common-mode loops stay closed between the gaps (review R10). The rest charge is not the loops' steady
// state (each CMFB holds its output CM some 40 to 65 mV off vcmo, ota1_start), and the refresh removes
// the difference by about a third a clock; so the recharge ends 8 clocks before the wake does, and 11
// before half A, which then no longer starts on a relaxing CM (the offset's time term, review R19). rst drives only the integrators' resets, so the OTAs'
// common-mode loops stay closed through every reset clock and the outputs and virtual grounds sit at
// vcmo there (review R15). The wake is long enough for the bias cell's CM levels to come within 20 mV
// of their values from either rail at the slowest corner, with margin (R21, R25): at most 3.6 us after
// the supplies are up (bench bias_start, each corner), against the wake's 6 us. A start can be taken
// only after it, so the first conversion after power-up runs on settled levels; the wake follows rst_n
// alone, so it costs nothing per conversion.
// M = 64 when long = 0, 512 when long = 1; long is latched on the edge that accepts a start (IDLE to
// RESET_A: rst high before it and for two clocks after it). busy is 1 in every state but IDLE, from
// rst_n through the whole wake: a start sampled while busy = 1 is ignored, a start sampled with
// busy = 0 is accepted; so after rst_n the user waits for busy = 0 (13 clock edges) before a start.
// pol changes only on an edge where rst has been 1 for a whole clock and stays 1 for at least the next
// one: in the middle of RESET_B, and at the end of DONE into IDLE. Clock 0 of a half is the clock
// that begins at the edge where rst falls; the analog side takes decision k at that clock's strobe.
// rst_n clears everything asynchronously (its release must be synchronous to clk): no output is ever
// unknown after it. b, the comparator's decision, is for the filter that follows; unused here.
`timescale 1ns/1ps
`default_nettype none

module sequencer (
    input  wire clk,
    input  wire rst_n,
    input  wire start,
    input  wire long,
    input  wire b,
    output reg  rst,
    output reg  pol,
    output reg  busy,
    output reg  done,
    output reg  cmrst
);
    localparam int WAKE_CLOCKS  = 12;  // 6 us: the CM levels from either rail (3.6 us at worst) and the
                                       // CMFB recharge with the loops' settling after it (R10, R21, R25)
    localparam int RECHARGE_CLOCKS = 4; // cmrst high in the wake's first clocks only (R10, R19)
    localparam int RESET_CLOCKS = 2;
    localparam int M_SHORT      = 64;
    localparam int M_LONG       = 512;

    typedef enum logic [2:0] {
        S_WAKE    = 3'd0,
        S_IDLE    = 3'd1,
        S_RESET_A = 3'd2,
        S_HALF_A  = 3'd3,
        S_RESET_B = 3'd4,
        S_HALF_B  = 3'd5,
        S_DONE    = 3'd6
    } state_t;

    state_t     state, state_n;
    logic [9:0] cnt, cnt_n;            // clocks spent in the present state, 0..M_LONG-1
    logic       long_q, long_n;        // latched M choice
    logic       pol_n, rst_o_n, busy_n, done_n, cmrst_n;
    logic [9:0] m_last;                // M-1 of the latched length

    assign m_last = long_q ? 10'(M_LONG - 1) : 10'(M_SHORT - 1);

    wire unused_b = b;                 // kept for the filter; no function here

    always_comb begin
        state_n = state;
        cnt_n   = cnt + 10'd1;
        long_n  = long_q;
        pol_n   = pol;
        case (state)
            S_WAKE: if (cnt == 10'(WAKE_CLOCKS - 1)) begin
                state_n = S_IDLE;
                cnt_n   = '0;
            end
            S_IDLE: begin
                cnt_n = '0;
                if (start) begin
                    state_n = S_RESET_A;
                    long_n  = long;
                end
            end
            S_RESET_A: if (cnt == 10'(RESET_CLOCKS - 1)) begin
                state_n = S_HALF_A;
                cnt_n   = '0;
            end
            S_HALF_A: if (cnt == m_last) begin
                state_n = S_RESET_B;
                cnt_n   = '0;
            end
            S_RESET_B: begin
                if (cnt == 10'd0) pol_n = 1'b1;           // mid-reset: rst high before and after
                if (cnt == 10'(RESET_CLOCKS - 1)) begin
                    state_n = S_HALF_B;
                    cnt_n   = '0;
                end
            end
            S_HALF_B: if (cnt == m_last) begin
                state_n = S_DONE;
                cnt_n   = '0;
            end
            S_DONE: begin                                 // rst high in DONE and in IDLE after it
                state_n = S_IDLE;
                cnt_n   = '0;
                pol_n   = 1'b0;
            end
            default: begin
                state_n = S_WAKE;
                cnt_n   = '0;
                pol_n   = 1'b0;
            end
        endcase
        rst_o_n = !(state_n == S_HALF_A || state_n == S_HALF_B);
        busy_n  = (state_n != S_IDLE);
        done_n  = (state_n == S_DONE);
        cmrst_n = (state_n == S_WAKE) && (cnt_n < 10'(RECHARGE_CLOCKS));
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state  <= S_WAKE;
            cnt    <= '0;
            long_q <= 1'b0;
            rst    <= 1'b1;
            pol    <= 1'b0;
            busy   <= 1'b1;
            done   <= 1'b0;
            cmrst  <= 1'b1;
        end else begin
            state  <= state_n;
            cnt    <= cnt_n;
            long_q <= long_n;
            rst    <= rst_o_n;
            pol    <= pol_n;
            busy   <= busy_n;
            done   <= done_n;
            cmrst  <= cmrst_n;
        end
    end
endmodule

`default_nettype wire
