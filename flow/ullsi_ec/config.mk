EC_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
EC_ROOT := $(abspath $(EC_FLOW_DIR)/../..)

export DESIGN_NAME = ullsi_ec
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(EC_ROOT)/rtl/ullsi_ec.sv
export SDC_FILE = $(EC_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(EC_FLOW_DIR)/make_tracks.tcl

# repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# clock tree
# The kit's fanout limit of 8 binds the clock tree too, so leaves get at most 8 sinks.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(EC_FLOW_DIR)/post_cts.tcl
export EC_SDC = $(EC_FLOW_DIR)/constraint.sdc

# routing
export FASTROUTE_TCL = $(EC_FLOW_DIR)/fastroute.tcl

# fill, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
