int1_sign: sign known answer of integrator 1 (review R3) and its reference decode (R4)
* bias + int1 (ota + int1_sc), u = +0.2 V at the bridge (2.5 kOhm a leg), reference 1.0 V, phases from bench
* sources at the plan's timing. The deck starts from a supply ramp (review R18): vdda, the bias current, the
* bridge and the reference rise from 0 over 1 us, and clock 0 starts at T0 = 1.5 us. Clocks 0..1: the wake (the
* wake line, gated by the phases as clkgen gates it, recharges the OTA's CMFB capacitors in the non-overlap
* gaps; here it is also high all through the ramp, where the bench's phases are both low, so the capacitors
* start at their rest charge); clocks 0..3 reset (in 2..3 the OTA's CM loop is closed); then one clock each with
*   clock 4: d = 0, db = 1   x1 rises c1*(u + 1) = +0.48 V          (step_d0_v)
*   clock 5: d = 1, db = 0   x1 falls c1*(u - 1) = -0.32 V          (step_d1_v)
*   clock 6: d = db = 1      neither reference switch closes: 0 V   (step_dd_v), no charge from refp (qrefp_dd_pc)
*   clock 7: d = db = 0      neither closes: 0 V                    (step_nn_v)
* x1 is read at the end of each clock. The next stage's load is 0.45 pF of kit MIM a side.
.include $ROOT/cells/int1.spice
.param t0=1.5u

vdda vdda 0 pwl(0 0 1u {vdd})
* bias current: parameter ib, 10 uA unless signoff sets it (the ibias crossings)
.param ib=10u
ibias vdda ib pwl(0 0 1u {ib})
xbias ib vbp1 vbp2 vbcp vbcn vbn1 vbn2 vcmi vcmo vcmc vdda 0 bias

* bridge +0.2 V about vdda/2 and reference 1.0 V about vdda/2, scaled with the supply during the ramp
eip bp 0 vdda 0 {0.5+0.1/vdd}
ein bn 0 vdda 0 {0.5-0.1/vdd}
rip bp inp 2.5k
rin bn inn 2.5k
erp rpx 0 vdda 0 {0.5+0.5/vdd}
ern rn 0 vdda 0 {0.5-0.5/vdd}
* refp's current is read in vrp (qrefp_dd_pc)
vrp rpx rp 0
rrp rp refp 100
rrn rn refn 100
crp refp 0 20p
crn refn 0 20p

* phases, 1 ns edges, 50 Ohm drivers, from T0; each complement is vdda less its phase
vp1 p1s 0 pulse(0 {vdd} {t0} 1n 1n 239n 500n)
vp1e p1es 0 pulse(0 {vdd} {t0} 1n 1n 234n 500n)
vp2 p2s 0 pulse(0 {vdd} {t0+250n} 1n 1n 244n 500n)
vp2e p2es 0 pulse(0 {vdd} {t0+250n} 1n 1n 239n 500n)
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
* rst (with the supply during the ramp) until the clock edge that starts clock 4
vrst rsts 0 pwl(0 0 1u {vdd} {t0+2.001u} {vdd} {t0+2.002u} 0)
erstb rstbs 0 vdda rsts 1
rrst rsts rst 50
rrstb rstbs rstb 50
vpol pol 0 0
epolb polb 0 vdda 0 1
* the wake line: the sequencer's cmrst (envelope cme: from the start until p2 of clock 1) AND NOT p1 AND NOT p2,
* as clkgen's NOR3 makes it
vcme cme 0 pwl(0 1 {t0+0.99u} 1 {t0+0.991u} 0)
bcmr cmrst 0 v = v(vdda)*v(cme)*(1 - v(p1s)/{vdd})*(1 - v(p2s)/{vdd})
ecmrb cmrstb 0 vdda cmrst 1
* decisions change 210 ns into each clock, as the comparator's latch does (clock time, delayed by T0): d = 0
* until clock 5, 1 in clocks 5 and 6, 0 in 7; db = 1 but in clocks 5 and 7; scaled with the supply
vd dpat 0 pwl(0 0 2.710u 0 2.711u 1 3.710u 1 3.711u 0) td={t0}
vdb dbpat 0 pwl(0 1 2.710u 1 2.711u 0 3.210u 0 3.211u 1 3.710u 1 3.711u 0) td={t0}
bd dd 0 v = v(vdda)*v(dpat)
bdb ddb 0 v = v(vdda)*v(dbpat)
rd dd d 1k
rdb ddb db 1k

xi1 inp inn refp refn pol polb d db p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb cmrst cmrstb vcmi vcmo vbp1 vbcp
+ vbcn vbn1 up un x1p x1n vdda 0 int1
xclp x1p 0 cap_cmim w=17u l=17u
xcln x1n 0 cap_cmim w=17u l=17u

.tran 1n 5.6u
.save v(x1p) v(x1n) i(vrp)
.control
run
let x1 = v(x1p) - v(x1n)
* ends of clocks 3..7 (times after the start of the run: clock k ends at T0 + (k+1)*500 ns)
meas tran x1_3 find x1 at=3.497u
meas tran x1_4 find x1 at=3.997u
meas tran x1_5 find x1 at=4.497u
meas tran x1_6 find x1 at=4.997u
meas tran x1_7 find x1 at=5.497u
meas tran qdd integ i(vrp) from=4.75u to=5.0u
let step_d0 = x1_4 - x1_3
let step_d1 = x1_5 - x1_4
let step_dd = x1_6 - x1_5
let step_nn = x1_7 - x1_6
let qdd_pc = abs(qdd) * 1e12
echo "step_d0_v = $&step_d0"
echo "step_d1_v = $&step_d1"
echo "step_dd_v = $&step_dd"
echo "step_nn_v = $&step_nn"
echo "qrefp_dd_pc = $&qdd_pc"
.endc
.end
