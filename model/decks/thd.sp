Kolvi whole filter, 1.2 Vpp differential 200 Hz tone in the 1 kHz range, from the release of reset
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $KIT_CELLS

* The fixture's input holds +0.3 V a side until the tone starts at tstart, at the release of
* reset.
.param tstart=0.2m ftone=200 step=0.6 sel1=0 sel0=0
.param cm_start=0 tcm=10u
.include $ROOT/benches/logic_fixed.inc
.include $ROOT/benches/kolvi_fixture.inc

* The supply ramps from 0 V with rst_n low, so that the start is a power-up (see the design notes)
Vdd vdd 0 pwl(0 0 10u {vdd})
Vclock vclock vdd 0
Vrst rst_n 0 pwl(0 0 200u 0 200.01u {vdd})

.save v(outp) v(outn) v(xdut.ph1)
* time-step control of the record's setting
.options $TIME_STEP

.control
set num_threads=1
tran 1u 23.45m
let vd = v(outp) - v(outn)
let ph1 = v(xdut.ph1)
set wr_singlescale
set wr_vecnames
wrdata thd.dat vd ph1
.endc
.end
