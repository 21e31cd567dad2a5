// tempbridge logic: the sequencer and the CoI filter, the 1.2 V digital part of the IP (architecture, section
// "Logic"). The flow takes this module through the kit's OpenROAD flow; the benches run it around the loop model.
//   inputs  clk (2 MHz), rst_n (asynchronous assert, synchronous release), start, long (0: M = 64, 1: M = 512),
//           b (the comparator's decision, dl)
//   outputs rst, pol, cmrst (to clkgen's level shifters), busy, done, and the filter's code (20-bit signed,
//           Vin = Vref*code/(M*(M-1))), over (|code| > 0.4*M*(M-1)) and valid (code and over hold a finished
//           conversion's result)
`timescale 1ns/1ps
`default_nettype none

module tempbridge_logic (
    input  wire               clk,
    input  wire               rst_n,
    input  wire               start,
    input  wire               long,
    input  wire               b,
    output wire               rst,
    output wire               pol,
    output wire               busy,
    output wire               done,
    output wire               cmrst,
    output wire signed [19:0] code,
    output wire               over,
    output wire               valid
);
    sequencer  u_seq  (.clk(clk), .rst_n(rst_n), .start(start), .long(long), .b(b),
                       .rst(rst), .pol(pol), .busy(busy), .done(done), .cmrst(cmrst));
    coi_filter u_filt (.clk(clk), .rst_n(rst_n), .rst(rst), .pol(pol), .busy(busy), .long(long), .b(b),
                       .code(code), .over(over), .valid(valid));
endmodule

`default_nettype wire
