# ============================================================================
# gain_seq.mk   ORFS sky130hd settings of the gain sequencer
# ============================================================================

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = gain_seq
export DESIGN_NICKNAME = gain_seq
export VERILOG_FILES   = $(FLOW_DIR)/../rtl/reset_release.sv $(FLOW_DIR)/../rtl/gain_seq.sv
export SDC_FILE        = $(FLOW_DIR)/gain_seq.sdc

include $(FLOW_DIR)/sky130hd.mk
