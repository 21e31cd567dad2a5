* comparator: StrongARM latch, NAND SR latch, hv down-shifter to vddd.
*
* pc high = evaluate, pc low = precharge (o1, o2, x1, x2 pulled to vdda). sp > sn discharges
* o1 first, which sets the NAND latch: d = 1 when sp > sn, db its complement. The latch holds
* while the StrongARM precharges (both inputs high), i.e. from the decision through p2 and into
* the next p1, until the next strobe. While the StrongARM resolves, o1 and o2 may both be low for
* a moment and the latch may show d = db = 1; once resolved, one of o1/o2 returns to vdda and
* d, db are clean complements (the reference decode is p2.d.!db, p2.db.!d).
* dl = d on vddd for the 1.2 V sequencer: hv inverter on vddd (its gate takes the 3.3 V swing)
* followed by a kit inverter.
* Input CM is vcmc ~ vdda/2; the summer (~0.45 pF a side) drives sp/sn.
* pcb is not used inside (NMOS tail and PMOS precharge both take pc); it stays in the port list of
* the plan of record so that the strobe's complement has a defined place to go.
.subckt comparator sp sn pc pcb d db dl vdda vddd vss
* input pair: sigma(dVt) = 7 mV.um/sqrt(WL) a device; W 8u L 1u gives 3.5 mV for the pair
* (8 samples at tt gave sigma 5.2 mV, 3 sigma ~16 mV of the 20 mV budget: the latch devices add
* ~3 mV rms after the pair's gain)
xm1 x1 sp t vss sg13_hv_nmos w=8u l=1u ng=2
xm2 x2 sn t vss sg13_hv_nmos w=8u l=1u ng=2
* tail: W 1u L 1u, ~0.1 mA peak: a gentle integration phase of a few ns (more gain before the latch
* regenerates, less kickback); the decision still resolves in a few ns against the 20 ns budget at slow
xmt t pc vss vss sg13_hv_nmos w=1u l=1u
* regenerative pair: NMOS W 2u L 1u (L for matching: 5 mV a device before the pair's gain),
* PMOS W 2u L 0.8u (4.5 mV.um, weighs least: it conducts last)
xm3 o1 o2 x1 vss sg13_hv_nmos w=2u l=1u
xm4 o2 o1 x2 vss sg13_hv_nmos w=2u l=1u
xm5 o1 o2 vdda vdda sg13_hv_pmos w=2u l=0.8u
xm6 o2 o1 vdda vdda sg13_hv_pmos w=2u l=0.8u
* precharge: W 0.5u L 1u restores o and x nodes to vdda in a few ns of pc low (the whole of p2 is
* available); edges no faster than needed
xp1 o1 pc vdda vdda sg13_hv_pmos w=0.5u l=1u
xp2 o2 pc vdda vdda sg13_hv_pmos w=0.5u l=1u
xp3 x1 pc vdda vdda sg13_hv_pmos w=0.5u l=1u
xp4 x2 pc vdda vdda sg13_hv_pmos w=0.5u l=1u
* isolation inverters: o1/o2 see the same load whatever the latch holds. (Driving the NAND latch
* straight from o1/o2 loaded the side whose NAND output would move with its Miller capacitance
* and gave ~20 mV of hysteresis toward the previous decision.) Minimum hv devices.
xi1p s1 o1 vdda vdda sg13_hv_pmos w=0.6u l=0.4u
xi1n s1 o1 vss vss sg13_hv_nmos w=0.3u l=0.45u
xi2p s2 o2 vdda vdda sg13_hv_pmos w=0.6u l=0.4u
xi2n s2 o2 vss vss sg13_hv_nmos w=0.3u l=0.45u
xj1p s1b s1 vdda vdda sg13_hv_pmos w=1u l=0.4u
xj1n s1b s1 vss vss sg13_hv_nmos w=0.5u l=0.45u
xj2p s2b s2 vdda vdda sg13_hv_pmos w=1u l=0.4u
xj2n s2b s2 vss vss sg13_hv_nmos w=0.5u l=0.45u
* NAND SR latch (s1b low, i.e. o1 low, sets d; s2b low sets db): minimum hv devices, series
* NMOS at 1u
xla1 dn s1b vdda vdda sg13_hv_pmos w=1u l=0.4u
xla2 dn dbn vdda vdda sg13_hv_pmos w=1u l=0.4u
xla3 dn s1b la vss sg13_hv_nmos w=1u l=0.45u
xla4 la dbn vss vss sg13_hv_nmos w=1u l=0.45u
xlb1 dbn s2b vdda vdda sg13_hv_pmos w=1u l=0.4u
xlb2 dbn dn vdda vdda sg13_hv_pmos w=1u l=0.4u
xlb3 dbn s2b lb vss sg13_hv_nmos w=1u l=0.45u
xlb4 lb dn vss vss sg13_hv_nmos w=1u l=0.45u
* output buffers (two inverters each, so d keeps the latch's polarity): the second stage
* drives the reference decode and the down-shifter (~30 fF with wire): N 0.5u / P 1u, ~1 ns edges
xbd1 dm dn vdda vdda sg13_hv_pmos w=1u l=0.4u
xbd2 dm dn vss vss sg13_hv_nmos w=0.5u l=0.45u
xbd3 d dm vdda vdda sg13_hv_pmos w=1u l=0.4u
xbd4 d dm vss vss sg13_hv_nmos w=0.5u l=0.45u
xbb1 dbm dbn vdda vdda sg13_hv_pmos w=1u l=0.4u
xbb2 dbm dbn vss vss sg13_hv_nmos w=0.5u l=0.45u
xbb3 db dbm vdda vdda sg13_hv_pmos w=1u l=0.4u
xbb4 db dbm vss vss sg13_hv_nmos w=0.5u l=0.45u
* down-shifter: hv inverter on vddd from the latch output dn (= d) gives dlb = !d on vddd; a kit
* inverter restores dl = d.
* PMOS W 2u: only 1.08 V of gate drive at slow; its gate sees up to vdda (off at +2.5 V).
xdl1 dlb dn vddd vddd sg13_hv_pmos w=2u l=0.4u
xdl2 dlb dn vss vss sg13_hv_nmos w=0.5u l=0.45u
xdl3 dl dlb vddd vss sg13g2_inv_1
* estimated wire loads (~15 um each)
cwo1 o1 vss 2f
cwo2 o2 vss 2f
cwdn dn vss 2f
cwdbn dbn vss 2f
cwx1 x1 vss 2f
cwx2 x2 vss 2f
cwt t vss 2f
cws1 s1 vss 2f
cws2 s2 vss 2f
cwd d vss 5f
cwdb db vss 5f
.ends comparator
