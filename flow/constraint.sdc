# ------------------------------------------------------------------------------
# constraint.sdc : maziq_seq timing at 40 MHz
# ------------------------------------------------------------------------------

current_design maziq_seq

# ==============================================================================
# Clock
# ==============================================================================
# The stock flow takes ABC's delay target from clk_period, so the name stays.
set clk_period 25.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# ==============================================================================
# Derates
# ==============================================================================
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ==============================================================================
# Ports
# ==============================================================================
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# Every register moves on the falling edge, half a period after the rising
# edge that the budgets below count from. The requests must be valid 15 ns
# after it, ahead of the first pump pulse.
#
# The extracted comparator decides at most 6.30 ns after the rising edge
# (ff_hot, against 5.45 ns at tt and 4.92 ns at ss_cold), so dec is given
# 7 ns, 0.7 ns beyond the worst corner.
set_input_delay  {*}$outside -max 7.0  [get_ports dec]
set_input_delay  {*}$outside -min 0.0  [get_ports dec]
set_input_delay  {*}$outside -max 5.0  [get_ports {rst_n test_en scan_en scan_in}]
set_input_delay  {*}$outside -min 0.0  [get_ports {rst_n test_en scan_en scan_in}]
set_output_delay {*}$outside -max 10.0 [all_outputs]
set_output_delay {*}$outside -min 0.0  [all_outputs]
