Kolvi passband, 1 kHz range
* +100 mV until 1.5 ms after the release of reset, then a 100 mV peak 1 kHz tone read over two
* periods after 1.5 ms; the tone window's mean is the output at 0 V
.param tstart=1.7m ftone=1k step=0.1 sel1=0 sel0=0
.param cm_start=0 tcm=10u
.csparam tstop=5.2m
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
.end
