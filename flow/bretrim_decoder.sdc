source /opt/signoff/sdc.tcl

# CLOCK
create_clock -name clk -period 100.0 [get_ports clk]

# PORT DRIVE AND LOAD
# The bench's 1 ns edges, as the library's 20 to 80 % slew. The 100 ohm in
# series adds well under 1 ps into one buffer pin and is left out.
set_input_transition 0.6 [all_inputs]

# Switch row gates (about 6 fF a SEG pin) and up to about 200 um of wire
set_load 0.05 [all_outputs]

# DERATE
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# PORT BUDGETS
# Before the tree this is '-clock clk'. Once ::clock_tree_built is set, the
# budgets count from the register nearest the mean clock arrival.
set outside [at_mean_arrival clk]

# CODE moves on the falling edge and has settled at the end of its 1 ns edge.
set_input_delay {*}$outside -clock_fall -max 1.0 [get_ports {code[*] rst_n}]
set_input_delay {*}$outside -clock_fall -min 0.0 [get_ports {code[*]}]

# The bench releases RST_N 20 ns ahead of the falling edge.
set_input_delay {*}$outside -clock_fall -min -20.0 [get_ports rst_n]

# Registers and latches have 5 ns from the rising edge.
set_output_delay {*}$outside -max 95.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
