# ORFS design configuration of the SAR logic on sg13g2_stdcell

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME     = sar_logic
export DESIGN_NICKNAME = sar_logic
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_DIR)/rtl/sar_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/sar_logic.sdc
export ABC_CLOCK_PERIOD_IN_PS = 5000

# SDC_FILE is unset in the later steps, so the post-CTS script reads this one
export SAR_SDC = $(FLOW_DIR)/sar_logic.sdc

# Both Liberty corners, in every step that times
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
export DIE_AREA  = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.55

# Tracks on the cells' grid, and a lighter layer adjustment for global routing
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# The Liberty fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Timing repair after the tree runs in post_cts.tcl, against budgets that follow the tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.05
export SETUP_SLACK_MARGIN     = 0.05
export TNS_END_PERCENT        = 100

# No decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
