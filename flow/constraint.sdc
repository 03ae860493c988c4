# ============================================================================
# constraint.sdc   Trim register timing at the 10 MHz tester clock
# ============================================================================

source /opt/signoff/sdc.tcl

current_design trim_reg

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
create_clock -name clk -period 100.0 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# ----------------------------------------------------------------------------
# Drive, load and derate
# ----------------------------------------------------------------------------
# trim4 is the largest load, the 16-finger switch gate of the mirror and its
# route.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.05 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Tester budgets
# ----------------------------------------------------------------------------
# The tester drives sdi, load and rst_n on the falling edge of clk, within
# 5 ns, and strobes sdo on the next falling edge. trim has no strobe and
# takes the same output budget, so its paths are still bounded.
set inputs  [get_ports {sdi load rst_n}]
set outside [at_mean_arrival clk]

set_input_delay  {*}$outside -max 55.0 $inputs
set_input_delay  {*}$outside -min 45.0 $inputs
set_output_delay {*}$outside -max 50.0 [all_outputs]
set_output_delay {*}$outside -min 0.0  [all_outputs]
