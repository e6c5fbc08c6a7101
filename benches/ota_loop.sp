kolvi_ota loop gain in both integrators, both phases and both ranges
* typed out by benches/write_ota_loop.py (edit the script, not this file)

* Each configuration is its own copy of the OTA with the integrator around it,
* switches held static, so one operating point and two AC runs cover all eight.
*
* Differential loop: Middlebrook's double injection at the OTA outputs, a
* voltage source in series (run 1) and a current into the load side (run 2),
* T = (Tv Ti - 1)/(Tv + Ti + 2) with Tv = -vx/vy and Ti = ix/iy.
*
* Common-mode loop: the CMFB loop closes inside the cell (outputs, sense
* capacitors, ctrl), so no break at the pins opens it. We break it at ctrl
* instead: a 1 F capacitor forces ctrl from the injection source and the loop
* gain is -v(output CM)/v(ctrl). This ignores the sense gate's share of the
* capacitive divider at ctrl, about 10 %, so the loop gain reads a little high
* and the margin a little low. The CM path through the integration capacitors
* into the input pair stays closed at this break and turns the phase up by
* about 270 deg between 1 mHz and 10 kHz, so the CM phase is read wrapped to
* +-180 deg at the unity crossing; the DC sign is taken at 1 mHz.
*
* DC paths: the summing nodes and ctrl carry only capacitors and gates. 1 GOhm
* fixtures give them the steady-state levels of the switched circuit: the
* summing nodes sit at vcm with differential feedback only (a CM path would let
* the input CM follow a collapsed output), and ctrl sits at output CM - vcm +
* v(ibias), the level the refresh capacitors hold. The fixtures act below
* about 30 Hz, far under every unity-gain frequency.


.subckt loop_a ph1 ph1b ph2 ph2b rng rngb vcm vdd ibias injv inji dm=1
xdut sp sn op on vcm ibias ph1 ph1b ph2 ph2b vdd 0 kolvi_ota

* injection in series with each output, x side at the OTA pin
einjp yp_m op injv 0 {0.5*dm}
einjn yn_m on injv 0 {-0.5*dm}
vamp yp yp_m 0
vamn yn yn_m 0
ginjp 0 yp inji 0 {0.5*dm}
ginjn 0 yn inji 0 {-0.5*dm}
eforce force 0 injv 0 {1-dm}
cforce force xdut.ctrl {1e-18 + 1 - dm}

* DC fixtures
bctrl fixc 0 v = 0.5*(v(op)+v(on)) - v(vcm) + v(ibias)
rctrl fixc xdut.ctrl 1g
bsump fixp 0 v = v(vcm) - 0.5*(v(yp)-v(yn))
bsumn fixn 0 v = v(vcm) + 0.5*(v(yp)-v(yn))
rsump fixp sp 1g
rsumn fixn sn 1g

* integration capacitors and range bank
xcintp sn yp sky130_fd_pr__cap_mim_m3_1 w=62.84 l=62.84
xcintn sp yn sky130_fd_pr__cap_mim_m3_1 w=62.84 l=62.84
xcbankp bankp_top bankp_bot sky130_fd_pr__cap_mim_m3_1 w=105.49 l=105.49
xsbankp1 bankp_top sn rng rngb vdd 0 kolvi_switch_wide
xsbankp2 bankp_bot yp rng rngb vdd 0 kolvi_switch_wide
xsbankp3 bankp_top vcm rngb rng vdd 0 kolvi_switch
xsbankp4 bankp_bot vcm rngb rng vdd 0 kolvi_switch
xcbankn bankn_top bankn_bot sky130_fd_pr__cap_mim_m3_1 w=105.49 l=105.49
xsbankn1 bankn_top sp rng rngb vdd 0 kolvi_switch_wide
xsbankn2 bankn_bot yn rng rngb vdd 0 kolvi_switch_wide
xsbankn3 bankn_top vcm rngb rng vdd 0 kolvi_switch
xsbankn4 bankn_bot vcm rngb rng vdd 0 kolvi_switch

* C1 and C2 transfer into the summing nodes in ph2, C3 samples the output in ph1
xcc1p c1p_sum c1p_in sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81
xsc1p1 c1p_in vcm ph1 ph1b vdd 0 kolvi_switch
xsc1p2 c1p_sum vcm ph1 ph1b vdd 0 kolvi_switch
xsc1p3 c1p_in vcm ph2 ph2b vdd 0 kolvi_switch
xsc1p4 c1p_sum sp ph2 ph2b vdd 0 kolvi_switch
xcc1n c1n_sum c1n_in sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81
xsc1n1 c1n_in vcm ph1 ph1b vdd 0 kolvi_switch
xsc1n2 c1n_sum vcm ph1 ph1b vdd 0 kolvi_switch
xsc1n3 c1n_in vcm ph2 ph2b vdd 0 kolvi_switch
xsc1n4 c1n_sum sn ph2 ph2b vdd 0 kolvi_switch
xcc2p c2p_sum c2p_in sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81
xsc2p1 c2p_in vcm ph1 ph1b vdd 0 kolvi_switch
xsc2p2 c2p_sum vcm ph1 ph1b vdd 0 kolvi_switch
xsc2p3 c2p_in vcm ph2 ph2b vdd 0 kolvi_switch
xsc2p4 c2p_sum sp ph2 ph2b vdd 0 kolvi_switch
xcc2n c2n_sum c2n_in sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81
xsc2n1 c2n_in vcm ph1 ph1b vdd 0 kolvi_switch
xsc2n2 c2n_sum vcm ph1 ph1b vdd 0 kolvi_switch
xsc2n3 c2n_in vcm ph2 ph2b vdd 0 kolvi_switch
xsc2n4 c2n_sum sn ph2 ph2b vdd 0 kolvi_switch
xcc3p c3p_sum c3p_in sky130_fd_pr__cap_mim_m3_1 w=19.41 l=19.41
xsc3p1 c3p_in yp ph1 ph1b vdd 0 kolvi_switch
xsc3p2 c3p_sum vcm ph1 ph1b vdd 0 kolvi_switch
xsc3p3 c3p_in vcm ph2 ph2b vdd 0 kolvi_switch
xsc3p4 c3p_sum vcm ph2 ph2b vdd 0 kolvi_switch
xcc3n c3n_sum c3n_in sky130_fd_pr__cap_mim_m3_1 w=19.41 l=19.41
xsc3n1 c3n_in yn ph1 ph1b vdd 0 kolvi_switch
xsc3n2 c3n_sum vcm ph1 ph1b vdd 0 kolvi_switch
xsc3n3 c3n_in vcm ph2 ph2b vdd 0 kolvi_switch
xsc3n4 c3n_sum vcm ph2 ph2b vdd 0 kolvi_switch

* estimated wire loads
cwsp sp 0 50f
cwsn sn 0 50f
cwyp yp 0 100f
cwyn yn 0 100f
.ends loop_a

.subckt loop_b ph1 ph1b ph2 ph2b rng rngb vcm vdd ibias injv inji dm=1
xdut sp sn op on vcm ibias ph1 ph1b ph2 ph2b vdd 0 kolvi_ota

* injection in series with each output, x side at the OTA pin
einjp yp_m op injv 0 {0.5*dm}
einjn yn_m on injv 0 {-0.5*dm}
vamp yp yp_m 0
vamn yn yn_m 0
ginjp 0 yp inji 0 {0.5*dm}
ginjn 0 yn inji 0 {-0.5*dm}
eforce force 0 injv 0 {1-dm}
cforce force xdut.ctrl {1e-18 + 1 - dm}

* DC fixtures
bctrl fixc 0 v = 0.5*(v(op)+v(on)) - v(vcm) + v(ibias)
rctrl fixc xdut.ctrl 1g
bsump fixp 0 v = v(vcm) - 0.5*(v(yp)-v(yn))
bsumn fixn 0 v = v(vcm) + 0.5*(v(yp)-v(yn))
rsump fixp sp 1g
rsumn fixn sn 1g

* integration capacitors and range bank
xcintp sn yp sky130_fd_pr__cap_mim_m3_1 w=51.20 l=51.20
xcintn sp yn sky130_fd_pr__cap_mim_m3_1 w=51.20 l=51.20
xcbankp bankp_top bankp_bot sky130_fd_pr__cap_mim_m3_1 w=88.86 l=88.86
xsbankp1 bankp_top sn rng rngb vdd 0 kolvi_switch_wide
xsbankp2 bankp_bot yp rng rngb vdd 0 kolvi_switch_wide
xsbankp3 bankp_top vcm rngb rng vdd 0 kolvi_switch
xsbankp4 bankp_bot vcm rngb rng vdd 0 kolvi_switch
xcbankn bankn_top bankn_bot sky130_fd_pr__cap_mim_m3_1 w=88.86 l=88.86
xsbankn1 bankn_top sp rng rngb vdd 0 kolvi_switch_wide
xsbankn2 bankn_bot yn rng rngb vdd 0 kolvi_switch_wide
xsbankn3 bankn_top vcm rngb rng vdd 0 kolvi_switch
xsbankn4 bankn_bot vcm rngb rng vdd 0 kolvi_switch

* C3 and C4 transfer in ph2, C2 and C4 sample the output in ph1, ADC load
xcc3p c3p_sum c3p_in sky130_fd_pr__cap_mim_m3_1 w=19.41 l=19.41
xsc3p1 c3p_in vcm ph1 ph1b vdd 0 kolvi_switch
xsc3p2 c3p_sum vcm ph1 ph1b vdd 0 kolvi_switch
xsc3p3 c3p_in vcm ph2 ph2b vdd 0 kolvi_switch
xsc3p4 c3p_sum sp ph2 ph2b vdd 0 kolvi_switch
xcc3n c3n_sum c3n_in sky130_fd_pr__cap_mim_m3_1 w=19.41 l=19.41
xsc3n1 c3n_in vcm ph1 ph1b vdd 0 kolvi_switch
xsc3n2 c3n_sum vcm ph1 ph1b vdd 0 kolvi_switch
xsc3n3 c3n_in vcm ph2 ph2b vdd 0 kolvi_switch
xsc3n4 c3n_sum sn ph2 ph2b vdd 0 kolvi_switch
xcc4p c4p_sum c4p_in sky130_fd_pr__cap_mim_m3_1 w=19.12 l=19.12
xsc4p1 c4p_in yp ph1 ph1b vdd 0 kolvi_switch
xsc4p2 c4p_sum vcm ph1 ph1b vdd 0 kolvi_switch
xsc4p3 c4p_in vcm ph2 ph2b vdd 0 kolvi_switch
xsc4p4 c4p_sum sp ph2 ph2b vdd 0 kolvi_switch
xcc4n c4n_sum c4n_in sky130_fd_pr__cap_mim_m3_1 w=19.12 l=19.12
xsc4n1 c4n_in yn ph1 ph1b vdd 0 kolvi_switch
xsc4n2 c4n_sum vcm ph1 ph1b vdd 0 kolvi_switch
xsc4n3 c4n_in vcm ph2 ph2b vdd 0 kolvi_switch
xsc4n4 c4n_sum sn ph2 ph2b vdd 0 kolvi_switch
xcc2p c2p_sum c2p_in sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81
xsc2p1 c2p_in yp ph1 ph1b vdd 0 kolvi_switch
xsc2p2 c2p_sum vcm ph1 ph1b vdd 0 kolvi_switch
xsc2p3 c2p_in vcm ph2 ph2b vdd 0 kolvi_switch
xsc2p4 c2p_sum vcm ph2 ph2b vdd 0 kolvi_switch
xcc2n c2n_sum c2n_in sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81
xsc2n1 c2n_in yn ph1 ph1b vdd 0 kolvi_switch
xsc2n2 c2n_sum vcm ph1 ph1b vdd 0 kolvi_switch
xsc2n3 c2n_in vcm ph2 ph2b vdd 0 kolvi_switch
xsc2n4 c2n_sum vcm ph2 ph2b vdd 0 kolvi_switch
xcadcp yp 0 sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62
xcadcn yn 0 sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62

* estimated wire loads
cwsp sp 0 50f
cwsn sn 0 50f
cwyp yp 0 100f
cwyn yn 0 100f
.ends loop_b

* supplies, bias and static phases
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vinjv injv 0 dc 0 ac 1
vinji inji 0 dc 0 ac 0
idm_a1_1k vdd ib_dm_a1_1k 1u
xdm_a1_1k vdd 0 0 vdd 0 vdd vcm vdd ib_dm_a1_1k injv inji loop_a dm=1
icm_a1_1k vdd ib_cm_a1_1k 1u
xcm_a1_1k vdd 0 0 vdd 0 vdd vcm vdd ib_cm_a1_1k injv inji loop_a dm=0
idm_a1_250 vdd ib_dm_a1_250 1u
xdm_a1_250 vdd 0 0 vdd vdd 0 vcm vdd ib_dm_a1_250 injv inji loop_a dm=1
icm_a1_250 vdd ib_cm_a1_250 1u
xcm_a1_250 vdd 0 0 vdd vdd 0 vcm vdd ib_cm_a1_250 injv inji loop_a dm=0
idm_a2_1k vdd ib_dm_a2_1k 1u
xdm_a2_1k 0 vdd vdd 0 0 vdd vcm vdd ib_dm_a2_1k injv inji loop_a dm=1
icm_a2_1k vdd ib_cm_a2_1k 1u
xcm_a2_1k 0 vdd vdd 0 0 vdd vcm vdd ib_cm_a2_1k injv inji loop_a dm=0
idm_a2_250 vdd ib_dm_a2_250 1u
xdm_a2_250 0 vdd vdd 0 vdd 0 vcm vdd ib_dm_a2_250 injv inji loop_a dm=1
icm_a2_250 vdd ib_cm_a2_250 1u
xcm_a2_250 0 vdd vdd 0 vdd 0 vcm vdd ib_cm_a2_250 injv inji loop_a dm=0
idm_b1_1k vdd ib_dm_b1_1k 1u
xdm_b1_1k vdd 0 0 vdd 0 vdd vcm vdd ib_dm_b1_1k injv inji loop_b dm=1
icm_b1_1k vdd ib_cm_b1_1k 1u
xcm_b1_1k vdd 0 0 vdd 0 vdd vcm vdd ib_cm_b1_1k injv inji loop_b dm=0
idm_b1_250 vdd ib_dm_b1_250 1u
xdm_b1_250 vdd 0 0 vdd vdd 0 vcm vdd ib_dm_b1_250 injv inji loop_b dm=1
icm_b1_250 vdd ib_cm_b1_250 1u
xcm_b1_250 vdd 0 0 vdd vdd 0 vcm vdd ib_cm_b1_250 injv inji loop_b dm=0
idm_b2_1k vdd ib_dm_b2_1k 1u
xdm_b2_1k 0 vdd vdd 0 0 vdd vcm vdd ib_dm_b2_1k injv inji loop_b dm=1
icm_b2_1k vdd ib_cm_b2_1k 1u
xcm_b2_1k 0 vdd vdd 0 0 vdd vcm vdd ib_cm_b2_1k injv inji loop_b dm=0
idm_b2_250 vdd ib_dm_b2_250 1u
xdm_b2_250 0 vdd vdd 0 vdd 0 vcm vdd ib_dm_b2_250 injv inji loop_b dm=1
icm_b2_250 vdd ib_cm_b2_250 1u
xcm_b2_250 0 vdd vdd 0 vdd 0 vcm vdd ib_cm_b2_250 injv inji loop_b dm=0

.control
set num_threads=1
save xdm_a1_1k.op
+ xdm_a1_1k.on
+ xdm_a1_1k.yp
+ xdm_a1_1k.yn
+ v.xdm_a1_1k.vamp#branch
+ v.xdm_a1_1k.vamn#branch
+ xcm_a1_1k.op
+ xcm_a1_1k.on
+ xdm_a1_250.op
+ xdm_a1_250.on
+ xdm_a1_250.yp
+ xdm_a1_250.yn
+ v.xdm_a1_250.vamp#branch
+ v.xdm_a1_250.vamn#branch
+ xcm_a1_250.op
+ xcm_a1_250.on
+ xdm_a2_1k.op
+ xdm_a2_1k.on
+ xdm_a2_1k.yp
+ xdm_a2_1k.yn
+ v.xdm_a2_1k.vamp#branch
+ v.xdm_a2_1k.vamn#branch
+ xcm_a2_1k.op
+ xcm_a2_1k.on
+ xdm_a2_250.op
+ xdm_a2_250.on
+ xdm_a2_250.yp
+ xdm_a2_250.yn
+ v.xdm_a2_250.vamp#branch
+ v.xdm_a2_250.vamn#branch
+ xcm_a2_250.op
+ xcm_a2_250.on
+ xdm_b1_1k.op
+ xdm_b1_1k.on
+ xdm_b1_1k.yp
+ xdm_b1_1k.yn
+ v.xdm_b1_1k.vamp#branch
+ v.xdm_b1_1k.vamn#branch
+ xcm_b1_1k.op
+ xcm_b1_1k.on
+ xdm_b1_250.op
+ xdm_b1_250.on
+ xdm_b1_250.yp
+ xdm_b1_250.yn
+ v.xdm_b1_250.vamp#branch
+ v.xdm_b1_250.vamn#branch
+ xcm_b1_250.op
+ xcm_b1_250.on
+ xdm_b2_1k.op
+ xdm_b2_1k.on
+ xdm_b2_1k.yp
+ xdm_b2_1k.yn
+ v.xdm_b2_1k.vamp#branch
+ v.xdm_b2_1k.vamn#branch
+ xcm_b2_1k.op
+ xcm_b2_1k.on
+ xdm_b2_250.op
+ xdm_b2_250.on
+ xdm_b2_250.yp
+ xdm_b2_250.yn
+ v.xdm_b2_250.vamp#branch
+ v.xdm_b2_250.vamn#branch
+ xcm_b2_250.op
+ xcm_b2_250.on

* voltage injection
ac dec 20 1m 100meg
let tv_dm_a1_1k = -(v(xdm_a1_1k.op)-v(xdm_a1_1k.on))/(v(xdm_a1_1k.yp)-v(xdm_a1_1k.yn))
let t_cm_a1_1k = -0.5*(v(xcm_a1_1k.op)+v(xcm_a1_1k.on))
let tv_dm_a1_250 = -(v(xdm_a1_250.op)-v(xdm_a1_250.on))/(v(xdm_a1_250.yp)-v(xdm_a1_250.yn))
let t_cm_a1_250 = -0.5*(v(xcm_a1_250.op)+v(xcm_a1_250.on))
let tv_dm_a2_1k = -(v(xdm_a2_1k.op)-v(xdm_a2_1k.on))/(v(xdm_a2_1k.yp)-v(xdm_a2_1k.yn))
let t_cm_a2_1k = -0.5*(v(xcm_a2_1k.op)+v(xcm_a2_1k.on))
let tv_dm_a2_250 = -(v(xdm_a2_250.op)-v(xdm_a2_250.on))/(v(xdm_a2_250.yp)-v(xdm_a2_250.yn))
let t_cm_a2_250 = -0.5*(v(xcm_a2_250.op)+v(xcm_a2_250.on))
let tv_dm_b1_1k = -(v(xdm_b1_1k.op)-v(xdm_b1_1k.on))/(v(xdm_b1_1k.yp)-v(xdm_b1_1k.yn))
let t_cm_b1_1k = -0.5*(v(xcm_b1_1k.op)+v(xcm_b1_1k.on))
let tv_dm_b1_250 = -(v(xdm_b1_250.op)-v(xdm_b1_250.on))/(v(xdm_b1_250.yp)-v(xdm_b1_250.yn))
let t_cm_b1_250 = -0.5*(v(xcm_b1_250.op)+v(xcm_b1_250.on))
let tv_dm_b2_1k = -(v(xdm_b2_1k.op)-v(xdm_b2_1k.on))/(v(xdm_b2_1k.yp)-v(xdm_b2_1k.yn))
let t_cm_b2_1k = -0.5*(v(xcm_b2_1k.op)+v(xcm_b2_1k.on))
let tv_dm_b2_250 = -(v(xdm_b2_250.op)-v(xdm_b2_250.on))/(v(xdm_b2_250.yp)-v(xdm_b2_250.yn))
let t_cm_b2_250 = -0.5*(v(xcm_b2_250.op)+v(xcm_b2_250.on))

* current injection
alter @vinjv[acmag] = 0
alter @vinji[acmag] = 1
ac dec 20 1m 100meg
let ix_dm_a1_1k = 0.5*(i(v.xdm_a1_1k.vamp)-i(v.xdm_a1_1k.vamn))
let ti_dm_a1_1k = ix_dm_a1_1k/(0.5 - ix_dm_a1_1k)
let t_dm_a1_1k = (ac1.tv_dm_a1_1k*ti_dm_a1_1k - 1)/(ac1.tv_dm_a1_1k + ti_dm_a1_1k + 2)
let t_cm_a1_1k = ac1.t_cm_a1_1k
let ix_dm_a1_250 = 0.5*(i(v.xdm_a1_250.vamp)-i(v.xdm_a1_250.vamn))
let ti_dm_a1_250 = ix_dm_a1_250/(0.5 - ix_dm_a1_250)
let t_dm_a1_250 = (ac1.tv_dm_a1_250*ti_dm_a1_250 - 1)/(ac1.tv_dm_a1_250 + ti_dm_a1_250 + 2)
let t_cm_a1_250 = ac1.t_cm_a1_250
let ix_dm_a2_1k = 0.5*(i(v.xdm_a2_1k.vamp)-i(v.xdm_a2_1k.vamn))
let ti_dm_a2_1k = ix_dm_a2_1k/(0.5 - ix_dm_a2_1k)
let t_dm_a2_1k = (ac1.tv_dm_a2_1k*ti_dm_a2_1k - 1)/(ac1.tv_dm_a2_1k + ti_dm_a2_1k + 2)
let t_cm_a2_1k = ac1.t_cm_a2_1k
let ix_dm_a2_250 = 0.5*(i(v.xdm_a2_250.vamp)-i(v.xdm_a2_250.vamn))
let ti_dm_a2_250 = ix_dm_a2_250/(0.5 - ix_dm_a2_250)
let t_dm_a2_250 = (ac1.tv_dm_a2_250*ti_dm_a2_250 - 1)/(ac1.tv_dm_a2_250 + ti_dm_a2_250 + 2)
let t_cm_a2_250 = ac1.t_cm_a2_250
let ix_dm_b1_1k = 0.5*(i(v.xdm_b1_1k.vamp)-i(v.xdm_b1_1k.vamn))
let ti_dm_b1_1k = ix_dm_b1_1k/(0.5 - ix_dm_b1_1k)
let t_dm_b1_1k = (ac1.tv_dm_b1_1k*ti_dm_b1_1k - 1)/(ac1.tv_dm_b1_1k + ti_dm_b1_1k + 2)
let t_cm_b1_1k = ac1.t_cm_b1_1k
let ix_dm_b1_250 = 0.5*(i(v.xdm_b1_250.vamp)-i(v.xdm_b1_250.vamn))
let ti_dm_b1_250 = ix_dm_b1_250/(0.5 - ix_dm_b1_250)
let t_dm_b1_250 = (ac1.tv_dm_b1_250*ti_dm_b1_250 - 1)/(ac1.tv_dm_b1_250 + ti_dm_b1_250 + 2)
let t_cm_b1_250 = ac1.t_cm_b1_250
let ix_dm_b2_1k = 0.5*(i(v.xdm_b2_1k.vamp)-i(v.xdm_b2_1k.vamn))
let ti_dm_b2_1k = ix_dm_b2_1k/(0.5 - ix_dm_b2_1k)
let t_dm_b2_1k = (ac1.tv_dm_b2_1k*ti_dm_b2_1k - 1)/(ac1.tv_dm_b2_1k + ti_dm_b2_1k + 2)
let t_cm_b2_1k = ac1.t_cm_b2_1k
let ix_dm_b2_250 = 0.5*(i(v.xdm_b2_250.vamp)-i(v.xdm_b2_250.vamn))
let ti_dm_b2_250 = ix_dm_b2_250/(0.5 - ix_dm_b2_250)
let t_dm_b2_250 = (ac1.tv_dm_b2_250*ti_dm_b2_250 - 1)/(ac1.tv_dm_b2_250 + ti_dm_b2_250 + 2)
let t_cm_b2_250 = ac1.t_cm_b2_250

* loop gains, margins in benches/loop_margin.py
set wr_singlescale
set wr_vecnames
wrdata loop.dat t_dm_a1_1k t_cm_a1_1k t_dm_a1_250 t_cm_a1_250 t_dm_a2_1k t_cm_a2_1k t_dm_a2_250 t_cm_a2_250 t_dm_b1_1k t_cm_b1_1k t_dm_b1_250 t_cm_b1_250 t_dm_b2_1k t_cm_b2_1k t_dm_b2_250 t_cm_b2_250
.endc
.end
