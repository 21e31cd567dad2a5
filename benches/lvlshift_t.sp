lvlshift_t: level shifter 1.2 V -> 3.3 V, delays, duty and supply current at 2 MHz
* The clock comes from a PULSE source with 1 ns edges through a kit buffer on vddd, as the
* sequencer's buffers drive the chip's shifters. Each output drives an SR-latch input
* (an hv gate of the clkgen latch) and 5 fF of wire, as in clkgen.
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vhd hd 0 {vddd/2}
vha ha 0 {vdd/2}
vclk clks 0 pulse(0 {vddd} 20n 1n 1n 249n 500n)
xbuf in clks vddd 0 sg13g2_buf_2
xdut in out outb vddd vdda 0 lvlshift
* next stage: an hv NOR2 input of the clkgen latch (Wp 2u, Wn 1u) and wire
xlp1 lo1 out vdda vdda sg13_hv_pmos w=2u l=0.4u
xln1 lo1 out 0 0 sg13_hv_nmos w=1u l=0.45u
xlp2 lo2 outb vdda vdda sg13_hv_pmos w=2u l=0.4u
xln2 lo2 outb 0 0 sg13_hv_nmos w=1u l=0.45u
cwo out 0 5f
cwob outb 0 5f
.tran 0.02n 2.02u
.control
set num_threads=1
run
let vh = v(hd)[0]
let va = v(ha)[0]
* second and third periods (the first one starts the shifter from its op point)
meas tran tin_r when v(in)=$&vh rise=2
meas tran tin_f when v(in)=$&vh fall=2
meas tran to_r when v(out)=$&va rise=2
meas tran to_f when v(out)=$&va fall=2
meas tran tob_r when v(outb)=$&va rise=2
meas tran tob_f when v(outb)=$&va fall=2
meas tran tin_r3 when v(in)=$&vh rise=3
meas tran to_r3 when v(out)=$&va rise=3
meas tran iavg avg i(vdda) from=520n to=1520n
meas tran idavg avg i(vddd) from=520n to=1520n
meas tran vo_max max v(out) from=520n to=1520n
meas tran vo_min min v(out) from=520n to=1520n
let tpd_r = (to_r - tin_r)*1e9
let tpd_f = (to_f - tin_f)*1e9
let tpdb_r = (tob_r - tin_f)*1e9
let tpdb_f = (tob_f - tin_r)*1e9
let duty_err = ((to_f - to_r) - (tin_f - tin_r))*1e9
let per = (to_r3 - to_r)*1e9
let idd = -iavg*1e6
let iddd = -idavg*1e6
let swing = (vo_max - vo_min)/va/2
echo "tpd_rise_ns = $&tpd_r"
echo "tpd_fall_ns = $&tpd_f"
echo "tpdb_rise_ns = $&tpdb_r"
echo "tpdb_fall_ns = $&tpdb_f"
echo "duty_err_ns = $&duty_err"
echo "period_ns = $&per"
echo "swing_frac = $&swing"
echo "idd_ua = $&idd"
echo "iddd_ua = $&iddd"
.endc
.end
