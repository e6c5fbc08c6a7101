Kolvi full-scale 490 Hz tone, swing of both integrators
.param tstart=4m ftone=490 step=0.6 sel1=0 sel0=0
.param cm_start=0 tcm=10u
.include benches/logic_events.inc
.include benches/kolvi_fixture.inc

* The supply ramps from 0 V with rst_n low, so that the start is a power-up (see the design notes)
Vdd vdd 0 pwl(0 0 10u {vdd})
Vclock vclock vdd 0
Vrst rst_n 0 pwl(0 0 200u 0 200.01u {vdd})

.save v(xdut.xbiquad.oap) v(xdut.xbiquad.oan) v(outp) v(outn)
* ngspice drops trtol to 1 in a deck that holds XSPICE devices, such as the bridges of the logic's
* event view, which doubles the time points; xtrtol restores the default of 7.
.control
set num_threads=1
set xtrtol=7
tran 1u 10.1m
let a_p = v(xdut.xbiquad.oap)
let a_n = v(xdut.xbiquad.oan)
let b_p = v(outp)
let b_n = v(outn)
set wr_singlescale
set wr_vecnames
wrdata swing.dat a_p a_n b_p b_n
.endc
.end
