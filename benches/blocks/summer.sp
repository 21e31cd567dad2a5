* summer: the summer's weights and gain and the comparator's offset, for the loop model's a1, a2, ksum, vos_cmp (R9)
* Written by python/tempbridge/blockruns.py, which fills in the @...@ fields and reads the y_m and trip lines.
* The summer on the bias cell's vcmc, loaded by the comparator (strobed as in the chip, its outputs on their own
* loads). u comes from a bridge of 2.5 kOhm a leg about vdda/2; x1 and x2 from 50 Ohm a leg about the OTAs' output
* CM (0.425 vdda, vcmo's ratio), standing for the integrators' outputs. Phases as in the ints deck: bench pulses at
* the plan's timing, 1 ns edges from 50 Ohm, pc from 1 kOhm; the operating point in p2 (top plates on vcmc); clock
* m runs from 250 + 500m ns, p1 0..240 ns, p2 250..495 ns, pc 200..420 ns into it.
* Run 1, the weights. The summer samples differentially (each bottom plate on the other side's signal in p2, on its
* own in p1), so each input is held from the non-overlap gap before clock m's p2 (495 ns + 500(m-1)) through clock
* m's p1; y_m = V(sp) - V(sn) is read 2 ns before the strobe of clock m, which is what the comparator decides on
* (after the strobe the floating top plates keep the comparator's kickback: at tt sp - sn then reads 5 % lower, the
* same fraction for every input). Inputs (differential):
*   m = 0: none     m = 1, 2: u = +0.2, -0.2 V     m = 3, 4: x1 = +0.2, -0.2 V     m = 5, 6: x2 = +0.2, -0.2 V
* so ksum = (y_1 - y_2)/0.4, a1 = (y_3 - y_4)/(0.4 ksum), a2 = (y_5 - y_6)/(0.4 ksum), each free of the summer's
* own offset (y_0), in blockruns.py.
* Runs 2 to 17, the comparator's trip point through the summer: u alone held at one value from the operating point
* on, d read 30 ns after clock 0's strobe. u = -0.25 V and +0.25 V first (they must give d = 0 and d = 1), then 14
* bisections: the trip lies between the largest u that gave d = 0 and the smallest that gave d = 1, 31 uV apart
* (about 6 uV at the comparator's input). Each run prints "trip k u d". The model's comparator offset is
* vos_cmp = ksum * u_trip: the y of the model (ksum*(u + a1*x1 + a2*x2), without the summer's own offset) at which
* this summer and comparator switch, so the summer's offset is counted in it.
.include "@HEADER@"
.include "@NETLIST@"
.param ib=@IB@
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ibias vdda ib {ib}
xbias ib vbp1 vbp2 vbcp vbcn vbn1 vbn2 vcmi vcmo vcmc vdda 0 bias
* the decision threshold for the .control block
.csparam vhalf = {vdd/2}

* phases from 50 Ohm (pc from 1 kOhm), 1 ns edges; p2 high at t = 0, the first p1 at 250 ns
vp1 p1s 0 pulse(0 {vdd} 250n 1n 1n 239n 500n)
vp1b p1bs 0 pulse({vdd} 0 250n 1n 1n 239n 500n)
vp2 p2s 0 pulse({vdd} 0 245n 1n 1n 254n 500n)
vp2b p2bs 0 pulse(0 {vdd} 245n 1n 1n 254n 500n)
vpc pcs 0 pulse(0 {vdd} 449.5n 1n 1n 219n 500n)
vpcb pcbs 0 pulse({vdd} 0 449.5n 1n 1n 219n 500n)
rp1 p1s p1 50
rp1b p1bs p1b 50
rp2 p2s p2 50
rp2b p2bs p2b 50
rpc pcs pc 1k
rpcb pcbs pcb 1k

* u: bridge about vdda/2, 2.5 kOhm a leg; each leg is the weights' pwl (half of u, 1 ns edges) in series with the
* search's DC half (0 in run 1)
vbc bc 0 {vdd/2}
vup1 bp1 bc pwl(0 0 495n 0 496n 0.1 995n 0.1 996n -0.1 1495n -0.1 1496n 0)
vup2 bp bp1 0
vun1 bn1 bc pwl(0 0 495n 0 496n -0.1 995n -0.1 996n 0.1 1495n 0.1 1496n 0)
vun2 bn bn1 0
rup bp up 2.5k
run bn un 2.5k
* x1, x2: 50 Ohm a leg about 0.425 vdda
vxc xc 0 {0.425*vdd}
vx1p x1ps xc pwl(0 0 1495n 0 1496n 0.1 1995n 0.1 1996n -0.1 2495n -0.1 2496n 0)
vx1n x1ns xc pwl(0 0 1495n 0 1496n -0.1 1995n -0.1 1996n 0.1 2495n 0.1 2496n 0)
vx2p x2ps xc pwl(0 0 2495n 0 2496n 0.1 2995n 0.1 2996n -0.1 3495n -0.1 3496n 0)
vx2n x2ns xc pwl(0 0 2495n 0 2496n -0.1 2995n -0.1 2996n 0.1 3495n 0.1 3496n 0)
rx1p x1ps x1p 50
rx1n x1ns x1n 50
rx2p x2ps x2p 50
rx2n x2ns x2n 50

xsum up un x1p x1n x2p x2n p1 p1b p2 p2b vcmc sp sn vdda 0 summer
* the comparator, its outputs loaded as in the chip (reference decode, kit gate on dl)
xcmp sp sn pc pcb d db dl vdda vddd 0 comparator
cd d 0 20f
cdb db 0 20f
xld dll dl vddd 0 sg13g2_inv_1

.control
* ---- run 1: the weights ----
tran 1n 3460n 0 2n
let y = v(sp) - v(sn)
meas tran y_0 find y at=448n
meas tran y_1 find y at=948n
meas tran y_2 find y at=1448n
meas tran y_3 find y at=1948n
meas tran y_4 find y at=2448n
meas tran y_5 find y at=2948n
meas tran y_6 find y at=3448n
destroy all
* ---- runs 2 to 17: the comparator's trip point in u ----
let lo = -0.25
let hi = 0.25
let k = 0
while k < 16
  if k = 0
    let us = lo
  else
    if k = 1
      let us = hi
    else
      let us = (lo + hi)/2
    end
  end
  let hp = us/2
  let hn = -us/2
  alter @vup2[dc] = $&hp
  alter @vun2[dc] = $&hn
  tran 1n 485n 0 2n
  * a sentinel: a measure that fails leaves it, and blockruns.py rejects a d that is not a logic level
  let dv = -1
  meas tran dv find v(d) at=480n
  echo "trip $&k $&us $&dv"
  if k > 1
    if dv > vhalf
      let hi = us
    else
      let lo = us
    end
  end
  destroy all
  let k = k + 1
end
.endc
.end
