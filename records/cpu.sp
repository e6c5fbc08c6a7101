Kolvi whole filter, 0.5 ms with the clock running, for the CPU time of one view of the logic
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $KIT_CELLS

.param tstart=1 ftone=1k step=0 sel1=0 sel0=0
.param cm_start=0 tcm=10u
.include $ROOT/benches/$VIEW.inc
.include $ROOT/benches/kolvi_fixture.inc

Vdd vdd 0 pwl(0 0 10u {vdd})
Vclock vclock vdd 0
Vrst rst_n 0 pwl(0 0 200u 0 200.01u {vdd})

.save v(outp) v(outn)
* restores trtol for the event view, as its benches do, and changes nothing without XSPICE devices
.control
set num_threads=1
set xtrtol=7
tran 1u 0.5m
let vd = v(outp) - v(outn)
let time_points = length(vd)
print time_points
set wr_singlescale
set wr_vecnames
wrdata $OUTPUT vd
.endc
.end
