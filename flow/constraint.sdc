# ==============================================================================
# constraint.sdc   Timing constraints of the calibration engine
# ==============================================================================

current_design hq_cal

set clk_period 4.0

create_clock -name clk -period $clk_period [get_ports clk]

# ------------------------------------------------------------------------------
# Inputs and outputs
# ------------------------------------------------------------------------------

# dec settles up to 1.2 ns after the rising edge at the typical corner and
# is captured on the falling edge.
set_input_delay 0.8 -clock clk [get_ports {rst_n band bank[*]}]
set_input_delay 1.2 -clock clk [get_ports dec]
set_output_delay 0.8 -clock clk [all_outputs]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late 1.05
