offset: input offset of the front end (bias, ota, int1_sc), input shorted, both polarity states
* The bridge input is shorted (both legs at vdda/2 through 2.5 kOhm; `vdiff` plants a differential input for the
* known-answer runs of review R8). The decision runs 1,0,0,1 repeated from each reset (R8: x1 then averages 0 and
* is the same in both states, so a finite-gain leak adds no drift). Clocks 0..3: reset with pol = 0; clocks 4..19:
* state A (pol = 0); clocks 20..21: reset, pol rises in the middle of it; clocks 22..37: state B (pol = 1).
* x1 is written to x1.txt; benches/offset_post.py samples it at the end of each clock, fits the drift in each
* state (python/tempbridge/slopefit.py) and prints vos_cancelled_uv and vos_uncancelled_uv.
* Phases come from bench sources with 1 ns edges at the plan's timing (p1 0..240 ns, p1e falls 5 ns earlier,
* p2 250..495 ns, p2e falls 5 ns earlier); the OTA's load is the next stage's, int2 and the summer, as 0.45 pF of
* kit MIM a side.
.include $ROOT/cells/int1.spice
.param vdiff=0
* the simulator's tolerances are tightened: x1 drifts by c1*vos, about 50 uV a clock for 100 uV (KLU: the
* same solution, factored some 7 % faster than by ngspice's default solver)
.options reltol=1e-5 vntol=1e-8 klu

vdda vdda 0 {vdd}
ibias vdda ib 10u
xbias ib vbp1 vbp2 vbcp vbcn vbn1 vbn2 vcmi vcmo vcmc vdda 0 bias

* shorted bridge, 2.5 kOhm a leg
vip bp 0 {vdd/2+vdiff/2}
vin bn 0 {vdd/2-vdiff/2}
rip bp inp 2.5k
rin bn inn 2.5k
* reference 1.0 V about vdda/2 through 100 Ohm, 20 pF at the pins
vrp rp 0 {vdd/2+0.5}
vrn rn 0 {vdd/2-0.5}
rrp rp refp 100
rrn rn refn 100
crp refp 0 20p
crn refn 0 20p

* phases, 3.3 V, 1 ns edges, 50 Ohm drivers
vp1 p1s 0 pulse(0 {vdd} 0 1n 1n 239n 500n)
vp1b p1bs 0 pulse({vdd} 0 0 1n 1n 239n 500n)
vp1e p1es 0 pulse(0 {vdd} 0 1n 1n 234n 500n)
vp1eb p1ebs 0 pulse({vdd} 0 0 1n 1n 234n 500n)
vp2 p2s 0 pulse(0 {vdd} 250n 1n 1n 244n 500n)
vp2b p2bs 0 pulse({vdd} 0 250n 1n 1n 244n 500n)
vp2e p2es 0 pulse(0 {vdd} 250n 1n 1n 239n 500n)
vp2eb p2ebs 0 pulse({vdd} 0 250n 1n 1n 239n 500n)
rp1 p1s p1 50
rp1b p1bs p1b 50
rp1e p1es p1e 50
rp1eb p1ebs p1eb 50
rp2 p2s p2 50
rp2b p2bs p2b 50
rp2e p2es p2e 50
rp2eb p2ebs p2eb 50
* rst: clocks 0..3 and 20..21 (changes at the clock edge, as the sequencer gives it); pol rises at clock 21
vrst rsts 0 pwl(0 {vdd} 2.001u {vdd} 2.002u 0 10.001u 0 10.002u {vdd} 11.001u {vdd} 11.002u 0)
vrstb rstbs 0 pwl(0 0 2.001u 0 2.002u {vdd} 10.001u {vdd} 10.002u 0 11.001u 0 11.002u {vdd})
vpol pols 0 pwl(0 0 10.501u 0 10.502u {vdd})
vpolb polbs 0 pwl(0 {vdd} 10.501u {vdd} 10.502u 0)
rrst rsts rst 50
rrstb rstbs rstb 50
rpol pols pol 50
rpolb polbs polb 50
* decision, 1,0,0,1 repeated from clock 4 and from clock 22 (alternating in the reset clocks), changing 210 ns
* into each clock as the comparator's latch does; driven through 1 kOhm. (Pattern typed from that rule.)
vd dd 0 pwl(0 {vdd} 0.710u {vdd} 0.711u 0 1.210u 0 1.211u {vdd} 1.710u {vdd} 1.711u 0 2.210u 0 2.211u {vdd}
+ 2.710u {vdd} 2.711u 0 3.710u 0 3.711u {vdd} 4.710u {vdd} 4.711u 0 5.710u 0 5.711u {vdd} 6.710u {vdd} 6.711u 0
+ 7.710u 0 7.711u {vdd} 8.710u {vdd} 8.711u 0 9.710u 0 9.711u {vdd} 10.710u {vdd} 10.711u 0 11.210u 0 11.211u
+ {vdd} 11.710u {vdd} 11.711u 0 12.710u 0 12.711u {vdd} 13.710u {vdd} 13.711u 0 14.710u 0 14.711u {vdd} 15.710u
+ {vdd} 15.711u 0 16.710u 0 16.711u {vdd} 17.710u {vdd} 17.711u 0 18.710u 0 18.711u {vdd})
vdb ddb 0 pwl(0 0 0.710u 0 0.711u {vdd} 1.210u {vdd} 1.211u 0 1.710u 0 1.711u {vdd} 2.210u {vdd} 2.211u 0
+ 2.710u 0 2.711u {vdd} 3.710u {vdd} 3.711u 0 4.710u 0 4.711u {vdd} 5.710u {vdd} 5.711u 0 6.710u 0 6.711u {vdd}
+ 7.710u {vdd} 7.711u 0 8.710u 0 8.711u {vdd} 9.710u {vdd} 9.711u 0 10.710u 0 10.711u {vdd} 11.210u {vdd}
+ 11.211u 0 11.710u 0 11.711u {vdd} 12.710u {vdd} 12.711u 0 13.710u 0 13.711u {vdd} 14.710u {vdd} 14.711u 0
+ 15.710u 0 15.711u {vdd} 16.710u {vdd} 16.711u 0 17.710u 0 17.711u {vdd} 18.710u {vdd} 18.711u 0)
rd dd d 1k
rdb ddb db 1k

xi1 inp inn refp refn pol polb d db p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb vcmi vcmo vbp1 vbcp vbcn vbn1
+ up un x1p x1n vdda 0 int1
* next stage's load: int2's Cs2 and the summer's x1 capacitors, about 0.45 pF a side of kit MIM
xclp x1p 0 cap_cmim w=17u l=17u
xcln x1n 0 cap_cmim w=17u l=17u

.tran 1n 19u
.save v(x1p) v(x1n)
.control
run
let x1 = v(x1p) - v(x1n)
wrdata x1.txt x1
.endc
.end
