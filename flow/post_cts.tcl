# After the clock tree: read the SDC again so that port budgets count from the built tree's mean arrival, then
# repair setup and hold at both corners and legalise.
set ::clock_tree_built 1
read_sdc $::env(TB_SDC)
repair_timing_helper
detailed_placement
