# Counter flow on IHP SG13G2

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = freq_counter
export PLATFORM = ihp-sg13g2

# Synthesis
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/freq_counter.sv
export FLOW_SDC = $(FLOW_DIR)/freq_counter.sdc
export SDC_FILE = $(FLOW_SDC)

# Floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.65

# Repair at both Liberty corners, because the platform repairs only one by default
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# Derate in every stage that repairs timing
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/derate.tcl
export PRE_GLOBAL_PLACE_TCL = $(FLOW_DIR)/derate.tcl
export PRE_RESIZE_TCL = $(FLOW_DIR)/derate.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/derate.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/derate.tcl

# Clock tree
# Liberty's fanout limit of 8 applies to the clock nets too, so leaf clusters stay at 8 sinks.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
# The platform's tracks miss the cells' grid, so the project sets its own tracks and layer adjustment.
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
