* Whole filter with its clock and ADC load; each deck adds its inputs, rst_n and range_sel

.include spice/kolvi_biquad.spice
.include spice/kolvi_ctrl.spice
.include spice/kolvi.spice

* KLU and looser charge and current tolerances take 40% off the CPU time of a whole-filter run, and
* move fc_error_db by 0.002 dB against reltol=1e-4 at tt and ss. KLU needs its own line: written on one
* line with the tolerances it moved fc_error_db by 0.05 dB at ss.
.options klu
.options abstol=1e-11 chgtol=1e-13

* Bypass skips devices whose terminals have not moved, which takes 30% off a run with the control
* logic's gate-level netlist (218 s of CPU per ms of circuit at tt against 310 s). It moved fc_error_db
* by 0.015 dB at tt.
.options bypass=1

* 64 kHz clock through a kit buffer, supplied from vclock. The rising edge is a 2 ns ramp written
* as points 0.1 ns apart for 4 ns, because each point is a breakpoint. With a plain pulse ngspice
* stepped 0.8 ns across the edge, the control logic's flops took their new data on the same step
* and the ready count ran 7, 24, 25 at tt.
Vclk clk_source 0 pwl(0 0 1u 0
+ 1000.1n {0.05*vdd} 1000.2n {0.1*vdd} 1000.3n {0.15*vdd} 1000.4n {0.2*vdd} 1000.5n {0.25*vdd} 1000.6n {0.3*vdd} 1000.7n {0.35*vdd} 1000.8n {0.4*vdd}
+ 1000.9n {0.45*vdd} 1001.0n {0.5*vdd} 1001.1n {0.55*vdd} 1001.2n {0.6*vdd} 1001.3n {0.65*vdd} 1001.4n {0.7*vdd} 1001.5n {0.75*vdd} 1001.6n {0.8*vdd}
+ 1001.7n {0.85*vdd} 1001.8n {0.9*vdd} 1001.9n {0.95*vdd} 1002.0n {vdd} 1002.1n {vdd} 1002.2n {vdd} 1002.3n {vdd} 1002.4n {vdd}
+ 1002.5n {vdd} 1002.6n {vdd} 1002.7n {vdd} 1002.8n {vdd} 1002.9n {vdd} 1003.0n {vdd} 1003.1n {vdd} 1003.2n {vdd}
+ 1003.3n {vdd} 1003.4n {vdd} 1003.5n {vdd} 1003.6n {vdd} 1003.7n {vdd} 1003.8n {vdd} 1003.9n {vdd} 1004.0n {vdd}
+ 8.8125u {vdd} 8.8145u 0 15.625u 0) r=0
Xclk clk_source 0 0 vclock vclock clk sky130_fd_sc_hd__buf_1

Xdut inp inn outp outn clk rst_n range_sel ready vdd 0 kolvi

* ADC sampling capacitors
Cadc_p outp 0 2p
Cadc_n outn 0 2p
