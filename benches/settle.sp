settle: settling of integrator 1 on clkgen's own phases, largest step
* Two identical copies of the front end (bias, clkgen, int1 loaded by int2 and the summer) run side by side from the
* same reset. Copy A has the 2 MHz clock; copy B's clock stays low for 1.25 us in clock 0, so its p2 is stretched
* and its x1 at the end of that p2 is the settled value of the same circuit and the same step. The step is the
* largest: u = +400 mV with the opposite reference (d = 0 puts refn on Cs1p), x1 rises by c1*(0.4 + 1) = 0.7 V.
* err_pct = |(x1A at the reference-switch edge + 200 ns) - x1B settled| / (x1B settled - x1B before), in %.
* window_ns is the integration window of copy A: reference-switch edge to the fall of p2e.
.include $ROOT/cells/int1.spice
.include $ROOT/cells/int2.spice

* supplies ramp from 0 (as in the chip), so that the operating point is the trivial one at t = 0
vdda vdda 0 pwl(0 0 0.4u {vdd})
vddd vddd 0 pwl(0 0 0.4u {vddd})

* clock: 1.2 V, 1 ns edges, through kit buffers
vclka ca 0 pwl(0 0 0.5u 0 0.501u {vddd} 0.75u {vddd} 0.751u 0 1u 0 1.001u {vddd} 1.25u {vddd} 1.251u 0
+ 1.5u 0 1.501u {vddd} 1.75u {vddd} 1.751u 0 2u 0 2.001u {vddd} 2.25u {vddd} 2.251u 0
+ 2.5u 0 2.501u {vddd} 2.75u {vddd} 2.751u 0 3u 0 3.001u {vddd} 3.25u {vddd} 3.251u 0 3.5u 0 3.501u {vddd}
+ 3.75u {vddd} 3.751u 0)
vclkb cb 0 pwl(0 0 0.5u 0 0.501u {vddd} 0.75u {vddd} 0.751u 0 1u 0 1.001u {vddd} 1.25u {vddd} 1.251u 0
+ 1.5u 0 1.501u {vddd} 1.75u {vddd} 1.751u 0 2u 0 2.001u {vddd} 2.25u {vddd} 2.251u 0
+ 3.5u 0 3.501u {vddd} 3.75u {vddd} 3.751u 0)
xbca clka ca vddd 0 sg13g2_buf_2
xbcb clkb cb vddd 0 sg13g2_buf_2
* rst (1.2 V) high until the clock edge at 2 us, as the sequencer gives it; pol = 0
vrst rs 0 pwl(0 {vddd} 2.002u {vddd} 2.003u 0)
xbrst rst rs vddd 0 sg13g2_buf_2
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
* the decision held at 0 (opposite reference), driven as by the comparator's latch
vd dd 0 0
edb ddb 0 vdda 0 1
rd dd d 1k
rdb ddb db 1k
ibias vdda iba pwl(0 0 0.4u 10u)
ibibs vdda ibb pwl(0 0 0.4u 10u)

* ---- copy A ----
xbiasa iba vbp1a vbp2a vbcpa vbcna vbn1a vbn2a vcmia vcmoa vcmca vdda 0 bias
xclkga clka pol rst p1a p1ba p1ea p1eba pca pcba p2a p2ba p2ea p2eba polha polbha rstha rstbha vddd vdda 0 clkgen
xi1a inp inn refp refn polha polbha d db p1a p1ba p1ea p1eba p2a p2ba p2ea p2eba rstha rstbha vcmia vcmoa
+ vbp1a vbcpa vbcna vbn1a upa una x1pa x1na vdda 0 int1
xi2a x1pa x1na p1a p1ba p1ea p1eba p2a p2ba p2ea p2eba rstha rstbha vcmia vcmoa vbp2a vbcpa vbcna vbn2a x2pa x2na
+ vdda 0 int2
xsuma upa una x1pa x1na x2pa x2na p1a p1ba p2a p2ba vcmca spa sna vdda 0 summer
* comparator input load on the summing nodes
cspa spa 0 20f
csna sna 0 20f

* ---- copy B (stretched p2 in clock 0) ----
xbiass ibb vbp1s vbp2s vbcps vbcns vbn1s vbn2s vcmis vcmos vcmcs vdda 0 bias
xclkgs clkb pol rst p1s p1bs p1es p1ebs pcs pcbs p2s p2bs p2es p2ebs polhs polbhs rsths rstbhs vddd vdda 0 clkgen
xi1s inp inn refp refn polhs polbhs d db p1s p1bs p1es p1ebs p2s p2bs p2es p2ebs rsths rstbhs vcmis vcmos
+ vbp1s vbcps vbcns vbn1s ups uns x1ps x1ns vdda 0 int1
xi2s x1ps x1ns p1s p1bs p1es p1ebs p2s p2bs p2es p2ebs rsths rstbhs vcmis vcmos vbp2s vbcps vbcns vbn2s x2ps x2ns
+ vdda 0 int2
xsums ups uns x1ps x1ns x2ps x2ns p1s p1bs p2s p2bs vcmcs sps sns vdda 0 summer
csps sps 0 20f
csns sns 0 20f

.tran 1n 3.6u 0 2n
.save v(vdda) v(x1pa) v(x1na) v(x1ps) v(x1ns) v(p2ea) v(xi1a.xsc.seln)
.control
run
let x1a = v(x1pa) - v(x1na)
let x1b = v(x1ps) - v(x1ns)
let half = v(vdda)[0] / 2
* reference-switch edge (seln, since d = 0) and end of the window (p2e falls), copy A, clock 0
meas tran tref when v(xi1a.xsc.seln)=$&half rise=1 from=2.1u
meas tran tend when v(p2ea)=$&half fall=1 from=2.3u
let t200 = tref + 200e-9
meas tran x1a_200 find x1a at=$&t200
meas tran x1a_0 find x1a at=2.2u
meas tran x1b_0 find x1b at=2.2u
meas tran x1b_end find x1b at=3.4u
let window = (tend - tref) * 1e9
let step = x1b_end - x1b_0
let errp = 100 * abs((x1a_200 - x1a_0) - step) / abs(step)
echo "window_ns = $&window"
echo "step_v = $&step"
echo "err_pct = $&errp"
.endc
.end
