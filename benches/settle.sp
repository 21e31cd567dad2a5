settle: settling of integrator 1 on clkgen's own phases and the comparator's own decision, largest step
* Two identical copies of the front end (bias, clkgen, int1 loaded by int2, the summer and the comparator) run side
* by side from the same supply ramp and reset. Copy A has the 2 MHz clock; copy B's clock stays low from the fall in
* clock 1 to the end, so its p2 of clock 1 is stretched and its x1 1.15 us into that p2 is the settled value of the
* same circuit and the same step.
* Largest step: the input is held at u = +400 mV (+0.4 Vref) from reset. Clock 0 starts at x1 = x2 = 0, so
* y = u > 0, d = 1 and x1 falls by c1*(0.4 - 1) to -0.24 V. In clock 1, y = u + a1*x1 = 0.4 - 5*0.24 = -0.8 Vref,
* the comparator decides d = 0 (v = -1) with the input at its positive end, and integrator 1 steps by
* c1*(u - v) = 0.4*1.4 = +0.56 V, the largest |u - v| the loop makes over +-400 mV. That p2 is the one measured.
* The decision comes from each copy's comparator, strobed by its clkgen's pc, as in the chip (cells/tempbridge.spice);
* the reference switch closes at p2*db*!d, so the window starts at the later of p2 and the latch's resolution.
* err_pct = 100 * |(x1A at the reference-switch edge + 200 ns - x1A before) - step| / step, where step is
*   x1B settled - x1B before (both copies hold the same x1 before clock 1's p2).
* window_ns is copy A's integration window: the reference-switch edge (seln, d = 0) to the fall of p2e, both at
*   {vdd}/2. latch_lead_ns is how long before that edge copy A's latch resolved (d fell): positive, p2 starts the
*   window; near 0, the latch does. A window outside 150 to 245 ns, a decision other than d = 0 in clock 1 (seln
*   does not rise), or a step more than 10 % off 0.56 V prints no err_pct and ends the run with exit code 1.
.include $ROOT/cells/int1.spice
.include $ROOT/cells/int2.spice

* PSP (the kit's MOS, an OSDI device) has no voltage limiting: a large time step across the onset of a fast edge
* let a Newton iterate run to ~1e7 V, PSP returned NaN and every retry started from it ('timestep too small' at
* cold). chgtol 1e-17 makes the truncation-error control resolve the onset of every small node's edge; reltol
* 1e-3 keeps the run to minutes (docs/design-notes.md, section Settle bench). gear stays from the configuration.
.options reltol=1e-3 chgtol=1e-17

* supplies ramp from 0 (as in the chip), so that the operating point is the trivial one at t = 0
vdda vdda 0 pwl(0 0 0.4u {vdd})
vddd vddd 0 pwl(0 0 0.4u {vddd})
* the edge threshold, {vdd}/2, for the .control block
.csparam vhalf = {vdd/2}

* clock: 1.2 V, 1 ns edges, through kit buffers, high for duty of each 500 ns period (parameter duty, 0.5; the
* architecture's range is 0.45 to 0.55). Clock k starts at 2 + 0.5*k us (rst falls in clock 0).
.param duty=0.5
* Copy A stops high at 3 us (the p1 of clock 2: nothing after it is read); copy B stays low from 2.75 us.
vclka ca 0 pwl(0 0 0.5u 0 0.501u {vddd} {0.5u+duty*0.5u} {vddd} {0.501u+duty*0.5u} 0 1u 0 1.001u {vddd} {1u+duty*0.5u} {vddd} {1.001u+duty*0.5u} 0
+ 1.5u 0 1.501u {vddd} {1.5u+duty*0.5u} {vddd} {1.501u+duty*0.5u} 0 2u 0 2.001u {vddd} {2u+duty*0.5u} {vddd} {2.001u+duty*0.5u} 0
+ 2.5u 0 2.501u {vddd} {2.5u+duty*0.5u} {vddd} {2.501u+duty*0.5u} 0 3u 0 3.001u {vddd})
vclkb cb 0 pwl(0 0 0.5u 0 0.501u {vddd} {0.5u+duty*0.5u} {vddd} {0.501u+duty*0.5u} 0 1u 0 1.001u {vddd} {1u+duty*0.5u} {vddd} {1.001u+duty*0.5u} 0
+ 1.5u 0 1.501u {vddd} {1.5u+duty*0.5u} {vddd} {1.501u+duty*0.5u} 0 2u 0 2.001u {vddd} {2u+duty*0.5u} {vddd} {2.001u+duty*0.5u} 0
+ 2.5u 0 2.501u {vddd} {2.5u+duty*0.5u} {vddd} {2.501u+duty*0.5u} 0)
xbca clka ca vddd 0 sg13g2_buf_2
xbcb clkb cb vddd 0 sg13g2_buf_2
* rst (1.2 V) high until the clock edge at 2 us, as the sequencer gives it; pol = 0. The wake line cmrst (1.2 V)
* high until the clock edge at 1 us: the OTAs' CMFB capacitors are recharged in the non-overlap gaps of the
* clock from 0.5 us (clkgen gates it with the phases), and the CM loops are closed for the two reset clocks
* from 1 us, as after the sequencer's wake
vrst rs 0 pwl(0 {vddd} 2.002u {vddd} 2.003u 0)
xbrst rst rs vddd 0 sg13g2_buf_2
vcmr cmrs 0 pwl(0 {vddd} 1.002u {vddd} 1.003u 0)
xbcmr cmrst cmrs vddd 0 sg13g2_buf_2
vpol pl 0 0
xbpol pol pl vddd 0 sg13g2_buf_2

* bridge: +400 mV about vdda/2, 2.5 kOhm a leg; reference 1.0 V about vdda/2 through 100 Ohm, 20 pF at the pins
ebr bcm 0 vdda 0 0.5
vip bp bcm 0.2
vin bcm bn 0.2
rip bp inp 2.5k
rin bn inn 2.5k
vrp rp bcm 0.5
vrn bcm rn 0.5
rrp rp refp 100
rrn rn refn 100
crp refp 0 20p
crn refn 0 20p
* bias current: parameter ib, 10 uA unless signoff sets it (the ibias crossings)
.param ib=10u
ibias vdda iba pwl(0 0 0.4u {ib})
ibibs vdda ibb pwl(0 0 0.4u {ib})

* ---- copy A (the cells instanced as in cells/tempbridge.spice) ----
xbiasa iba vbp1a vbp2a vbcpa vbcna vbn1a vbn2a vcmia vcmoa vcmca vdda 0 bias
xclkga clka pol rst cmrst p1a p1ba p1ea p1eba pca pcba p2a p2ba p2ea p2eba polha polbha rstha rstbha cmrstha
+ cmrstbha vddd vdda 0 clkgen
xi1a inp inn refp refn polha polbha da dba p1a p1ba p1ea p1eba p2a p2ba p2ea p2eba rstha rstbha cmrstha cmrstbha
+ vcmia vcmoa vbp1a vbcpa vbcna vbn1a upa una x1pa x1na vdda 0 int1
xi2a x1pa x1na p1a p1ba p1ea p1eba p2a p2ba p2ea p2eba rstha rstbha cmrstha cmrstbha vcmia vcmoa vbp2a vbcpa
+ vbcna vbn2a x2pa x2na vdda 0 int2
xsuma upa una x1pa x1na x2pa x2na p1a p1ba p2a p2ba vcmca spa sna vdda 0 summer
xcmpa spa sna pca pcba da dba dla vdda vddd 0 comparator

* ---- copy B (p2 of clock 1 stretched) ----
xbiass ibb vbp1s vbp2s vbcps vbcns vbn1s vbn2s vcmis vcmos vcmcs vdda 0 bias
xclkgs clkb pol rst cmrst p1s p1bs p1es p1ebs pcs pcbs p2s p2bs p2es p2ebs polhs polbhs rsths rstbhs cmrsths
+ cmrstbhs vddd vdda 0 clkgen
xi1s inp inn refp refn polhs polbhs ds dbs p1s p1bs p1es p1ebs p2s p2bs p2es p2ebs rsths rstbhs cmrsths cmrstbhs
+ vcmis vcmos vbp1s vbcps vbcns vbn1s ups uns x1ps x1ns vdda 0 int1
xi2s x1ps x1ns p1s p1bs p1es p1ebs p2s p2bs p2es p2ebs rsths rstbhs cmrsths cmrstbhs vcmis vcmos vbp2s vbcps
+ vbcns vbn2s x2ps x2ns vdda 0 int2
xsums ups uns x1ps x1ns x2ps x2ns p1s p1bs p2s p2bs vcmcs sps sns vdda 0 summer
xcmps sps sns pcs pcbs ds dbs dls vdda vddd 0 comparator

.tran 1n 3.9u 0 2n
.save v(x1pa) v(x1na) v(x1ps) v(x1ns) v(p2ea) v(xi1a.xsc.seln) v(da)
.control
run
* the run's cost as ngspice counts it, printed by benches/cost_post.py (tran_points, tran_iterations, tran_cpu_s)
rusage traniter tranpoints trantime > rusage.txt
* sentinels: a measure that fails keeps them, and the checks below then fail the run
let tref = 0
let tend = 0
let tdec = 0
let x1a = v(x1pa) - v(x1na)
let x1b = v(x1ps) - v(x1ns)
* reference-switch edge (seln, since d = 0) and end of the window (p2e falls), copy A, clock 1 (p2 from 2.75 us)
meas tran tref when v(xi1a.xsc.seln)=$&vhalf rise=1 from=2.6u
meas tran tend when v(p2ea)=$&vhalf fall=1 from=2.8u
* the latch's decision in clock 1 (d falls to 0), to say whether it or p2 starts the window
meas tran tdec when v(da)=$&vhalf fall=1 from=2.6u
let t200 = tref + 200e-9
meas tran x1a_200 find x1a at=$&t200
meas tran x1a_0 find x1a at=2.7u
meas tran x1b_0 find x1b at=2.7u
meas tran x1b_end find x1b at=3.9u
let window = (tend - tref) * 1e9
let lead = (tref - tdec) * 1e9
let step = x1b_end - x1b_0
let errp = 100 * abs((x1a_200 - x1a_0) - step) / abs(step)
echo "window_ns = $&window"
echo "step_v = $&step"
echo "latch_lead_ns = $&lead"
if window < 150 or window > 245
  echo "settle: window_ns outside 150 to 245 ns; no err_pct"
  quit 1
end
if step < 0.504 or step > 0.616
  echo "settle: step_v is not the largest step (0.56 V +-10 %); no err_pct"
  quit 1
end
echo "err_pct = $&errp"
.endc
.end
