export DESIGN_NAME     = amp_trim
export DESIGN_NICKNAME = amp_trim
export PLATFORM        = sky130hd

export FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(FLOW_DIR)../rtl/amp_trim.sv
export SYNTH_HDL_FRONTEND = slang

# The flow unsets SDC_FILE before CTS, so the hooks read this copy of the path
export SDC_FILE        = $(FLOW_DIR)constraint.sdc
export AMP_TRIM_SDC    = $(SDC_FILE)

# CORNERS
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION  = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# TIMING REPAIR
export HOLD_SLACK_MARGIN      = 0.15
export SETUP_SLACK_MARGIN     = 0.1
export TNS_END_PERCENT        = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)post_cts.tcl

# The tie cell needs a free site on each side to keep npc.2 clean
export PRE_DETAIL_PLACE_TCL              = $(FLOW_DIR)padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL  = $(FLOW_DIR)padding.tcl
export PRE_CTS_TCL                       = $(FLOW_DIR)padding.tcl
export PRE_GLOBAL_ROUTE_TCL              = $(FLOW_DIR)padding.tcl

export NUM_CORES = 1
