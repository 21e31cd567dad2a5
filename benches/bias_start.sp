* bias_start: start-up of the bias cell's CM levels (vcmi, vcmo, vcmc) from each rail (review R21)
* Two copies of the bias cell that share nothing: each has its own supply source, its own bias current and its own
* bias cell. Both supplies and bias currents rise from 0 over 1 us, as in the whole chip (benches/conv.py).
* The start each copy claims: bench holders (ideal switches, released at the end of the supply ramp, TREL = 1 us)
* keep, in copy h, the three levels and the buffers' inner nodes (each buffer's tail source si, so, sc and its
* mirror nodes ni1, ni2, pi, no, nc) at that copy's vdda, and in copy l at vss. The
* string's taps (vcmct, vcmot, vcmit) are not held: they are a passive divider with its own decoupling and have no
* other state. The deck checks that each copy starts there (below): no row can pass on a start it did not make.
* Reading: the time the product first needs the levels is the end of the wake. The clock starts 0.5 us after the
* ramp, the sequencer's rst_n rises 100 ns later, and its 12 wake clocks end where busy falls, 7.5 us from the
* start of the ramp (rtl/sequencer.sv, benches/conv.py); the earliest start a user can give is sampled on the
* next clock edge, and reset A follows. Each level is read there against its string ratio (0.500, 0.425, 0.400:
* 20, 17 and 16 of the string's 40 units) times that copy's vdda. The wake is sized from the settling times
* below (review R25): they are what a wake must cover from the release, at the slowest corner, with margin.
* Prints, per copy (hi: started at vdda, lo: at vss):
*   vcmi_start_*_mv, vcmo_start_*_mv, vcmc_start_*_mv   each level's signed error at the end of the wake
*   vcm_start_hi_mv, vcm_start_lo_mv                     the largest |error| of the three (rows vcm_start_*)
*   vcmi_settle_*_us, vcmo_settle_*_us, vcmc_settle_*_us  each level's last time, from the release, with |error|
*                                                        above 20 mV (the rows' limit); 9 us, the end of the
*                                                        run, means not within it
*   vcm_settle_*_us                                      the largest of the three
.param trel=1u
* supplies and bias currents, one of each a copy: parameter ib, 10 uA unless signoff sets it (the ibias crossings)
.param ib=10u
vddh vddh 0 pwl(0 0 1u {vdd})
vddl vddl 0 pwl(0 0 1u {vdd})
ibh vddh ibnh pwl(0 0 1u {ib})
ibl vddl ibnl pwl(0 0 1u {ib})
xbh ibnh vbp1h vbp2h vbcph vbcnh vbn1h vbn2h vcmih vcmoh vcmch vddh 0 bias
xbl ibnl vbp1l vbp2l vbcpl vbcnl vbn1l vbn2l vcmil vcmol vcmcl vddl 0 bias
* the start: bench holders, closed until TREL (10 Ohm, against at most a few mA of a held mirror)
.model holdsw sw vt=0.5 vh=0.1 ron=10 roff=1e12
vhold hold 0 pwl(0 1 {trel-1n} 1 {trel} 0)
shi vcmih vddh hold 0 holdsw
sho vcmoh vddh hold 0 holdsw
shc vcmch vddh hold 0 holdsw
shsi xbh.si vddh hold 0 holdsw
shni1 xbh.ni1 vddh hold 0 holdsw
shni2 xbh.ni2 vddh hold 0 holdsw
shpi xbh.pi vddh hold 0 holdsw
shso xbh.so vddh hold 0 holdsw
shno xbh.no vddh hold 0 holdsw
shsc xbh.sc vddh hold 0 holdsw
shnc xbh.nc vddh hold 0 holdsw
sli vcmil 0 hold 0 holdsw
slo vcmol 0 hold 0 holdsw
slc vcmcl 0 hold 0 holdsw
slsi xbl.si 0 hold 0 holdsw
slni1 xbl.ni1 0 hold 0 holdsw
slni2 xbl.ni2 0 hold 0 holdsw
slpi xbl.pi 0 hold 0 holdsw
slso xbl.so 0 hold 0 holdsw
slno xbl.no 0 hold 0 holdsw
slsc xbl.sc 0 hold 0 holdsw
slnc xbl.nc 0 hold 0 holdsw
.control
set num_threads=1
save v(vddh) v(vddl) v(vcmih) v(vcmoh) v(vcmch) v(vcmil) v(vcmol) v(vcmcl)
tran 2n 10u 0 5n
let eih = v(vcmih) - 0.400*v(vddh)
let eoh = v(vcmoh) - 0.425*v(vddh)
let ech = v(vcmch) - 0.500*v(vddh)
let eil = v(vcmil) - 0.400*v(vddl)
let eol = v(vcmol) - 0.425*v(vddl)
let ecl = v(vcmcl) - 0.500*v(vddl)
* the claimed start, 1 ns before the release: copy h's levels within 5 % of its vdda of vdda, copy l's within
* 5 % of vss; anything else stops the run with no figure
meas tran vh0 find v(vddh) at=0.998u
meas tran vl0 find v(vddl) at=0.998u
meas tran ih0 find v(vcmih) at=0.998u
meas tran oh0 find v(vcmoh) at=0.998u
meas tran ch0 find v(vcmch) at=0.998u
meas tran il0 find v(vcmil) at=0.998u
meas tran ol0 find v(vcmol) at=0.998u
meas tran cl0 find v(vcmcl) at=0.998u
let startok = 1
if ih0 < 0.95*vh0
  let startok = 0
end
if oh0 < 0.95*vh0
  let startok = 0
end
if ch0 < 0.95*vh0
  let startok = 0
end
if il0 > 0.05*vl0
  let startok = 0
end
if ol0 > 0.05*vl0
  let startok = 0
end
if cl0 > 0.05*vl0
  let startok = 0
end
if startok < 1
  echo "bias_start: the copies did not start at opposite rails; no figures"
  quit 1
end
* the end of the wake
meas tran xih find eih at=7.5u
meas tran xoh find eoh at=7.5u
meas tran xch find ech at=7.5u
meas tran xil find eil at=7.5u
meas tran xol find eol at=7.5u
meas tran xcl find ecl at=7.5u
let vcmi_start_hi_mv = xih*1000
let vcmo_start_hi_mv = xoh*1000
let vcmc_start_hi_mv = xch*1000
let vcmi_start_lo_mv = xil*1000
let vcmo_start_lo_mv = xol*1000
let vcmc_start_lo_mv = xcl*1000
echo "vcmi_start_hi_mv = $&vcmi_start_hi_mv"
echo "vcmo_start_hi_mv = $&vcmo_start_hi_mv"
echo "vcmc_start_hi_mv = $&vcmc_start_hi_mv"
echo "vcmi_start_lo_mv = $&vcmi_start_lo_mv"
echo "vcmo_start_lo_mv = $&vcmo_start_lo_mv"
echo "vcmc_start_lo_mv = $&vcmc_start_lo_mv"
let vcm_start_hi_mv = abs(vcmi_start_hi_mv)
if abs(vcmo_start_hi_mv) > vcm_start_hi_mv
  let vcm_start_hi_mv = abs(vcmo_start_hi_mv)
end
if abs(vcmc_start_hi_mv) > vcm_start_hi_mv
  let vcm_start_hi_mv = abs(vcmc_start_hi_mv)
end
let vcm_start_lo_mv = abs(vcmi_start_lo_mv)
if abs(vcmo_start_lo_mv) > vcm_start_lo_mv
  let vcm_start_lo_mv = abs(vcmo_start_lo_mv)
end
if abs(vcmc_start_lo_mv) > vcm_start_lo_mv
  let vcm_start_lo_mv = abs(vcmc_start_lo_mv)
end
echo "vcm_start_hi_mv = $&vcm_start_hi_mv"
echo "vcm_start_lo_mv = $&vcm_start_lo_mv"
* settling: each level's last time after the release at which it is more than 20 mV off its ratio
let aih = abs(eih)
let aoh = abs(eoh)
let ach = abs(ech)
let ail = abs(eil)
let aol = abs(eol)
let acl = abs(ecl)
let tt = time
let np = length(tt)
let k = 0
let sih = 0
let soh = 0
let sch = 0
let sil = 0
let sol = 0
let scl = 0
while k < np
  if tt[k] > 1e-6
    if aih[k] > 0.02
      let sih = tt[k] - 1e-6
    end
    if aoh[k] > 0.02
      let soh = tt[k] - 1e-6
    end
    if ach[k] > 0.02
      let sch = tt[k] - 1e-6
    end
    if ail[k] > 0.02
      let sil = tt[k] - 1e-6
    end
    if aol[k] > 0.02
      let sol = tt[k] - 1e-6
    end
    if acl[k] > 0.02
      let scl = tt[k] - 1e-6
    end
  end
  let k = k + 1
end
let vcmi_settle_hi_us = sih*1e6
let vcmo_settle_hi_us = soh*1e6
let vcmc_settle_hi_us = sch*1e6
let vcmi_settle_lo_us = sil*1e6
let vcmo_settle_lo_us = sol*1e6
let vcmc_settle_lo_us = scl*1e6
let vcm_settle_hi_us = vcmi_settle_hi_us
if vcmo_settle_hi_us > vcm_settle_hi_us
  let vcm_settle_hi_us = vcmo_settle_hi_us
end
if vcmc_settle_hi_us > vcm_settle_hi_us
  let vcm_settle_hi_us = vcmc_settle_hi_us
end
let vcm_settle_lo_us = vcmi_settle_lo_us
if vcmo_settle_lo_us > vcm_settle_lo_us
  let vcm_settle_lo_us = vcmo_settle_lo_us
end
if vcmc_settle_lo_us > vcm_settle_lo_us
  let vcm_settle_lo_us = vcmc_settle_lo_us
end
echo "vcmi_settle_hi_us = $&vcmi_settle_hi_us"
echo "vcmo_settle_hi_us = $&vcmo_settle_hi_us"
echo "vcmc_settle_hi_us = $&vcmc_settle_hi_us"
echo "vcmi_settle_lo_us = $&vcmi_settle_lo_us"
echo "vcmo_settle_lo_us = $&vcmo_settle_lo_us"
echo "vcmc_settle_lo_us = $&vcmc_settle_lo_us"
echo "vcm_settle_hi_us = $&vcm_settle_hi_us"
echo "vcm_settle_lo_us = $&vcm_settle_lo_us"
.endc
.end
