# ============================================================================
# config.mk  ORFS design configuration of tf_seq
# ============================================================================

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME            = tf_seq
export DESIGN_NICKNAME        = tf_seq
export PLATFORM               = ihp-sg13g2

export VERILOG_FILES          = $(ROOT_DIR)/rtl/tf_seq.sv
export SDC_FILE               = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND     = slang
export ABC_CLOCK_PERIOD_IN_PS = 2000

export NUM_CORES              = 2

# ----------------------------------------------------------------------------
# Library corners
# ----------------------------------------------------------------------------

export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES         = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

# The core is far larger than the logic needs because the platform's power
# ring does not fit in a core under 100 um.
export DIE_AREA               = 0 0 140 140
export CORE_AREA              = 17.5 17.5 122.5 122.5
export PLACE_DENSITY          = 0.65

# The platform's tracks miss the cells' grid, which slows detailed routing.
# Every routing layer gets the site width in x and a ninth of the row in y.
export MAKE_TRACKS            = $(FLOW_DIR)/tracks.tcl

# ----------------------------------------------------------------------------
# Clock tree and repair
# ----------------------------------------------------------------------------

# The Liberty fanout limit of 8 binds the tree's leaves and root as well.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100

# Repair aims 50 ps past zero to cover the difference between the flow's
# multi-corner timing and the one-corner timing of the routed design.
export SETUP_SLACK_MARGIN     = 0.05
export HOLD_SLACK_MARGIN      = 0.05
export TNS_END_PERCENT        = 100

# ----------------------------------------------------------------------------
# Routing and fill
# ----------------------------------------------------------------------------

export FASTROUTE_TCL          = $(FLOW_DIR)/fastroute.tcl

# Fill is placed after detailed routing, and the decap cells carry Metal1
# shapes across their whole area, so they are left out to avoid shorts with
# routed wires.
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
