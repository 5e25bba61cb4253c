###############################################################################
# Created by write_sdc
###############################################################################
current_design lane_ctrl
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk_gear -period 3.2000 [get_ports {clk_gear}]
set_clock_uncertainty -setup 0.1000 clk_gear
set_clock_uncertainty -hold 0.0500 clk_gear
set_propagated_clock [get_clocks {clk_gear}]
create_generated_clock -name clk_word -source [get_ports {clk_gear}] -divide_by 2 [get_ports {clk_word}]
set_clock_uncertainty -setup 0.1000 clk_word
set_clock_uncertainty -hold 0.0500 clk_word
set_propagated_clock [get_clocks {clk_word}]
set_input_delay 0.2000 -clock [get_clocks {clk_word}] -min -add_delay -reference_pin [get_pins {sequencer.count[7]$_DFFE_PN0P_/CLK}] [get_ports {dcc_dec}]
set_input_delay 2.5000 -clock [get_clocks {clk_word}] -max -add_delay -reference_pin [get_pins {sequencer.count[7]$_DFFE_PN0P_/CLK}] [get_ports {dcc_dec}]
set_output_delay -0.2000 -clock [get_clocks {clk_gear}] -min -add_delay [get_ports {ser_data[0]}]
set_output_delay 0.3000 -clock [get_clocks {clk_gear}] -max -add_delay [get_ports {ser_data[0]}]
set_timing_derate -early 0.9000
set_timing_derate -late 1.0500
