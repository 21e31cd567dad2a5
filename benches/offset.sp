offset: input offset of the front end (bias, ota, int1_sc), input shorted, both polarity states
* The bridge input is shorted (both legs at vdda/2 through 2.5 kOhm; `vdiff` plants a differential input for the
* known-answer runs of review R8). The decision runs 1,0,0,1 repeated from each state's first clock (R8: x1 then
* averages 0 and is the same in both states, so a finite-gain leak adds no drift).
* Timing: the sequencer's shortest conversion after power-up (rtl/sequencer.sv). vdda, the bias current, the bridge
* and the reference rise from 0 over 1 us with rst_n low (review R18: rst and the wake line cmrst high, the phases
* low); clock 0 starts at T0 = 1.5 us. Clocks 0..11: the 12-clock wake (cmrst high in clocks 0..3, gated by the
* phases as clkgen gates it: the OTA's CMFB capacitors recharge in the non-overlap gaps; then the CM loop settles
* with rst high); clock 12: idle (rst high, a start is taken at the end of it); clocks 13..14: reset of the first state; clocks 15..30: the first state; clocks 31..32: reset,
* pol changes between them; clocks 33..48: the second state. rst, pol and cmrst change 10 ns before a clock starts,
* where the sequencer's flip-flops and clkgen's shifters put them (clk rises about 12 ns before p1, clkgen_t).
* `order` = 0 (the product's): pol = 0 (state A) first, then pol = 1 (state B); `order` = 1 runs B first, for the
* runs that tell a drift in time from a polarity term (review R19). `wait` adds idle clocks after the wake (a later
* start than the sequencer's shortest; everything from clock 13 on moves by wait clocks). The locked rows run
* order 0, wait 0.
* x1 = x1p - x1n, pol and rst are written to x1.txt with time counted from T0 (clock k starts at k*500 ns there);
* benches/offset_post.py finds each state's clocks from rst and pol, samples x1 late in p2 of each clock, fits the
* drift of each state (python/tempbridge/slopefit.py) and prints vos_cancelled_uv and vos_uncancelled_uv.
* Phases at the plan's timing (each time where an edge ends: p1 0..241 ns, p1e falls 5 ns earlier, p2 250..496 ns,
* p2e falls 5 ns earlier) with the edges clkgen's single-inverter line drivers make (about 0.4 ns 10-90 %, review
* R22): a linear ramp of 0.66 ns from a pulse source, which puts breakpoints at both ends of every edge, shaped by
* smoothstep s(x) = x^2 (3 - 2x) (10-90 % in 0.61 of the ramp; no corner in the slope, unlike a bare ramp) and
* scaled with vdda; each complement is vdda less its phase. The OTA's load is the next stage's, int2 and the
* summer, as 0.45 pF of kit MIM a side.
.include $ROOT/cells/int1.spice
.param vdiff=0
.param t0=1.5u
.param order=0
.param wait=0
* edge ramp: smoothstep over tr has 10-90 % = 0.61 tr = 0.40 ns
.param tr=0.66n
.func ss(x) {x*x*(3-2*x)}
* tolerances: x1 drifts by c1*vos a clock, 0.4 uV for 1 uV of offset, so reltol 1e-5 (15 uV on a 1.5 V node) with
* a 1 ns step limit (gear, from signoff). abstol 1e-10: at the default 1 pA some device current of the kit's PSP
* never met the current test within a few Newton iterations (12 iterations a time point, 5 minutes a run at tt); at
* 10 pA 5, at 100 pA 3.3. Nominal runs, cancelled offset: tt -5.40 (1 pA), -5.59 (10 pA), -5.55 (100 pA), -5.73 uV
* (1 nA); cold -8.58, -7.48, -7.47, -7.38 uV. reltol 1e-6 stopped at cold ('timestep too small', 3.2 us after T0);
* reltol 1e-4 with a 5 ns limit moved tt by -0.37 uV and took more Newton iterations a point. KLU: the same
* solution, factored faster than by ngspice's default solver.
.options reltol=1e-5 vntol=1e-8 abstol=1e-10 klu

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

* phases: 0..1 ramps (breakpoints at each edge's ends), shaped and scaled, through 1 kOhm onto the lines: about the
* output resistance of clkgen's single-inverter line drivers (N 1u, P 2u); through 50 Ohm, a stiffer source than any
* driver, one mismatch draw at fast stopped at a p2 edge with a PMOS gate's iterate at -13.5 V (docs/design-notes.md,
* section Offset bench)
vr1 r1 0 pulse(0 1 {t0+2n-tr} {tr} {tr} {239n-tr} 500n)
vr1e r1e 0 pulse(0 1 {t0+2n-tr} {tr} {tr} {234n-tr} 500n)
vr2 r2 0 pulse(0 1 {t0+252n-tr} {tr} {tr} {244n-tr} 500n)
vr2e r2e 0 pulse(0 1 {t0+252n-tr} {tr} {tr} {239n-tr} 500n)
bp1 p1s 0 v = v(vdda)*ss(v(r1))
bp1b p1bs 0 v = v(vdda)*(1 - ss(v(r1)))
bp1e p1es 0 v = v(vdda)*ss(v(r1e))
bp1eb p1ebs 0 v = v(vdda)*(1 - ss(v(r1e)))
bp2 p2s 0 v = v(vdda)*ss(v(r2))
bp2b p2bs 0 v = v(vdda)*(1 - ss(v(r2)))
bp2e p2es 0 v = v(vdda)*ss(v(r2e))
bp2eb p2ebs 0 v = v(vdda)*(1 - ss(v(r2e)))
rp1 p1s p1 1k
rp1b p1bs p1b 1k
rp1e p1es p1e 1k
rp1eb p1ebs p1eb 1k
rp2 p2s p2 1k
rp2b p2bs p2b 1k
rp2e p2es p2e 1k
rp2eb p2ebs p2eb 1k
* rst (0..1, shaped and scaled with the supply, so high through the ramp): clocks 0..14 and 31..32, changing 10 ns
* before the clock, 1 ns edges (clkgen's rst drivers on the integrators' reset gates)
vrst rstc 0 pwl(0 1 {t0+wait*500n+7.49u} 1 {t0+wait*500n+7.491u} 0 {t0+wait*500n+15.49u} 0
+ {t0+wait*500n+15.491u} 1 {t0+wait*500n+16.49u} 1 {t0+wait*500n+16.491u} 0)
brst rsts 0 v = v(vdda)*ss(v(rstc))
brstb rstbs 0 v = v(vdda)*(1 - ss(v(rstc)))
* pol changes between the two reset clocks of the second reset (10 ns before clock 32), with a 5 ns edge: it has no
* timing there, and a 1 ns edge stopped one mismatch sample (the kit's PSP runaway over a fast edge:
* docs/design-notes.md, section Whole chip). order = 1 inverts it.
vpol polc 0 pwl(0 0 {t0+wait*500n+15.99u} 0 {t0+wait*500n+15.995u} 1)
bpol pols 0 v = v(vdda)*ss({order} + (1 - 2*{order})*v(polc))
bpolb polbs 0 v = v(vdda)*(1 - ss({order} + (1 - 2*{order})*v(polc)))
rrst rsts rst 50
rrstb rstbs rstb 50
rpol pols pol 50
rpolb polbs polb 50
* the wake line: the sequencer's cmrst (envelope cme: from the start to 10 ns before clock 4) AND NOT p1 AND NOT p2,
* as clkgen's NOR3 makes it
vcme cme 0 pwl(0 1 {t0+1.99u} 1 {t0+1.991u} 0)
bcmr cmrst 0 v = v(vdda)*v(cme)*(1 - ss(v(r1)))*(1 - ss(v(r2)))
bcmrb cmrstb 0 v = v(vdda) - v(cmrst)
* decision: 1,0,0,1 repeated from the first clock of each state, alternating in the reset clocks (ending 0 before
* each state), changing 210 ns into each clock as the comparator's latch does, 1 ns edges, driven through 1 kOhm.
* The pattern (typed from that rule) is in clock time, delayed by T0, and scaled with the supply.
vd dpat 0 pwl(0 0 0.710u 0 0.711u 1 1.210u 1 1.211u 0 1.710u 0 1.711u 1 2.210u 1 2.211u 0 2.710u 0 2.711u 1
+ 3.210u 1 3.211u 0 3.710u 0 3.711u 1 4.210u 1 4.211u 0 4.710u 0 4.711u 1 5.210u 1 5.211u 0 5.710u 0 5.711u 1
+ 6.210u 1 6.211u 0 6.710u 0 6.711u 1 7.210u 1 7.211u 0 7.710u 0 7.711u 1 8.210u 1 8.211u 0 9.210u 0 9.211u 1
+ 10.210u 1 10.211u 0 11.210u 0 11.211u 1 12.210u 1 12.211u 0 13.210u 0 13.211u 1 14.210u 1 14.211u 0 15.210u 0
+ 15.211u 1 16.210u 1 16.211u 0 16.710u 0 16.711u 1 17.210u 1 17.211u 0 18.210u 0 18.211u 1 19.210u 1 19.211u 0
+ 20.210u 0 20.211u 1 21.210u 1 21.211u 0 22.210u 0 22.211u 1 23.210u 1 23.211u 0 24.210u 0 24.211u 1) td={t0+wait*500n}
bd dd 0 v = v(vdda)*ss(v(dpat))
bdb ddb 0 v = v(vdda)*(1 - ss(v(dpat)))
rd dd d 1k
rdb ddb db 1k

xi1 inp inn refp refn pol polb d db p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb cmrst cmrstb vcmi vcmo vbp1 vbcp
+ vbcn vbn1 up un x1p x1n vdda 0 int1
* next stage's load: int2's Cs2 and the summer's x1 capacitors, about 0.45 pF a side of kit MIM
xclp x1p 0 cap_cmim w=17u l=17u
xcln x1n 0 cap_cmim w=17u l=17u

* start: every source is 0 at t = 0, so every node is at 0 V; uic takes that state as it is (at zero supply the
* kit's PSP devices conduct nothing, the DC matrix is singular at vbp2 and ngspice fell back to a transient
* operating point at cold)
.tran 1n {t0+wait*500n+24.5u} 0 1n uic
.save v(x1p) v(x1n) v(pol) v(rst)
.control
run
let x1 = v(x1p) - v(x1n)
* time from T0, the start of clock 0
let tclk = time - 1.5e-6
setscale tclk
wrdata x1.txt x1 v(pol) v(rst)
* the run's cost, for benches/offset_post.py (tran_points, tran_iterations, tran_cpu_s)
rusage traniter tranpoints trantime > rusage.txt
.endc
.end
