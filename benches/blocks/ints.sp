* ints: charge transfer and offset of both integrators at 2 MHz, for the loop model's c1, c2, vos1, vos2 (review R9)
* Written by python/tempbridge/blockruns.py, which fills in the @...@ fields and reads the x1h_k and x2h_k lines.
* The front end as in cells/tempbridge.spice less clkgen and the comparator's feedback: bias, int1 (ota + int1_sc)
* loaded by int2 and the summer, int2 loaded by the summer, the summer loaded by the comparator (strobed, its
* decision driving only its own loads). The decision into int1 is the bench's, held: d = 0 in clock 1, d = 1 in
* clock 2. u = +0.2 V from a bridge of 2.5 kOhm a leg; the reference 1.0 V through 100 Ohm with 20 pF at the pins.
* Phases: bench pulses at the plan's timing (architecture, section Timing), 1 ns edges from 50 Ohm, every
* complement its own source; the strobe pc 200..420 ns from 1 kOhm (about clkgen's strobe inverters). clkgen is left
* out to keep the run short: the settle bench finds integrator 1 settled to within 0.0076 % on clkgen's own window
* at slow, so the few ns by which the plan's window differs from clkgen's move c1 by less than that.
* Start: the operating point is taken in phase 2 with rst and the wake line cmrst high, where every capacitor
* plate is driven (the OTAs' CMFB capacitors then hold their rest charge, as after the wake); cmrst falls at 5 ns,
* p2 at 245 ns. Clock k runs from 250 + 500k ns: p1 (p1e) 0..240 (235) ns, p2 (p2e) 250..495 (490) ns, pc
* 200..420 ns into the clock. rst holds both integrators in reset through clock 0 and falls as clock 1 starts.
*   x1h_k, x2h_k: x1 = V(x1p) - V(x1n) and x2 at the end of p1 of clock k (233 ns into it, just before p1e opens),
*                 the values int2 and the summer sample; x1h_1 and x2h_1 are the start after the reset.
*   clock 1, d = 0:  x1h_2 = p1*x1h_1 + c1*(u + vref + vos1)        x2h_2 = p2*x2h_1 + c2*(x1h_1 + vos2)
*   clock 2, d = 1:  x1h_3 = p1*x1h_2 + c1*(u - vref + vos1)        x2h_3 = p2*x2h_2 + c2*(x1h_2 + vos2)
* (model/loop_model.sv's update, p the leak of the OTA's finite gain, from the ota_dc deck's gain), so in
* blockruns.py c1 = (step with d = 0 - step with d = 1)/2 over vref = 1.0 V, vos1 = the mean step over c1 less u,
* c2 = (difference of x2's steps)/(difference of the held x1), vos2 = x2's first step over c2 less x1h_1.
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/cells/int1.spice"
.include "@ROOT@/cells/int2.spice"
.param ib=@IB@
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ibias vdda ib {ib}
xbias ib vbp1 vbp2 vbcp vbcn vbn1 vbn2 vcmi vcmo vcmc vdda 0 bias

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

* phases from 50 Ohm (pc from 1 kOhm), 1 ns edges; p2 and p2e high at t = 0, the first p1 at 250 ns
vp1 p1s 0 pulse(0 {vdd} 250n 1n 1n 239n 500n)
vp1b p1bs 0 pulse({vdd} 0 250n 1n 1n 239n 500n)
vp1e p1es 0 pulse(0 {vdd} 250n 1n 1n 234n 500n)
vp1eb p1ebs 0 pulse({vdd} 0 250n 1n 1n 234n 500n)
vp2 p2s 0 pulse({vdd} 0 245n 1n 1n 254n 500n)
vp2b p2bs 0 pulse(0 {vdd} 245n 1n 1n 254n 500n)
vp2e p2es 0 pulse({vdd} 0 240n 1n 1n 259n 500n)
vp2eb p2ebs 0 pulse(0 {vdd} 240n 1n 1n 259n 500n)
vpc pcs 0 pulse(0 {vdd} 449.5n 1n 1n 219n 500n)
vpcb pcbs 0 pulse({vdd} 0 449.5n 1n 1n 219n 500n)
rp1 p1s p1 50
rp1b p1bs p1b 50
rp1e p1es p1e 50
rp1eb p1ebs p1eb 50
rp2 p2s p2 50
rp2b p2bs p2b 50
rp2e p2es p2e 50
rp2eb p2ebs p2eb 50
rpc pcs pc 1k
rpcb pcbs pcb 1k
* rst until clock 1 starts (750 ns); the wake line cmrst until 5 ns; pol = 0
vrst rsts 0 pwl(0 {vdd} 750n {vdd} 751n 0)
vrstb rstbs 0 pwl(0 0 750n 0 751n {vdd})
vcmr cmrs 0 pwl(0 {vdd} 5n {vdd} 6n 0)
vcmrb cmrbs 0 pwl(0 0 5n 0 6n {vdd})
vpol pols 0 0
vpolb polbs 0 {vdd}
rrst rsts rst 50
rrstb rstbs rstb 50
rcmr cmrs cmrst 50
rcmrb cmrbs cmrstb 50
rpol pols pol 50
rpolb polbs polb 50
* the held decision, through 1 kOhm (about the comparator's output buffer): d = 0 until 210 ns into clock 2 (where
* the comparator's latch would change it), then d = 1
vd ds 0 pwl(0 0 1460n 0 1461n {vdd})
vdb dbs 0 pwl(0 {vdd} 1460n {vdd} 1461n 0)
rd ds d 1k
rdb dbs db 1k

xi1 inp inn refp refn pol polb d db p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb cmrst cmrstb vcmi vcmo vbp1 vbcp
+ vbcn vbn1 up un x1p x1n vdda 0 int1
xi2 x1p x1n p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb cmrst cmrstb vcmi vcmo vbp2 vbcp vbcn vbn2 x2p x2n vdda
+ 0 int2
xsum up un x1p x1n x2p x2n p1 p1b p2 p2b vcmc sp sn vdda 0 summer
* the comparator as the summer's load; its outputs load as in the chip (reference decode, kit gate on dl)
xcmp sp sn pc pcb dc dbc dl vdda vddd 0 comparator
cdc dc 0 20f
cdbc dbc 0 20f
xld dll dl vddd 0 sg13g2_inv_1

.tran 1n 1990n 0 2n
.save v(x1p) v(x1n) v(x2p) v(x2n)
.control
run
let x1 = v(x1p) - v(x1n)
let x2 = v(x2p) - v(x2n)
meas tran x1h_1 find x1 at=983n
meas tran x1h_2 find x1 at=1483n
meas tran x1h_3 find x1 at=1983n
meas tran x2h_1 find x2 at=983n
meas tran x2h_2 find x2 at=1483n
meas tran x2h_3 find x2 at=1983n
.endc
.end
