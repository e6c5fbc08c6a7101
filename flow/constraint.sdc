# kolvi_ctrl timing

create_clock -name clk -period 15625 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# rst_n and range_sel are asynchronous to clk and each enters its own two-flop synchroniser, so
# their paths are not timed.
set_false_path -from [get_ports {rst_n range_sel}]

# outputs drive switch gates inside the filter
set_output_delay 0 -clock clk [get_ports {range range_b int_rst int_rst_b ready}]
set_load 0.02 [get_ports {range range_b int_rst int_rst_b ready}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports {rst_n range_sel}]
