comparator_t: StrongARM comparator, offset, decision time at 100 uV, kickback, supply current
* pc/pcb: 2 MHz strobe as clkgen makes it (high 200..420 ns of each 500 ns period), 3.3 V pulses
* with 1 ns edges through 1 kOhm (about the output resistance of clkgen's strobe inverters).
* sp/sn: the summer, a ~0.45 pF capacitive source a side, restored through ~5 kOhm of switches.
* d/db drive the reference decode (20 fF each), dl a kit gate of the sequencer.
* Run 1 ramps the differential input up in 1 mV steps a strobe from -25 mV (1 ns time step: with
* mismatch it misplaces the trip point by up to ~1 mV); run 2 ramps it again in 0.1 mV steps from
* 1.5 mV below run 1's trip point with the 50 ps step of run 3 (0.1 ns still moved it 0.65 mV);
* vos_mv is the input at which d first goes to 1. Run 3 puts the middle of the last step +- 150 uV
* on the input (at least 100 uV past the trip point each way), alternating each strobe, and reads
* the decision time from the strobe's rise to d, db resolved.
.param mode=0 v0=-25m dv=1m vofs=0 vstep=150u
* supplies ramp up from 0 in 10 ns (defined power-up, latches settle from their inputs)
vdda vdda 0 pwl(0 0 10n {vdd})
vddd vddd 0 pwl(0 0 10n {vddd})
vha ha 0 {vdd/2}
vhd hd 0 {vddd/2}
vpc pcs 0 pulse(0 {vdd} 199.5n 1n 1n 219n 500n)
vpcb pcbs 0 pulse({vdd} 0 199.5n 1n 1n 219n 500n)
rpc pcs pc 1k
rpcb pcbs pcb 1k
* differential input: vin = ramp (run 1) or vofs +- vstep alternating (run 2), about vdda/2
vcm cm 0 {vdd/2}
bin vin 0 v = {mode} == 0 ? {v0} + {dv}*floor(time/500n) : {vofs} + {vstep}*(2*(floor(time/500n) - 2*floor(time/1000n)) - 1)
ep vp cm vin 0 0.5
en vn cm vin 0 -0.5
rsp vp sp 5k
rsn vn sn 5k
csp sp 0 0.45p
csn sn 0 0.45p
xdut sp sn pc pcb d db dl vdda vddd 0 comparator
cd d 0 20f
cdb db 0 20f
xld dll dl vddd 0 sg13g2_inv_1
.control
set num_threads=1
* --- run 1: coarse ramp, -25 mV to +25 mV in 1 mV steps ---
tran 1n 25.5u
let va = v(ha)[0]
meas tran tdr1 when v(d)=$&va rise=1 td=150n
let kst = floor((tdr1 - 200n)/500n)
let tst = 200n + kst*500n
meas tran vtrip1 find v(vin) at=$&tst
* --- run 2: fine ramp, 0.1 mV steps from 1.5 mV below the coarse trip point ---
let v0f = vtrip1 - 1.5m
alterparam v0 = $&v0f
alterparam dv = 0.1m
reset
tran 0.05n 15.3u
let va = v(ha)[0]
meas tran tdr2 when v(d)=$&va rise=1 td=150n
let kst = floor((tdr2 - 200n)/500n)
let tst = 200n + kst*500n
meas tran vtrip find v(vin) at=$&tst
let vos = 1000*vtrip
echo "vos_mv = $&vos"
* --- run 3: decision time at least 100 uV past the trip point ---
let vmid = vtrip - 50u
alterparam mode = 1
alterparam vofs = $&vmid
alterparam vstep = 150u
reset
tran 0.05n 2.25u
let va = v(ha)[0]
let vh = v(hd)[0]
* strobe at 1200 ns: input below the trip point (d to 0); at 1700 ns: above it (d to 1)
meas tran tpc2 when v(pc)=$&va rise=1 td=1100n
meas tran tdn when v(d)=$&va fall=1 td=1100n
meas tran tdbn when v(db)=$&va rise=1 td=1100n
meas tran tdln when v(dl)=$&vh fall=1 td=1100n
meas tran tpc1 when v(pc)=$&va rise=1 td=1600n
meas tran tdp when v(d)=$&va rise=1 td=1600n
meas tran tdbp when v(db)=$&va fall=1 td=1600n
meas tran tdlp when v(dl)=$&vh rise=1 td=1600n
* kickback: sp - sn against the source, at its worst during the strobe and 35 ns after it
* (where p1e opens the sampling switches)
let vk = v(sp) - v(sn) - v(vin)
let tk1 = tpc1 + 35n
meas tran kpk max vk from=1650n to=1900n
meas tran kmn min vk from=1650n to=1900n
meas tran k35 find vk at=$&tk1
meas tran kcm min v(sp) from=1650n to=1900n
meas tran iavg avg i(vdda) from=1000n to=2000n
meas tran idavg avg i(vddd) from=1000n to=2000n
let tp = (tdp gt tdbp) ? tdp : tdbp
let tn = (tdn gt tdbn) ? tdn : tdbn
let tdec_p = 1e9*(tp - tpc1)
let tdec_n = 1e9*(tn - tpc2)
let tdec = (tdec_p gt tdec_n) ? tdec_p : tdec_n
let tdl_p = 1e9*(tdlp - tpc1)
let tdl_n = 1e9*(tdln - tpc2)
let tdl = (tdl_p gt tdl_n) ? tdl_p : tdl_n
let kick = 1000*((kpk gt -kmn) ? kpk : -kmn)
let kick35 = 1e6*abs(k35)
let kickcm = 1000*(v(cm)[0] - kcm)
let idd = -1e6*iavg
let iddd = -1e6*idavg
echo "tdec_ns = $&tdec"
echo "tdec_rise_ns = $&tdec_p"
echo "tdec_fall_ns = $&tdec_n"
echo "tdl_ns = $&tdl"
echo "kick_mv = $&kick"
echo "kick_cm_mv = $&kickcm"
echo "kick_35ns_uv = $&kick35"
echo "idd_ua = $&idd"
echo "iddd_ua = $&iddd"
.endc
.end
