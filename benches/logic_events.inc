* Control logic as events, behind a plain 64 kHz clock through a kit buffer supplied from vclock

.include spice/kolvi_ctrl_events.spice

* Bypass stays off, because it left a ragged tail of a few hundredths of a percent on the output's
* settling and moved fc_error_db by 0.005 dB at tt.
.options bypass=0

Vclk clk_source 0 pulse(0 {vdd} 1u 2n 2n 7.8105u 15.625u)
Xclk clk_source 0 0 vclock vclock clk sky130_fd_sc_hd__buf_1
