# span_lane_unit, hardened once and placed 16 times in span_ctrl

BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
FLOW_DIR  := $(abspath $(BLOCK_DIR)/..)

export PLATFORM        = sky130hd
export DESIGN_NAME     = span_lane_unit
# the top's Makefile looks for the abstract under <top nickname>_<block>
export DESIGN_NICKNAME = span_ctrl_span_lane_unit

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/span_pkg.sv \
                            $(filter-out %/span_pkg.sv,$(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv)))
export SDC_FILE           = $(FLOW_DIR)/span_lane_unit.sdc
export TIMING_SDC         = $(SDC_FILE)

# fa_1 chains are slow at ss_100C_1v60, so counters get ordinary gates
export ADDER_MAP_FILE =

# corners
# The top reads the block's _slow, _fast and _typ views, and the abstract
# writes one view a corner, so typ is timed here as well.
STD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast typ
export SLOW_LIB_FILES = $(STD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(STD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export TYP_LIB_FILES  = $(STD_LIB_DIR)/sky130_fd_sc_hd__tt_025C_1v80.lib

# floorplan
# met5 is left to the top's stripes, which cross the block's met4 pins.
export CORE_UTILIZATION  = 40
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.55
export MAX_ROUTING_LAYER = met4
export PDN_TCL           = $(BLOCK_DIR)/pdn.tcl
export IO_CONSTRAINTS    = $(BLOCK_DIR)/pins.tcl

# timing repair
export HOLD_SLACK_MARGIN      = 0.05
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# an antenna diode on each data input, for the top's long nets into the lane
export POST_GLOBAL_PLACE_TCL = $(FLOW_DIR)/input_diodes.tcl

# conb_1 spacing
export PRE_DETAIL_PLACE_TCL              = $(FLOW_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL  = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL                       = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL              = $(FLOW_DIR)/padding.tcl

# slack at each corner for the bench
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
