int1_sign: sign known answer of integrator 1 (review R3) and its reference decode (R4)
* bias + int1 (ota + int1_sc), u = +0.2 V at the bridge (2.5 kOhm a leg), reference 1.0 V, phases from bench
* sources at the plan's timing. Clocks 0..3 reset; then one clock each with
*   clock 4: d = 0, db = 1   x1 rises c1*(u + 1) = +0.48 V          (step_d0_v)
*   clock 5: d = 1, db = 0   x1 falls c1*(u - 1) = -0.32 V          (step_d1_v)
*   clock 6: d = db = 1      neither reference switch closes: 0 V   (step_dd_v), no charge from refp (qrefp_dd_pc)
*   clock 7: d = db = 0      neither closes: 0 V                    (step_nn_v)
* x1 is read at the end of each clock. The next stage's load is 0.45 pF of kit MIM a side.
.include $ROOT/cells/int1.spice

vdda vdda 0 {vdd}
* bias current: parameter ib, 10 uA unless signoff sets it (the ibias crossings)
.param ib=10u
ibias vdda ib {ib}
xbias ib vbp1 vbp2 vbcp vbcn vbn1 vbn2 vcmi vcmo vcmc vdda 0 bias

vip bp 0 {vdd/2+0.1}
vin bn 0 {vdd/2-0.1}
rip bp inp 2.5k
rin bn inn 2.5k
vrp rp 0 {vdd/2+0.5}
vrn rn 0 {vdd/2-0.5}
rrp rp refp 100
rrn rn refn 100
crp refp 0 20p
crn refn 0 20p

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
vrst rsts 0 pwl(0 {vdd} 2.001u {vdd} 2.002u 0)
vrstb rstbs 0 pwl(0 0 2.001u 0 2.002u {vdd})
rrst rsts rst 50
rrstb rstbs rstb 50
vpol pol 0 0
vpolb polb 0 {vdd}
* decisions change 210 ns into each clock, as the comparator's latch does
vd dd 0 pwl(0 0 2.710u 0 2.711u {vdd} 3.710u {vdd} 3.711u 0)
vdb ddb 0 pwl(0 {vdd} 2.710u {vdd} 2.711u 0 3.210u 0 3.211u {vdd} 3.710u {vdd} 3.711u 0)
rd dd d 1k
rdb ddb db 1k

xi1 inp inn refp refn pol polb d db p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb vcmi vcmo vbp1 vbcp vbcn vbn1
+ up un x1p x1n vdda 0 int1
xclp x1p 0 cap_cmim w=17u l=17u
xcln x1n 0 cap_cmim w=17u l=17u

.tran 1n 4.1u
.save v(x1p) v(x1n) i(vrp)
.control
run
let x1 = v(x1p) - v(x1n)
meas tran x1_3 find x1 at=1.997u
meas tran x1_4 find x1 at=2.497u
meas tran x1_5 find x1 at=2.997u
meas tran x1_6 find x1 at=3.497u
meas tran x1_7 find x1 at=3.997u
meas tran qdd integ i(vrp) from=3.25u to=3.5u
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
