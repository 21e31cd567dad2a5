# tempbridge logic (sequencer and CoI filter) through the kit's stock OpenROAD flow: flow/run.sh passes this file
# as DESIGN_CONFIG. Paths count from this file's folder, since the flow's Makefile runs in its own.
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

export DESIGN_NAME     = tempbridge_logic
export DESIGN_NICKNAME = tempbridge_logic
export PLATFORM        = ihp-sg13g2

# SystemVerilog through read_slang (built into Yosys)
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(RTL_DIR)/sequencer.sv $(RTL_DIR)/coi_filter.sv $(RTL_DIR)/tempbridge_logic.sv
# the longest register path is a few ns against the 500 ns period: map for area, not speed
export ABC_AREA = 1
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc
# the SDC again after the clock tree (POST_CTS_TCL), when the flow has unset SDC_FILE
export TB_SDC        = $(FLOW_DIR)/constraint.sdc

# The flow repairs at both corners that the script times, not at the typical one alone.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# A few hundred cells (835 routed, flow bench at a82b33b): a small core at modest density leaves the router room.
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# Liberty's fanout limit of 8 binds the clock tree too: leaves of 8 sinks at most, root buffers every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# Port budgets count from the built tree: timing repair after the tree runs in POST_CTS_TCL with the SDC read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# The platform's tracks miss the cells' grid: 0.48 um in x and 0.42 um in y on Metal1 to Metal5, and a global
# routing adjustment of 0.3 to match.
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill without decap cells, placed before detailed routing so the router sees them.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/pre_route.tcl
