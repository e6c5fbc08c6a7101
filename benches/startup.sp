Kolvi bias start-up testbench
.param tramp=10u

* full vdd for the operating point, ramped in the transients
vsup vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vss vss 0 0

xdut ibias_a ibias_b vdd vss kolvi_bias

* ota bias inputs, self-cascode diodes
vmeas_a ibias_a load_a 0
XLA1 load_a load_a mid_a vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLA2 mid_a load_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
vmeas_b ibias_b load_b 0
XLB1 load_b load_b mid_b vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLB2 mid_b load_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The nodeset puts the operating point in the live state, which gives the target current even
* when the start-up leg is broken. The transients start from 0 V, where it has no effect.
.nodeset v(xdut.ngate)=0.4 v(xdut.kick)={vdd}

.save i(vmeas_a) i(vmeas_b) i(vsup) v(vdd)

.control
set num_threads=1
op
let target_a = i(vmeas_a)
let target_b = i(vmeas_b)
if (target_a lt 0.3u) or (target_b lt 0.3u)
  echo "Error: the operating point is not in the live state"
end

* Each run writes both output currents, their live targets and the supply.
set wr_singlescale
set wr_vecnames

* 10 us ramp
tran 0.05u 110u
let ia = i(vmeas_a)
let ib = i(vmeas_b)
let ta = 0 * time + op1.target_a
let tb = 0 * time + op1.target_b
let vsup = v(vdd)
let isup = -i(vsup)
wrdata ramp_fast.dat ia ib ta tb vsup isup

* 1 ms ramp
alterparam tramp=1m
reset
tran 0.5u 1.1m
let ia = i(vmeas_a)
let ib = i(vmeas_b)
let ta = 0 * time + op1.target_a
let tb = 0 * time + op1.target_b
let vsup = v(vdd)
let isup = -i(vsup)
wrdata ramp_slow.dat ia ib ta tb vsup isup
.endc
.end
