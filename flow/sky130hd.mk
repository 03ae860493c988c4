# ============================================================================
# sky130hd.mk   ORFS sky130hd settings shared by the logic blocks
# ============================================================================

LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export PLATFORM           = sky130hd
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# Synthesis maps at typical. Repair and the reports use the slow and fast
# libraries that bracket the macro's corners (1.71 V at 85 C, 1.89 V at -40 C).
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Each core is far larger than its flops and gates need, because the grid's
# met4 and met5 straps are 27 um apart and each must cross it.
export DIE_AREA           = 0 0 70 70
export CORE_AREA          = 10.12 10.88 59.8 59.84
export PLACE_DENSITY      = 0.30

# ----------------------------------------------------------------------------
# Timing repair
# ----------------------------------------------------------------------------
# The port delays count from the clock tree, so the flow's own repair after
# the tree is skipped and done in post_cts.tcl once the SDC is read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export BLOCK_SDC              = $(SDC_FILE)
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1
export TNS_END_PERCENT        = 100

export MAX_REPAIR_ANTENNAS_ITER_DRT = 5
