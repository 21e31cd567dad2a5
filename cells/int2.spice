* int2: the second integrator of tempbridge, ota + int2_sc (a level above the leaf cells; decks .include it).
* Outputs crossed as in int1 (vgp is the OTA's inp, x2p its outn); CMFB sense and gate joined on cm2 (review R6).
* rst/rstb reset int2_sc (Ci2 shorted); cmrst/cmrstb, the wake line, recharge the OTA's CMFB (as in int1).
.subckt int2 x1p x1n p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb cmrst cmrstb vcmi vcmo vbp vbcp vbcn vbn x2p x2n
+ vdda vss
xsc x1p x1n p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb vcmi vgp vgn x2p x2n vdda vss int2_sc
xota vgp vgn x2n x2p cm2 cm2 vcmo vbp vbcp vbcn vbn p1 p1b p2 p2b cmrst cmrstb vdda vss ota
.ends int2
