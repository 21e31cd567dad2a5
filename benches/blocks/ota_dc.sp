* ota_dc: each OTA's DC transfer in its own integrator, for the loop model's a_ota and xsw (review R9)
* Written by python/tempbridge/blockruns.py, which fills in the @...@ fields and reads ota_dc.txt.
* Both integrators sit in phase 2 with the levels held (top plates on the virtual grounds, reference on Cs1, Cs2's
* bottom plates on vcmi, the summer on the other side's signals), each OTA on its own bias lines from the bias cell
* (OTA1 vbp1/vbn1, OTA2 vbp2/vbn2) and loaded by its next stage (int2_sc and the summer for OTA1, the summer for
* OTA2). They are wired as cells/int1.spice and cells/int2.spice wire them, leaf by leaf, so that the bench reaches
* each OTA's common-mode node (cm1, cm2), which those files join inside.
* Bench paths, at DC only:
*   - the virtual grounds are driven from vcmi +- vid/2 through 1 kOhm (vcmi is OTA1's input CM in phase 2 with the
*     bridge and the reference both about vdda/2: architecture, section Common modes); no DC current flows, so vcmi
*     is not loaded; the differential input vid is swept from -8 mV to +8 mV in 10 uV steps (a DC sweep: each point
*     starts from the last), far enough past the largest offset and the half-gain points;
*   - each OTA's CMFB sense node is held at its switched-capacitor steady state, output CM - vcmo + vbn (the charge
*     the refresh capacitors keep on the sense capacitors), through 1 kOhm, as benches/ota_ac.sp does: at DC the
*     switched-capacitor CMFB has no path of its own.
* The outputs are crossed in the integrators (vgp is the OTA's inp, x1p its outn), so x1 = V(x1p) - V(x1n) falls as
* vid = V(vgp) - V(vgn) rises: x1 = -A*(vid - vos). blockruns.py takes a_ota = -dx/dvid at x = 0 and xsw, the
* smaller |x| on either side where -dx/dvid has fallen to a_ota/2; vos, vid at x = 0, is the OTA's own offset, kept
* as a check (the model's vos1 and vos2 come from the ints deck: each integrator's offset a clock).
.include "@HEADER@"
.include "@NETLIST@"
.param ib=@IB@
vdda vdda 0 {vdd}
ibias vdda ib {ib}
xbias ib vbp1 vbp2 vbcp vbcn vbn1 vbn2 vcmi vcmo vcmc vdda 0 bias

* phase 2 held, every level through 50 Ohm; rst and the wake line cmrst low (the CM loops closed); pol = 0
vp1 p1s 0 0
vp1b p1bs 0 {vdd}
vp1e p1es 0 0
vp1eb p1ebs 0 {vdd}
vp2 p2s 0 {vdd}
vp2b p2bs 0 0
vp2e p2es 0 {vdd}
vp2eb p2ebs 0 0
vrst rsts 0 0
vrstb rstbs 0 {vdd}
vcmr cmrs 0 0
vcmrb cmrbs 0 {vdd}
vpol pols 0 0
vpolb polbs 0 {vdd}
rp1 p1s p1 50
rp1b p1bs p1b 50
rp1e p1es p1e 50
rp1eb p1ebs p1eb 50
rp2 p2s p2 50
rp2b p2bs p2b 50
rp2e p2es p2e 50
rp2eb p2ebs p2eb 50
rrst rsts rst 50
rrstb rstbs rstb 50
rcmr cmrs cmrst 50
rcmrb cmrbs cmrstb 50
rpol pols pol 50
rpolb polbs polb 50
* decision d = 0 held, through 1 kOhm (about the comparator's output buffer)
vd ds 0 0
vdb dbs 0 {vdd}
rd ds d 1k
rdb dbs db 1k

* bridge +0.2 V about vdda/2, 2.5 kOhm a leg; reference 1.0 V about vdda/2 through 100 Ohm, 20 pF at the pins
vbc bc 0 {vdd/2}
vip bp bc 0.1
vin bc bn 0.1
rip bp inp 2.5k
rin bn inn 2.5k
vrp rp bc 0.5
vrn bc rn 0.5
rrp rp refp 100
rrn rn refn 100
crp refp 0 20p
crn refn 0 20p

* integrator 1 (cells/int1.spice's wiring) and integrator 2 (cells/int2.spice's), the summer as their next stage
xsc1 inp inn refp refn pol polb d db p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb vcmi up un vg1p vg1n x1p x1n vdda 0
+ int1_sc
xota1 vg1p vg1n x1n x1p cm1 cm1 vcmo vbp1 vbcp vbcn vbn1 p1 p1b p2 p2b cmrst cmrstb vdda 0 ota
xsc2 x1p x1n p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb vcmi vg2p vg2n x2p x2n vdda 0 int2_sc
xota2 vg2p vg2n x2n x2p cm2 cm2 vcmo vbp2 vbcp vbcn vbn2 p1 p1b p2 p2b cmrst cmrstb vdda 0 ota
xsum up un x1p x1n x2p x2n p1 p1b p2 p2b vcmc sp sn vdda 0 summer

* bench DC paths: the virtual grounds from vcmi +- vid/2 (both OTAs see the same vid), the CM sense nodes
vid vid 0 0
evp gps vcmi vid 0 0.5
evn gns vcmi vid 0 -0.5
rg1p gps vg1p 1k
rg1n gns vg1n 1k
rg2p gps vg2p 1k
rg2n gns vg2n 1k
bcm1 cm1s 0 v = 0.5*(v(x1p) + v(x1n)) - v(vcmo) + v(vbn1)
rcm1 cm1s cm1 1k
bcm2 cm2s 0 v = 0.5*(v(x2p) + v(x2n)) - v(vcmo) + v(vbn2)
rcm2 cm2s cm2 1k

.control
dc vid -8m 8m 10u
let x1 = v(x1p) - v(x1n)
let x2 = v(x2p) - v(x2n)
wrdata ota_dc.txt x1 x2
.endc
.end
