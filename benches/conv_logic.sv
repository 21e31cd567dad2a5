// conv_logic: the chip's logic (rtl/tempbridge_logic.sv: the sequencer and the CoI filter) as the conv bench runs it
// inside ngspice's d_cosim (Icarus), review R24. d_cosim connects a module's ports by position, one net a port:
// inputs clk rst_n start long b, outputs rst pol busy done cmrst, the sequencer's own ports in its order
// (python/tempbridge/cosim.py). The filter's 20-bit code is not brought out as nets: each time valid rises, this
// bench writes "code over" (decimal) as a line of filter_code.txt in ngspice's working directory, the run folder,
// which benches/conv.py reads. A file that cannot be opened stops the simulation with $fatal.
`timescale 1ns/1ps
`default_nettype none

module conv_logic (
    input  wire clk,
    input  wire rst_n,
    input  wire start,
    input  wire long,
    input  wire b,
    output wire rst,
    output wire pol,
    output wire busy,
    output wire done,
    output wire cmrst
);
    wire signed [19:0] code;
    wire               over;
    wire               valid;
    integer            fout;

    tempbridge_logic u_logic (.clk(clk), .rst_n(rst_n), .start(start), .long(long), .b(b),
                              .rst(rst), .pol(pol), .busy(busy), .done(done), .cmrst(cmrst),
                              .code(code), .over(over), .valid(valid));

    initial begin
        fout = $fopen("filter_code.txt", "w");
        if (fout == 0) $fatal(1, "conv_logic: cannot open filter_code.txt");
    end

    always @(posedge valid) begin
        $fwrite(fout, "%0d %0d\n", code, over);
        $fflush(fout);
    end
endmodule

`default_nettype wire
