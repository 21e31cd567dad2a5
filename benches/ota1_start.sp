* ota1_start: start-up of OTA1 in integrator 1 from each rail (review R10), its common mode through reset (R15)
* Two copies of bias + int1 (ota + int1_sc), each with its own bias cell and bias current, so that nothing but
* the supply and the bench's phase sources is shared. Both start from a supply ramp (review R18): vdda and the
* bias currents rise from 0 over 1 us, the phases start at T0 = 1.5 us.
* The start each copy claims: until T0 bench holders (ideal switches, released at T0) keep, in xh, the outputs and
* the CMFB sense and refresh capacitors' output plates at vdda and their gate-side plates (cmsense, cm1) at vss,
* and in xl the reverse: each CMFB capacitor holds the full supply across it, in opposite signs, the state in
* which the closed CM loop holds the outputs at that rail (what a long-stopped clock or a railed input can
* leave). The deck checks that the two copies start there (below), and prints how they converge.
* From T0, as the sequencer and clkgen give them (rtl/sequencer.sv, cells/clkgen.spice), with the clock
* running from the release: the 12-clock wake, clocks 0..11 (rst high; in clocks 0..3 the wake line, gated as
* clkgen gates it, recharges the CMFB capacitors in each non-overlap gap, the first 240 ns after the release, so the copies
* hold their railed CM loops through the first p1), the two reset clocks 12..13 (rst high, Ci1 shorted, the CM
* loop closed), and ten clocks with rst low: u = 0 (inputs at vdda/2 through 1 kOhm), references 1.0 V about vdda/2, d alternating 0, 1 in the
* p2s (x1 steps +0.4 V and -0.4 V: c1 = 0.4), loaded by 0.45 pF a side (the next stage's Cs2 and summer).
* Prints, per copy (hi, lo), the output CM error against the copy's own vcmo:
*   cm_start_*_mv, vcs_start_*_v   at the end of the hold: output CM error, and the voltage across CMFB sense
*                                  capacitor Csp (sap - cmsense); the run stops with an error unless hi and lo
*                                  start at opposite rails (so no row can pass on a start the deck did not make)
*   vcs_wake_*_v, vcs_rest_*_v     across Csp at the end of the wake, and its rest value vcmo - vbn then
*   cmrst_*_mv                     output CM error at the end of the reset clocks (the CM loop closed)
*   vicm_rst_*_v, vicm_rst_v       OTA1's input CM (its virtual grounds, shorted to the outputs) at the end of
*                                  reset, and the higher of the two (row ota1_vicm_rst, at cold)
*   vcmo_move_*_mv                 vcmo at the end of reset less vcmo at T0: what the start moved the divider
*   cm_err_*_mv                    output CM error at the end of the first p2 after reset (rows ota1_start_*)
*   settle_*_clk                   clocks after reset until the CM error at the end of p2 stays within 10 mV
*                                  of the copy's value at the end of the run (its steady state)
*   cm_end_*_mv                    output CM error at the end of the last of the ten clocks (steady state)
*   cm_gap_end_mv                  |cm_end_hi - cm_end_lo|: how far apart the two copies end
.include $ROOT/cells/int1.spice
.param t0=1.5u
vdda vdda 0 pwl(0 0 1u {vdd})
* bias currents, one a copy: parameter ib, 10 uA unless signoff sets it (the ibias crossings)
.param ib=10u
ibh vdda ibnh pwl(0 0 1u {ib})
ibl vdda ibnl pwl(0 0 1u {ib})
xbh ibnh vbp1h vbp2h vbcph vbcnh vbn1h vbn2h vcmih vcmoh vcmch vdda 0 bias
xbl ibnl vbp1l vbp2l vbcpl vbcnl vbn1l vbn2l vcmil vcmol vcmcl vdda 0 bias
* clock phases, 2 MHz, 2 ns edges, from T0: p1 2..240 ns, p1e falls 5 ns earlier, p2 252..493 ns, p2e falls
* 5 ns earlier (non-overlap gaps of 8 and 5 ns at half swing, clkgen's 5 to 12 ns); each complement is vdda
* less its phase (all switches off during the ramp)
vp1 p1 0 pulse(0 {vdd} {t0} 2n 2n 238n 500n)
vp1e p1e 0 pulse(0 {vdd} {t0} 2n 2n 233n 500n)
vp2 p2 0 pulse(0 {vdd} {t0+250n} 2n 2n 241n 500n)
vp2e p2e 0 pulse(0 {vdd} {t0+250n} 2n 2n 236n 500n)
ep1b p1b 0 vdda p1 1
ep1eb p1eb 0 vdda p1e 1
ep2b p2b 0 vdda p2 1
ep2eb p2eb 0 vdda p2e 1
* rst: high with the supply until the end of clock 13 (8.5 us). The wake line: the sequencer's cmrst (here the
* envelope cme, from just after T0 until p2 of clock 3, the holders standing for it before T0) AND NOT p1 AND
* NOT p2, as clkgen's NOR3 makes it: a pulse in each non-overlap gap of the wake's first 4 clocks
vrst rst 0 pwl(0 0 1u {vdd} {t0+7u} {vdd} {t0+7u+2n} 0)
ermb rstb 0 vdda rst 1
vcme cme 0 pwl(0 0 {t0+10n} 0 {t0+11n} 1 {t0+1.99u} 1 {t0+1.991u} 0)
bcmr cmrst 0 v = v(vdda)*v(cme)*(1 - v(p1)/{vdd})*(1 - v(p2)/{vdd})
ecmrb cmrstb 0 vdda cmrst 1
* references 1.0 V about vdda/2 and the shorted input at vdda/2, following the supply ramp
erp refps 0 vdda 0 {0.5+0.5/vdd}
ern refns 0 vdda 0 {0.5-0.5/vdd}
rrp refps refp 1k
rrn refns refn 1k
ei inps 0 vdda 0 0.5
rip inps inp 1k
rin inps inn 1k
vpol pol 0 0
epolb polb 0 vdda 0 1
* d changes 205 ns into each clock (after the strobe of the plan): 0 in the p2s of even clocks, 1 in odd ones
vds ds 0 pulse(1 0 {t0+205n} 2n 2n 498n 1000n)
bd d 0 v = v(vdda)*v(ds)
bdb db 0 v = v(vdda)*(1 - v(ds))
xh inp inn refp refn pol polb d db p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb cmrst cmrstb vcmih vcmoh vbp1h vbcph
+ vbcnh vbn1h uph unh xhp xhn vdda 0 int1
xl inp inn refp refn pol polb d db p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb cmrst cmrstb vcmil vcmol vbp1l vbcpl
+ vbcnl vbn1l upl unl xlp xln vdda 0 int1
xchp xhp 0 cap_cmim w=17u l=17u
xchn xhn 0 cap_cmim w=17u l=17u
xclp xlp 0 cap_cmim w=17u l=17u
xcln xln 0 cap_cmim w=17u l=17u
* the start: bench holders, closed until T0 (10 Ohm against at most tens of uA)
.model holdsw sw vt=0.5 vh=0.1 ron=10 roff=1e12
vhold hold 0 pwl(0 1 {t0-1n} 1 {t0} 0)
shop xhp vdda hold 0 holdsw
shon xhn vdda hold 0 holdsw
shsp xh.xota.sap vdda hold 0 holdsw
shsn xh.xota.san vdda hold 0 holdsw
shrp xh.xota.rpa vdda hold 0 holdsw
shrn xh.xota.rna vdda hold 0 holdsw
shcm xh.cm1 0 hold 0 holdsw
shrpb xh.xota.rpb 0 hold 0 holdsw
shrnb xh.xota.rnb 0 hold 0 holdsw
slop xlp 0 hold 0 holdsw
slon xln 0 hold 0 holdsw
slsp xl.xota.sap 0 hold 0 holdsw
slsn xl.xota.san 0 hold 0 holdsw
slrp xl.xota.rpa 0 hold 0 holdsw
slrn xl.xota.rna 0 hold 0 holdsw
slcm xl.cm1 vdda hold 0 holdsw
slrpb xl.xota.rpb vdda hold 0 holdsw
slrnb xl.xota.rnb vdda hold 0 holdsw
.control
set num_threads=1
save v(xhp) v(xhn) v(xlp) v(xln) v(vcmoh) v(vcmol) v(xh.vgp) v(xh.vgn) v(xl.vgp) v(xl.vgn)
save v(xh.xota.sap) v(xh.cm1) v(xl.xota.sap) v(xl.cm1) v(vdda) v(vbn1h) v(vbn1l)
tran 0.5n 13.5u 0 2n
* the run's cost as ngspice counts it, printed by benches/cost_post.py (tran_points, tran_iterations, tran_cpu_s)
rusage traniter tranpoints trantime > rusage.txt
let vcm_h = (v(xhp) + v(xhn))/2 - v(vcmoh)
let vcm_l = (v(xlp) + v(xln))/2 - v(vcmol)
let vcs_h = v(xh.xota.sap) - v(xh.cm1)
let vcs_l = v(xl.xota.sap) - v(xl.cm1)
let vicm_h = (v(xh.vgp) + v(xh.vgn))/2
let vicm_l = (v(xl.vgp) + v(xl.vgn))/2
* the start (end of the hold), the end of the wake, the end of reset, the first p2 after reset
meas tran eh_start find vcm_h at=1.49u
meas tran el_start find vcm_l at=1.49u
meas tran csh_start find vcs_h at=1.49u
meas tran csl_start find vcs_l at=1.49u
meas tran vdd_start find v(vdda) at=1.49u
meas tran csh_wake find vcs_h at=7.49u
meas tran csl_wake find vcs_l at=7.49u
let rest_h = v(vcmoh) - v(vbn1h)
let rest_l = v(vcmol) - v(vbn1l)
meas tran rsh_wake find rest_h at=7.49u
meas tran rsl_wake find rest_l at=7.49u
meas tran eh_rst find vcm_h at=8.49u
meas tran el_rst find vcm_l at=8.49u
meas tran ih_rst find vicm_h at=8.49u
meas tran il_rst find vicm_l at=8.49u
meas tran voh_0 find v(vcmoh) at=1.49u
meas tran vol_0 find v(vcmol) at=1.49u
meas tran voh_rst find v(vcmoh) at=8.49u
meas tran vol_rst find v(vcmol) at=8.49u
meas tran eh1 find vcm_h at=8.99u
meas tran el1 find vcm_l at=8.99u
let cm_start_hi_mv = eh_start*1000
let cm_start_lo_mv = el_start*1000
echo "cm_start_hi_mv = $&cm_start_hi_mv"
echo "cm_start_lo_mv = $&cm_start_lo_mv"
echo "vcs_start_hi_v = $&csh_start"
echo "vcs_start_lo_v = $&csl_start"
* the claimed start: outputs at the rails (vcmo is 0.425 vdda: hi 0.575 vdda above it, lo 0.425 vdda below)
* and the sense capacitor charged to the full supply in opposite signs; anything else stops the run
let startok = 1
if eh_start < 0.5*vdd_start
  let startok = 0
end
if el_start > -0.35*vdd_start
  let startok = 0
end
if csh_start < 0.9*vdd_start
  let startok = 0
end
if csl_start > -0.9*vdd_start
  let startok = 0
end
if startok < 1
  echo "ota1_start: the copies did not start at opposite rails; no figures"
  quit 1
end
echo "vcs_wake_hi_v = $&csh_wake"
echo "vcs_wake_lo_v = $&csl_wake"
echo "vcs_rest_hi_v = $&rsh_wake"
echo "vcs_rest_lo_v = $&rsl_wake"
let cmrst_hi_mv = eh_rst*1000
let cmrst_lo_mv = el_rst*1000
echo "cmrst_hi_mv = $&cmrst_hi_mv"
echo "cmrst_lo_mv = $&cmrst_lo_mv"
echo "vicm_rst_hi_v = $&ih_rst"
echo "vicm_rst_lo_v = $&il_rst"
let vicm_rst = ih_rst
if il_rst > ih_rst
  let vicm_rst = il_rst
end
echo "vicm_rst_v = $&vicm_rst"
let vcmo_move_hi_mv = (voh_rst - voh_0)*1000
let vcmo_move_lo_mv = (vol_rst - vol_0)*1000
echo "vcmo_move_hi_mv = $&vcmo_move_hi_mv"
echo "vcmo_move_lo_mv = $&vcmo_move_lo_mv"
let cm_err_hi_mv = eh1*1000
let cm_err_lo_mv = el1*1000
echo "cm_err_hi_mv = $&cm_err_hi_mv"
echo "cm_err_lo_mv = $&cm_err_lo_mv"
* CM error at the end of p2 of clocks 14..23 (the ten clocks after reset), against each copy's last value
meas tran eh_end find vcm_h at=13.49u
meas tran el_end find vcm_l at=13.49u
let sh = 0
let sl = 0
let k = 0
while k < 10
  let tk = 8.99e-6 + k*0.5e-6
  meas tran xh find vcm_h at=$&tk
  meas tran xl find vcm_l at=$&tk
  if abs(xh - eh_end) > 0.01
    let sh = k + 1
  end
  if abs(xl - el_end) > 0.01
    let sl = k + 1
  end
  let k = k + 1
end
echo "settle_hi_clk = $&sh"
echo "settle_lo_clk = $&sl"
let cm_end_hi_mv = eh_end*1000
let cm_end_lo_mv = el_end*1000
let cm_gap_end_mv = abs(eh_end - el_end)*1000
echo "cm_end_hi_mv = $&cm_end_hi_mv"
echo "cm_end_lo_mv = $&cm_end_lo_mv"
echo "cm_gap_end_mv = $&cm_gap_end_mv"
.endc
.end
