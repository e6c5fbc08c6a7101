Kolvi reset and range sequence with the control logic
* power-up with rst_n low, release with 100 mV DC in the 1 kHz range, change to 250 Hz, then a
* 100 mV step one clock before the change back to 1 kHz
.param tramp=10u trelease=300u tchange=3.1m tback=12.0m tstop=14.9m step=0.1
.param period=15.625u
.csparam tstop={tstop}

.include benches/logic_events.inc
.include benches/kolvi_top.inc

* supply, and the clock buffer and input common mode that ramp with it
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vclock vclock vdd 0

* pins
Vrst rst_n 0 pwl(0 0 {trelease} 0 {trelease+10n} {vdd})
Vrange1 range_sel1 0 0
Vrange0 range_sel0 0 pwl(0 0 {tchange} 0 {tchange+10n} {vdd} {tback} {vdd} {tback+10n} 0)

* 100 mV differential, 200 mV from one clock before the change back
Vcm_in cm_in 0 pwl(0 0 {tramp} {vdd/2})
Vin_p drive_p cm_in pwl(0 {step/2} {tback-period} {step/2} {tback-period+1u} {step})
Vin_n drive_n cm_in pwl(0 {-step/2} {tback-period} {-step/2} {tback-period+1u} {-step})
Rsource_p drive_p inp 1k
Rsource_n drive_n inn 1k

.save v(outp) v(outn) v(drive_p) v(drive_n) v(ready) v(rst_n) v(range_sel1) v(range_sel0) v(vdd) v(xdut.int_rst) v(xdut.ph1)

* slow nodes set up at power-up, kept beside the output for the settling after the first release
.save v(xdut.vcm) v(xdut.ibias_a) v(xdut.ibias_b) v(xdut.xbias.kick) v(xdut.xbiquad.xa.ctrl)
+ v(xdut.xbiquad.xb.ctrl) v(xdut.xbiquad.oap) v(xdut.xbiquad.oan)
* ngspice drops trtol to 1 in a deck that holds XSPICE devices, such as the bridges of the logic's
* event view, which doubles the time points; xtrtol restores the default of 7.
.control
set num_threads=1
set xtrtol=7
tran 1u $&tstop
let vd = v(outp) - v(outn)
let vin = v(drive_p) - v(drive_n)
let ready = v(ready)
let int_rst = v(xdut.int_rst)
let ph1 = v(xdut.ph1)
let rst_n = v(rst_n)
let range_sel1 = v(range_sel1)
let range_sel0 = v(range_sel0)
let supply = v(vdd)
let vcm = v(xdut.vcm)
let bias_a = v(xdut.ibias_a)
let bias_b = v(xdut.ibias_b)
let kick = v(xdut.xbias.kick)
let ctrl_a = v(xdut.xbiquad.xa.ctrl)
let ctrl_b = v(xdut.xbiquad.xb.ctrl)
let cm_a = (v(xdut.xbiquad.oap) + v(xdut.xbiquad.oan)) / 2
let cm_b = (v(outp) + v(outn)) / 2
let va = v(xdut.xbiquad.oap) - v(xdut.xbiquad.oan)
set wr_singlescale
set wr_vecnames
wrdata sequence.dat vd vin ready int_rst ph1 rst_n range_sel1 range_sel0 supply vcm bias_a bias_b kick ctrl_a ctrl_b cm_a cm_b va
.endc
.end
