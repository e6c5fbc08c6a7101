Kolvi supply current, clock running, inputs at rest
.param tstart=1 ftone=1k step=0 sel1=0 sel0=0
.param cm_start=0 tcm=10u
.include benches/logic_gates.inc
.include benches/kolvi_fixture.inc

* The supply ramps from 0 V with rst_n low, so that the start is a power-up (see the design notes)
Vdd vdd 0 pwl(0 0 10u {vdd})
Vclock vclock vdd 0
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
