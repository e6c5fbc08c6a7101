kolvi_ota open loop at the model's output levels, gain, GBW and input-referred noise
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* Copies of the ota_ac bench's open-loop fixture, one for each differential output level:
* a DC servo sets the output, the inputs stay at vcm, ctrl is held at its switched level
* through 1 GOhm, and each output drives 3.5 pF of MIM.
.subckt open_loop outp outn vcm vdd ibias dv=0 ac_n=-0.5
bservop fbp 0 v = v(vcm) - 0.5*(v(outp) - v(outn) - 2*dv)
bservon fbn 0 v = v(vcm) + 0.5*(v(outp) - v(outn) - 2*dv)
rservop fbp inp 1e12
rservon fbn inn 1e12
vdrvp drvp vcm dc 0 ac 0.5
vdrvn drvn vcm dc 0 ac {ac_n}
rsrcp drvp srcp 1k
rsrcn drvn srcn 1k
cblockp srcp inp 1
cblockn srcn inn 1
xdut inp inn outp outn vcm ibias 0 vdd vdd 0 vdd 0 kolvi_ota
bfix fix 0 v = 0.5*(v(outp)+v(outn)) - v(vcm) + v(ibias)
rfix fix xdut.ctrl 1g
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=41.83 l=41.83
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=41.83 l=41.83
.ends open_loop

vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}

* output levels per side, vcm +-0.45 V
ib0 vdd ib0 1u
x0 o0p o0n vcm vdd ib0 open_loop dv=0
ib1 vdd ib1 1u
x1 o1p o1n vcm vdd ib1 open_loop dv=0.1
ib2 vdd ib2 1u
x2 o2p o2n vcm vdd ib2 open_loop dv=-0.1
ib3 vdd ib3 1u
x3 o3p o3n vcm vdd ib3 open_loop dv=0.2
ib4 vdd ib4 1u
x4 o4p o4n vcm vdd ib4 open_loop dv=-0.2
ib5 vdd ib5 1u
x5 o5p o5n vcm vdd ib5 open_loop dv=0.3
ib6 vdd ib6 1u
x6 o6p o6n vcm vdd ib6 open_loop dv=-0.3
ib7 vdd ib7 1u
x7 o7p o7n vcm vdd ib7 open_loop dv=0.45
ib8 vdd ib8 1u
x8 o8p o8n vcm vdd ib8 open_loop dv=-0.45

* noise copy at vcm, driven from the p side alone so that the gain refers to one source
ibn vdd ibn 1u
xn onp onn vcm vdd ibn open_loop dv=0 ac_n=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* input-referred noise at vcm, differential; first, so that its plots are noise1 and noise2
noise v(onp,onn) v.xn.vdrvp dec 20 0.5 10meg
setplot noise1
let density = inoise_spectrum
wrdata ota_noise.dat density

* output levels
op
let level0 = v(o0p) - v(o0n)
let level1 = v(o1p) - v(o1n)
let level2 = v(o2p) - v(o2n)
let level3 = v(o3p) - v(o3n)
let level4 = v(o4p) - v(o4n)
let level5 = v(o5p) - v(o5n)
let level6 = v(o6p) - v(o6n)
let level7 = v(o7p) - v(o7n)
let level8 = v(o8p) - v(o8n)
print level0 level1 level2 level3 level4 level5 level6 level7 level8

* gain at each level, 1 Hz, far below the dominant pole
ac lin 1 1 1
let gain0 = mag((v(o0p)-v(o0n))/(v(x0.inp)-v(x0.inn)))
let gain1 = mag((v(o1p)-v(o1n))/(v(x1.inp)-v(x1.inn)))
let gain2 = mag((v(o2p)-v(o2n))/(v(x2.inp)-v(x2.inn)))
let gain3 = mag((v(o3p)-v(o3n))/(v(x3.inp)-v(x3.inn)))
let gain4 = mag((v(o4p)-v(o4n))/(v(x4.inp)-v(x4.inn)))
let gain5 = mag((v(o5p)-v(o5n))/(v(x5.inp)-v(x5.inn)))
let gain6 = mag((v(o6p)-v(o6n))/(v(x6.inp)-v(x6.inn)))
let gain7 = mag((v(o7p)-v(o7n))/(v(x7.inp)-v(x7.inn)))
let gain8 = mag((v(o8p)-v(o8n))/(v(x8.inp)-v(x8.inn)))
print gain0 gain1 gain2 gain3 gain4 gain5 gain6 gain7 gain8

* unity-gain frequency at vcm
ac dec 20 10k 100meg
let loop_db = db((v(o0p)-v(o0n))/(v(x0.inp)-v(x0.inn)))
meas ac gbw_hz when loop_db=0
.endc
.end
