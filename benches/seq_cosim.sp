seq_cosim: the sequencer (rtl/sequencer.sv, Icarus in d_cosim) on the 2 MHz clock, driving rst, pol and cmrst through kit buffers
* Needs build/rtl/sequencer.vvp (make rtl). signoff supplies the models, temperature, {vddd}, and
* the kit's standard cells; this deck loads none of them.
*
* Timeline (clk rises at 0.5 us + k*0.5 us, high for the first half of each period):
*   rst_n low until 2.3 us -> wake ends on the 12th edge after it, 8.0 us (busy falls)
*   start at 3.5 us (during wake: ignored), at 20.5 us (accepted, long = 0: M = 64), at 30.5 us
*   (during half A: ignored). Expected: rst falls 21.5 us, pol rises 54.0 us (middle of reset B),
*   done 86.5 us, pol falls 87.0 us (end of done, rst still high); cmrst (the wake line) high while rst_n
*   is low and through the wake's first 4 clocks, falling at 4.0 us (8 clocks before busy), and low from then on.

vddd vddd 0 {vddd}

* ---- clock: 2 MHz, 1.2 V logic, 2 ns edges, 1 kOhm source, kit buffer -----------------------
vclk clks 0 PULSE(0 {vddd} 0.5u 2n 2n 248n 500n)
rclk clks clka 1k
xbclk clk clka vddd 0 sg13g2_buf_2
cwclk clk 0 10f

* ---- rst_n, start, long, b from the bench: 2 ns edges, 1 kOhm source, kit buffers -----------
* start rises and falls while clk is low, so one rising edge samples it.
vrstn rstns 0 PWL(0 0 2.3u 0 2.302u {vddd})
rrstn rstns rstna 1k
xbrstn rstn rstna vddd 0 sg13g2_buf_2
vstart starts 0 PWL(0 0 3.25u 0 3.252u {vddd} 3.75u {vddd} 3.752u 0
+                   20.25u 0 20.252u {vddd} 20.75u {vddd} 20.752u 0
+                   30.25u 0 30.252u {vddd} 30.75u {vddd} 30.752u 0)
rstart starts starta 1k
xbstart start starta vddd 0 sg13g2_buf_2
vlong longs 0 0
rlong longs longa 1k
xblong long longa vddd 0 sg13g2_buf_2
vb bs 0 0
rb bs ba 1k
xbb b ba vddd 0 sg13g2_buf_2

* ---- into the digital domain: one threshold at 0.6 V, mid-rail of 1.08 to 1.32 V --------------
* (with in_low < in_high the bridge passes 0 -> X -> 1, which Verilog counts as two rising edges)
ain [clk rstn start long b] [dclk drstn dstart dlong db] tb_in
.model tb_in adc_bridge(in_low=0.6 in_high=0.6)

* ---- the sequencer: inputs clk rst_n start long b, outputs rst pol busy done cmrst (port order) ---
aseq [dclk drstn dstart dlong db] [drst dpol dbusy ddone dcmrst] null seqmod
.model seqmod d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]

* ---- out of the digital domain into kit buffers on vddd: 1 ns edges, unknown drives mid-rail ---
aout [drst dpol dbusy ddone dcmrst] [rstd pold busyd doned cmrstd] tb_out
.model tb_out dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=1n t_fall=1n)
xbrst rst rstd vddd 0 sg13g2_buf_2
xbpol pol pold vddd 0 sg13g2_buf_2
xbbusy busy busyd vddd 0 sg13g2_buf_2
xbdone done doned vddd 0 sg13g2_buf_2
xbcmrst cmrst cmrstd vddd 0 sg13g2_buf_2
* loads: each net into clkgen's input inverter and wire, about 20 fF
cload_rst rst 0 20f
cload_pol pol 0 20f
cload_busy busy 0 20f
cload_done done 0 20f
cload_cmrst cmrst 0 20f

.control
save v(clk) v(rst) v(pol) v(busy) v(done) v(cmrst) v(rstn) v(vddd)
tran 1n 89u
* thresholds at 0.6 V: mid-rail of the 1.2 V logic (1.08 to 1.32 V across the corners)
meas tran vrst_r  find v(rst)  at=1.5u
meas tran vpol_r  find v(pol)  at=1.5u
meas tran vbusy_r find v(busy) at=1.5u
meas tran vdone_r find v(done) at=1.5u
meas tran vcmrst_r find v(cmrst) at=1.5u
meas tran vdd_r   find v(vddd) at=1.5u
meas tran t_rstn_rise when v(rstn)=0.6 rise=1
meas tran t_busy_fall when v(busy)=0.6 fall=1 td=3u
meas tran t_busy_rise when v(busy)=0.6 rise=1 td=19u
meas tran t_rst_fall_a when v(rst)=0.6 fall=1 td=3u
meas tran t_rst_rise_a when v(rst)=0.6 rise=1 td=19u
meas tran t_rst_fall_b when v(rst)=0.6 fall=2 td=3u
meas tran t_rst_rise_b when v(rst)=0.6 rise=2 td=19u
meas tran t_pol_rise when v(pol)=0.6 rise=1 td=3u
meas tran t_pol_fall when v(pol)=0.6 fall=1 td=3u
meas tran t_done when v(done)=0.6 rise=1 td=3u
meas tran t_done_fall when v(done)=0.6 fall=1 td=19u
meas tran t_clk_before_fall_a when v(clk)=0.6 rise=43 td=0
* the wake line: its fall after rst_n, and its high time from then to the end (none after the wake)
meas tran t_cmrst_fall when v(cmrst)=0.6 fall=1 td=2.3u
meas tran cmrst_area integ v(cmrst) from=4.2u to=89u
* time high of pol and low of rst over the whole conversion (an extra edge would change them)
meas tran pol_area integ v(pol) from=3u to=89u
meas tran rst_area integ v(rst) from=19u to=89u
meas tran vrst_end find v(rst) at=88.9u
meas tran vpol_a find v(pol) at=37.5u
meas tran vpol_b find v(pol) at=70.5u
let tclk = 500n
let clocks_half_a = floor((t_rst_rise_a - t_rst_fall_a)/tclk + 0.5)
let clocks_half_b = floor((t_rst_rise_b - t_rst_fall_b)/tclk + 0.5)
let pol_high_us = pol_area/vdd_r*1e6
let rst_low_us = (70u - rst_area/vdd_r)*1e6
let pol_rise_after_rst_ns = (t_pol_rise - t_rst_rise_a)*1e9
let pol_rise_before_rst_ns = (t_rst_fall_b - t_pol_rise)*1e9
let pol_fall_after_rst_ns = (t_pol_fall - t_rst_rise_b)*1e9
let rst_delay_ns = (t_rst_fall_a - t_clk_before_fall_a)*1e9
let pol_margin_ns = pol_rise_after_rst_ns
if pol_rise_before_rst_ns < pol_margin_ns
  let pol_margin_ns = pol_rise_before_rst_ns
end
if pol_fall_after_rst_ns < pol_margin_ns
  let pol_margin_ns = pol_fall_after_rst_ns
end
* pol changes only while rst is high: its two edges sit at least a clock from any rst edge, rst is
* high after its fall, and its high time equals the time between its edges (no other edge)
let pol_only_in_rst = 0
if pol_margin_ns > 400
  if vrst_end > 0.9*vdd_r
    if abs(pol_high_us - (t_pol_fall - t_pol_rise)*1e6) < 0.05
      let pol_only_in_rst = 1
    end
  end
end
* every output at a rail while rst_n is low (no unknown: dac_bridge puts an unknown at mid-rail)
let outputs_defined = 0
if vrst_r > 0.9*vdd_r
  if vbusy_r > 0.9*vdd_r
    if vpol_r < 0.1*vdd_r
      if vdone_r < 0.1*vdd_r
        if vcmrst_r > 0.9*vdd_r
          let outputs_defined = 1
        end
      end
    end
  end
end
* clocks of wake: rising clk edges from rst_n's release to busy's fall, that edge included
let wake_clocks = floor((t_busy_fall - t_rstn_rise)/tclk) + 1
let t_busy_fall_us = t_busy_fall*1e6
* cmrst falls on the wake's 4th edge, 8 clocks before busy (the recharge ends before the wake), and stays low
let t_cmrst_fall_us = t_cmrst_fall*1e6
let cmrst_after_wake_ns = cmrst_area/vdd_r*1e9
let cmrst_wake_only = 0
if abs(t_cmrst_fall - (t_busy_fall - 8*tclk)) < 5e-9
  if cmrst_after_wake_ns < 1
    if vcmrst_r > 0.9*vdd_r
      let cmrst_wake_only = 1
    end
  end
end
let t_rst_fall_a_us = t_rst_fall_a*1e6
let t_pol_rise_us = t_pol_rise*1e6
let t_pol_fall_us = t_pol_fall*1e6
let t_done_us = t_done*1e6
let done_width_ns = (t_done_fall - t_done)*1e9
let t_busy_rise_us = t_busy_rise*1e6
echo "t_busy_fall_us = $&t_busy_fall_us"
echo "wake_clocks = $&wake_clocks"
echo "t_busy_rise_us = $&t_busy_rise_us"
echo "t_rst_fall_a_us = $&t_rst_fall_a_us"
echo "t_pol_rise_us = $&t_pol_rise_us"
echo "t_pol_fall_us = $&t_pol_fall_us"
echo "t_done_us = $&t_done_us"
echo "done_width_ns = $&done_width_ns"
echo "clocks_half_a = $&clocks_half_a"
echo "clocks_half_b = $&clocks_half_b"
echo "rst_low_us = $&rst_low_us"
echo "pol_high_us = $&pol_high_us"
echo "rst_delay_ns = $&rst_delay_ns"
echo "pol_margin_ns = $&pol_margin_ns"
echo "pol_only_in_rst = $&pol_only_in_rst"
echo "outputs_defined = $&outputs_defined"
echo "t_cmrst_fall_us = $&t_cmrst_fall_us"
echo "cmrst_after_wake_ns = $&cmrst_after_wake_ns"
echo "cmrst_wake_only = $&cmrst_wake_only"
.endc
.end
