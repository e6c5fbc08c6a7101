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

.save i(vmeas_a) i(vmeas_b) i(vsup)

.control
op
let target_a = i(vmeas_a)
let target_b = i(vmeas_b)
if (target_a lt 0.3u) or (target_b lt 0.3u)
  echo "Error: the operating point is not in the live state"
end

* 10 us ramp
tran 0.05u 110u
let out_a = abs(i(vmeas_a) / op1.target_a - 1) gt 0.05
let out_b = abs(i(vmeas_b) / op1.target_b - 1) gt 0.05
let late_a = vecmax(out_a * time) - 10u
let late_b = vecmax(out_b * time) - 10u
let fast = (late_a + late_b + abs(late_a - late_b)) / 2

* 1 ms ramp
alterparam tramp=1m
reset
tran 0.5u 1.1m
let out_a = abs(i(vmeas_a) / op1.target_a - 1) gt 0.05
let out_b = abs(i(vmeas_b) / op1.target_b - 1) gt 0.05
let late_a = vecmax(out_a * time) - 1m
let late_b = vecmax(out_b * time) - 1m
let slow = (late_a + late_b + abs(late_a - late_b)) / 2

* An output that is out of band at the end of a run reads the full 100 us.
let worst = (tran1.fast + slow + abs(tran1.fast - slow)) / 2
let settle_us = 1e6 * (worst + abs(worst)) / 2
let ibias_ua = 1e6 * op1.target_a
let idd_bias_ua = -1e6 * i(vsup)[length(time) - 1]
print settle_us ibias_ua idd_bias_ua
.endc
.end
