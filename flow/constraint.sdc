source /opt/signoff/sdc.tcl

# Both clocks start at the rising edge of the 312.5 MHz TSPC divider's output
# (t2q), clk_gear through sg13g2_buf_16 and clk_word through the next divider
# and sg13g2_buf_4, so every clk_word rise lags a clk_gear rise of the same
# edge. The clocks are declared on that edge, and each one's insertion from it
# is source latency, early from the fast corner and late from the slow one
# (clock_tree_tb, schematic: clk_gear 113 and 219 ps, clk_word 210 and 404 ps).
# clk_word is a clock of its own because no path joins the two ports, and as a
# generated clock of clk_gear OpenSTA warns of that once the tree is built.
create_clock -name clk_gear -period 3.2 [get_ports clk_gear]
create_clock -name clk_word -period 6.4 [get_ports clk_word]
set_clock_latency -source -early 0.113 [get_clocks clk_gear]
set_clock_latency -source -late 0.219 [get_clocks clk_gear]
set_clock_latency -source -early 0.210 [get_clocks clk_word]
set_clock_latency -source -late 0.404 [get_clocks clk_word]
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set word_inputs [get_ports {tx_word[*] rx_word[*] dcc_dec reg_addr[*] reg_wdata[*] reg_we}]
set word_outputs [get_ports {ffe_pre[*] ffe_post[*] ffe_pre_units[*] ffe_post_units[*] swing_code[*] duty_code[*] \
  dcc_strobe dcc_chop pd rx_phase[*] reg_rdata[*] trained cal_fail locked scan_clipped}]
set serial_outputs [get_ports {ser_data[*]}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# clk_word ports get 2.5 ns of the 6.4 ns period outside, counted from the
# mean arrival of the built tree, and 0.2 ns (inputs) and 0 ns (outputs) of hold
set word_clock [at_mean_arrival clk_word]
set_input_delay {*}$word_clock -max 2.5 $word_inputs
set_input_delay {*}$word_clock -min 0.2 $word_inputs
set_output_delay {*}$word_clock -max 2.5 $word_outputs
set_output_delay {*}$word_clock -min 0.0 $word_outputs

# ser_data is taken by the first TSPC stage on the clk_gear edge after the one
# that launched it, so it is timed against the port's own edge and the tree's
# insertion counts against the budget. Outside the logic, 0.3 ns covers the
# stage's setup (0.12 ns at slow, schematic) and the wire and clock skew to it,
# and 0.2 ns covers its hold (0.08 ns at slow, schematic)
set_output_delay -clock clk_gear -max 0.3 $serial_outputs
set_output_delay -clock clk_gear -min -0.2 $serial_outputs

# rst_n is released while it still holds the dividers, and the TSPC dividers
# start two 1.25 GHz cycles (1.6 ns) after the CML dividers, so the release is
# at the synchronisers at least 1.6 ns ahead of the first clk_gear edge
set gear_clock [at_mean_arrival clk_gear]
set_input_delay {*}$gear_clock -max 1.6 [get_ports rst_n]
set_input_delay {*}$gear_clock -min 0.2 [get_ports rst_n]
