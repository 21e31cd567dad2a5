* stability: phase margins of OTA1 and OTA2 with their real switched-capacitor loads
* The deck instantiates ota + int1_sc (OTA1) and ota + int2_sc (OTA2) separately, with the summer as
* the load on x1 and x2 and the bias cell (ibias 10 uA from vdda) feeding both, so that each loop
* can be opened: the differential loop at the OTA output ports, the common-mode loop between the
* OTA's cmsense and cmctl ports. Loop gains by Middlebrook's double injection (voltage then
* current), T = (Tv*Ti - 1)/(Tv + Ti + 2), exact at any break impedance.
* Switch gates are held by bench sources at the phase levels; configurations: p1, p2, and reset
* (rst high, the integrators' real reset switches) in p1 and in p2. The OTAs' CMFB recharge (cmrst, the
* wake line, which acts only in the wake's non-overlap gaps) is off in all four, so the CM loops are closed
* in reset too (review R15). d = 1, db = 0 (refp on Cs1p in p2), pol = 0.
* Bench-only DC paths, open at the analysed frequencies: 1 GOhm across each Ci (virtual grounds),
* 1 GOhm from each summer top plate to vcmc, and each OTA's cmsense held at its switched-capacitor
* steady state (Vocm - vcmo + vbn) through a 1 GH inductor (review R6). In that expression vcmo is read at its
* string tap vcmot (the vcmo buffer's input; vcmo sits a few mV from it): with a current-mirror vcmo buffer
* (tried, docs/design-notes.md) and its output there, the operating point in reset found no solution (gmin and
* source stepping failed, at tt and at fast) and ngspice fell back to a transient one, which with the 1 GH
* inductors is no DC solution (OTA1's outputs at 0.6 V in place of 1.43 V).
* The CM-level buffers' loops (vcmi, vcmo, vcmc; review R21) are opened at each buffer's inverting gate, on
* bias_lp, the bias cell with those gates on ports (below), with the loads of each configuration: the
* integrators' and the summer's switches as the phase levels set them (in reset the virtual grounds shorted to
* the outputs; in p1 Cs1's and Cs2's top plates on vcmi, in p2 Cs2's bottom plates). Reset's switched load on
* vcmi (a net charge a clock) has no small-signal part; its capacitors are those of the reset configurations.
* These loops are swept from 1 kHz to 100 MHz (the vcmi buffer crosses over at 1.5 to 4.2 MHz).
* Prints pm1_deg, pmcm1_deg, pm2_deg, pmcm2_deg, pm_vcmi_deg, pm_vcmo_deg, pm_vcmc_deg: the worst phase
* margin over the configurations in which that loop crosses unity (a loop whose gain stays below 1 has no
* margin to lose and is noted, not counted), and per configuration pm*_<cfg>_deg and the crossover
* frequencies ugf*_<cfg>_mhz.
vdda vdda 0 {vdd}
* bias current: parameter ib, 10 uA unless signoff sets it (the ibias crossings)
.param ib=10u
ibias vdda ibn {ib}
xbias ibn vbp1 vbp2 vbcp vbcn vbn1 vbn2 vcmi vcmo vcmc vdda 0 fbi fbo fbc bias_lp
* the CM-level buffers' loops (review R21), opened at each buffer's inverting gate: fbi (vcmi buffer, xmi1),
* fbo (vcmo, xmo2), fbc (vcmc, xmc2); the sources carry 0 V, so with no AC on them the cell is the product's
vzbi fbi vcmi dc 0 ac 0
izbi 0 fbi dc 0 ac 0
vzbo fbo vcmo dc 0 ac 0
izbo 0 fbo dc 0 ac 0
vzbc fbc vcmc dc 0 ac 0
izbc 0 fbc dc 0 ac 0
* references 1.0 V differential about vdda/2, input at vdda/2 (bench sources, 1 kOhm)
vrp refps 0 {vdd/2 + 0.5}
vrn refns 0 {vdd/2 - 0.5}
rrp refps refp 1k
rrn refns refn 1k
vip inps 0 {vdd/2}
vin inns 0 {vdd/2}
rip inps inp 1k
rin inns inn 1k
* phase levels (altered per configuration)
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp1e p1e 0 {vdd}
vp1eb p1eb 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}
vp2e p2e 0 0
vp2eb p2eb 0 {vdd}
vrst rst 0 0
vrstb rstb 0 {vdd}
vcmr cmrst 0 0
vcmrb cmrstb 0 {vdd}
vd d 0 {vdd}
vdb db 0 0
vpol pol 0 0
vpolb polb 0 {vdd}
* OTA1: inp = vg1p, inn = vg1n, outp -> x1n, outn -> x1p (crossed as in int1)
xsc1 inp inn refp refn pol polb d db p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb vcmi up un vg1p vg1n x1p x1n vdda 0 int1_sc
xota1 vg1p vg1n o1p o1n c1s c1c vcmo vbp1 vbcp vbcn vbn1 p1 p1b p2 p2b cmrst cmrstb vdda 0 ota
vz1p x1n o1p dc 0 ac 0
vz1n x1p o1n dc 0 ac 0 180
iz1p 0 x1n dc 0 ac 0
iz1n 0 x1p dc 0 ac 0 180
vz1c c1c c1s dc 0 ac 0
iz1c 0 c1c dc 0 ac 0
* OTA2
xsc2 x1p x1n p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb vcmi vg2p vg2n x2p x2n vdda 0 int2_sc
xota2 vg2p vg2n o2p o2n c2s c2c vcmo vbp2 vbcp vbcn vbn2 p1 p1b p2 p2b cmrst cmrstb vdda 0 ota
vz2p x2n o2p dc 0 ac 0
vz2n x2p o2n dc 0 ac 0 180
iz2p 0 x2n dc 0 ac 0
iz2n 0 x2p dc 0 ac 0 180
vz2c c2c c2s dc 0 ac 0
iz2c 0 c2c dc 0 ac 0
* summer on u, x1, x2 (its comparator's gates are a few fF, inside the summer's wire loads)
xsum up un x1p x1n x2p x2n p1 p1b p2 p2b vcmc sp sn vdda 0 summer
* bench-only DC paths
rd1p x1p vg1p 1g
rd1n x1n vg1n 1g
rd2p x2p vg2p 1g
rd2n x2n vg2n 1g
rdsp sp vcmc 1g
rdsn sn vcmc 1g
b1cm c1dc 0 v = 0.5*(v(o1p)+v(o1n)) - v(xbias.vcmot) + v(vbn1)
l1cm c1dc c1s 1g
b2cm c2dc 0 v = 0.5*(v(o2p)+v(o2n)) - v(xbias.vcmot) + v(vbn2)
l2cm c2dc c2s 1g
.nodeset v(ibn)=0.85 v(vbn1)=0.85 v(vbn2)=0.78 v(vbp1)={vdd-0.9} v(vbp2)={vdd-0.82} v(vbcp)={vdd-1.2} v(vbcn)=1.08 v(vcmo)={0.41*vdd} v(vcmi)={0.39*vdd}
.nodeset v(c1s)=0.85 v(c1c)=0.85 v(c2s)=0.78 v(c2c)=0.78
* bias_lp: the bias cell of cells/bias.spice, device for device, with the inverting gate of each CM-level buffer on
* a port of its own (xmi1: fbi, xmo2: fbo, xmc2: fbc) in place of the buffer's output, so that the deck can open
* those loops; in the product each gate is its output. tests/test_bias_benches.py holds this copy to the cell.
.subckt bias_lp ibias vbp1 vbp2 vbcp vbcn vbn1 vbn2 vcmi vcmo vcmc vdda vss fbi fbo fbc
xmn0 ibias ibias vss vss sg13_hv_nmos w=8.18u l=2u
xmn1 vbp1 ibias vss vss sg13_hv_nmos w=1.64u l=2u
xmn2 vbp2 ibias vss vss sg13_hv_nmos w=1.64u l=2u
xmn3 vbcp ibias vss vss sg13_hv_nmos w=1.64u l=2u
xmp1 vbp1 vbp1 vdda vdda sg13_hv_pmos w=5.5u l=2u
xmp2 vbp2 vbp2 vdda vdda sg13_hv_pmos w=11u l=2u
xmp3 vbcp vbcp vdda vdda sg13_hv_pmos w=2.5u l=4u
xmp4 vbn2 vbp1 vdda vdda sg13_hv_pmos w=5.5u l=2u
xmp5 vbcn vbp1 vdda vdda sg13_hv_pmos w=5.5u l=2u
xmn4 vbn2 vbn2 vss vss sg13_hv_nmos w=3.27u l=2u
xmn5 vbcn vbcn vss vss sg13_hv_nmos w=0.9u l=4u
xrn1 ibias vbn1 vss rppd w=0.5u l=39u
xrtop vdda vcmct vss rppd w=0.5u l=79u b=19
xra vcmct vcmot vss rppd w=0.5u l=79u b=2
xrb vcmot vcmit vss rppd w=0.5u l=79u b=0
xrbot vcmit vss vss rppd w=0.5u l=79u b=15
xcuct vcmct vdda cap_cmim w=18.3u l=18.3u
xcdct vcmct vss cap_cmim w=18.3u l=18.3u
xcuot vcmot vdda cap_cmim w=16.8u l=16.8u
xcdot vcmot vss cap_cmim w=19.5u l=19.5u
xcuit vcmit vdda cap_cmim w=16.3u l=16.3u
xcdit vcmit vss cap_cmim w=20.0u l=20.0u
xcumc vcmc vdda cap_cmim w=36.5u l=36.5u
xcdmc vcmc vss cap_cmim w=36.5u l=36.5u
xcumo vcmo vdda cap_cmim w=33.7u l=33.7u
xcdmo vcmo vss cap_cmim w=39.2u l=39.2u
xcumi vcmi vdda cap_cmim w=32.7u l=32.7u
xcdmi vcmi vss cap_cmim w=40.0u l=40.0u
xmi0 si vbp2 vdda vdda sg13_hv_pmos w=5.5u l=2u
xmi1 ni1 fbi si si sg13_hv_pmos w=40u l=2u
xmi2 ni2 vcmit si si sg13_hv_pmos w=40u l=2u
xmi3 ni1 ni1 vss vss sg13_hv_nmos w=2u l=3u
xmi4 ni2 ni2 vss vss sg13_hv_nmos w=2u l=3u
xmi6 vcmi ni2 vss vss sg13_hv_nmos w=16u l=3u
xmi5 pi ni1 vss vss sg13_hv_nmos w=2u l=3u
xmi8 pi pi vdda vdda sg13_hv_pmos w=2u l=1u
xmi7 vcmi pi vdda vdda sg13_hv_pmos w=16u l=1u
xmo0 so vbp2 vdda vdda sg13_hv_pmos w=11u l=2u
xmo1 no vcmot so so sg13_hv_pmos w=20u l=2u
xmo2 vcmo fbo so so sg13_hv_pmos w=20u l=2u
xmo3 no no vss vss sg13_hv_nmos w=1u l=4u
xmo4 vcmo no vss vss sg13_hv_nmos w=1u l=4u
xmc0 sc vbp2 vdda vdda sg13_hv_pmos w=11u l=2u
xmc1 nc vcmct sc sc sg13_hv_pmos w=20u l=2u
xmc2 vcmc fbc sc sc sg13_hv_pmos w=20u l=2u
xmc3 nc nc vss vss sg13_hv_nmos w=1u l=4u
xmc4 vcmc nc vss vss sg13_hv_nmos w=1u l=4u
xcdn1 vbn1 vss cap_cmim w=25.8u l=25.8u
xcdn2 vbn2 vss cap_cmim w=25.8u l=25.8u
xcdcn vbcn vss cap_cmim w=25.8u l=25.8u
xcdcp vbcp vdda cap_cmim w=25.8u l=25.8u
xcdp1 vbp1 vdda cap_cmim w=25.8u l=25.8u
xcdp2 vbp2 vdda cap_cmim w=25.8u l=25.8u
.ends bias_lp
.control
set num_threads=1
set pmw0 = 1000
set pmw1 = 1000
set pmw2 = 1000
set pmw3 = 1000
set pmw4 = 1000
set pmw5 = 1000
set pmw6 = 1000
let vv = @vdda[dc]
set vddv = $&vv
* ---- configuration p1 ----
alter vp1 dc = $vddv
alter vp1b dc = 0
alter vp1e dc = $vddv
alter vp1eb dc = 0
alter vp2 dc = 0
alter vp2b dc = $vddv
alter vp2e dc = 0
alter vp2eb dc = $vddv
alter vrst dc = 0
alter vrstb dc = $vddv
op
* loop 1
alter @vz1p[acmag] = 0.5
alter @vz1n[acmag] = 0.5
ac dec 20 10 1g
let tvv = -(v(o1p)-v(o1n))/(v(x1n)-v(x1p))
set curplot_v = $curplot
alter @vz1p[acmag] = 0
alter @vz1n[acmag] = 0
alter @iz1p[acmag] = 0.5
alter @iz1n[acmag] = 0.5
ac dec 20 10 1g
alter @iz1p[acmag] = 0
alter @iz1n[acmag] = 0
let ia = i(vz1p) - i(vz1n)
let ti = ia/(1 - ia)
let tvv = {$curplot_v}.tvv
let t = (tvv*ti - 1)/(tvv + ti + 2)
let li = 0
let mt = mag(t)
let pt = cph(t)*180/pi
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
  let m0 = vecmax(mt)
  echo "note: loop 1 in p1: gain below unity (largest $&m0)"
else
  let w = log10(mt[kc])/(log10(mt[kc]) - log10(mt[kc+1]))
  let ugf = 10^(log10(fr[kc]) + w*(log10(fr[kc+1]) - log10(fr[kc])))/1e6
  let pm = 180 + pt[kc] + w*(pt[kc+1] - pt[kc])
  let pm = pm - 360*floor((pm + 180)/360)
  echo "pm1_p1_deg = $&pm"
  echo "ugf1_p1_mhz = $&ugf"
  if pm < $pmw0
    set pmw0 = $&pm
  end
end
* loop cm1
alter @vz1c[acmag] = 1
ac dec 20 10 1g
let tvv = -v(c1s)/v(c1c)
set curplot_v = $curplot
alter @vz1c[acmag] = 0
alter @iz1c[acmag] = 1
ac dec 20 10 1g
alter @iz1c[acmag] = 0
let ia = i(vz1c)
let ti = ia/(1 - ia)
let tvv = {$curplot_v}.tvv
let t = (tvv*ti - 1)/(tvv + ti + 2)
let li = 1
let mt = mag(t)
let pt = cph(t)*180/pi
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
  let m0 = vecmax(mt)
  echo "note: loop cm1 in p1: gain below unity (largest $&m0)"
else
  let w = log10(mt[kc])/(log10(mt[kc]) - log10(mt[kc+1]))
  let ugf = 10^(log10(fr[kc]) + w*(log10(fr[kc+1]) - log10(fr[kc])))/1e6
  let pm = 180 + pt[kc] + w*(pt[kc+1] - pt[kc])
  let pm = pm - 360*floor((pm + 180)/360)
  echo "pmcm1_p1_deg = $&pm"
  echo "ugfcm1_p1_mhz = $&ugf"
  if pm < $pmw1
    set pmw1 = $&pm
  end
end
* loop 2
alter @vz2p[acmag] = 0.5
alter @vz2n[acmag] = 0.5
ac dec 20 10 1g
let tvv = -(v(o2p)-v(o2n))/(v(x2n)-v(x2p))
set curplot_v = $curplot
alter @vz2p[acmag] = 0
alter @vz2n[acmag] = 0
alter @iz2p[acmag] = 0.5
alter @iz2n[acmag] = 0.5
ac dec 20 10 1g
alter @iz2p[acmag] = 0
alter @iz2n[acmag] = 0
let ia = i(vz2p) - i(vz2n)
let ti = ia/(1 - ia)
let tvv = {$curplot_v}.tvv
let t = (tvv*ti - 1)/(tvv + ti + 2)
let li = 2
let mt = mag(t)
let pt = cph(t)*180/pi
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
  let m0 = vecmax(mt)
  echo "note: loop 2 in p1: gain below unity (largest $&m0)"
else
  let w = log10(mt[kc])/(log10(mt[kc]) - log10(mt[kc+1]))
  let ugf = 10^(log10(fr[kc]) + w*(log10(fr[kc+1]) - log10(fr[kc])))/1e6
  let pm = 180 + pt[kc] + w*(pt[kc+1] - pt[kc])
  let pm = pm - 360*floor((pm + 180)/360)
  echo "pm2_p1_deg = $&pm"
  echo "ugf2_p1_mhz = $&ugf"
  if pm < $pmw2
    set pmw2 = $&pm
  end
end
* loop cm2
alter @vz2c[acmag] = 1
ac dec 20 10 1g
let tvv = -v(c2s)/v(c2c)
set curplot_v = $curplot
alter @vz2c[acmag] = 0
alter @iz2c[acmag] = 1
ac dec 20 10 1g
alter @iz2c[acmag] = 0
let ia = i(vz2c)
let ti = ia/(1 - ia)
let tvv = {$curplot_v}.tvv
let t = (tvv*ti - 1)/(tvv + ti + 2)
let li = 3
let mt = mag(t)
let pt = cph(t)*180/pi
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
  let m0 = vecmax(mt)
  echo "note: loop cm2 in p1: gain below unity (largest $&m0)"
else
  let w = log10(mt[kc])/(log10(mt[kc]) - log10(mt[kc+1]))
  let ugf = 10^(log10(fr[kc]) + w*(log10(fr[kc+1]) - log10(fr[kc])))/1e6
  let pm = 180 + pt[kc] + w*(pt[kc+1] - pt[kc])
  let pm = pm - 360*floor((pm + 180)/360)
  echo "pmcm2_p1_deg = $&pm"
  echo "ugfcm2_p1_mhz = $&ugf"
  if pm < $pmw3
    set pmw3 = $&pm
  end
end
* loop vcmi (the vcmi buffer, opened at its inverting gate)
alter @vzbi[acmag] = 1
ac dec 20 1k 100meg
let tvv = -v(vcmi)/v(fbi)
set curplot_v = $curplot
alter @vzbi[acmag] = 0
alter @izbi[acmag] = 1
ac dec 20 1k 100meg
alter @izbi[acmag] = 0
let ia = i(vzbi)
let ti = ia/(1 - ia)
let tvv = {$curplot_v}.tvv
let t = (tvv*ti - 1)/(tvv + ti + 2)
let mt = mag(t)
let pt = cph(t)*180/pi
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
  let m0 = vecmax(mt)
  echo "note: loop vcmi in p1: gain below unity (largest $&m0)"
else
  let w = log10(mt[kc])/(log10(mt[kc]) - log10(mt[kc+1]))
  let ugf = 10^(log10(fr[kc]) + w*(log10(fr[kc+1]) - log10(fr[kc])))/1e6
  let pm = 180 + pt[kc] + w*(pt[kc+1] - pt[kc])
  let pm = pm - 360*floor((pm + 180)/360)
  echo "pm_vcmi_p1_deg = $&pm"
  echo "ugf_vcmi_p1_mhz = $&ugf"
  if pm < $pmw4
    set pmw4 = $&pm
  end
end
* loop vcmo (the vcmo buffer, opened at its inverting gate)
alter @vzbo[acmag] = 1
ac dec 20 1k 100meg
let tvv = -v(vcmo)/v(fbo)
set curplot_v = $curplot
alter @vzbo[acmag] = 0
alter @izbo[acmag] = 1
ac dec 20 1k 100meg
alter @izbo[acmag] = 0
let ia = i(vzbo)
let ti = ia/(1 - ia)
let tvv = {$curplot_v}.tvv
let t = (tvv*ti - 1)/(tvv + ti + 2)
let mt = mag(t)
let pt = cph(t)*180/pi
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
  let m0 = vecmax(mt)
  echo "note: loop vcmo in p1: gain below unity (largest $&m0)"
else
  let w = log10(mt[kc])/(log10(mt[kc]) - log10(mt[kc+1]))
  let ugf = 10^(log10(fr[kc]) + w*(log10(fr[kc+1]) - log10(fr[kc])))/1e6
  let pm = 180 + pt[kc] + w*(pt[kc+1] - pt[kc])
  let pm = pm - 360*floor((pm + 180)/360)
  echo "pm_vcmo_p1_deg = $&pm"
  echo "ugf_vcmo_p1_mhz = $&ugf"
  if pm < $pmw5
    set pmw5 = $&pm
  end
end
* loop vcmc (the vcmc buffer, opened at its inverting gate)
alter @vzbc[acmag] = 1
ac dec 20 1k 100meg
let tvv = -v(vcmc)/v(fbc)
set curplot_v = $curplot
alter @vzbc[acmag] = 0
alter @izbc[acmag] = 1
ac dec 20 1k 100meg
alter @izbc[acmag] = 0
let ia = i(vzbc)
let ti = ia/(1 - ia)
let tvv = {$curplot_v}.tvv
let t = (tvv*ti - 1)/(tvv + ti + 2)
let mt = mag(t)
let pt = cph(t)*180/pi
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
  let m0 = vecmax(mt)
  echo "note: loop vcmc in p1: gain below unity (largest $&m0)"
else
  let w = log10(mt[kc])/(log10(mt[kc]) - log10(mt[kc+1]))
  let ugf = 10^(log10(fr[kc]) + w*(log10(fr[kc+1]) - log10(fr[kc])))/1e6
  let pm = 180 + pt[kc] + w*(pt[kc+1] - pt[kc])
  let pm = pm - 360*floor((pm + 180)/360)
  echo "pm_vcmc_p1_deg = $&pm"
  echo "ugf_vcmc_p1_mhz = $&ugf"
  if pm < $pmw6
    set pmw6 = $&pm
  end
end
* ---- configuration p2 ----
alter vp1 dc = 0
alter vp1b dc = $vddv
alter vp1e dc = 0
alter vp1eb dc = $vddv
alter vp2 dc = $vddv
alter vp2b dc = 0
alter vp2e dc = $vddv
alter vp2eb dc = 0
alter vrst dc = 0
alter vrstb dc = $vddv
op
* loop 1
alter @vz1p[acmag] = 0.5
alter @vz1n[acmag] = 0.5
ac dec 20 10 1g
let tvv = -(v(o1p)-v(o1n))/(v(x1n)-v(x1p))
set curplot_v = $curplot
alter @vz1p[acmag] = 0
alter @vz1n[acmag] = 0
alter @iz1p[acmag] = 0.5
alter @iz1n[acmag] = 0.5
ac dec 20 10 1g
alter @iz1p[acmag] = 0
alter @iz1n[acmag] = 0
let ia = i(vz1p) - i(vz1n)
let ti = ia/(1 - ia)
let tvv = {$curplot_v}.tvv
let t = (tvv*ti - 1)/(tvv + ti + 2)
let li = 0
let mt = mag(t)
let pt = cph(t)*180/pi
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
  let m0 = vecmax(mt)
  echo "note: loop 1 in p2: gain below unity (largest $&m0)"
else
  let w = log10(mt[kc])/(log10(mt[kc]) - log10(mt[kc+1]))
  let ugf = 10^(log10(fr[kc]) + w*(log10(fr[kc+1]) - log10(fr[kc])))/1e6
  let pm = 180 + pt[kc] + w*(pt[kc+1] - pt[kc])
  let pm = pm - 360*floor((pm + 180)/360)
  echo "pm1_p2_deg = $&pm"
  echo "ugf1_p2_mhz = $&ugf"
  if pm < $pmw0
    set pmw0 = $&pm
  end
end
* loop cm1
alter @vz1c[acmag] = 1
ac dec 20 10 1g
let tvv = -v(c1s)/v(c1c)
set curplot_v = $curplot
alter @vz1c[acmag] = 0
alter @iz1c[acmag] = 1
ac dec 20 10 1g
alter @iz1c[acmag] = 0
let ia = i(vz1c)
let ti = ia/(1 - ia)
let tvv = {$curplot_v}.tvv
let t = (tvv*ti - 1)/(tvv + ti + 2)
let li = 1
let mt = mag(t)
let pt = cph(t)*180/pi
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
  let m0 = vecmax(mt)
  echo "note: loop cm1 in p2: gain below unity (largest $&m0)"
else
  let w = log10(mt[kc])/(log10(mt[kc]) - log10(mt[kc+1]))
  let ugf = 10^(log10(fr[kc]) + w*(log10(fr[kc+1]) - log10(fr[kc])))/1e6
  let pm = 180 + pt[kc] + w*(pt[kc+1] - pt[kc])
  let pm = pm - 360*floor((pm + 180)/360)
  echo "pmcm1_p2_deg = $&pm"
  echo "ugfcm1_p2_mhz = $&ugf"
  if pm < $pmw1
    set pmw1 = $&pm
  end
end
* loop 2
alter @vz2p[acmag] = 0.5
alter @vz2n[acmag] = 0.5
ac dec 20 10 1g
let tvv = -(v(o2p)-v(o2n))/(v(x2n)-v(x2p))
set curplot_v = $curplot
alter @vz2p[acmag] = 0
alter @vz2n[acmag] = 0
alter @iz2p[acmag] = 0.5
alter @iz2n[acmag] = 0.5
ac dec 20 10 1g
alter @iz2p[acmag] = 0
alter @iz2n[acmag] = 0
let ia = i(vz2p) - i(vz2n)
let ti = ia/(1 - ia)
let tvv = {$curplot_v}.tvv
let t = (tvv*ti - 1)/(tvv + ti + 2)
let li = 2
let mt = mag(t)
let pt = cph(t)*180/pi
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
  let m0 = vecmax(mt)
  echo "note: loop 2 in p2: gain below unity (largest $&m0)"
else
  let w = log10(mt[kc])/(log10(mt[kc]) - log10(mt[kc+1]))
  let ugf = 10^(log10(fr[kc]) + w*(log10(fr[kc+1]) - log10(fr[kc])))/1e6
  let pm = 180 + pt[kc] + w*(pt[kc+1] - pt[kc])
  let pm = pm - 360*floor((pm + 180)/360)
  echo "pm2_p2_deg = $&pm"
  echo "ugf2_p2_mhz = $&ugf"
  if pm < $pmw2
    set pmw2 = $&pm
  end
end
* loop cm2
alter @vz2c[acmag] = 1
ac dec 20 10 1g
let tvv = -v(c2s)/v(c2c)
set curplot_v = $curplot
alter @vz2c[acmag] = 0
alter @iz2c[acmag] = 1
ac dec 20 10 1g
alter @iz2c[acmag] = 0
let ia = i(vz2c)
let ti = ia/(1 - ia)
let tvv = {$curplot_v}.tvv
let t = (tvv*ti - 1)/(tvv + ti + 2)
let li = 3
let mt = mag(t)
let pt = cph(t)*180/pi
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
  let m0 = vecmax(mt)
  echo "note: loop cm2 in p2: gain below unity (largest $&m0)"
else
  let w = log10(mt[kc])/(log10(mt[kc]) - log10(mt[kc+1]))
  let ugf = 10^(log10(fr[kc]) + w*(log10(fr[kc+1]) - log10(fr[kc])))/1e6
  let pm = 180 + pt[kc] + w*(pt[kc+1] - pt[kc])
  let pm = pm - 360*floor((pm + 180)/360)
  echo "pmcm2_p2_deg = $&pm"
  echo "ugfcm2_p2_mhz = $&ugf"
  if pm < $pmw3
    set pmw3 = $&pm
  end
end
* loop vcmi (the vcmi buffer, opened at its inverting gate)
alter @vzbi[acmag] = 1
ac dec 20 1k 100meg
let tvv = -v(vcmi)/v(fbi)
set curplot_v = $curplot
alter @vzbi[acmag] = 0
alter @izbi[acmag] = 1
ac dec 20 1k 100meg
alter @izbi[acmag] = 0
let ia = i(vzbi)
let ti = ia/(1 - ia)
let tvv = {$curplot_v}.tvv
let t = (tvv*ti - 1)/(tvv + ti + 2)
let mt = mag(t)
let pt = cph(t)*180/pi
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
  let m0 = vecmax(mt)
  echo "note: loop vcmi in p2: gain below unity (largest $&m0)"
else
  let w = log10(mt[kc])/(log10(mt[kc]) - log10(mt[kc+1]))
  let ugf = 10^(log10(fr[kc]) + w*(log10(fr[kc+1]) - log10(fr[kc])))/1e6
  let pm = 180 + pt[kc] + w*(pt[kc+1] - pt[kc])
  let pm = pm - 360*floor((pm + 180)/360)
  echo "pm_vcmi_p2_deg = $&pm"
  echo "ugf_vcmi_p2_mhz = $&ugf"
  if pm < $pmw4
    set pmw4 = $&pm
  end
end
* loop vcmo (the vcmo buffer, opened at its inverting gate)
alter @vzbo[acmag] = 1
ac dec 20 1k 100meg
let tvv = -v(vcmo)/v(fbo)
set curplot_v = $curplot
alter @vzbo[acmag] = 0
alter @izbo[acmag] = 1
ac dec 20 1k 100meg
alter @izbo[acmag] = 0
let ia = i(vzbo)
let ti = ia/(1 - ia)
let tvv = {$curplot_v}.tvv
let t = (tvv*ti - 1)/(tvv + ti + 2)
let mt = mag(t)
let pt = cph(t)*180/pi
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
  let m0 = vecmax(mt)
  echo "note: loop vcmo in p2: gain below unity (largest $&m0)"
else
  let w = log10(mt[kc])/(log10(mt[kc]) - log10(mt[kc+1]))
  let ugf = 10^(log10(fr[kc]) + w*(log10(fr[kc+1]) - log10(fr[kc])))/1e6
  let pm = 180 + pt[kc] + w*(pt[kc+1] - pt[kc])
  let pm = pm - 360*floor((pm + 180)/360)
  echo "pm_vcmo_p2_deg = $&pm"
  echo "ugf_vcmo_p2_mhz = $&ugf"
  if pm < $pmw5
    set pmw5 = $&pm
  end
end
* loop vcmc (the vcmc buffer, opened at its inverting gate)
alter @vzbc[acmag] = 1
ac dec 20 1k 100meg
let tvv = -v(vcmc)/v(fbc)
set curplot_v = $curplot
alter @vzbc[acmag] = 0
alter @izbc[acmag] = 1
ac dec 20 1k 100meg
alter @izbc[acmag] = 0
let ia = i(vzbc)
let ti = ia/(1 - ia)
let tvv = {$curplot_v}.tvv
let t = (tvv*ti - 1)/(tvv + ti + 2)
let mt = mag(t)
let pt = cph(t)*180/pi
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
  let m0 = vecmax(mt)
  echo "note: loop vcmc in p2: gain below unity (largest $&m0)"
else
  let w = log10(mt[kc])/(log10(mt[kc]) - log10(mt[kc+1]))
  let ugf = 10^(log10(fr[kc]) + w*(log10(fr[kc+1]) - log10(fr[kc])))/1e6
  let pm = 180 + pt[kc] + w*(pt[kc+1] - pt[kc])
  let pm = pm - 360*floor((pm + 180)/360)
  echo "pm_vcmc_p2_deg = $&pm"
  echo "ugf_vcmc_p2_mhz = $&ugf"
  if pm < $pmw6
    set pmw6 = $&pm
  end
end
* ---- configuration rstp1 ----
alter vp1 dc = $vddv
alter vp1b dc = 0
alter vp1e dc = $vddv
alter vp1eb dc = 0
alter vp2 dc = 0
alter vp2b dc = $vddv
alter vp2e dc = 0
alter vp2eb dc = $vddv
alter vrst dc = $vddv
alter vrstb dc = 0
op
* loop 1
alter @vz1p[acmag] = 0.5
alter @vz1n[acmag] = 0.5
ac dec 20 10 1g
let tvv = -(v(o1p)-v(o1n))/(v(x1n)-v(x1p))
set curplot_v = $curplot
alter @vz1p[acmag] = 0
alter @vz1n[acmag] = 0
alter @iz1p[acmag] = 0.5
alter @iz1n[acmag] = 0.5
ac dec 20 10 1g
alter @iz1p[acmag] = 0
alter @iz1n[acmag] = 0
let ia = i(vz1p) - i(vz1n)
let ti = ia/(1 - ia)
let tvv = {$curplot_v}.tvv
let t = (tvv*ti - 1)/(tvv + ti + 2)
let li = 0
let mt = mag(t)
let pt = cph(t)*180/pi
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
  let m0 = vecmax(mt)
  echo "note: loop 1 in rstp1: gain below unity (largest $&m0)"
else
  let w = log10(mt[kc])/(log10(mt[kc]) - log10(mt[kc+1]))
  let ugf = 10^(log10(fr[kc]) + w*(log10(fr[kc+1]) - log10(fr[kc])))/1e6
  let pm = 180 + pt[kc] + w*(pt[kc+1] - pt[kc])
  let pm = pm - 360*floor((pm + 180)/360)
  echo "pm1_rstp1_deg = $&pm"
  echo "ugf1_rstp1_mhz = $&ugf"
  if pm < $pmw0
    set pmw0 = $&pm
  end
end
* loop cm1
alter @vz1c[acmag] = 1
ac dec 20 10 1g
let tvv = -v(c1s)/v(c1c)
set curplot_v = $curplot
alter @vz1c[acmag] = 0
alter @iz1c[acmag] = 1
ac dec 20 10 1g
alter @iz1c[acmag] = 0
let ia = i(vz1c)
let ti = ia/(1 - ia)
let tvv = {$curplot_v}.tvv
let t = (tvv*ti - 1)/(tvv + ti + 2)
let li = 1
let mt = mag(t)
let pt = cph(t)*180/pi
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
  let m0 = vecmax(mt)
  echo "note: loop cm1 in rstp1: gain below unity (largest $&m0)"
else
  let w = log10(mt[kc])/(log10(mt[kc]) - log10(mt[kc+1]))
  let ugf = 10^(log10(fr[kc]) + w*(log10(fr[kc+1]) - log10(fr[kc])))/1e6
  let pm = 180 + pt[kc] + w*(pt[kc+1] - pt[kc])
  let pm = pm - 360*floor((pm + 180)/360)
  echo "pmcm1_rstp1_deg = $&pm"
  echo "ugfcm1_rstp1_mhz = $&ugf"
  if pm < $pmw1
    set pmw1 = $&pm
  end
end
* loop 2
alter @vz2p[acmag] = 0.5
alter @vz2n[acmag] = 0.5
ac dec 20 10 1g
let tvv = -(v(o2p)-v(o2n))/(v(x2n)-v(x2p))
set curplot_v = $curplot
alter @vz2p[acmag] = 0
alter @vz2n[acmag] = 0
alter @iz2p[acmag] = 0.5
alter @iz2n[acmag] = 0.5
ac dec 20 10 1g
alter @iz2p[acmag] = 0
alter @iz2n[acmag] = 0
let ia = i(vz2p) - i(vz2n)
let ti = ia/(1 - ia)
let tvv = {$curplot_v}.tvv
let t = (tvv*ti - 1)/(tvv + ti + 2)
let li = 2
let mt = mag(t)
let pt = cph(t)*180/pi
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
  let m0 = vecmax(mt)
  echo "note: loop 2 in rstp1: gain below unity (largest $&m0)"
else
  let w = log10(mt[kc])/(log10(mt[kc]) - log10(mt[kc+1]))
  let ugf = 10^(log10(fr[kc]) + w*(log10(fr[kc+1]) - log10(fr[kc])))/1e6
  let pm = 180 + pt[kc] + w*(pt[kc+1] - pt[kc])
  let pm = pm - 360*floor((pm + 180)/360)
  echo "pm2_rstp1_deg = $&pm"
  echo "ugf2_rstp1_mhz = $&ugf"
  if pm < $pmw2
    set pmw2 = $&pm
  end
end
* loop cm2
alter @vz2c[acmag] = 1
ac dec 20 10 1g
let tvv = -v(c2s)/v(c2c)
set curplot_v = $curplot
alter @vz2c[acmag] = 0
alter @iz2c[acmag] = 1
ac dec 20 10 1g
alter @iz2c[acmag] = 0
let ia = i(vz2c)
let ti = ia/(1 - ia)
let tvv = {$curplot_v}.tvv
let t = (tvv*ti - 1)/(tvv + ti + 2)
let li = 3
let mt = mag(t)
let pt = cph(t)*180/pi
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
  let m0 = vecmax(mt)
  echo "note: loop cm2 in rstp1: gain below unity (largest $&m0)"
else
  let w = log10(mt[kc])/(log10(mt[kc]) - log10(mt[kc+1]))
  let ugf = 10^(log10(fr[kc]) + w*(log10(fr[kc+1]) - log10(fr[kc])))/1e6
  let pm = 180 + pt[kc] + w*(pt[kc+1] - pt[kc])
  let pm = pm - 360*floor((pm + 180)/360)
  echo "pmcm2_rstp1_deg = $&pm"
  echo "ugfcm2_rstp1_mhz = $&ugf"
  if pm < $pmw3
    set pmw3 = $&pm
  end
end
* loop vcmi (the vcmi buffer, opened at its inverting gate)
alter @vzbi[acmag] = 1
ac dec 20 1k 100meg
let tvv = -v(vcmi)/v(fbi)
set curplot_v = $curplot
alter @vzbi[acmag] = 0
alter @izbi[acmag] = 1
ac dec 20 1k 100meg
alter @izbi[acmag] = 0
let ia = i(vzbi)
let ti = ia/(1 - ia)
let tvv = {$curplot_v}.tvv
let t = (tvv*ti - 1)/(tvv + ti + 2)
let mt = mag(t)
let pt = cph(t)*180/pi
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
  let m0 = vecmax(mt)
  echo "note: loop vcmi in rstp1: gain below unity (largest $&m0)"
else
  let w = log10(mt[kc])/(log10(mt[kc]) - log10(mt[kc+1]))
  let ugf = 10^(log10(fr[kc]) + w*(log10(fr[kc+1]) - log10(fr[kc])))/1e6
  let pm = 180 + pt[kc] + w*(pt[kc+1] - pt[kc])
  let pm = pm - 360*floor((pm + 180)/360)
  echo "pm_vcmi_rstp1_deg = $&pm"
  echo "ugf_vcmi_rstp1_mhz = $&ugf"
  if pm < $pmw4
    set pmw4 = $&pm
  end
end
* loop vcmo (the vcmo buffer, opened at its inverting gate)
alter @vzbo[acmag] = 1
ac dec 20 1k 100meg
let tvv = -v(vcmo)/v(fbo)
set curplot_v = $curplot
alter @vzbo[acmag] = 0
alter @izbo[acmag] = 1
ac dec 20 1k 100meg
alter @izbo[acmag] = 0
let ia = i(vzbo)
let ti = ia/(1 - ia)
let tvv = {$curplot_v}.tvv
let t = (tvv*ti - 1)/(tvv + ti + 2)
let mt = mag(t)
let pt = cph(t)*180/pi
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
  let m0 = vecmax(mt)
  echo "note: loop vcmo in rstp1: gain below unity (largest $&m0)"
else
  let w = log10(mt[kc])/(log10(mt[kc]) - log10(mt[kc+1]))
  let ugf = 10^(log10(fr[kc]) + w*(log10(fr[kc+1]) - log10(fr[kc])))/1e6
  let pm = 180 + pt[kc] + w*(pt[kc+1] - pt[kc])
  let pm = pm - 360*floor((pm + 180)/360)
  echo "pm_vcmo_rstp1_deg = $&pm"
  echo "ugf_vcmo_rstp1_mhz = $&ugf"
  if pm < $pmw5
    set pmw5 = $&pm
  end
end
* loop vcmc (the vcmc buffer, opened at its inverting gate)
alter @vzbc[acmag] = 1
ac dec 20 1k 100meg
let tvv = -v(vcmc)/v(fbc)
set curplot_v = $curplot
alter @vzbc[acmag] = 0
alter @izbc[acmag] = 1
ac dec 20 1k 100meg
alter @izbc[acmag] = 0
let ia = i(vzbc)
let ti = ia/(1 - ia)
let tvv = {$curplot_v}.tvv
let t = (tvv*ti - 1)/(tvv + ti + 2)
let mt = mag(t)
let pt = cph(t)*180/pi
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
  let m0 = vecmax(mt)
  echo "note: loop vcmc in rstp1: gain below unity (largest $&m0)"
else
  let w = log10(mt[kc])/(log10(mt[kc]) - log10(mt[kc+1]))
  let ugf = 10^(log10(fr[kc]) + w*(log10(fr[kc+1]) - log10(fr[kc])))/1e6
  let pm = 180 + pt[kc] + w*(pt[kc+1] - pt[kc])
  let pm = pm - 360*floor((pm + 180)/360)
  echo "pm_vcmc_rstp1_deg = $&pm"
  echo "ugf_vcmc_rstp1_mhz = $&ugf"
  if pm < $pmw6
    set pmw6 = $&pm
  end
end
* ---- configuration rstp2 ----
alter vp1 dc = 0
alter vp1b dc = $vddv
alter vp1e dc = 0
alter vp1eb dc = $vddv
alter vp2 dc = $vddv
alter vp2b dc = 0
alter vp2e dc = $vddv
alter vp2eb dc = 0
alter vrst dc = $vddv
alter vrstb dc = 0
op
* loop 1
alter @vz1p[acmag] = 0.5
alter @vz1n[acmag] = 0.5
ac dec 20 10 1g
let tvv = -(v(o1p)-v(o1n))/(v(x1n)-v(x1p))
set curplot_v = $curplot
alter @vz1p[acmag] = 0
alter @vz1n[acmag] = 0
alter @iz1p[acmag] = 0.5
alter @iz1n[acmag] = 0.5
ac dec 20 10 1g
alter @iz1p[acmag] = 0
alter @iz1n[acmag] = 0
let ia = i(vz1p) - i(vz1n)
let ti = ia/(1 - ia)
let tvv = {$curplot_v}.tvv
let t = (tvv*ti - 1)/(tvv + ti + 2)
let li = 0
let mt = mag(t)
let pt = cph(t)*180/pi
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
  let m0 = vecmax(mt)
  echo "note: loop 1 in rstp2: gain below unity (largest $&m0)"
else
  let w = log10(mt[kc])/(log10(mt[kc]) - log10(mt[kc+1]))
  let ugf = 10^(log10(fr[kc]) + w*(log10(fr[kc+1]) - log10(fr[kc])))/1e6
  let pm = 180 + pt[kc] + w*(pt[kc+1] - pt[kc])
  let pm = pm - 360*floor((pm + 180)/360)
  echo "pm1_rstp2_deg = $&pm"
  echo "ugf1_rstp2_mhz = $&ugf"
  if pm < $pmw0
    set pmw0 = $&pm
  end
end
* loop cm1
alter @vz1c[acmag] = 1
ac dec 20 10 1g
let tvv = -v(c1s)/v(c1c)
set curplot_v = $curplot
alter @vz1c[acmag] = 0
alter @iz1c[acmag] = 1
ac dec 20 10 1g
alter @iz1c[acmag] = 0
let ia = i(vz1c)
let ti = ia/(1 - ia)
let tvv = {$curplot_v}.tvv
let t = (tvv*ti - 1)/(tvv + ti + 2)
let li = 1
let mt = mag(t)
let pt = cph(t)*180/pi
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
  let m0 = vecmax(mt)
  echo "note: loop cm1 in rstp2: gain below unity (largest $&m0)"
else
  let w = log10(mt[kc])/(log10(mt[kc]) - log10(mt[kc+1]))
  let ugf = 10^(log10(fr[kc]) + w*(log10(fr[kc+1]) - log10(fr[kc])))/1e6
  let pm = 180 + pt[kc] + w*(pt[kc+1] - pt[kc])
  let pm = pm - 360*floor((pm + 180)/360)
  echo "pmcm1_rstp2_deg = $&pm"
  echo "ugfcm1_rstp2_mhz = $&ugf"
  if pm < $pmw1
    set pmw1 = $&pm
  end
end
* loop 2
alter @vz2p[acmag] = 0.5
alter @vz2n[acmag] = 0.5
ac dec 20 10 1g
let tvv = -(v(o2p)-v(o2n))/(v(x2n)-v(x2p))
set curplot_v = $curplot
alter @vz2p[acmag] = 0
alter @vz2n[acmag] = 0
alter @iz2p[acmag] = 0.5
alter @iz2n[acmag] = 0.5
ac dec 20 10 1g
alter @iz2p[acmag] = 0
alter @iz2n[acmag] = 0
let ia = i(vz2p) - i(vz2n)
let ti = ia/(1 - ia)
let tvv = {$curplot_v}.tvv
let t = (tvv*ti - 1)/(tvv + ti + 2)
let li = 2
let mt = mag(t)
let pt = cph(t)*180/pi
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
  let m0 = vecmax(mt)
  echo "note: loop 2 in rstp2: gain below unity (largest $&m0)"
else
  let w = log10(mt[kc])/(log10(mt[kc]) - log10(mt[kc+1]))
  let ugf = 10^(log10(fr[kc]) + w*(log10(fr[kc+1]) - log10(fr[kc])))/1e6
  let pm = 180 + pt[kc] + w*(pt[kc+1] - pt[kc])
  let pm = pm - 360*floor((pm + 180)/360)
  echo "pm2_rstp2_deg = $&pm"
  echo "ugf2_rstp2_mhz = $&ugf"
  if pm < $pmw2
    set pmw2 = $&pm
  end
end
* loop cm2
alter @vz2c[acmag] = 1
ac dec 20 10 1g
let tvv = -v(c2s)/v(c2c)
set curplot_v = $curplot
alter @vz2c[acmag] = 0
alter @iz2c[acmag] = 1
ac dec 20 10 1g
alter @iz2c[acmag] = 0
let ia = i(vz2c)
let ti = ia/(1 - ia)
let tvv = {$curplot_v}.tvv
let t = (tvv*ti - 1)/(tvv + ti + 2)
let li = 3
let mt = mag(t)
let pt = cph(t)*180/pi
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
  let m0 = vecmax(mt)
  echo "note: loop cm2 in rstp2: gain below unity (largest $&m0)"
else
  let w = log10(mt[kc])/(log10(mt[kc]) - log10(mt[kc+1]))
  let ugf = 10^(log10(fr[kc]) + w*(log10(fr[kc+1]) - log10(fr[kc])))/1e6
  let pm = 180 + pt[kc] + w*(pt[kc+1] - pt[kc])
  let pm = pm - 360*floor((pm + 180)/360)
  echo "pmcm2_rstp2_deg = $&pm"
  echo "ugfcm2_rstp2_mhz = $&ugf"
  if pm < $pmw3
    set pmw3 = $&pm
  end
end
* loop vcmi (the vcmi buffer, opened at its inverting gate)
alter @vzbi[acmag] = 1
ac dec 20 1k 100meg
let tvv = -v(vcmi)/v(fbi)
set curplot_v = $curplot
alter @vzbi[acmag] = 0
alter @izbi[acmag] = 1
ac dec 20 1k 100meg
alter @izbi[acmag] = 0
let ia = i(vzbi)
let ti = ia/(1 - ia)
let tvv = {$curplot_v}.tvv
let t = (tvv*ti - 1)/(tvv + ti + 2)
let mt = mag(t)
let pt = cph(t)*180/pi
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
  let m0 = vecmax(mt)
  echo "note: loop vcmi in rstp2: gain below unity (largest $&m0)"
else
  let w = log10(mt[kc])/(log10(mt[kc]) - log10(mt[kc+1]))
  let ugf = 10^(log10(fr[kc]) + w*(log10(fr[kc+1]) - log10(fr[kc])))/1e6
  let pm = 180 + pt[kc] + w*(pt[kc+1] - pt[kc])
  let pm = pm - 360*floor((pm + 180)/360)
  echo "pm_vcmi_rstp2_deg = $&pm"
  echo "ugf_vcmi_rstp2_mhz = $&ugf"
  if pm < $pmw4
    set pmw4 = $&pm
  end
end
* loop vcmo (the vcmo buffer, opened at its inverting gate)
alter @vzbo[acmag] = 1
ac dec 20 1k 100meg
let tvv = -v(vcmo)/v(fbo)
set curplot_v = $curplot
alter @vzbo[acmag] = 0
alter @izbo[acmag] = 1
ac dec 20 1k 100meg
alter @izbo[acmag] = 0
let ia = i(vzbo)
let ti = ia/(1 - ia)
let tvv = {$curplot_v}.tvv
let t = (tvv*ti - 1)/(tvv + ti + 2)
let mt = mag(t)
let pt = cph(t)*180/pi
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
  let m0 = vecmax(mt)
  echo "note: loop vcmo in rstp2: gain below unity (largest $&m0)"
else
  let w = log10(mt[kc])/(log10(mt[kc]) - log10(mt[kc+1]))
  let ugf = 10^(log10(fr[kc]) + w*(log10(fr[kc+1]) - log10(fr[kc])))/1e6
  let pm = 180 + pt[kc] + w*(pt[kc+1] - pt[kc])
  let pm = pm - 360*floor((pm + 180)/360)
  echo "pm_vcmo_rstp2_deg = $&pm"
  echo "ugf_vcmo_rstp2_mhz = $&ugf"
  if pm < $pmw5
    set pmw5 = $&pm
  end
end
* loop vcmc (the vcmc buffer, opened at its inverting gate)
alter @vzbc[acmag] = 1
ac dec 20 1k 100meg
let tvv = -v(vcmc)/v(fbc)
set curplot_v = $curplot
alter @vzbc[acmag] = 0
alter @izbc[acmag] = 1
ac dec 20 1k 100meg
alter @izbc[acmag] = 0
let ia = i(vzbc)
let ti = ia/(1 - ia)
let tvv = {$curplot_v}.tvv
let t = (tvv*ti - 1)/(tvv + ti + 2)
let mt = mag(t)
let pt = cph(t)*180/pi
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
  let m0 = vecmax(mt)
  echo "note: loop vcmc in rstp2: gain below unity (largest $&m0)"
else
  let w = log10(mt[kc])/(log10(mt[kc]) - log10(mt[kc+1]))
  let ugf = 10^(log10(fr[kc]) + w*(log10(fr[kc+1]) - log10(fr[kc])))/1e6
  let pm = 180 + pt[kc] + w*(pt[kc+1] - pt[kc])
  let pm = pm - 360*floor((pm + 180)/360)
  echo "pm_vcmc_rstp2_deg = $&pm"
  echo "ugf_vcmc_rstp2_mhz = $&ugf"
  if pm < $pmw6
    set pmw6 = $&pm
  end
end
* worst over the configurations; a loop that never crossed unity anywhere prints nothing
if $pmw0 < 999
  echo "pm1_deg = $pmw0"
end
if $pmw1 < 999
  echo "pmcm1_deg = $pmw1"
end
if $pmw2 < 999
  echo "pm2_deg = $pmw2"
end
if $pmw3 < 999
  echo "pmcm2_deg = $pmw3"
end
if $pmw4 < 999
  echo "pm_vcmi_deg = $pmw4"
end
if $pmw5 < 999
  echo "pm_vcmo_deg = $pmw5"
end
if $pmw6 < 999
  echo "pm_vcmc_deg = $pmw6"
end
.endc
.end
