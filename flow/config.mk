# ORFS configuration of mt_cal on ihp-sg13g2
export DESIGN_NAME = mt_cal
export DESIGN_NICKNAME = mt_cal
export PLATFORM = ihp-sg13g2

export FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export VERILOG_FILES = $(PROJECT_DIR)/rtl/mt_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# Slow and fast corners, both repaired
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The Liberty fanout limit of 8 binds the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid, and a lighter layer adjustment
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill without decaps, placed before detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill_before_route.tcl

# Per-corner timing and route counts for the bench
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_report.tcl
