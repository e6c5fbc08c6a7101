* Control logic held in the 1 kHz range, for records of the signal path alone: the filter clock is
* the bench clock through the logic's output buffer and int_rst falls once at trelease

* The Icarus shim of the event view can't take back a time point, so tight time-step control voids
* an event-view run. The signal path sees only static levels and the clock once reset is released,
* which this stand-in gives without any XSPICE device.
.param trelease=313.5u

.subckt kolvi_ctrl clk rst_n range_sel1 range_sel0 clk_filter bank1 bank1_b slow slow_b int_rst
+ int_rst_b ready vdd vss

* reset pulse, following the supply ramp
Vint_rst int_rst_q vss pwl(0 0 10u {vdd} {trelease} {vdd} {trelease+0.3n} 0)
Vint_rst_b int_rst_b_q vss pwl(0 0 {trelease} 0 {trelease+0.3n} {vdd})

* output buffers, the cell that the flow placed on every output
Xout_clk_filter clk vss vss vdd vdd clk_filter sky130_fd_sc_hd__clkdlybuf4s15_1
Xout_bank1 vss vss vss vdd vdd bank1 sky130_fd_sc_hd__clkdlybuf4s15_1
Xout_bank1_b vdd vss vss vdd vdd bank1_b sky130_fd_sc_hd__clkdlybuf4s15_1
Xout_slow vss vss vss vdd vdd slow sky130_fd_sc_hd__clkdlybuf4s15_1
Xout_slow_b vdd vss vss vdd vdd slow_b sky130_fd_sc_hd__clkdlybuf4s15_1
Xout_int_rst int_rst_q vss vss vdd vdd int_rst sky130_fd_sc_hd__clkdlybuf4s15_1
Xout_int_rst_b int_rst_b_q vss vss vdd vdd int_rst_b sky130_fd_sc_hd__clkdlybuf4s15_1
Xout_ready vss vss vss vdd vdd ready sky130_fd_sc_hd__clkdlybuf4s15_1
.ends kolvi_ctrl

.options bypass=0

Vclk clk_source 0 pulse(0 {vdd} 1u 2n 2n 7.8105u 15.625u)
Xclk clk_source 0 0 vclock vclock clk sky130_fd_sc_hd__buf_1
