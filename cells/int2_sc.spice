* int2_sc: switched-capacitor network of the second integrator of tempbridge (delaying, no reference).
* p1: bottom plate of Cs2 on x1 (x1 is held by OTA1 in p1), top plate on vcmi (early phase p1e).
* p2: bottom plate to vcmi, top plate to the OTA's virtual ground (p2e): x2 = x2p - x2n rises by (Cs2/Ci2)*x1.
* The bottom plates go to vcmi in p2 (not to each other) so that the common-mode charge is defined every clock.
* rst shorts Ci2. Capacitors: 50 fF cap_cmim units (5.72 um square), one instance a unit for mismatch;
* Cs2 = 5 units = 0.25 pF, Ci2 = 8 units = 0.4 pF: c2 = 0.625, the value of the coefficient scaling
* (python/tempbridge/scaling.py). Top plates (PLUS) face the virtual ground.
* Switches: transmission gates, NMOS 1/0.45 um and PMOS 2/0.4 um (hv minimum length; Cs2 is half of Cs1, so half
* the conductance of int1_sc's input switches keeps the same time constant). Wire loads cw* are estimates.
.subckt int2_sc x1p x1n p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb vcmi vgp vgn x2p x2n vdda vss

* ---- p side: Cs2p bottom plate ap, top plate bp ----
XMS1PN x1p p1 ap vss sg13_hv_nmos w=1u l=0.45u
XMS1PP x1p p1b ap vdda sg13_hv_pmos w=2u l=0.4u
XMS4PN vcmi p2 ap vss sg13_hv_nmos w=1u l=0.45u
XMS4PP vcmi p2b ap vdda sg13_hv_pmos w=2u l=0.4u
XMS2PN vcmi p1e bp vss sg13_hv_nmos w=1u l=0.45u
XMS2PP vcmi p1eb bp vdda sg13_hv_pmos w=2u l=0.4u
XMS3PN vgp p2e bp vss sg13_hv_nmos w=1u l=0.45u
XMS3PP vgp p2eb bp vdda sg13_hv_pmos w=2u l=0.4u
XMRSPN vgp rst x2p vss sg13_hv_nmos w=1u l=0.45u
XMRSPP vgp rstb x2p vdda sg13_hv_pmos w=2u l=0.4u
* Cs2p: 5 units
XCS2P00 bp ap cap_cmim w=5.72u l=5.72u
XCS2P01 bp ap cap_cmim w=5.72u l=5.72u
XCS2P02 bp ap cap_cmim w=5.72u l=5.72u
XCS2P03 bp ap cap_cmim w=5.72u l=5.72u
XCS2P04 bp ap cap_cmim w=5.72u l=5.72u
* Ci2p: 8 units, top plate on vgp
XCI2P00 vgp x2p cap_cmim w=5.72u l=5.72u
XCI2P01 vgp x2p cap_cmim w=5.72u l=5.72u
XCI2P02 vgp x2p cap_cmim w=5.72u l=5.72u
XCI2P03 vgp x2p cap_cmim w=5.72u l=5.72u
XCI2P04 vgp x2p cap_cmim w=5.72u l=5.72u
XCI2P05 vgp x2p cap_cmim w=5.72u l=5.72u
XCI2P06 vgp x2p cap_cmim w=5.72u l=5.72u
XCI2P07 vgp x2p cap_cmim w=5.72u l=5.72u

* ---- n side: mirror ----
XMS1NN x1n p1 an vss sg13_hv_nmos w=1u l=0.45u
XMS1NP x1n p1b an vdda sg13_hv_pmos w=2u l=0.4u
XMS4NN vcmi p2 an vss sg13_hv_nmos w=1u l=0.45u
XMS4NP vcmi p2b an vdda sg13_hv_pmos w=2u l=0.4u
XMS2NN vcmi p1e bn vss sg13_hv_nmos w=1u l=0.45u
XMS2NP vcmi p1eb bn vdda sg13_hv_pmos w=2u l=0.4u
XMS3NN vgn p2e bn vss sg13_hv_nmos w=1u l=0.45u
XMS3NP vgn p2eb bn vdda sg13_hv_pmos w=2u l=0.4u
XMRSNN vgn rst x2n vss sg13_hv_nmos w=1u l=0.45u
XMRSNP vgn rstb x2n vdda sg13_hv_pmos w=2u l=0.4u
XCS2N00 bn an cap_cmim w=5.72u l=5.72u
XCS2N01 bn an cap_cmim w=5.72u l=5.72u
XCS2N02 bn an cap_cmim w=5.72u l=5.72u
XCS2N03 bn an cap_cmim w=5.72u l=5.72u
XCS2N04 bn an cap_cmim w=5.72u l=5.72u
XCI2N00 vgn x2n cap_cmim w=5.72u l=5.72u
XCI2N01 vgn x2n cap_cmim w=5.72u l=5.72u
XCI2N02 vgn x2n cap_cmim w=5.72u l=5.72u
XCI2N03 vgn x2n cap_cmim w=5.72u l=5.72u
XCI2N04 vgn x2n cap_cmim w=5.72u l=5.72u
XCI2N05 vgn x2n cap_cmim w=5.72u l=5.72u
XCI2N06 vgn x2n cap_cmim w=5.72u l=5.72u
XCI2N07 vgn x2n cap_cmim w=5.72u l=5.72u

* ---- estimated wire loads ----
cwap ap vss 3f
cwan an vss 3f
cwbp bp vss 3f
cwbn bn vss 3f
cwvgp vgp vss 5f
cwvgn vgn vss 5f
.ends int2_sc
