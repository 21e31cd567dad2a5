clkgen_t: non-overlapping clock generator, phase timing and supply current at 2 MHz
* clk, pol and rst come from PULSE sources with 1 ns edges through kit buffers on vddd (as the
* sequencer drives them). Each phase line carries its load in the chip, from the gate area of the switches it
* drives plus ~20 fF of wire: p1/p2 80 fF, p1b/p2b (the PMOS, twice as wide) 150 fF, the early lines 40 fF;
* pc/pcb drive a comparator (the chip's load); polh/polbh and rsth/rstbh carry 0.2 pF each (rsth/rstbh drive less
* in the chip: the integrators' four reset TGs and wire); the gated wake line cmrsth 70 fF and cmrstbh 60 fF (both
* OTAs' CMFB recharge switches and wire).
* cmrst (the sequencer's wake line) is high from the start to 1.9 us: the gated line must pulse in the
* non-overlap gaps around 1520 ns (p2 to p1) and 1770 ns (p1 to p2), and stay low after 1.9 us. Printed:
* cmr_gap*_ns (pulse width at vdd/2), cmr_gap*_lead_ns (from the phase's fall to the pulse's rise),
* cmr_gap*_lag_ns (from the next phase's rise to the pulse's fall), cmrb_gap1_ns (the complement's pulse),
* cmr_edge_ns (10-90 % rise), cmr_peak_frac and cmr_off_frac (its highest level in the gap, and after
* cmrst fell, as fractions of vdd).
* Times are read in the fourth clock period (clk rising at 1520 ns): each edge is the first one
* after 1510 ns (2010 ns for the fifth period's, 1000 ns for pol and rst). The supply currents are
* averaged over the sixth period (2520 to 3020 ns): cmrst low as in a conversion, no pol or rst edge.
* The clock's duty (architecture, Timing: 45 to 55 %) is the parameter duty, clk's high time over its period at
* vddd/2; the source's edges stay 1 ns, so its flat top is duty*500 ns - 1 ns. The default, 0.5, is the duty of
* every figure above; the own row strobe_margin sets 0.45 (review R20).
* The strobe's margin (review R20): pc rises a fixed RC delay after p1e rises, while p1e falls with clk's fall,
* so a short high time of clk takes the whole loss out of the time between pc's rise and p1e's fall. p1e's
* fall bounds the decision in the chip: it opens the sampling switches (the kickback must be over) and ends
* the strobe itself (pc is reset by p1eb, about 1.5 ns later), and p2, where d and db close the reference
* switches, starts 10 ns or more after it. Printed: pc_to_p1e_ns (pc's rise to p1e's fall in the fourth
* period), cmp_tdec_ns (the comparator's decision time, as comparator_t reads it: from pc's rise at vdda/2 to
* the later of d and db crossing vdda/2, at least 100 uV past its trip point each way, the worse of the two
* signs), strobe_margin_ns = pc_to_p1e_ns - cmp_tdec_ns, and cmp_trip_mv (the trip point found).
* The comparator's input finds its own trip point in this run, so that no other bench's result is needed:
* strobes 0 to 9 are a successive approximation (input 0 at strobe 0, then steps of 16 mV, 8 mV, ... 31 uV,
* down after d = 1, up after d = 0; range +-32 mV, the comparator_t ramp's +-25 mV inside it), each step
* added as charge on an ideal 1 pF memory while d is held in p2 (a 90 ns window from a pulse source, so
* that the step is integrated whole); the found point is within 31 uV of the trip point. Strobes 10, 11 and
* 12 then see that point -150, +150 and -150 uV (119 to 181 uV past the trip point each way, as
* comparator_t's 100 to 200 uV): strobe 11 (d rises) and strobe 12 (d falls) are read, each after the
* opposite decision. If the trip point lies outside +-32 mV, d does not toggle there and the measure fails.
* The run goes on to 6.3 us for these strobes (pol and rst switch again at 5.1 and 6.1 us: no figure is
* read near those edges, and the comparator has supplies of its own). The search and the decision run at
* the deck's own step control, so the trip point found is the one that the measured strobes see.
* supplies ramp up from 0 in 10 ns (a defined power-up: the operating point is taken with
* everything at 0, and every latch then settles from the inputs' state)
.param duty=0.5 ksar=10 ssar=16m vstep=150u
vdda vdda 0 pwl(0 0 10n {vdd})
vddd vddd 0 pwl(0 0 10n {vddd})
vhd hd 0 {vddd/2}
vha ha 0 {vdd/2}
vclk clks 0 pulse(0 {vddd} 20n 1n 1n {duty*500n-1n} 500n)
vpol pols 0 pulse(0 {vddd} 1100n 1n 1n 1000n 4000n)
vrst rsts 0 pulse({vddd} 0 1100n 1n 1n 1000n 4000n)
vcmr cmrsts 0 pwl(0 {vddd} 1900n {vddd} 1901n 0)
xbc clk clks vddd 0 sg13g2_buf_2
xbp pol pols vddd 0 sg13g2_buf_2
xbr rst rsts vddd 0 sg13g2_buf_2
xbcr cmrst cmrsts vddd 0 sg13g2_buf_2
xdut clk pol rst cmrst p1 p1b p1e p1eb pc pcb p2 p2b p2e p2eb polh polbh rsth rstbh cmrsth cmrstbh vddd vdda 0
+ clkgen
cl1 p1 0 80f
cl1b p1b 0 150f
cl1e p1e 0 40f
cl1eb p1eb 0 40f
cl2 p2 0 80f
cl2b p2b 0 150f
cl2e p2e 0 40f
cl2eb p2eb 0 40f
clp polh 0 0.2p
clpb polbh 0 0.2p
clr rsth 0 0.2p
clrb rstbh 0 0.2p
clcr cmrsth 0 70f
clcrb cmrstbh 0 60f
* comparator as the strobe's load, inputs from the summer's ~0.45 pF through 5 kOhm (as in comparator_t)
vcm cm 0 {vdd/2}
* successive approximation of its trip point: memory vs (1 pF), a step of ssar/2^k in strobe k's p2 window
* (300 to 400 ns after clk's rise, 90 ns of full height in all: d is held from the decision to the next strobe),
* k < ksar
vwin win 0 pulse(0 1 320n 10n 10n 80n 500n)
csar vs 0 1p
* 1 TOhm gives the memory a DC path for the operating point (1 s time constant: 0.2 uV lost from 32 mV in 6 us)
rsar vs 0 1e12
bsar 0 vs i = {1p/90n} * v(win) * (floor(time/500n) < {ksar} ? 1 : 0) * {ssar} * pow(2, -floor(time/500n))
+ * (v(d) > {vdd/2} ? -1 : 1)
* differential input: the memory, then from strobe ksar on the memory -+vstep alternating (comparator_t's run 3)
bin vin 0 v = floor(time/500n) < {ksar} ? v(vs) : v(vs) + {vstep}*(2*(floor(time/500n) - 2*floor(time/1000n)) - 1)
ep vp cm vin 0 0.5
en vn cm vin 0 -0.5
rsp vp sp 5k
rsn vn sn 5k
csp sp 0 0.45p
csn sn 0 0.45p
* the comparator has its own supply sources (vdda and its down-shifter's vddd), so that idd_ua is clkgen's alone
* and iddd_ua is clkgen's and the bench's kit buffers'
vddac vddac 0 pwl(0 0 10n {vdd})
vdddc vdddc 0 pwl(0 0 10n {vddd})
xcmp sp sn pc pcb d db dl vddac vdddc 0 comparator
cd d 0 20f
cdb db 0 20f
cdl dl 0 10f
* PSP (OSDI) has no voltage limiting: chgtol 1e-17 makes the step control resolve the onset of every small
* node's edge, without which a Newton iterate can run away to NaN (docs/design-notes.md, section Whole chip)
.options reltol=1e-3 chgtol=1e-17
.tran 0.1n 6.3u 0 1n
.control
set num_threads=1
run
* the run's cost as ngspice counts it, printed by benches/cost_post.py (tran_points, tran_iterations, tran_cpu_s)
rusage traniter tranpoints trantime > rusage.txt
let vh = v(hd)[0]
let va = v(ha)[0]
meas tran tck when v(clk)=$&vh rise=1 td=1510n
meas tran tckf when v(clk)=$&vh fall=1 td=1510n
meas tran tck5 when v(clk)=$&vh rise=1 td=2010n
meas tran p1r when v(p1)=$&va rise=1 td=1510n
meas tran p1f when v(p1)=$&va fall=1 td=1510n
meas tran p1er when v(p1e)=$&va rise=1 td=1510n
meas tran p1ef when v(p1e)=$&va fall=1 td=1510n
meas tran p2r when v(p2)=$&va rise=1 td=1510n
meas tran p2f when v(p2)=$&va fall=1 td=1600n
meas tran p2er when v(p2e)=$&va rise=1 td=1510n
meas tran p2ef when v(p2e)=$&va fall=1 td=1600n
meas tran p1r5 when v(p1)=$&va rise=1 td=2010n
meas tran p1er5 when v(p1e)=$&va rise=1 td=2010n
meas tran p1br when v(p1b)=$&va rise=1 td=1510n
meas tran p1bf when v(p1b)=$&va fall=1 td=1510n
meas tran p2br when v(p2b)=$&va rise=1 td=1510n
meas tran p2bf when v(p2b)=$&va fall=1 td=1510n
meas tran pcr when v(pc)=$&va rise=1 td=1510n
meas tran pcf when v(pc)=$&va fall=1 td=1510n
meas tran pcbf when v(pcb)=$&va fall=1 td=1510n
meas tran ipol when v(pol)=$&vh rise=1 td=1000n
meas tran tpolh when v(polh)=$&va rise=1 td=1000n
meas tran tpolbh when v(polbh)=$&va fall=1 td=1000n
meas tran irst when v(rst)=$&vh fall=1 td=1000n
meas tran trsth when v(rsth)=$&va fall=1 td=1000n
meas tran trstbh when v(rstbh)=$&va rise=1 td=1000n
let v10 = 0.2*va
let v90 = 1.8*va
meas tran p1tr trig v(p1) val=$&v10 rise=1 td=1510n targ v(p1) val=$&v90 rise=1 td=1510n
* the gated wake line: its pulse in the p2-to-p1 gap at the 1520 ns edge and in the p1-to-p2 gap after it
meas tran p2f3 when v(p2)=$&va fall=1 td=1510n
meas tran cmr2r when v(cmrsth)=$&va rise=1 td=1510n
meas tran cmr2f when v(cmrsth)=$&va fall=1 td=1510n
meas tran cmr1r when v(cmrsth)=$&va rise=1 td=1600n
meas tran cmr1f when v(cmrsth)=$&va fall=1 td=1600n
meas tran cmrb1f when v(cmrstbh)=$&va fall=1 td=1600n
meas tran cmrb1r when v(cmrstbh)=$&va rise=1 td=1600n
meas tran cmr1tr trig v(cmrsth) val=$&v10 rise=1 td=1600n targ v(cmrsth) val=$&v90 rise=1 td=1600n
meas tran cmr1hi max v(cmrsth) from=1600n to=1900n
meas tran cmroff max v(cmrsth) from=1950n to=3100n
meas tran iavg avg i(vdda) from=2520n to=3020n
meas tran idavg avg i(vddd) from=2520n to=3020n
let nov12a = p2r - p1f
let nov12b = p2er - p1f
let nov21a = p1r5 - p2f
let nov21b = p1er5 - p2f
let nov12 = 1e9*((nov12a lt nov12b) ? nov12a : nov12b)
let nov21 = 1e9*((nov21a lt nov21b) ? nov21a : nov21b)
let p1e_lead = 1e9*(p1f - p1ef)
let p2e_lead = 1e9*(p2f - p2ef)
let pc_rise = 1e9*(pcr - tck)
let pc_fall = 1e9*(pcf - tck)
let pc_after_p2 = 1e9*(pcf - p2r)
let pc_before_p1e = 1e9*(p1er5 - pcf)
let p1_w = 1e9*(p1f - p1r)
let p2_w = 1e9*(p2f - p2r)
let p1e_w = 1e9*(p1ef - p1er)
let p2e_w = 1e9*(p2ef - p2er)
let p1_rise = 1e9*(p1r - tck)
let p1_fall = 1e9*(p1f - tck)
let p2_rise = 1e9*(p2r - tck)
let p2_fall = 1e9*(p2f - tck)
let p1e_fall = 1e9*(p1ef - tck)
let p2e_fall = 1e9*(p2ef - tck)
let skew1 = 1e9*(p1bf - p1r)
let skew2 = 1e9*(p2bf - p2r)
let per = 1e9*(tck5 - tck)
let tpd_pol = 1e9*(tpolh - ipol)
let tpd_polb = 1e9*(tpolbh - ipol)
let tpd_rst = 1e9*(trsth - irst)
let tpd_rstb = 1e9*(trstbh - irst)
let p1_tr = 1e9*p1tr
let cmr1_ns = 1e9*(cmr1f - cmr1r)
let cmr1_lead = 1e9*(cmr1r - p1f)
let cmr1_lag = 1e9*(cmr1f - p2r)
let cmr2_ns = 1e9*(cmr2f - cmr2r)
let cmr2_lead = 1e9*(cmr2r - p2f3)
let cmr2_lag = 1e9*(cmr2f - p1r)
let cmrb1_ns = 1e9*(cmrb1r - cmrb1f)
let cmr1_tr = 1e9*cmr1tr
let cmr1_high = cmr1hi/va/2
let cmr_off = cmroff/va/2
* the comparator: strobe 11 (clk rising at 5520 ns, input above the trip point: d to 1) and strobe 12 (at 6020 ns,
* below: d to 0), read as comparator_t reads its decision time
meas tran vsar find v(vs) at=5000n
meas tran tpcu when v(pc)=$&va rise=1 td=5510n
meas tran tdu when v(d)=$&va rise=1 td=5510n
meas tran tdbu when v(db)=$&va fall=1 td=5510n
meas tran tpcd when v(pc)=$&va rise=1 td=6010n
meas tran tdd when v(d)=$&va fall=1 td=6010n
meas tran tdbd when v(db)=$&va rise=1 td=6010n
let tu = (tdu gt tdbu) ? tdu : tdbu
let tdn = (tdd gt tdbd) ? tdd : tdbd
let tdec_u = 1e9*(tu - tpcu)
let tdec_d = 1e9*(tdn - tpcd)
let tdec = (tdec_u gt tdec_d) ? tdec_u : tdec_d
let pc_p1e = 1e9*(p1ef - pcr)
let margin = pc_p1e - tdec
let trip = 1000*vsar
let idd = -1e6*iavg
let iddd = -1e6*idavg
echo "nonoverlap12_ns = $&nov12"
echo "nonoverlap21_ns = $&nov21"
echo "p1e_lead_ns = $&p1e_lead"
echo "p2e_lead_ns = $&p2e_lead"
echo "pc_rise_ns = $&pc_rise"
echo "pc_fall_ns = $&pc_fall"
echo "pc_fall_after_p2_ns = $&pc_after_p2"
echo "pc_fall_before_p1e_ns = $&pc_before_p1e"
echo "p1_rise_ns = $&p1_rise"
echo "p1_fall_ns = $&p1_fall"
echo "p1e_fall_ns = $&p1e_fall"
echo "p2_rise_ns = $&p2_rise"
echo "p2_fall_ns = $&p2_fall"
echo "p2e_fall_ns = $&p2e_fall"
echo "p1_width_ns = $&p1_w"
echo "p2_width_ns = $&p2_w"
echo "p1e_width_ns = $&p1e_w"
echo "p2e_width_ns = $&p2e_w"
echo "p1_skew_ns = $&skew1"
echo "p2_skew_ns = $&skew2"
echo "p1_edge_ns = $&p1_tr"
echo "period_ns = $&per"
echo "tpd_pol_ns = $&tpd_pol"
echo "tpd_polb_ns = $&tpd_polb"
echo "tpd_rst_ns = $&tpd_rst"
echo "tpd_rstb_ns = $&tpd_rstb"
echo "cmr_gap1_ns = $&cmr1_ns"
echo "cmr_gap1_lead_ns = $&cmr1_lead"
echo "cmr_gap1_lag_ns = $&cmr1_lag"
echo "cmr_gap2_ns = $&cmr2_ns"
echo "cmr_gap2_lead_ns = $&cmr2_lead"
echo "cmr_gap2_lag_ns = $&cmr2_lag"
echo "cmrb_gap1_ns = $&cmrb1_ns"
echo "cmr_edge_ns = $&cmr1_tr"
echo "cmr_peak_frac = $&cmr1_high"
echo "cmr_off_frac = $&cmr_off"
echo "pc_to_p1e_ns = $&pc_p1e"
echo "cmp_tdec_ns = $&tdec"
echo "cmp_tdec_rise_ns = $&tdec_u"
echo "cmp_tdec_fall_ns = $&tdec_d"
echo "cmp_trip_mv = $&trip"
echo "strobe_margin_ns = $&margin"
echo "idd_ua = $&idd"
echo "iddd_ua = $&iddd"
.endc
.end
