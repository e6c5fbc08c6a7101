* kolvi_ctrl, event view: the flow's final netlist in Icarus, driving the analog nets through
* transistor copies of its own output buffers
.subckt kolvi_ctrl clk rst_n range_sel range range_b int_rst int_rst_b ready vdd vss

* pins
Apins [clk rst_n range_sel] [clk_event rst_n_event range_sel_event] ctrl_pins
.model ctrl_pins adc_bridge(in_low={vdd/2} in_high={vdd/2})

* logic, compiled by make into build/events
Alogic [clk_event rst_n_event range_sel_event]
+ [range_event range_b_event int_rst_event int_rst_b_event ready_event] ctrl_logic
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/events/kolvi_ctrl.vvp"]

* A flop's output edge into the buffer input, about 0.3 ns.
Aflops [range_event range_b_event int_rst_event int_rst_b_event ready_event]
+ [range_q range_b_q int_rst_q int_rst_b_q ready_q] ctrl_flops
.model ctrl_flops dac_bridge(out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n)

* output buffers, the cell that the flow placed on every output
Xout_range range_q vss vss vdd vdd range sky130_fd_sc_hd__clkdlybuf4s15_1
Xout_range_b range_b_q vss vss vdd vdd range_b sky130_fd_sc_hd__clkdlybuf4s15_1
Xout_int_rst int_rst_q vss vss vdd vdd int_rst sky130_fd_sc_hd__clkdlybuf4s15_1
Xout_int_rst_b int_rst_b_q vss vss vdd vdd int_rst_b sky130_fd_sc_hd__clkdlybuf4s15_1
Xout_ready ready_q vss vss vdd vdd ready sky130_fd_sc_hd__clkdlybuf4s15_1
.ends kolvi_ctrl
