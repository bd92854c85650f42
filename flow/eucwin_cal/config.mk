# ==============================================================================
# config.mk  Stock flow settings of the calibration controller
# ==============================================================================

CAL_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
export DESIGN_NAME     = eucwin_cal
export DESIGN_NICKNAME = eucwin_cal
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES   = $(abspath $(CAL_FLOW_DIR)/../../rtl/eucwin_cal.sv)
export SDC_FILE        = $(CAL_FLOW_DIR)/eucwin_cal.sdc

# SDC_FILE is erased before the clock tree stage, so the hook reads this name
export CAL_SDC_FILE    = $(SDC_FILE)

# ------------------------------------------------------------------------------
# Corners and repair margins
# ------------------------------------------------------------------------------
export CORNERS            = slow fast
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.05

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# The platform's tracks are off the cell grid (0.48 um sites, 3.78 um rows)
export MAKE_TRACKS      = $(CAL_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL    = $(CAL_FLOW_DIR)/fastroute.tcl

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------
# The Liberty fanout limit of 8 binds the tree as well as the data nets
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100

# Repair runs in the hook instead, after the SDC is read against the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(CAL_FLOW_DIR)/post_cts.tcl

# ------------------------------------------------------------------------------
# Finishing
# ------------------------------------------------------------------------------
# Fill goes in after detailed routing, where the Metal1 inside the decap cells
# would meet the routes, so only plain fill is used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
