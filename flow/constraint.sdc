# Hayslew gain decoder constraints

current_design gain_decode

# The block is combinational and its inputs are static, so a virtual clock
# bounds the settling time from the gain pins to the switch selects.
set clock_period 10.0
create_clock -name gain_clock -period $clock_period
set_clock_uncertainty 0.1 [get_clocks gain_clock]

# give each side of the block a fifth of the period
set_input_delay [expr {0.2 * $clock_period}] -clock gain_clock [all_inputs]
set_output_delay [expr {0.2 * $clock_period}] -clock gain_clock [all_outputs]

# load each select with its switch gates and wiring
set_load 0.02 [all_outputs]

# derate every delay by 5% at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05
