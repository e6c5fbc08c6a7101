Kolvi range run from the release of reset, one run of a cutoff figure
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $KIT_CELLS

* level is a differential DC input and amplitude the peak of a tone, both from time 0
.param level=$LEVEL amplitude=$AMPLITUDE tone=$TONE
.include $ROOT/benches/logic_events.inc
.include $ROOT/benches/kolvi_top.inc

* The supply ramps from 0 V with rst_n low, so that the start is a power-up (see the design notes)
Vdd vdd 0 pwl(0 0 10u {vdd})
Vclock vclock vdd 0
Vrst rst_n 0 pwl(0 0 200u 0 200.01u {vdd})
Vrange1 range_sel1 0 {$SEL_HIGH*vdd}
Vrange0 range_sel0 0 {$SEL_LOW*vdd}

Vcm_in cm_in 0 pwl(0 0 10u {vdd/2})
Vin_p drive_p cm_in sin({level/2} {amplitude/2} {tone})
Vin_n drive_n cm_in sin({-level/2} {-amplitude/2} {tone})
Rsource_p drive_p inp 1k
Rsource_n drive_n inn 1k

.save v(outp) v(outn) v(xdut.ph1)
* ngspice drops trtol to 1 in a deck that holds XSPICE devices, such as the bridges of the logic's
* event view, which doubles the time points; xtrtol restores the default of 7.
.control
set num_threads=1
set xtrtol=7
tran 1u $STOP 0 $MAXSTEP
let vd = v(outp) - v(outn)
let ph1 = v(xdut.ph1)
set wr_singlescale
set wr_vecnames
wrdata $OUTPUT vd ph1
.endc
.end
