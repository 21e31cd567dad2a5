* int1_sc: switched-capacitor network of the first integrator of tempbridge.
* Polarity cross-over on the input, bottom-plate sampling of u = up - un on Cs1 in p1 (top plates to vcmi on the
* early phase p1e), charge transfer into Ci1 in p2 (top plates to the OTA's virtual grounds vgp/vgn on p2e), the
* reference chosen by the latched decision and decoded p2*d*!db (refp on Cs1p) and p2*db*!d (refn on Cs1p), so that
* neither reference switch closes while the comparator's latch is unresolved (d = db) and never both (review R4).
* rst shorts Ci1 (x1 = 0; the OTA then sits in unity feedback). The OTA's CM loop stays closed through reset (its
* CMFB recharge is on the wake line cmrst, not on rst: review R15), so x1p, x1n and the virtual grounds shorted to
* them sit at the OTA's output CM, vcmo plus the CMFB's offset: bench ota1_start reads OTA1's input CM at the end
* of reset at 1.46 V at cold and 3.0 V, below the 1.9 V top of its input pair's range there (row ota1_vicm_rst).
* Signs (architecture, section Signs): x1 = x1p - x1n rises by c1*(u - v) in p2, c1 = Cs1/Ci1, v = +1 when d = 1.
* Capacitors: 50 fF cap_cmim units (5.72 um square: 1.5 fF/um2 * 32.7 um2 + 40 aF/um * 22.9 um = 50.0 fF), each a
* separate instance so that every unit draws its own mismatch. Cs1 = 10 units = 0.5 pF (kT/C: about 7 uVrms after
* a 1024-clock conversion), Ci1 = 25 units = 1.25 pF: c1 = 0.4, the value of the coefficient scaling
* (python/tempbridge/scaling.py; the plan's first cut 0.5 let |x1| reach 0.93 V against a 0.9 V budget). The top plate (PLUS) faces the virtual ground, the
* bottom plate the driven side, so that the bottom-plate parasitic loads a low-impedance node.
* Switches are transmission gates of sg13_hv devices at minimum length (NMOS 0.45 um, PMOS 0.40 um); the PMOS is
* twice the NMOS width to balance the on-conductance near mid-supply. Wire loads cw* are estimates, a few fF a node.
.subckt int1_sc inp inn refp refn pol polb d db p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb vcmi up un vgp vgn
+ x1p x1n vdda vss

* ---- polarity cross-over (static during a half: wide, about 0.4 kOhm in series with the 2.5 kOhm bridge) ----
* pol = 0: inp -> up, inn -> un
XMXA1 inp polb up vss sg13_hv_nmos w=4u l=0.45u ng=2
XMXA2 inp pol up vdda sg13_hv_pmos w=8u l=0.4u ng=2
XMXB1 inn polb un vss sg13_hv_nmos w=4u l=0.45u ng=2
XMXB2 inn pol un vdda sg13_hv_pmos w=8u l=0.4u ng=2
* pol = 1: inp -> un, inn -> up
XMXC1 inp pol un vss sg13_hv_nmos w=4u l=0.45u ng=2
XMXC2 inp polb un vdda sg13_hv_pmos w=8u l=0.4u ng=2
XMXD1 inn pol up vss sg13_hv_nmos w=4u l=0.45u ng=2
XMXD2 inn polb up vdda sg13_hv_pmos w=8u l=0.4u ng=2

* ---- reference decode: selp = p2*d*!db, seln = p2*db*!d (small hv gates; they drive four TG gates each) ----
* inverters: n 0.6/0.45, p 1.2/0.4 (balanced); NAND3: n 1.2/0.45 (three in series), p 0.6/0.4
XMI1N dn d vss vss sg13_hv_nmos w=0.6u l=0.45u
XMI1P dn d vdda vdda sg13_hv_pmos w=1.2u l=0.4u
XMI2N dbn db vss vss sg13_hv_nmos w=0.6u l=0.45u
XMI2P dbn db vdda vdda sg13_hv_pmos w=1.2u l=0.4u
* selpb = NAND3(p2, d, dbn)
XMN3A selpb p2 na1 vss sg13_hv_nmos w=1.2u l=0.45u
XMN3B na1 d na2 vss sg13_hv_nmos w=1.2u l=0.45u
XMN3C na2 dbn vss vss sg13_hv_nmos w=1.2u l=0.45u
XMP3A selpb p2 vdda vdda sg13_hv_pmos w=0.6u l=0.4u
XMP3B selpb d vdda vdda sg13_hv_pmos w=0.6u l=0.4u
XMP3C selpb dbn vdda vdda sg13_hv_pmos w=0.6u l=0.4u
XMI3N selp selpb vss vss sg13_hv_nmos w=0.6u l=0.45u
XMI3P selp selpb vdda vdda sg13_hv_pmos w=1.2u l=0.4u
* selnb = NAND3(p2, db, dn)
XMN4A selnb p2 nb1 vss sg13_hv_nmos w=1.2u l=0.45u
XMN4B nb1 db nb2 vss sg13_hv_nmos w=1.2u l=0.45u
XMN4C nb2 dn vss vss sg13_hv_nmos w=1.2u l=0.45u
XMP4A selnb p2 vdda vdda sg13_hv_pmos w=0.6u l=0.4u
XMP4B selnb db vdda vdda sg13_hv_pmos w=0.6u l=0.4u
XMP4C selnb dn vdda vdda sg13_hv_pmos w=0.6u l=0.4u
XMI4N seln selnb vss vss sg13_hv_nmos w=0.6u l=0.45u
XMI4P seln selnb vdda vdda sg13_hv_pmos w=1.2u l=0.4u

* ---- p side: Cs1p bottom plate ap, top plate bp ----
* input switch (p1): 2/0.45 and 4/0.4, about 1 kOhm; tau with 0.55 pF and the bridge well under 5 ns
XMS1PN up p1 ap vss sg13_hv_nmos w=2u l=0.45u
XMS1PP up p1b ap vdda sg13_hv_pmos w=4u l=0.4u
* reference switches (selp: refp, seln: refn): as the input switch
XMR1PN refp selp ap vss sg13_hv_nmos w=2u l=0.45u
XMR1PP refp selpb ap vdda sg13_hv_pmos w=4u l=0.4u
XMR2PN refn seln ap vss sg13_hv_nmos w=2u l=0.45u
XMR2PP refn selnb ap vdda sg13_hv_pmos w=4u l=0.4u
* top-plate switches: to vcmi on p1e, to vgp on p2e; 1/0.45 and 2/0.4 (small: their charge lands on the top plate)
XMS2PN vcmi p1e bp vss sg13_hv_nmos w=1u l=0.45u
XMS2PP vcmi p1eb bp vdda sg13_hv_pmos w=2u l=0.4u
XMS3PN vgp p2e bp vss sg13_hv_nmos w=1u l=0.45u
XMS3PP vgp p2eb bp vdda sg13_hv_pmos w=2u l=0.4u
* reset of Ci1p (rst): 1/0.45 and 2/0.4
XMRSPN vgp rst x1p vss sg13_hv_nmos w=1u l=0.45u
XMRSPP vgp rstb x1p vdda sg13_hv_pmos w=2u l=0.4u
* Cs1p: 10 units, top plate bp
XCS1P0 bp ap cap_cmim w=5.72u l=5.72u
XCS1P1 bp ap cap_cmim w=5.72u l=5.72u
XCS1P2 bp ap cap_cmim w=5.72u l=5.72u
XCS1P3 bp ap cap_cmim w=5.72u l=5.72u
XCS1P4 bp ap cap_cmim w=5.72u l=5.72u
XCS1P5 bp ap cap_cmim w=5.72u l=5.72u
XCS1P6 bp ap cap_cmim w=5.72u l=5.72u
XCS1P7 bp ap cap_cmim w=5.72u l=5.72u
XCS1P8 bp ap cap_cmim w=5.72u l=5.72u
XCS1P9 bp ap cap_cmim w=5.72u l=5.72u
* Ci1p: 25 units, top plate on the virtual ground vgp, bottom plate on the OTA output x1p
XCI1P00 vgp x1p cap_cmim w=5.72u l=5.72u
XCI1P01 vgp x1p cap_cmim w=5.72u l=5.72u
XCI1P02 vgp x1p cap_cmim w=5.72u l=5.72u
XCI1P03 vgp x1p cap_cmim w=5.72u l=5.72u
XCI1P04 vgp x1p cap_cmim w=5.72u l=5.72u
XCI1P05 vgp x1p cap_cmim w=5.72u l=5.72u
XCI1P06 vgp x1p cap_cmim w=5.72u l=5.72u
XCI1P07 vgp x1p cap_cmim w=5.72u l=5.72u
XCI1P08 vgp x1p cap_cmim w=5.72u l=5.72u
XCI1P09 vgp x1p cap_cmim w=5.72u l=5.72u
XCI1P10 vgp x1p cap_cmim w=5.72u l=5.72u
XCI1P11 vgp x1p cap_cmim w=5.72u l=5.72u
XCI1P12 vgp x1p cap_cmim w=5.72u l=5.72u
XCI1P13 vgp x1p cap_cmim w=5.72u l=5.72u
XCI1P14 vgp x1p cap_cmim w=5.72u l=5.72u
XCI1P15 vgp x1p cap_cmim w=5.72u l=5.72u
XCI1P16 vgp x1p cap_cmim w=5.72u l=5.72u
XCI1P17 vgp x1p cap_cmim w=5.72u l=5.72u
XCI1P18 vgp x1p cap_cmim w=5.72u l=5.72u
XCI1P19 vgp x1p cap_cmim w=5.72u l=5.72u
XCI1P20 vgp x1p cap_cmim w=5.72u l=5.72u
XCI1P21 vgp x1p cap_cmim w=5.72u l=5.72u
XCI1P22 vgp x1p cap_cmim w=5.72u l=5.72u
XCI1P23 vgp x1p cap_cmim w=5.72u l=5.72u
XCI1P24 vgp x1p cap_cmim w=5.72u l=5.72u

* ---- n side: mirror of the p side; Cs1n takes refn when d = 1 and refp when db = 1 ----
XMS1NN un p1 an vss sg13_hv_nmos w=2u l=0.45u
XMS1NP un p1b an vdda sg13_hv_pmos w=4u l=0.4u
XMR1NN refn selp an vss sg13_hv_nmos w=2u l=0.45u
XMR1NP refn selpb an vdda sg13_hv_pmos w=4u l=0.4u
XMR2NN refp seln an vss sg13_hv_nmos w=2u l=0.45u
XMR2NP refp selnb an vdda sg13_hv_pmos w=4u l=0.4u
XMS2NN vcmi p1e bn vss sg13_hv_nmos w=1u l=0.45u
XMS2NP vcmi p1eb bn vdda sg13_hv_pmos w=2u l=0.4u
XMS3NN vgn p2e bn vss sg13_hv_nmos w=1u l=0.45u
XMS3NP vgn p2eb bn vdda sg13_hv_pmos w=2u l=0.4u
XMRSNN vgn rst x1n vss sg13_hv_nmos w=1u l=0.45u
XMRSNP vgn rstb x1n vdda sg13_hv_pmos w=2u l=0.4u
XCS1N0 bn an cap_cmim w=5.72u l=5.72u
XCS1N1 bn an cap_cmim w=5.72u l=5.72u
XCS1N2 bn an cap_cmim w=5.72u l=5.72u
XCS1N3 bn an cap_cmim w=5.72u l=5.72u
XCS1N4 bn an cap_cmim w=5.72u l=5.72u
XCS1N5 bn an cap_cmim w=5.72u l=5.72u
XCS1N6 bn an cap_cmim w=5.72u l=5.72u
XCS1N7 bn an cap_cmim w=5.72u l=5.72u
XCS1N8 bn an cap_cmim w=5.72u l=5.72u
XCS1N9 bn an cap_cmim w=5.72u l=5.72u
XCI1N00 vgn x1n cap_cmim w=5.72u l=5.72u
XCI1N01 vgn x1n cap_cmim w=5.72u l=5.72u
XCI1N02 vgn x1n cap_cmim w=5.72u l=5.72u
XCI1N03 vgn x1n cap_cmim w=5.72u l=5.72u
XCI1N04 vgn x1n cap_cmim w=5.72u l=5.72u
XCI1N05 vgn x1n cap_cmim w=5.72u l=5.72u
XCI1N06 vgn x1n cap_cmim w=5.72u l=5.72u
XCI1N07 vgn x1n cap_cmim w=5.72u l=5.72u
XCI1N08 vgn x1n cap_cmim w=5.72u l=5.72u
XCI1N09 vgn x1n cap_cmim w=5.72u l=5.72u
XCI1N10 vgn x1n cap_cmim w=5.72u l=5.72u
XCI1N11 vgn x1n cap_cmim w=5.72u l=5.72u
XCI1N12 vgn x1n cap_cmim w=5.72u l=5.72u
XCI1N13 vgn x1n cap_cmim w=5.72u l=5.72u
XCI1N14 vgn x1n cap_cmim w=5.72u l=5.72u
XCI1N15 vgn x1n cap_cmim w=5.72u l=5.72u
XCI1N16 vgn x1n cap_cmim w=5.72u l=5.72u
XCI1N17 vgn x1n cap_cmim w=5.72u l=5.72u
XCI1N18 vgn x1n cap_cmim w=5.72u l=5.72u
XCI1N19 vgn x1n cap_cmim w=5.72u l=5.72u
XCI1N20 vgn x1n cap_cmim w=5.72u l=5.72u
XCI1N21 vgn x1n cap_cmim w=5.72u l=5.72u
XCI1N22 vgn x1n cap_cmim w=5.72u l=5.72u
XCI1N23 vgn x1n cap_cmim w=5.72u l=5.72u
XCI1N24 vgn x1n cap_cmim w=5.72u l=5.72u

* ---- estimated wire loads (to vss): plate nodes 3 fF, virtual grounds 5 fF, cross-over outputs 5 fF ----
cwap ap vss 3f
cwan an vss 3f
cwbp bp vss 3f
cwbn bn vss 3f
cwvgp vgp vss 5f
cwvgn vgn vss 5f
cwup up vss 5f
cwun un vss 5f
cwselp selp vss 2f
cwseln seln vss 2f
.ends int1_sc
