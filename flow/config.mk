# ----------------------------------------------------------------------------
# config.mk   calibration FSM through the stock ORFS flow
# ----------------------------------------------------------------------------

CAL_FSM_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME        = cal_fsm
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(CAL_FSM_DIR)/../rtl/cal_fsm.sv
export SDC_FILE           = $(CAL_FSM_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# The stock flow repairs one corner unless given both Liberty sets.

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.05

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION   = 35
export CORE_ASPECT_RATIO  = 1
export PLACE_DENSITY      = 0.60

# The platform's margin holds a TopMetal ring, which this grid leaves out.
export CORE_MARGIN        = 4.0
export PDN_TCL            = $(CAL_FSM_DIR)/pdn.tcl

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the tree too, so leaves take eight sinks
# at most and the root gets buffers at a fixed distance.

export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ----------------------------------------------------------------------------
# Timing repair
# ----------------------------------------------------------------------------
# A delay gate adds about 0.6 ns at the slow corner, more than the setup
# slack of the cmp paths, so hold repair declined it and left cmp's hold
# missed at the fast corner. Plain buffers fit between the two.

export DONT_USE_CELLS     = sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------
# The platform's tracks miss the cells' grid, which slows detailed routing.
# Tracks on the cell pitch and a layer adjustment of 0.3 serve instead.

export MAKE_TRACKS        = $(CAL_FSM_DIR)/make_tracks.tcl
export FASTROUTE_TCL      = $(CAL_FSM_DIR)/fastroute.tcl

# Decap cells are left out of the fill, which keeps the routed block clean.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
