# ==============================================================================
# eucwin_cal.sdc  Constraints of the calibration controller
# ==============================================================================

current_design eucwin_cal

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
create_clock -name clk -period 4.0 [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
set comparators [get_ports cmp*]
set reset       [get_ports rst_n]
set outputs     [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 $outputs

# CMP is valid from about 2 ns after the rising edge until the next decision
set_input_delay -clock clk -max 2.40 $comparators
set_input_delay -clock clk -min 1.00 $comparators

# The controller has no reset synchroniser, and the release reaches registers
# of both edges, so it is budgeted from 0.4 ns to 1.0 ns after the rising edge.
set_input_delay -clock clk -max 1.00 $reset
set_input_delay -clock clk -min 0.40 $reset

# The outputs leave on the falling edge and must settle at the core a fifth of
# a period before the next rising edge, when the latches decide.
set_output_delay -clock clk -max 0.80 $outputs
set_output_delay -clock clk -min 0.00 $outputs
