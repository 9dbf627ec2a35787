export DESIGN_NAME = numsense_cal
export PLATFORM    = ihp-sg13g2

export PROJECT_DIR := $(realpath $(dir $(DESIGN_CONFIG))/..)

export VERILOG_FILES = $(PROJECT_DIR)/rtl/numsense_cal.sv
export SDC_FILE      = $(PROJECT_DIR)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# The platform's tracks miss the cell grid, so they are laid on the cells' own pitches.
export MAKE_TRACKS    = $(PROJECT_DIR)/flow/tracks.tcl
export FASTROUTE_TCL  = $(PROJECT_DIR)/flow/fastroute.tcl

# TIMING CORNERS
# Repair at the slow and the fast corner together, as the slacks are judged there.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.05

# CLOCK TREE
# The Liberty fanout limit of 8 binds the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# FILL
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2   # no decap cells

export NUM_CORES = 1
