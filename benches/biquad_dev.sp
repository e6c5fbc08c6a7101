Kolvi biquad bring-up, prefilter and biquad, 1 kHz range
.param tsettle=1.5m ftone=1k step=0.1 period=15.625u
.csparam tstop=6.5m
.csparam tsettle=1.5m
.csparam ftone=1k
.include spice/kolvi_biquad.spice

* supplies and references (bench fixtures)
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
iba vdd ibias_a 1u
ibb vdd ibias_b 1u

* phases: ph1 then ph2, delayed copies 5 ns later, 20 ns between ph1d and ph2
vph1 ph1_src 0 pulse(0 {vdd} 10n 1n 1n {period/2-26n} {period})
vph1d ph1d_src 0 pulse(0 {vdd} 15n 1n 1n {period/2-26n} {period})
vph2 ph2_src 0 pulse(0 {vdd} {period/2+10n} 1n 1n {period/2-26n} {period})
vph2d ph2d_src 0 pulse(0 {vdd} {period/2+15n} 1n 1n {period/2-26n} {period})
vph1b ph1b_src 0 pulse({vdd} 0 10n 1n 1n {period/2-26n} {period})
vph1db ph1db_src 0 pulse({vdd} 0 15n 1n 1n {period/2-26n} {period})
vph2b ph2b_src 0 pulse({vdd} 0 {period/2+10n} 1n 1n {period/2-26n} {period})
vph2db ph2db_src 0 pulse({vdd} 0 {period/2+15n} 1n 1n {period/2-26n} {period})
xbph1 ph1_src 0 0 vdd vdd ph1 sky130_fd_sc_hd__buf_1
xbph1d ph1d_src 0 0 vdd vdd ph1d sky130_fd_sc_hd__buf_1
xbph2 ph2_src 0 0 vdd vdd ph2 sky130_fd_sc_hd__buf_1
xbph2d ph2d_src 0 0 vdd vdd ph2d sky130_fd_sc_hd__buf_1
xbph1b ph1b_src 0 0 vdd vdd ph1b sky130_fd_sc_hd__buf_1
xbph1db ph1db_src 0 0 vdd vdd ph1db sky130_fd_sc_hd__buf_1
xbph2b ph2b_src 0 0 vdd vdd ph2b sky130_fd_sc_hd__buf_1
xbph2db ph2db_src 0 0 vdd vdd ph2db sky130_fd_sc_hd__buf_1

* 1 kHz range, reset for the first 20 us
vrange range 0 0
vrange_b range_b 0 {vdd}
vrst rst_src 0 pwl(0 {vdd} 20u {vdd} 20.01u 0)
vrst_b rst_b_src 0 pwl(0 0 20u 0 20.01u {vdd})
xbrst rst_src 0 0 vdd vdd int_rst sky130_fd_sc_hd__buf_1
xbrst_b rst_b_src 0 0 vdd vdd int_rst_b sky130_fd_sc_hd__buf_1

* input: 0 V, then +step DC, then a tone of peak step, each for tsettle
vcm_in cm_in 0 {vdd/2}
vstep_p step_p cm_in pwl(0 0 {tsettle} 0 {tsettle+1u} {step/2} {2*tsettle} {step/2} {2*tsettle+1u} 0)
vstep_n step_n cm_in pwl(0 0 {tsettle} 0 {tsettle+1u} {-step/2} {2*tsettle} {-step/2} {2*tsettle+1u} 0)
vtone_p source_p step_p sin(0 {step/2} {ftone} {2*tsettle})
vtone_n source_n step_n sin(0 {-step/2} {ftone} {2*tsettle})
rsource_p source_p inp 1k
rsource_n source_n inn 1k

xpre inp inn filter_p filter_n 0 kolvi_prefilter
xbq filter_p filter_n outp outn vcm ibias_a ibias_b ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db
+ range range_b int_rst int_rst_b vdd 0 kolvi_biquad

* ADC sampling capacitors
cadc_p outp 0 2p
cadc_n outn 0 2p

* The CMFB control node of each OTA has no DC path, so the operating point gets
* the level that the ibias diode would give it.
.ic v(xbq.xa.ctrl)=0.69 v(xbq.xb.ctrl)=0.69

.save v(outp) v(outn) v(xbq.oap) v(xbq.oan)
.control
tran 0.5u $&tstop
rusage all
let vd = v(outp) - v(outn)
let va = v(xbq.oap) - v(xbq.oan)

* DC levels over the last 16 clock periods of each step
let zero_to = $&tsettle
let zero_from = zero_to - 16 * 15.625e-6
let step_to = 2 * $&tsettle
let step_from = step_to - 16 * 15.625e-6
meas tran out_zero avg vd from=$&zero_from to=$&zero_to
meas tran out_step avg vd from=$&step_from to=$&step_to
let dc_gain = (out_step - out_zero) / 0.1
let offset_mv = 1000 * out_zero

* tone over its last two periods, single-bin DFT
let tone_to = $&tstop
let tone_from = tone_to - 2 / $&ftone
let phase = 2 * 3.14159265358979 * $&ftone * time
let vc = vd * cos(phase)
let vs = vd * sin(phase)
meas tran tone_c integ vc from=$&tone_from to=$&tone_to
meas tran tone_s integ vs from=$&tone_from to=$&tone_to
let tone_gain = 2 * sqrt(tone_c^2 + tone_s^2) / (tone_to - tone_from) / 0.1
let tone_db = 20 * log10(tone_gain / abs(dc_gain))
let fc_error_db = tone_db + 3
meas tran a_peak max va from=$&tone_from to=$&tone_to
meas tran b_peak max vd from=$&tone_from to=$&tone_to
print dc_gain offset_mv tone_gain tone_db fc_error_db a_peak b_peak
.endc
.end
