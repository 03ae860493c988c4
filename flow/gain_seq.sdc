# ============================================================================
# gain_seq.sdc   Gain sequencer timing at the 16 MHz baseband clock
# ============================================================================

source /opt/signoff/sdc.tcl

current_design gain_seq

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
create_clock -name clk -period 62.5 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# ----------------------------------------------------------------------------
# Drive, load and derate
# ----------------------------------------------------------------------------
# gain_state and ovr drive the level switches of agc_driver and a baseband
# input, which 50 fF covers with their routes.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.05 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Baseband budgets
# ----------------------------------------------------------------------------
# The baseband launches mode, start, stop and rst_n from flops on the rising
# edge of the same 16 MHz clock and samples gain_state and ovr on the next
# one. Its logic and the route across the channel take up to 25 ns each way,
# and the minimum of 0 ns leaves no credit for its clock-to-output delay.
set inputs  [get_ports {mode[*] start stop rst_n}]
set outside [at_mean_arrival clk]

set_input_delay  {*}$outside -max 25.0 $inputs
set_input_delay  {*}$outside -min 0.0  $inputs
set_output_delay {*}$outside -max 25.0 [all_outputs]
set_output_delay {*}$outside -min 0.0  [all_outputs]

# ----------------------------------------------------------------------------
# Comparator inputs
# ----------------------------------------------------------------------------
# strong and blocker switch with the detector's comparators, at no fixed time
# to clk. Each has a nominal input delay, so that check_setup finds every
# input constrained, and its path into the first flop of its synchroniser is
# cut, because that flop may go metastable by design and the second flop
# gives it a whole period to settle.
set comparators [get_ports {strong blocker}]

set_input_delay {*}$outside 0.0 $comparators
set_false_path -from $comparators -to [get_cells {strong_sync[0]* blocker_sync[0]*}]
