* tempbridge: the top of the incremental second-order delta-sigma ADC (analog part; decks .include it together
* with int1.spice and int2.spice). The sequencer (rtl/sequencer.sv) sits outside, on the 1.2 V side: it gives rst,
* pol and cmrst, and takes the decisions dl. Ports:
*   inp, inn     bridge input (±400 mV differential, CM vdda/2 ± 150 mV)
*   refp, refn   reference, 1.0 V differential about vdda/2
*   ibias        10 uA into the bias cell
*   clk          2 MHz, 1.2 V
*   pol, rst     from the sequencer, 1.2 V: polarity of the half; reset of both integrators
*   cmrst        from the sequencer, 1.2 V: its wake line (high while its rst_n is low and through the wake),
*                the OTAs' CMFB recharge, which clkgen gates into the non-overlap gaps; the CM loops stay
*                closed through every rst (review R15)
*   dl           decision on vddd (1 when the summer's sp > sn)
.subckt tempbridge inp inn refp refn ibias clk pol rst cmrst dl vdda vddd vss
xbias ibias vbp1 vbp2 vbcp vbcn vbn1 vbn2 vcmi vcmo vcmc vdda vss bias
xclk clk pol rst cmrst p1 p1b p1e p1eb pc pcb p2 p2b p2e p2eb polh polbh rsth rstbh cmrsth cmrstbh vddd vdda vss
+ clkgen
xi1 inp inn refp refn polh polbh d db p1 p1b p1e p1eb p2 p2b p2e p2eb rsth rstbh cmrsth cmrstbh vcmi vcmo vbp1
+ vbcp vbcn vbn1 up un x1p x1n vdda vss int1
xi2 x1p x1n p1 p1b p1e p1eb p2 p2b p2e p2eb rsth rstbh cmrsth cmrstbh vcmi vcmo vbp2 vbcp vbcn vbn2 x2p x2n vdda
+ vss int2
xsum up un x1p x1n x2p x2n p1 p1b p2 p2b vcmc sp sn vdda vss summer
xcmp sp sn pc pcb d db dl vdda vddd vss comparator
.ends tempbridge
