kolvi_ota open loop, AC gain and gain over the output swing

* One copy of the OTA for each output level, all solved in one operating point
* and one AC run. Each copy holds ph2 static (CMFB refresh capacitors across the
* outputs and ctrl) and drives 3.5 pF of MIM per side: 1.5 pF of sampling
* capacitors and the 2 pF ADC load of integrator B.
*
* Operating point: a DC servo (1 TOhm from a differential-only feedback source,
* 1 F to the driver) closes the OTA at DC only and sets the output to vcm + dv
* per side. It leaves the input CM at vcm, as the summing nodes are in the
* filter. A servo from the opposite output would let the input CM follow the
* output and can settle with the pair off and the outputs at vss.
*
* The ctrl node has no DC path in the cell, so a 1 GOhm fixture sets it to the
* level the switched capacitors hold in steady state, v(ctrl) = output CM - vcm
* + v(ibias). It stands for the refresh capacitors, which act as about 80 MOhm
* at 64 kHz, and must beat the pA leakage of the off switches.

.subckt ac_copy outp outn vcm vdd ibias dv=0
bservop fbp 0 v = v(vcm) - 0.5*(v(outp) - v(outn) - 2*dv)
bservon fbn 0 v = v(vcm) + 0.5*(v(outp) - v(outn) - 2*dv)
rservop fbp inp 1e12
rservon fbn inn 1e12
vdrvp drvp vcm dc 0 ac 0.5
vdrvn drvn vcm dc 0 ac -0.5
rsrcp drvp srcp 1k
rsrcn drvn srcn 1k
cblockp srcp inp 1
cblockn srcn inn 1
xdut inp inn outp outn vcm ibias 0 vdd vdd 0 vdd 0 kolvi_ota
bfix fix 0 v = 0.5*(v(outp)+v(outn)) - v(vcm) + v(ibias)
rfix fix xdut.ctrl 1g
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=41.83 l=41.83
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=41.83 l=41.83
.ends ac_copy

* supplies and bias
vdd vdd 0 {vdd}
vdd0 vdd0 0 {vdd}
vcm vcm 0 {vdd/2}
ib0 vdd ib0 1u
ibp1 vdd ibp1 1u
ibn1 vdd ibn1 1u
ibp2 vdd ibp2 1u
ibn2 vdd ibn2 1u
ibp3 vdd ibp3 1u
ibn3 vdd ibn3 1u
ibp4 vdd ibp4 1u
ibn4 vdd ibn4 1u

* copies at vcm, +-0.1, +-0.2, +-0.3 V and +-0.45 V per side
x0 op0 on0 vcm vdd0 ib0 ac_copy dv=0
xp1 opp1 onp1 vcm vdd ibp1 ac_copy dv=0.1
xn1 opn1 onn1 vcm vdd ibn1 ac_copy dv=-0.1
xp2 opp2 onp2 vcm vdd ibp2 ac_copy dv=0.2
xn2 opn2 onn2 vcm vdd ibn2 ac_copy dv=-0.2
xp3 opp3 onp3 vcm vdd ibp3 ac_copy dv=0.3
xn3 opn3 onn3 vcm vdd ibn3 ac_copy dv=-0.3
xp4 opp4 onp4 vcm vdd ibp4 ac_copy dv=0.45
xn4 opn4 onn4 vcm vdd ibn4 ac_copy dv=-0.45

.control
set num_threads=1
save op0 on0 x0.inp x0.inn opp1 onp1 xp1.inp xp1.inn opn1 onn1 xn1.inp xn1.inn
+ opp2 onp2 xp2.inp xp2.inn opn2 onn2 xn2.inp xn2.inn opp3 onp3 xp3.inp xp3.inn
+ opn3 onn3 xn3.inp xn3.inn opp4 onp4 xp4.inp xp4.inn opn4 onn4 xn4.inp xn4.inn
+ vdd0#branch x0.xdut.tail x0.xdut.d1p x0.xdut.ctrl

* operating point of the copy at vcm
op
let idd_ua = -vdd0#branch*1e6
let out_cm = 0.5*(v(op0)+v(on0))
let tail_v = v(x0.xdut.tail)
let first_v = v(x0.xdut.d1p)
print idd_ua out_cm tail_v first_v
let swing_p = v(opp4) - v(onp4)
let swing_n = v(opn4) - v(onn4)
print swing_p swing_n

ac dec 20 0.5 100meg
let a0 = (v(op0)-v(on0))/(v(x0.inp)-v(x0.inn))
let ap1 = (v(opp1)-v(onp1))/(v(xp1.inp)-v(xp1.inn))
let an1 = (v(opn1)-v(onn1))/(v(xn1.inp)-v(xn1.inn))
let ap2 = (v(opp2)-v(onp2))/(v(xp2.inp)-v(xp2.inn))
let an2 = (v(opn2)-v(onn2))/(v(xn2.inp)-v(xn2.inn))
let ap3 = (v(opp3)-v(onp3))/(v(xp3.inp)-v(xp3.inn))
let an3 = (v(opn3)-v(onn3))/(v(xn3.inp)-v(xn3.inn))
let ap4 = (v(opp4)-v(onp4))/(v(xp4.inp)-v(xp4.inn))
let an4 = (v(opn4)-v(onn4))/(v(xn4.inp)-v(xn4.inn))

* DC gain from the lowest point, far below the dominant pole
let gain_db = db(a0[0])
print gain_db
let gdb0 = db(a0)
let gph0 = 180/pi*cph(a0)
meas ac gbw_hz when gdb0=0
meas ac phase_at_gbw find gph0 when gdb0=0

* flatness of 1/A over +-0.3 V per side
let r0 = 1/real(a0[0])
let flat = abs(1/real(ap1[0]) - r0)
let flat = max(flat, abs(1/real(an1[0]) - r0))
let flat = max(flat, abs(1/real(ap2[0]) - r0))
let flat = max(flat, abs(1/real(an2[0]) - r0))
let flat = max(flat, abs(1/real(ap3[0]) - r0))
let flat = max(flat, abs(1/real(an3[0]) - r0))
let flatness = flat
print flatness

* gain at vcm +- 0.45 V per side, the worse side
let gain_swing_db = min(db(ap4[0]), db(an4[0]))
print gain_swing_db
.endc
.end
