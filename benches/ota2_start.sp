* ota2_start: start-up of OTA2 in integrator 2 from each rail (review R10)
* Two copies of int2 (ota + int2_sc) on one bias cell: in xh the outputs and every CMFB capacitor
* plate start at vdda, in xl at vss (.ic, released after the operating point). rst is high for two
* clocks, then the integrator clocks with x1 = +-0.1 V a side about vcmo alternating each clock
* (bench sources through 1 kOhm: x2 steps +-0.1 V), loaded by 0.2 pF a side (the summer's Cx2).
* Prints the output CM error against vcmo at the end of the first p2 after reset (cm_err_hi_mv,
* cm_err_lo_mv), at the end of reset (cmrst_*_mv), and the clocks after reset until the CM error
* at the end of p2 stays within 10 mV (settle_hi_clk, settle_lo_clk; 10 clocks after reset).
.include $ROOT/cells/int2.spice
vdda vdda 0 {vdd}
* bias current: parameter ib, 10 uA unless signoff sets it (the ibias crossings)
.param ib=10u
ibias vdda ibn {ib}
xbias ibn vbp1 vbp2 vbcp vbcn vbn1 vbn2 vcmi vcmo vcmc vdda 0 bias
* clock phases, 2 MHz, 2 ns edges: p1 2..240 ns, p1e falls 5 ns earlier, p2 252..495 ns, p2e falls
* 5 ns earlier; rst high for the first two clocks (falls at 1 us, the start of clock 2)
vp1 p1 0 pulse(0 {vdd} 0 2n 2n 238n 500n)
vp1b p1b 0 pulse({vdd} 0 0 2n 2n 238n 500n)
vp1e p1e 0 pulse(0 {vdd} 0 2n 2n 233n 500n)
vp1eb p1eb 0 pulse({vdd} 0 0 2n 2n 233n 500n)
vp2 p2 0 pulse(0 {vdd} 250n 2n 2n 243n 500n)
vp2b p2b 0 pulse({vdd} 0 250n 2n 2n 243n 500n)
vp2e p2e 0 pulse(0 {vdd} 250n 2n 2n 238n 500n)
vp2eb p2eb 0 pulse({vdd} 0 250n 2n 2n 238n 500n)
vrst rst 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
vrstb rstb 0 pwl(0 0 1u 0 1.002u {vdd})
* x1 alternates +0.2 V / -0.2 V differential each clock, changing in p2 as OTA1's output does
vx1p x1ps 0 pulse({0.41*vdd+0.1} {0.41*vdd-0.1} 300n 20n 20n 480n 1000n)
vx1n x1ns 0 pulse({0.41*vdd-0.1} {0.41*vdd+0.1} 300n 20n 20n 480n 1000n)
rx1p x1ps x1p 1k
rx1n x1ns x1n 1k
xh x1p x1n p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb vcmi vcmo vbp2 vbcp vbcn vbn2 xhp xhn vdda 0 int2
xl x1p x1n p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb vcmi vcmo vbp2 vbcp vbcn vbn2 xlp xln vdda 0 int2
xchp xhp 0 cap_cmim w=11.5u l=11.5u
xchn xhn 0 cap_cmim w=11.5u l=11.5u
xclp xlp 0 cap_cmim w=11.5u l=11.5u
xcln xln 0 cap_cmim w=11.5u l=11.5u
* start from the rails: outputs and CMFB capacitor plates
.ic v(xhp)={vdd} v(xhn)={vdd} v(xh.cm2)={vdd} v(xh.xota.sap)={vdd} v(xh.xota.san)={vdd} v(xh.xota.rpa)={vdd} v(xh.xota.rpb)={vdd} v(xh.xota.rna)={vdd} v(xh.xota.rnb)={vdd}
.ic v(xlp)=0 v(xln)=0 v(xl.cm2)=0 v(xl.xota.sap)=0 v(xl.xota.san)=0 v(xl.xota.rpa)=0 v(xl.xota.rpb)=0 v(xl.xota.rna)=0 v(xl.xota.rnb)=0
.control
set num_threads=1
tran 0.5n 6u 0 2n
let vcm_h = (v(xhp) + v(xhn))/2 - v(vcmo)
let vcm_l = (v(xlp) + v(xln))/2 - v(vcmo)
meas tran eh_rst find vcm_h at=0.99u
meas tran el_rst find vcm_l at=0.99u
meas tran eh1 find vcm_h at=1.49u
meas tran el1 find vcm_l at=1.49u
let cmrst_hi_mv = eh_rst*1000
let cmrst_lo_mv = el_rst*1000
let cm_err_hi_mv = eh1*1000
let cm_err_lo_mv = el1*1000
echo "cmrst_hi_mv = $&cmrst_hi_mv"
echo "cmrst_lo_mv = $&cmrst_lo_mv"
echo "cm_err_hi_mv = $&cm_err_hi_mv"
echo "cm_err_lo_mv = $&cm_err_lo_mv"
* CM error at the end of p2 of clocks 2..11 (the 10 clocks after reset)
let sh = 0
let sl = 0
let k = 0
while k < 10
  let tk = 1.49e-6 + k*0.5e-6
  meas tran xh find vcm_h at=$&tk
  meas tran xl find vcm_l at=$&tk
  if abs(xh) > 0.01
    let sh = k + 1
  end
  if abs(xl) > 0.01
    let sl = k + 1
  end
  let k = k + 1
end
echo "settle_hi_clk = $&sh"
echo "settle_lo_clk = $&sl"
let eh_end = xh*1000
let el_end = xl*1000
echo "cm_end_hi_mv = $&eh_end"
echo "cm_end_lo_mv = $&el_end"
.endc
.end
