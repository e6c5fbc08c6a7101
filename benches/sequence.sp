Kolvi reset and range sequence with the control logic
* power-up with rst_n low, release with 100 mV DC in the 1 kHz range, change to 250 Hz, then a
* 100 mV step one clock before the change back to 1 kHz
.param tramp=10u trelease=300u tchange=3.1m tback=12.0m tstop=14.9m step=0.1
.param period=15.625u
.csparam tstop={tstop}

.include benches/kolvi_top.inc

* supply, and the clock buffer and input common mode that ramp with it
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vclock vclock vdd 0

* pins
Vrst rst_n 0 pwl(0 0 {trelease} 0 {trelease+10n} {vdd})
Vrange range_sel 0 pwl(0 0 {tchange} 0 {tchange+10n} {vdd} {tback} {vdd} {tback+10n} 0)

* 100 mV differential, 200 mV from one clock before the change back
Vcm_in cm_in 0 pwl(0 0 {tramp} {vdd/2})
Vin_p drive_p cm_in pwl(0 {step/2} {tback-period} {step/2} {tback-period+1u} {step})
Vin_n drive_n cm_in pwl(0 {-step/2} {tback-period} {-step/2} {tback-period+1u} {-step})
Rsource_p drive_p inp 1k
Rsource_n drive_n inn 1k

.save v(outp) v(outn) v(drive_p) v(drive_n) v(ready) v(rst_n) v(range_sel) v(vdd) v(xdut.int_rst) v(xdut.ph1)
.control
set num_threads=1
tran 1u $&tstop
let vd = v(outp) - v(outn)
let vin = v(drive_p) - v(drive_n)
let ready = v(ready)
let int_rst = v(xdut.int_rst)
let ph1 = v(xdut.ph1)
let rst_n = v(rst_n)
let range_sel = v(range_sel)
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata sequence.dat vd vin ready int_rst ph1 rst_n range_sel supply
.endc
.end
