* ota_ugf: the ota alone in the integrating phase (p2) with integrator 1's rated load: differential loop crossover
* The ota runs as OTA1 on the bias cell (ibias 10 uA from vdda; vbp1/vbn1), which this deck includes as a level of
* its own (cells/bias.spice, schematic: it is not drawn). cmsense and cmctl are joined, as in int1. Load per side,
* as integrator 1 in p2 (cells/int1_sc.spice): Ci1 = 1.25 pF from each output back to the opposite input,
* Cs1 = 0.5 pF from each input to a bench source at 0.4 vdda (1 kOhm), and 0.25 pF on each output for the next
* stage; all cap_cmim. Bench-only DC paths, open at the frequencies analysed: 1 GOhm across each Ci, and the CMFB
* node held at its switched-capacitor steady state (output CM - vcmo + vbn) through 1 GH.
* The differential loop is opened at the output ports by Middlebrook's double injection,
* T = (Tv*Ti - 1)/(Tv + Ti + 2). Prints ugf_mhz (where |T| falls through 1: beta*GBW) and a0_db (|T| at 10 Hz,
* where the 1 GOhm paths make beta = 1: the OTA's DC gain).
.include $ROOT/cells/bias.spice
vdda vdda 0 {vdd}
ibias vdda ibn 10u
xbias ibn vbp1 vbp2 vbcp vbcn vbn1 vbn2 vcmi vcmo vcmc vdda 0 bias
* p2 levels
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0
vrst rst 0 0
vrstb rstb 0 {vdd}
xo gp gn op on cm cm vcmo vbp1 vbcp vbcn vbn1 p1 p1b p2 p2b rst rstb vdda 0 ota
* DM break: op/on (OTA side) to bp/bn (load side)
vzp bp op dc 0 ac 0
vzn bn on dc 0 ac 0 180
izp 0 bp dc 0 ac 0
izn 0 bn dc 0 ac 0 180
* integrator 1's network in p2, and the next stage
xcip bp gn cap_cmim w=28.9u l=28.9u
xcin bn gp cap_cmim w=28.9u l=28.9u
xcsp gp sp cap_cmim w=18.26u l=18.26u
xcsn gn sn cap_cmim w=18.26u l=18.26u
xclp bp 0 cap_cmim w=12.9u l=12.9u
xcln bn 0 cap_cmim w=12.9u l=12.9u
vsp sps 0 {0.4*vdd}
vsn sns 0 {0.4*vdd}
rsp sps sp 1k
rsn sns sn 1k
* bench-only DC paths
rdp bp gn 1g
rdn bn gp 1g
bcm cmdc 0 v = 0.5*(v(op)+v(on)) - v(vcmo) + v(vbn1)
lcm cmdc cm 1g
.nodeset v(op)={0.41*vdd} v(on)={0.41*vdd} v(bp)={0.41*vdd} v(bn)={0.41*vdd} v(gp)={0.41*vdd} v(gn)={0.41*vdd} v(cm)=0.85
.nodeset v(ibn)=0.85 v(vbn1)=0.85 v(vbn2)=0.78 v(vbp1)={vdd-0.9} v(vbp2)={vdd-0.82} v(vbcp)={vdd-1.2} v(vbcn)=1.08
.nodeset v(vcmc)={0.5*vdd} v(vcmo)={0.41*vdd} v(vcmi)={0.39*vdd}
* The operating point at the corners needs more Newton and gmin steps than the defaults, and a 1e13 Ohm shunt on each node
* (0.1 pA per volt, far below the 1 GOhm bench paths and the outputs' 0.1 GOhm), or ngspice falls back to a transient
* that leaves the 1 GH and 1 GOhm paths unsettled.
.options itl1=1000 gminsteps=50 rshunt=1e13
.control
set num_threads=1
op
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
let tdb = db(t)
meas ac a0 find tdb at=10
meas ac fu when tdb=0 fall=1
let ugf = fu/1e6
echo "a0_db = $&a0"
echo "ugf_mhz = $&ugf"
.endc
.end
