Kolvi passband, 250 Hz range
.param tsettle=6m ftone=250 step=0.1 range_level={vdd}
.param cm_start={vdd/2} tcm=1u
.csparam tstop=26m
.include benches/kolvi_fixture.inc

Vdd vdd 0 {vdd}
Vclock vclock 0 {vdd}
Vrst rst_n 0 pwl(0 0 200u 0 200.01u {vdd})

.save v(outp) v(outn)
.control
set num_threads=1
tran 1u $&tstop
let vd = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata tone.dat vd
.endc
.end
