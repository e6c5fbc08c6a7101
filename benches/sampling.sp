Kolvi output settling inside a clock period, 1 kHz range
.param tsettle=1.5m ftone=1k step=0.6 range_level=0
.param cm_start={vdd/2} tcm=1u
.csparam tstop=2.95m
.include benches/kolvi_fixture.inc

Vdd vdd 0 {vdd}
Vclock vclock 0 {vdd}
Vrst rst_n 0 pwl(0 0 200u 0 200.01u {vdd})

.save v(outp) v(outn) v(xdut.ph1) v(xdut.ph2)
.control
set num_threads=1
tran 0.1u $&tstop 2.8m
let vd = v(outp) - v(outn)
let ph1 = v(xdut.ph1)
let ph2 = v(xdut.ph2)
set wr_singlescale
set wr_vecnames
wrdata periods.dat vd ph1 ph2
.endc
.end
