Kolvi reset and range sequence into and out of the 100 Hz range, with the control logic
* power-up with rst_n low, release into the 100 Hz range with 100 mV DC, change to 1 kHz, then a
* 100 mV step one clock before the change back to 100 Hz; each 100 Hz segment lasts 26 ms past the
* release of int_rst, so that its final value is within 0.001%
.param tramp=10u trelease=300u tchange=27.3m tback=30.0m tstop=57.0m step=0.1
.param period=15.625u
.csparam tstop={tstop}

.include benches/logic_events.inc
.include benches/kolvi_top.inc

* supply, and the clock buffer and input common mode that ramp with it
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vclock vclock vdd 0

* pins
Vrst rst_n 0 pwl(0 0 {trelease} 0 {trelease+10n} {vdd})
Vrange1 range_sel1 0 pwl(0 {vdd} {tchange} {vdd} {tchange+10n} 0 {tback} 0 {tback+10n} {vdd})
Vrange0 range_sel0 0 0

* 100 mV differential, 200 mV from one clock before the change back
Vcm_in cm_in 0 pwl(0 0 {tramp} {vdd/2})
Vin_p drive_p cm_in pwl(0 {step/2} {tback-period} {step/2} {tback-period+1u} {step})
Vin_n drive_n cm_in pwl(0 {-step/2} {tback-period} {-step/2} {tback-period+1u} {-step})
Rsource_p drive_p inp 1k
Rsource_n drive_n inn 1k

.save v(outp) v(outn) v(drive_p) v(drive_n) v(ready) v(rst_n) v(range_sel1) v(range_sel0) v(vdd)
+ v(xdut.int_rst) v(xdut.ph1)
* ngspice drops trtol to 1 in a deck that holds XSPICE devices, such as the bridges of the logic's
* event view, which doubles the time points; xtrtol restores the default of 7. The output holds for
* 78 us at a time in the 100 Hz range, so a step of 4 us resolves it.
.control
set num_threads=1
set xtrtol=7
tran 1u $&tstop 0 4u
let vd = v(outp) - v(outn)
let vin = v(drive_p) - v(drive_n)
let ready = v(ready)
let int_rst = v(xdut.int_rst)
let ph1 = v(xdut.ph1)
let rst_n = v(rst_n)
let range_sel1 = v(range_sel1)
let range_sel0 = v(range_sel0)
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata sequence.dat vd vin ready int_rst ph1 rst_n range_sel1 range_sel0 supply
.endc
.end
