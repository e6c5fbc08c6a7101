* kolvi_ctrl, event view: the flow's final netlist in Icarus, driving the analog nets through
* transistor copies of its own output buffers
.subckt kolvi_ctrl clk rst_n range_sel1 range_sel0 clk_filter bank1 bank1_b slow slow_b int_rst
+ int_rst_b ready vdd vss

* pins
Apins [clk rst_n range_sel1 range_sel0] [clk_event rst_n_event range_sel1_event range_sel0_event]
+ ctrl_pins
.model ctrl_pins adc_bridge(in_low={vdd/2} in_high={vdd/2})

* logic, compiled by make into build/events
Alogic [clk_event rst_n_event range_sel1_event range_sel0_event]
+ [clk_filter_event bank1_event bank1_b_event slow_event slow_b_event int_rst_event int_rst_b_event
+ ready_event] ctrl_logic
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/events/kolvi_ctrl.vvp"]

* A flop's output edge into the buffer input, about 0.3 ns.
Aflops [clk_filter_event bank1_event bank1_b_event slow_event slow_b_event int_rst_event
+ int_rst_b_event ready_event]
+ [clk_filter_q bank1_q bank1_b_q slow_q slow_b_q int_rst_q int_rst_b_q ready_q] ctrl_flops
.model ctrl_flops dac_bridge(out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n)

* output buffers, the cell that the flow placed on every output
Xout_clk_filter clk_filter_q vss vss vdd vdd clk_filter sky130_fd_sc_hd__clkdlybuf4s15_1
Xout_bank1 bank1_q vss vss vdd vdd bank1 sky130_fd_sc_hd__clkdlybuf4s15_1
Xout_bank1_b bank1_b_q vss vss vdd vdd bank1_b sky130_fd_sc_hd__clkdlybuf4s15_1
Xout_slow slow_q vss vss vdd vdd slow sky130_fd_sc_hd__clkdlybuf4s15_1
Xout_slow_b slow_b_q vss vss vdd vdd slow_b sky130_fd_sc_hd__clkdlybuf4s15_1
Xout_int_rst int_rst_q vss vss vdd vdd int_rst sky130_fd_sc_hd__clkdlybuf4s15_1
Xout_int_rst_b int_rst_b_q vss vss vdd vdd int_rst_b sky130_fd_sc_hd__clkdlybuf4s15_1
Xout_ready ready_q vss vss vdd vdd ready sky130_fd_sc_hd__clkdlybuf4s15_1
.ends kolvi_ctrl
