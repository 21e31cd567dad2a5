* ota_ac: OTA1 in the integrating phase (p2) with a first-cut capacitor load
* The ota runs on the bias cell (ibias 10 uA from vdda; vbp1/vbn1). Load as integrator 1 in p2:
* Ci = 1 pF from each output back to the opposite input, Cs = 0.5 pF from each input to a bench
* source at 0.4 vdda (1 kOhm), 0.25 pF on each output (the next stage), all cap_cmim. Bench-only
* DC paths that do not touch the loops at the analysed frequencies: 1 GOhm across each Ci, and the
* CMFB sense node cmsense held at its switched-capacitor steady state (Vocm - vcmo + vbn) through
* a 1 GH inductor. Loops are opened at the OTA output ports (DM) and between cmsense and cmctl
* (CM) by Middlebrook's double injection: T = (Tv*Ti - 1)/(Tv + Ti + 2).
* Prints a0_db (OTA open-loop gain: the loop gain at 10 Hz, where the 1 GOhm paths make beta = 1),
* ugf_mhz (DM loop crossover, beta*GBW), gbw_mhz (ugf / beta, beta = Ci/(Ci + Cs)), pm_deg,
* pmcm_deg, slew_vus (differential output slew of a 2 V step, 20..80 %), idd_ua (OTA supply).
* The slew transient runs with lcm at 100 kH, the op and ac analyses with 1 GH. In the transient lcm
* carries its operating-point current, cmsense's junction leakage (ss, 3.0 V: 1.3 fA at 27 C, 97 fA at
* 125 C). With 1 GH the first time steps stopped ('timestep too small') in 11 of the 81 combinations of
* tt/ss/ff, 3.0/3.3/3.6 V, -40/27/125 C and typical/bcs/wcs passives, all at 125 C (at 125 C: 2 of 27 with
* 10 MH, none with 1 MH or 100 kH). Over the 400 ns run 100 kH is as open as 1 GH (0.6 TOhm at 1 MHz
* against cmsense's 0.26 pF, 0.6 MOhm): slew_vus moves by less than 1e-5 (relative) where both run.
vdda vdda 0 {vdd}
vmo vdda vdo 0
* bias current: parameter ib, 10 uA unless signoff sets it (the ibias crossings)
.param ib=10u
ibias vdda ibn {ib}
xbias ibn vbp1 vbp2 vbcp vbcn vbn1 vbn2 vcmi vcmo vcmc vdda 0 bias
* phase levels of p2
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0
vrst rst 0 0
vrstb rstb 0 {vdd}
xo gp gn op on cms cmc vcmo vbp1 vbcp vbcn vbn1 p1 p1b p2 p2b rst rstb vdo 0 ota
* DM break: op/on (OTA side) to bp/bn (load side)
vzp bp op dc 0 ac 0
vzn bn on dc 0 ac 0 180
izp 0 bp dc 0 ac 0
izn 0 bn dc 0 ac 0 180
* CM break: cmsense (return side) to cmctl (gate side)
vzc cmc cms dc 0 ac 0
izc 0 cmc dc 0 ac 0
* integrator network
xcip bp gn cap_cmim w=25.8u l=25.8u
xcin bn gp cap_cmim w=25.8u l=25.8u
xcsp gp sp cap_cmim w=18.26u l=18.26u
xcsn gn sn cap_cmim w=18.26u l=18.26u
xclp bp 0 cap_cmim w=12.9u l=12.9u
xcln bn 0 cap_cmim w=12.9u l=12.9u
* input plates: bench sources at 0.4 vdda, +-1 V step at 100 ns (1 ns edges) for the slew run
vsp sps 0 dc {0.4*vdd} pulse({0.4*vdd-1} {0.4*vdd+1} 100n 1n 1n 1 2)
vsn sns 0 dc {0.4*vdd} pulse({0.4*vdd+1} {0.4*vdd-1} 100n 1n 1n 1 2)
rsp sps sp 1k
rsn sns sn 1k
* bench-only DC paths
rdp bp gn 1g
rdn bn gp 1g
bcm cmdc 0 v = 0.5*(v(op)+v(on)) - v(vcmo) + v(vbn1)
lcm cmdc cms 1g
* starting guesses for the operating point (outputs and inputs near their CM, CM gate near vbn)
.nodeset v(op)={0.41*vdd} v(on)={0.41*vdd} v(bp)={0.41*vdd} v(bn)={0.41*vdd} v(gp)={0.41*vdd} v(gn)={0.41*vdd} v(cms)=0.85 v(cmc)=0.85
.nodeset v(ibn)=0.85 v(vbn1)=0.85 v(vbp1)={vdd-0.9} v(vbcp)={vdd-1.2} v(vbcn)=1.08 v(vcmo)={0.41*vdd}
.control
set num_threads=1
* slew: 2 V differential output step (lcm at 100 kH: see the header)
alter lcm 100k
tran 0.05n 400n 0 0.5n
let vod = v(op) - v(on)
let n = length(time) - 1
let v0 = vod[0]
let v1 = vod[n]
let step = v1 - v0
echo "step_v = $&step"
let l20 = v0 + 0.2*step
let l80 = v0 + 0.8*step
meas tran t20 when vod = $&l20 cross=1
meas tran t80 when vod = $&l80 cross=1
let slew = abs(0.6*step/(t80 - t20))/1e6
echo "slew_vus = $&slew"
alter lcm 1g
op
let idd = i(vmo)*1e6
* DM loop: voltage then current injection
alter @vzp[acmag] = 0.5
alter @vzn[acmag] = 0.5
ac dec 40 10 1g
let tv = -(v(op)-v(on))/(v(bp)-v(bn))
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 0.5
alter @izn[acmag] = 0.5
ac dec 40 10 1g
let ia = i(vzp) - i(vzn)
let ti = ia/(1 - ia)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let mt = mag(t)
let pt = cph(t)*180/pi
let np = length(mt)
let a0 = 20*log10(mt[0])
let k = 0
let kc = -1
while k < np - 1
  if mt[k] >= 1
    if mt[k+1] < 1
      let kc = k
      break
    end
  end
  let k = k + 1
end
let fr = real(frequency)
if kc < 0
  echo "note: DM loop gain never crosses unity"
else
  let w = log10(mt[kc])/(log10(mt[kc]) - log10(mt[kc+1]))
  let ugf = 10^(log10(fr[kc]) + w*(log10(fr[kc+1]) - log10(fr[kc])))/1e6
  let pm = 180 + pt[kc] + w*(pt[kc+1] - pt[kc])
  let pm = pm - 360*floor((pm + 180)/360)
  let gbw = ugf*1.5
  echo "a0_db = $&a0"
  echo "ugf_mhz = $&ugf"
  echo "gbw_mhz = $&gbw"
  echo "pm_deg = $&pm"
end
* CM loop
alter @izp[acmag] = 0
alter @izn[acmag] = 0
alter @vzc[acmag] = 1
ac dec 40 10 1g
let tvc = -v(cms)/v(cmc)
alter @vzc[acmag] = 0
alter @izc[acmag] = 1
ac dec 40 10 1g
let iac = i(vzc)
let tic = iac/(1 - iac)
let tc = (ac3.tvc*tic - 1)/(ac3.tvc + tic + 2)
let mt = mag(tc)
let pt = cph(tc)*180/pi
let fr = real(frequency)
let np = length(mt)
let k = 0
let kc = -1
while k < np - 1
  if mt[k] >= 1
    if mt[k+1] < 1
      let kc = k
      break
    end
  end
  let k = k + 1
end
if kc < 0
  echo "note: CM loop gain never crosses unity"
else
  let w = log10(mt[kc])/(log10(mt[kc]) - log10(mt[kc+1]))
  let ugfc = 10^(log10(fr[kc]) + w*(log10(fr[kc+1]) - log10(fr[kc])))/1e6
  let pmc = 180 + pt[kc] + w*(pt[kc+1] - pt[kc])
  let pmc = pmc - 360*floor((pmc + 180)/360)
  echo "ugfcm_mhz = $&ugfc"
  echo "pmcm_deg = $&pmc"
end
echo "idd_ua = $&op1.idd"
.endc
.end
