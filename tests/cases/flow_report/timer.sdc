###############################################################################
# Created by write_sdc
###############################################################################
current_design bretrim_decoder
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 100.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_input_delay 1.0000 -clock [get_clocks {clk}] -clock_fall -max -add_delay -reference_pin [get_pins {seg[8]$_DFF_PN0_/CLK}] [get_ports {code[0]}]
set_output_delay 95.0000 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {seg[8]$_DFF_PN0_/CLK}] [get_ports {seg[9]}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0500 [get_ports {seg[9]}]
set_input_transition 0.6000 [get_ports {code[0]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
