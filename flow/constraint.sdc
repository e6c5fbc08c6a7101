# kolvi_ctrl timing

create_clock -name clk -period 15625 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# rst_n, range_sel1 and range_sel0 are asynchronous to clk and each enters its own two-flop
# synchroniser, so their paths are not timed.
set_false_path -from [get_ports {rst_n range_sel1 range_sel0}]

# outputs drive switch gates and the clock generator inside the filter
set outputs [get_ports {clk_filter bank1 bank1_b slow slow_b int_rst int_rst_b ready}]

# clk_filter is an output delay rather than a generated clock, because nothing here is clocked by
# it and OpenSTA then infers no check at the gates. It carries clk itself in the fast ranges, so
# clk through the clock gate is timed as data to the port, its rise for hold and its fall, half a
# period before the next rise, for setup. The divided clock is an ordinary register path.
set_output_delay 0 -clock clk $outputs
set_load 0.02 $outputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports {rst_n range_sel1 range_sel0}]
