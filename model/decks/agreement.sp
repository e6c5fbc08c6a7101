Kolvi whole filter, 0.1 V peak 1 kHz tone in the 1 kHz range, from the release of reset
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $KIT_CELLS

* The fixture's input holds +50 mV a side until the tone starts at tstart, at the release of
* reset.
.param tstart=0.2m ftone=1k step=0.1 sel1=0 sel0=0
.param cm_start=0 tcm=10u
.include $ROOT/benches/logic_events.inc
.include $ROOT/benches/kolvi_fixture.inc

* The supply ramps from 0 V with rst_n low, so that the start is a power-up (see the design notes)
Vdd vdd 0 pwl(0 0 10u {vdd})
Vclock vclock vdd 0
Vrst rst_n 0 pwl(0 0 200u 0 200.01u {vdd})

.save v(outp) v(outn) v(xdut.ph1)
* ngspice drops trtol to 1 in a deck that holds XSPICE devices, such as the bridges of the logic's
* event view, which doubles the time points; xtrtol restores the default of 7.
.control
set num_threads=1
set xtrtol=7
tran 1u 3.75m
let vd = v(outp) - v(outn)
let ph1 = v(xdut.ph1)
set wr_singlescale
set wr_vecnames
wrdata agreement.dat vd ph1
.endc
.end
