# ============================================================================
# trim_reg.mk   ORFS sky130hd settings of the trim register
# ============================================================================

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = trim_reg
export DESIGN_NICKNAME = trim_reg
export VERILOG_FILES   = $(FLOW_DIR)/../rtl/reset_release.sv $(FLOW_DIR)/../rtl/trim_reg.sv
export SDC_FILE        = $(FLOW_DIR)/constraint.sdc

include $(FLOW_DIR)/sky130hd.mk
