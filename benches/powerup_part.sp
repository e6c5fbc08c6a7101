Kolvi power-up with rst_n held low, one supply ramp
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $KIT_CELLS

.param tramp=$TRAMP tstart=1 ftone=1k step=0 sel1=0 sel0=0 cm_start=0 tcm={tramp}
.include $ROOT/benches/$VIEW.inc
.include $ROOT/benches/kolvi_fixture.inc

* the clock buffer and the input common mode ramp with the supply
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vclock vclock vdd 0
Vrst rst_n 0 0

.save v(xdut.xbiquad.oap) v(xdut.xbiquad.oan) v(outp) v(outn) v(vdd) v(xdut.int_rst) v(xdut.int_rst_b)
+ v(ready)
* restores trtol for the event view, as its benches do, and changes nothing without XSPICE devices
.control
set num_threads=1
set xtrtol=7
tran 1u $STOP 0 $MAXSTEP
let cm_a = (v(xdut.xbiquad.oap) + v(xdut.xbiquad.oan)) / 2
let cm_b = (v(outp) + v(outn)) / 2
let supply = v(vdd)
let int_rst = v(xdut.int_rst)
let int_rst_b = v(xdut.int_rst_b)
let ready = v(ready)
set wr_singlescale
set wr_vecnames
wrdata $OUTPUT cm_a cm_b supply int_rst int_rst_b ready
.endc
.end
