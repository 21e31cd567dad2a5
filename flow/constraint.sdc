# tempbridge_logic: the sequencer and CoI filter on the converter's 2 MHz clock (architecture, sections "Logic"
# and "Timing"). Read by the flow, by flow/post_cts.tcl after the clock tree, and by flow/sta.tcl at each corner.
current_design tempbridge_logic

# clk: 2 MHz, 45 to 55 % duty; every register takes the rising edge, so the duty bounds no path.
create_clock -name clk -period 500 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % derate on cells and nets, early and late, in every timing the flow repairs and the script reports.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Every port is driven by a buffer of drive 4 (fanout 8 at most) and loads 10 fF: a level shifter's input or the
# host's register with its wire.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Budgets count from the registers' mean clock arrival ('-clock clk' before the tree, a -reference_pin after it).
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# start, long, rst_n: from the host's registers on the same clock edge. A fifth of the period covers its
# clock-to-q, logic and wire; rst_n is asserted at any time and released synchronously (recovery and removal).
# The minimum is 0: a host register with nothing after it, so the hold check asks our own paths to cover the skew.
set host_in [get_ports {start long rst_n}]
set_input_delay {*}$outside -max 100 $host_in
set_input_delay {*}$outside -min 0 $host_in

# b: the comparator's decision through its down-shifter. It moves only while pc evaluates: pc rises an RC delay
# (about 120 ns at typical) after p1e, and the latch decides within 20 ns at slow, so b is settled by 250 ns,
# the start of p2, and the filter takes it on the next edge. 20 ns is well under pc's earliest rise.
set_input_delay {*}$outside -max 250 [get_ports b]
set_input_delay {*}$outside -min 20 [get_ports b]

# rst, pol, cmrst: to clkgen's level shifters, which act in the first non-overlap gap at 240 ns; settled by
# 200 ns after the edge (500 - 300) leaves 40 ns for the shifters.
set analog_out [get_ports {rst pol cmrst}]
set_output_delay {*}$outside -max 300 $analog_out
set_output_delay {*}$outside -min 0 $analog_out

# busy, done, code, over, valid: to the host's registers on the next edge; a fifth of the period for wire and setup.
set host_out [get_ports {busy done code[*] over valid}]
set_output_delay {*}$outside -max 100 $host_out
set_output_delay {*}$outside -min 0 $host_out
