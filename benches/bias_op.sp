* bias_op: operating point of the bias cell, loaded by its two OTAs
* ibias 10 uA from vdda into the bias cell's NMOS diode. OTA1 (vbp1/vbn1) and OTA2 (vbp2/vbn2)
* run as inverting unity-gain stages (bench resistors 200 kOhm from vcmi and back from the
* outputs), their CMFB clocked by p1/p2 at 2 MHz (2 ns edges) after 1 us of rst. Currents are
* averages over the last clock of a 6 us transient (not a bare operating point), levels are their
* values at its end. Prints block currents in uA and levels in V.
* bias current: parameter ib, 10 uA unless signoff sets it (the ibias crossings)
.param ib=10u
vdda vdda 0 {vdd}
vmb vdda vdb 0
vm1 vdda vd1 0
vm2 vdda vd2 0
ibias vdb ibn {ib}
xbias ibn vbp1 vbp2 vbcp vbcn vbn1 vbn2 vcmi vcmo vcmc vdb 0 bias
* phases: p1 0..240 ns, p2 250..495 ns, rst for the first two clocks
vp1 p1 0 pulse(0 {vdd} 0 2n 2n 236n 500n)
vp1b p1b 0 pulse({vdd} 0 0 2n 2n 236n 500n)
vp2 p2 0 pulse(0 {vdd} 250n 2n 2n 241n 500n)
vp2b p2b 0 pulse({vdd} 0 250n 2n 2n 241n 500n)
vrst rst 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
vrstb rstb 0 pwl(0 0 1u 0 1.002u {vdd})
* unity-gain inverting stages around a bench source at 0.4 vdda (the divider taps are not loaded
* with DC paths); cmsense joined to cmctl as one level up
vci vci 0 {0.4*vdd}
rip1 vci ip1 200k
rin1 vci in1 200k
rfp1 op1 in1 200k
rfn1 on1 ip1 200k
xo1 ip1 in1 op1 on1 cm1 cm1 vcmo vbp1 vbcp vbcn vbn1 p1 p1b p2 p2b rst rstb vd1 0 ota
cl1p op1 0 0.5p
cl1n on1 0 0.5p
rip2 vci ip2 200k
rin2 vci in2 200k
rfp2 op2 in2 200k
rfn2 on2 ip2 200k
xo2 ip2 in2 op2 on2 cm2 cm2 vcmo vbp2 vbcp vbcn vbn2 p1 p1b p2 p2b rst rstb vd2 0 ota
cl2p op2 0 0.5p
cl2n on2 0 0.5p
.control
tran 2n 6u
let n = length(time) - 1
meas tran ib_avg avg i(vmb) from=5.5u to=6u
meas tran io1_avg avg i(vm1) from=5.5u to=6u
meas tran io2_avg avg i(vm2) from=5.5u to=6u
let ib_ua = ib_avg*1e6
let io1_ua = io1_avg*1e6
let io2_ua = io2_avg*1e6
let ocm1 = (v(op1)[n] + v(on1)[n])/2
let ocm2 = (v(op2)[n] + v(on2)[n])/2
let ocm1_err_mv = (ocm1 - v(vcmo)[n])*1000
let ocm2_err_mv = (ocm2 - v(vcmo)[n])*1000
echo "idd_bias_ua = $&ib_ua"
echo "idd_ota1_ua = $&io1_ua"
echo "idd_ota2_ua = $&io2_ua"
let val = v(vbn1)[n]
echo "vbn1_v = $&val"
let val = v(vbn2)[n]
echo "vbn2_v = $&val"
let val = v(vbp1)[n]
echo "vbp1_v = $&val"
let val = v(vbp2)[n]
echo "vbp2_v = $&val"
let val = v(vbcp)[n]
echo "vbcp_v = $&val"
let val = v(vbcn)[n]
echo "vbcn_v = $&val"
let val = v(vcmi)[n]
echo "vcmi_v = $&val"
let val = v(vcmo)[n]
echo "vcmo_v = $&val"
let val = v(vcmc)[n]
echo "vcmc_v = $&val"
let val = v(cm1)[n]
echo "cmctl1_v = $&val"
let val = v(cm2)[n]
echo "cmctl2_v = $&val"
echo "ocm1_err_mv = $&ocm1_err_mv"
echo "ocm2_err_mv = $&ocm2_err_mv"
.endc
.end
