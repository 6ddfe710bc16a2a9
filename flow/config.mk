# span_ctrl, with its 16 lanes as span_lane_unit macros

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export PLATFORM    = sky130hd
export DESIGN_NAME     = span_ctrl
# the block abstracts are looked up under this name before the flow defaults it
export DESIGN_NICKNAME = span_ctrl
export BLOCKS      = span_lane_unit

export SYNTH_HDL_FRONTEND = slang
# The lanes come from the block's Liberty view, which has no parameters. The
# block is hardened at its defaults, which span_ctrl passes, so slang is told
# to let the overrides go with a warning.
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/span_pkg.sv \
                            $(filter-out %/span_pkg.sv %/span_lane_unit.sv,$(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv)))
export SYNTH_SLANG_ARGS   = -Wno-error=undefined-param-override
export SDC_FILE           = $(FLOW_DIR)/span_ctrl.sdc
export TIMING_SDC         = $(SDC_FILE)

# fa_1 chains are slow at ss_100C_1v60, so counters get ordinary gates
export ADDER_MAP_FILE =

# corners, with the lanes' own views
STD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(STD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib $(ADDITIONAL_SLOW_LIBS)
export FAST_LIB_FILES = $(STD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib $(ADDITIONAL_FAST_LIBS)

# floorplan
export DIE_AREA            = 0 0 780 1760
export CORE_AREA           = 10 10 770 1750
export MACRO_PLACEMENT_TCL = $(FLOW_DIR)/macros.tcl
export IO_CONSTRAINTS      = $(FLOW_DIR)/pins.tcl
export MACRO_PLACE_HALO    = 10 10
# Spread over the middle column, the sequencer's and the registers' cells leave
# detailed routing room: at 0.30 it took a third of the iterations and of the
# CPU that it took at 0.55 (doc/design_notes.rst, Controller flow).
export PLACE_DENSITY       = 0.30
# The macros block met1 to met4, so the placer's congestion estimate counts
# every net that spans a lane as overflow. Its inflation made global placement
# diverge (GPL-0305), and routing is left to the global router.
export GPL_ROUTABILITY_DRIVEN = 0

# long wires buffered, for the antenna rule
export POST_RESIZE_TCL = $(FLOW_DIR)/wire_length.tcl

# timing repair
export HOLD_SLACK_MARGIN      = 0.05
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# conb_1 spacing
export PRE_DETAIL_PLACE_TCL              = $(FLOW_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL  = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL                       = $(FLOW_DIR)/padding.tcl

# antenna diodes beside the sinks of long nets, after padding.tcl
export PRE_GLOBAL_ROUTE_TCL              = $(FLOW_DIR)/sink_diodes.tcl

# Routing effort is bounded by count, so a top that does not close costs a known
# amount. The diodes beside the sinks leave a few nets over the antenna rule
# after detailed routing, on pieces that the router joined to the sink before
# the diode, and one repair pass after it takes those. What is left after that
# pass is counted as route violations.
export DETAILED_ROUTE_END_ITERATION  = 15
export SKIP_ANTENNA_REPAIR_POST_DRT  = 0
export MAX_REPAIR_ANTENNAS_ITER_DRT  = 1

# slack at each corner for the bench
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
