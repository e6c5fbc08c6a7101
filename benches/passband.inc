* Body of the passband bench: the fixture with the supply ramp, reset and the output written out
.include benches/logic_events.inc
.include benches/kolvi_fixture.inc

* The supply ramps from 0 V with rst_n low, so that the start is a power-up (see the design notes)
Vdd vdd 0 pwl(0 0 10u {vdd})
Vclock vclock vdd 0
Vrst rst_n 0 pwl(0 0 200u 0 200.01u {vdd})

.save v(outp) v(outn)
* ngspice drops trtol to 1 in a deck that holds XSPICE devices, such as the bridges of the logic's
* event view, which doubles the time points; xtrtol restores the default of 7.
.control
set num_threads=1
set xtrtol=7
tran 1u $&tstop
let vd = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata tone.dat vd
.endc
