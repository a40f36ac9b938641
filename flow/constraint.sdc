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

# Load each output with what the channel hangs on it: the largest capacitance
# of the decode_timing testbench over the corners and states, with the macro's
# wires added and rounded up to 0.1 pF. The tap switches' gates make sel0 and
# sel6 the heaviest.
set_load 1.7 [get_ports {sel0 sel6}]
set_load 0.5 [get_ports sel12]
set_load 0.4 [get_ports pdo]
set_load 0.3 [get_ports pdb]

# derate every delay by 5% at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05
