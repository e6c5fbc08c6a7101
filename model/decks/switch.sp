kolvi_switch on-resistance over the signal range and injected charge
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $KIT_CELLS

vdd vdd 0 {vdd}
vhigh high 0 {vdd}

* on-resistance: 1 mV across each switch, gate held on, vcm -0.3 V to +0.3 V
vr0 r0 0 {vdd/2-0.3}
vd0 a0 r0 1m
xr0 a0 r0 high 0 vdd 0 kolvi_switch
vr1 r1 0 {vdd/2-0.2}
vd1 a1 r1 1m
xr1 a1 r1 high 0 vdd 0 kolvi_switch
vr2 r2 0 {vdd/2-0.1}
vd2 a2 r2 1m
xr2 a2 r2 high 0 vdd 0 kolvi_switch
vr3 r3 0 {vdd/2}
vd3 a3 r3 1m
xr3 a3 r3 high 0 vdd 0 kolvi_switch
vr4 r4 0 {vdd/2+0.1}
vd4 a4 r4 1m
xr4 a4 r4 high 0 vdd 0 kolvi_switch
vr5 r5 0 {vdd/2+0.2}
vd5 a5 r5 1m
xr5 a5 r5 high 0 vdd 0 kolvi_switch
vr6 r6 0 {vdd/2+0.3}
vd6 a6 r6 1m
xr6 a6 r6 high 0 vdd 0 kolvi_switch

* injected charge: a summing-side switch on ph1 opens onto one C1 unit whose far plate is
* held at the same level, at vcm and at vcm +-0.3 V
vclk clk_source 0 pulse(0 {vdd} 1u 2n 2n 7.8105u 15.625u)
xclk clk_source 0 0 vdd vdd clk sky130_fd_sc_hd__buf_1
xclock clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vdd 0 kolvi_clkgen
vq0 q0 0 {vdd/2-0.3}
xq0 top0 q0 ph1 ph1b vdd 0 kolvi_switch
xc0 top0 q0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
vq1 q1 0 {vdd/2}
xq1 top1 q1 ph1 ph1b vdd 0 kolvi_switch
xc1 top1 q1 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
vq2 q2 0 {vdd/2+0.3}
xq2 top2 q2 ph1 ph1b vdd 0 kolvi_switch
xc2 top2 q2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let level0 = v(r0)
let level1 = v(r1)
let level2 = v(r2)
let level3 = v(r3)
let level4 = v(r4)
let level5 = v(r5)
let level6 = v(r6)
let ron0 = 1m / i(vd0)
let ron1 = 1m / i(vd1)
let ron2 = 1m / i(vd2)
let ron3 = 1m / i(vd3)
let ron4 = 1m / i(vd4)
let ron5 = 1m / i(vd5)
let ron6 = 1m / i(vd6)
print level0 ron0 level1 ron1 level2 ron2 level3 ron3 level4 ron4 level5 ron5 level6 ron6

save v(ph1) v(top0) v(q0) v(top1) v(q1) v(top2) v(q2)
tran 0.01u 40u
let ph1 = v(ph1)
let low = v(top0) - v(q0)
let middle = v(top1) - v(q1)
let high = v(top2) - v(q2)
wrdata injection.dat ph1 low middle high
.endc
.end
