# Times the routed logic at one corner: TB_CORNER (slow or fast) with its Liberty TB_LIB, the routed database and
# the flow's extracted parasitics in TB_RESULTS, the SDC TB_SDC (with its 5 % derate); reports into TB_REPORT and
# prints the corner's figures. Run as: openroad -no_init -exit flow/sta.tcl
set corner $::env(TB_CORNER)
read_liberty $::env(TB_LIB)
read_db $::env(TB_RESULTS)/6_final.odb
read_spef $::env(TB_RESULTS)/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(TB_SDC)

set setup [worst_slack -max]
set hold [worst_slack -min]
if {abs($setup) > 1e20 || abs($hold) > 1e20} { error "$corner: no constrained path" }

set cells 0
foreach inst [[ord::get_db_block] getInsts] {
  if {[[$inst getMaster] getType] ne "CORE_SPACER"} { incr cells }
}
set antenna [check_antennas]

set report $::env(TB_REPORT)
check_setup -verbose > $report
if {[file size $report] > 0} { error "$corner: check_setup is not clean (see $report)" }
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -format full_clock_expanded >> $report
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report

puts "setup_slack_${corner}_ns = [format %.3f $setup]"
puts "hold_slack_${corner}_ns = [format %.3f $hold]"
puts "cells_${corner} = $cells"
puts "antenna_${corner} = $antenna"
