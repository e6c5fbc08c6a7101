Kolvi power-up with rst_n held low, fast and slow supply ramps
.param tramp=10u tstart=1 ftone=1k step=0 sel1=0 sel0=0 cm_start=0 tcm={tramp}
.include benches/logic_gates.inc
.include benches/kolvi_fixture.inc

* the clock buffer and the input common mode ramp with the supply
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vclock vclock vdd 0
Vrst rst_n 0 0

.save v(xdut.xbiquad.oap) v(xdut.xbiquad.oan) v(outp) v(outn) v(vdd)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

tran 1u 210u
let cm_a = (v(xdut.xbiquad.oap) + v(xdut.xbiquad.oan)) / 2
let cm_b = (v(outp) + v(outn)) / 2
let supply = v(vdd)
wrdata ramp_fast.dat cm_a cm_b supply

alterparam tramp=1m
reset
tran 1u 1.2m
let cm_a = (v(xdut.xbiquad.oap) + v(xdut.xbiquad.oan)) / 2
let cm_b = (v(outp) + v(outn)) / 2
let supply = v(vdd)
wrdata ramp_slow.dat cm_a cm_b supply
.endc
.end
