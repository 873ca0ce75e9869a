# P1 clocks the sequencer, one rising edge per 100 ns conversion
create_clock -name P1 -period 100 [get_ports clk]

# 5% derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# dacctl reads forced and fval at P2's rising edge, 52.5 ns after P1's, and the tester reads win in
# the same conversion. Valid within 50 ns of P1's edge leaves 2.5 ns for the wires and dacctl's setup.
set_output_delay -clock P1 -max 50 [all_outputs]

# The outputs next change 47.5 ns after P2's edge has read them, so a zero hold bound is conservative.
set_output_delay -clock P1 -min 0 [all_outputs]

# The input delay only gives test and rst_n a launching clock, so that every endpoint is checked.
# The max delays below replace its relation to P1.
set_input_delay -clock P1 0 [get_ports {test rst_n}]

# test is asynchronous to P1 and lands on one synchroniser flop, so it has no hold check. The bound
# keeps its wire short.
set_max_delay 10 -ignore_clock_latency -from [get_ports test]
set_false_path -hold -from [get_ports test]

# rst_n comes from the tester with no relation to P1, so removal is not checked. The tester releases
# it with test low, when every flop's D equals its reset value, and the bound keeps the release short.
set_max_delay 10 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
