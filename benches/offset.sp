offset: input offset of the front end (bias, ota, int1_sc), input shorted, both polarity states
* The bridge input is shorted (both legs at vdda/2 through 2.5 kOhm; `vdiff` plants a differential input for the
* known-answer runs of review R8). The decision runs 1,0,0,1 repeated from each reset (R8: x1 then averages 0 and
* is the same in both states, so a finite-gain leak adds no drift). The deck starts from a supply ramp (review
* R18): vdda, the bias current, the bridge and the reference rise from 0 over 1 us, and clock 0 starts at
* T0 = 1.5 us. Clocks 0..1: the wake (the wake line, gated by the phases as clkgen gates it, recharges the OTA's
* CMFB capacitors in the non-overlap gaps; here it is also high all through the ramp, where the bench's phases
* are both low, so the capacitors start at their rest charge); clocks 0..3: reset with pol = 0 (in
* 2..3 the OTA's CM loop is closed, as in every reset); clocks 4..19: state A (pol = 0); clocks 20..21: reset,
* pol rises in the middle of it; clocks 22..37: state B (pol = 1).
* x1 is written to x1.txt with its time counted from T0 (clock k starts at k*500 ns in that file);
* benches/offset_post.py samples it at the end of each clock, fits the drift in each state
* (python/tempbridge/slopefit.py) and prints vos_cancelled_uv and vos_uncancelled_uv.
* Phases come from bench sources with 2 ns edges at the plan's timing (p1 0..241 ns, p1e falls 5 ns earlier,
* p2 250..496 ns, p2e falls 5 ns earlier, each time where an edge ends); the OTA's load is the next stage's, int2
* and the summer, as 0.45 pF of kit MIM a side. With 1 ns edges one mismatch sample (slow, sample 4) stopped with
* 'timestep too small' at the end of a p2 edge (the kit's PSP runaway: docs/design-notes.md, section Whole chip);
* clkgen's lines switch in about 0.4 ns; the edge's rate moves how each switch's channel charge splits between
* its two sides, and the row reads what of it the polarity swap leaves.
.include $ROOT/cells/int1.spice
.param vdiff=0
.param t0=1.5u
* the simulator's tolerances are tightened: x1 drifts by c1*vos, about 50 uV a clock for 100 uV (KLU: the
* same solution, factored some 7 % faster than by ngspice's default solver)
.options reltol=1e-5 vntol=1e-8 klu

vdda vdda 0 pwl(0 0 1u {vdd})
* bias current: parameter ib, 10 uA unless signoff sets it (the ibias crossings)
.param ib=10u
ibias vdda ib pwl(0 0 1u {ib})
xbias ib vbp1 vbp2 vbcp vbcn vbn1 vbn2 vcmi vcmo vcmc vdda 0 bias

* shorted bridge, 2.5 kOhm a leg, on vdda
eip bp 0 vdda 0 {0.5+vdiff/(2*vdd)}
ein bn 0 vdda 0 {0.5-vdiff/(2*vdd)}
rip bp inp 2.5k
rin bn inn 2.5k
* reference 1.0 V about vdda/2 (both scaled with the supply during the ramp) through 100 Ohm, 20 pF at the pins
erp rp 0 vdda 0 {0.5+0.5/vdd}
ern rn 0 vdda 0 {0.5-0.5/vdd}
rrp rp refp 100
rrn rn refn 100
crp refp 0 20p
crn refn 0 20p

* phases, 3.3 V, 1 ns edges, 50 Ohm drivers, from T0; each complement is vdda less its phase
vp1 p1s 0 pulse(0 {vdd} {t0} 2n 2n 237n 500n)
vp1e p1es 0 pulse(0 {vdd} {t0} 2n 2n 232n 500n)
vp2 p2s 0 pulse(0 {vdd} {t0+250n} 2n 2n 242n 500n)
vp2e p2es 0 pulse(0 {vdd} {t0+250n} 2n 2n 237n 500n)
ep1b p1bs 0 vdda p1s 1
ep1eb p1ebs 0 vdda p1es 1
ep2b p2bs 0 vdda p2s 1
ep2eb p2ebs 0 vdda p2es 1
rp1 p1s p1 50
rp1b p1bs p1b 50
rp1e p1es p1e 50
rp1eb p1ebs p1eb 50
rp2 p2s p2 50
rp2b p2bs p2b 50
rp2e p2es p2e 50
rp2eb p2ebs p2eb 50
* rst (with the supply during the ramp): clocks 0..3 and 20..21 (changes at the clock edge, as the sequencer
* gives it); pol rises in clock 21, in the middle of reset B, with a 5 ns edge: it has no timing there, and a
* 1 ns edge stopped one mismatch sample of the known-answer run with 'timestep too small' (the kit's PSP
* runaway over a fast edge: docs/design-notes.md, section Whole chip). Times after T0.
vrst rsts 0 pwl(0 0 1u {vdd} {t0+2.001u} {vdd} {t0+2.002u} 0 {t0+10.001u} 0 {t0+10.002u} {vdd} {t0+11.001u} {vdd}
+ {t0+11.002u} 0)
erstb rstbs 0 vdda rsts 1
vpol pols 0 pwl(0 0 {t0+10.5u} 0 {t0+10.505u} {vdd})
epolb polbs 0 vdda pols 1
rrst rsts rst 50
rrstb rstbs rstb 50
rpol pols pol 50
rpolb polbs polb 50
* the wake line: the sequencer's cmrst (envelope cme: from the start until p2 of clock 1) AND NOT p1 AND NOT p2,
* as clkgen's NOR3 makes it
vcme cme 0 pwl(0 1 {t0+0.99u} 1 {t0+0.991u} 0)
bcmr cmrst 0 v = v(vdda)*v(cme)*(1 - v(p1s)/{vdd})*(1 - v(p2s)/{vdd})
ecmrb cmrstb 0 vdda cmrst 1
* decision, 1,0,0,1 repeated from clock 4 and from clock 22 (alternating in the reset clocks), changing 210 ns
* into each clock as the comparator's latch does; driven through 1 kOhm. The pattern (typed from that rule) is
* in clock time, delayed by T0, and scaled with the supply.
vd dpat 0 pwl(0 1 0.710u 1 0.711u 0 1.210u 0 1.211u 1 1.710u 1 1.711u 0 2.210u 0 2.211u 1
+ 2.710u 1 2.711u 0 3.710u 0 3.711u 1 4.710u 1 4.711u 0 5.710u 0 5.711u 1 6.710u 1 6.711u 0
+ 7.710u 0 7.711u 1 8.710u 1 8.711u 0 9.710u 0 9.711u 1 10.710u 1 10.711u 0 11.210u 0 11.211u
+ 1 11.710u 1 11.711u 0 12.710u 0 12.711u 1 13.710u 1 13.711u 0 14.710u 0 14.711u 1 15.710u
+ 1 15.711u 0 16.710u 0 16.711u 1 17.710u 1 17.711u 0 18.710u 0 18.711u 1) td={t0}
bd dd 0 v = v(vdda)*v(dpat)
bdb ddb 0 v = v(vdda)*(1 - v(dpat))
rd dd d 1k
rdb ddb db 1k

xi1 inp inn refp refn pol polb d db p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb cmrst cmrstb vcmi vcmo vbp1 vbcp
+ vbcn vbn1 up un x1p x1n vdda 0 int1
* next stage's load: int2's Cs2 and the summer's x1 capacitors, about 0.45 pF a side of kit MIM
xclp x1p 0 cap_cmim w=17u l=17u
xcln x1n 0 cap_cmim w=17u l=17u

.tran 1n 20.5u
.save v(x1p) v(x1n)
.control
run
let x1 = v(x1p) - v(x1n)
* time from T0, the start of clock 0
let tclk = time - 1.5e-6
setscale tclk
wrdata x1.txt x1
.endc
.end
