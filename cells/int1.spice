* int1: the first integrator of tempbridge, ota + int1_sc (a level above the leaf cells; decks .include it).
* The OTA's outputs are crossed here (architecture, section Signs): vgp is the OTA's inp and x1p its outn, so that
* Ci1p from vgp to x1p closes negative feedback. The OTA's CMFB sense and gate ports (cmsense, cmctl) are joined
* here, on the net cm1, so that the stability deck can open the common-mode loop between them (review R6).
* rst/rstb reset int1_sc (Ci1 shorted); cmrst/cmrstb, the wake line, recharge the OTA's CMFB capacitors. They are
* separate so that the OTA's common-mode loop stays closed through every reset (review R15).
.subckt int1 inp inn refp refn pol polb d db p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb cmrst cmrstb vcmi vcmo vbp
+ vbcp vbcn vbn up un x1p x1n vdda vss
xsc inp inn refp refn pol polb d db p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb vcmi up un vgp vgn x1p x1n vdda vss
+ int1_sc
xota vgp vgn x1n x1p cm1 cm1 vcmo vbp vbcp vbcn vbn p1 p1b p2 p2b cmrst cmrstb vdda vss ota
.ends int1
