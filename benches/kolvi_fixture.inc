* Whole-filter fixture shared by the benches of the top cell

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

* input common mode from cm_start to VDD/2 by tcm, then 0 V, +step DC and a tone of peak step,
* each for tsettle
Vcm_in cm_in 0 pwl(0 {cm_start} {tcm} {vdd/2})
Vstep_p step_p cm_in pwl(0 0 {tsettle} 0 {tsettle+1u} {step/2} {2*tsettle} {step/2} {2*tsettle+1u} 0)
Vstep_n step_n cm_in pwl(0 0 {tsettle} 0 {tsettle+1u} {-step/2} {2*tsettle} {-step/2} {2*tsettle+1u} 0)
Vtone_p source_p step_p sin(0 {step/2} {ftone} {2*tsettle})
Vtone_n source_n step_n sin(0 {-step/2} {ftone} {2*tsettle})
Rsource_p source_p inp 1k
Rsource_n source_n inn 1k

Vrange range_sel 0 {range_level}

Xdut inp inn outp outn clk rst_n range_sel ready vdd 0 kolvi

* ADC sampling capacitors
Cadc_p outp 0 2p
Cadc_n outn 0 2p
