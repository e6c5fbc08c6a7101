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

* 64 kHz clock through a kit buffer, supplied from vclock
Vclk clk_source 0 pulse(0 {vdd} 1u 2n 2n 7.8105u 15.625u)
Xclk clk_source 0 0 vclock vclock clk sky130_fd_sc_hd__buf_1

Xdut inp inn outp outn clk rst_n range_sel ready vdd 0 kolvi

* ADC sampling capacitors
Cadc_p outp 0 2p
Cadc_n outn 0 2p
