# ==============================================================================
# constraint.sdc : timing of the test-mode controller
# ==============================================================================

current_design testmode

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

set clk_period 1000

create_clock -name test_clk -period $clk_period [get_ports test_clk]

# Tester jitter counts against setup only, and the tree's small skew against hold.
set_clock_uncertainty -setup 1.0 [get_clocks test_clk]
set_clock_uncertainty -hold  0.1 [get_clocks test_clk]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay  -max 300 -clock test_clk [get_ports test_data]
set_input_delay  -min  50 -clock test_clk [get_ports test_data]
set_output_delay -max 200 -clock test_clk [all_outputs]
set_output_delay -min   0 -clock test_clk [all_outputs]

# por_n is asynchronous to test_clk, and the two-stage synchroniser takes up
# its release, so no path from it is timed.
set_false_path -from [get_ports por_n]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
