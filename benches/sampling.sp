Kolvi output settling inside a clock period, 1 kHz range
.param tstart=3m ftone=1k step=0.6 sel1=0 sel0=0
.param cm_start=0 tcm=10u
.csparam tstop=2.95m
.include benches/logic_events.inc
.include benches/kolvi_fixture.inc

* The supply ramps from 0 V with rst_n low, so that the start is a power-up (see the design notes)
Vdd vdd 0 pwl(0 0 10u {vdd})
Vclock vclock vdd 0
Vrst rst_n 0 pwl(0 0 200u 0 200.01u {vdd})

.save v(outp) v(outn) v(xdut.ph1) v(xdut.ph2)
* ngspice drops trtol to 1 in a deck that holds XSPICE devices, such as the bridges of the logic's
* event view, which doubles the time points; xtrtol restores the default of 7.
.control
set num_threads=1
set xtrtol=7
tran 0.1u $&tstop 2.8m
let vd = v(outp) - v(outn)
let ph1 = v(xdut.ph1)
let ph2 = v(xdut.ph2)
set wr_singlescale
set wr_vecnames
wrdata periods.dat vd ph1 ph2
.endc
.end
