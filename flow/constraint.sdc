current_design xo26_selftest

# clocks
# clk_xo is timed at 100 MHz rather than its own 26 MHz, so that every clock that
# the self-test bench applies, up to 100 MHz, is timed
create_clock -name clk_xo -period 10 [get_ports clk_xo]
create_clock -name ref_clk -period 1000 [get_ports ref_clk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# the clocks are asynchronous and meet only in the two-flop synchronisers and the
# toggle handshake, and the held count is read only after its toggle has crossed, so
# no path between them is timed
set_clock_groups -asynchronous -group [get_clocks clk_xo] -group [get_clocks ref_clk]

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# the tester drives rst_n and samples clk_good on ref_clk, and the release of rst_n
# reaches the clk_xo domain only through that domain's reset synchroniser, which the
# clock groups leave untimed
set_input_delay -clock ref_clk -max 200 [get_ports rst_n]
set_input_delay -clock ref_clk -min 0 [get_ports rst_n]
set_output_delay -clock ref_clk -max 200 [get_ports clk_good]
set_output_delay -clock ref_clk -min 0 [get_ports clk_good]
