Kolvi supply current, clock running, inputs at rest
.param tsettle=1 ftone=1k step=0 range_level=0
.param cm_start={vdd/2} tcm=1u
.include benches/kolvi_fixture.inc

Vdd vdd 0 {vdd}
Vclock vclock 0 {vdd}
Vrst rst_n 0 pwl(0 0 200u 0 200.01u {vdd})

.save i(Vdd)
.control
set num_threads=1
tran 1u 0.5m
let idd = -i(Vdd)
set wr_singlescale
set wr_vecnames
wrdata supply.dat idd
.endc
.end
