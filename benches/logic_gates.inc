* Control logic as the transistors of its kit cells, behind a 64 kHz clock through a kit buffer
* supplied from vclock

.include spice/kolvi_ctrl.spice

* Bypass takes 40% off a run with the logic's transistors. It leaves a ragged tail of a few
* hundredths of a percent on a settling output, which the supply current and the reset common mode,
* the figures of the two benches that run this view, do not see.
.options bypass=1

* Each clock edge is a 2 ns ramp written as points 0.2 ns apart, then held to 4 ns by three more,
* because each point is a breakpoint and ngspice takes small steps after each. With a plain pulse
* ngspice stepped 0.8 ns across the rising edge and the logic's flops took their new data on the
* same step (the ready count ran 7, 24, 25 at tt); with only the rising edge written out, a 0.7 ns
* step across the falling edge let a set flop's slave latch take the open master's data, and one
* mismatch sample left int_rst high for good.
Vclk clk_source 0 pwl(0 0 1u 0
+ 1000.2n {0.1*vdd} 1000.4n {0.2*vdd} 1000.6n {0.3*vdd} 1000.8n {0.4*vdd} 1001.0n {0.5*vdd}
+ 1001.2n {0.6*vdd} 1001.4n {0.7*vdd} 1001.6n {0.8*vdd} 1001.8n {0.9*vdd} 1002.0n {vdd}
+ 1002.5n {vdd} 1003.0n {vdd} 1004.0n {vdd}
+ 8812.5n {vdd} 8812.7n {0.9*vdd} 8812.9n {0.8*vdd} 8813.1n {0.7*vdd} 8813.3n {0.6*vdd} 8813.5n {0.5*vdd}
+ 8813.7n {0.4*vdd} 8813.9n {0.3*vdd} 8814.1n {0.2*vdd} 8814.3n {0.1*vdd} 8814.5n 0
+ 8815.0n 0 8815.5n 0 8816.5n 0 15.625u 0) r=0
Xclk clk_source 0 0 vclock vclock clk sky130_fd_sc_hd__buf_1
