Kolvi prefilter alone, differential -3 dB frequency with the tenfold section shorted and in series

* Each output carries C1 as the biquad's sampling branch presents it in ph1: a closed switch to C1's
* input plate, C1 itself (XC1_P1, 15.66 um MIM) and a closed switch from its summing plate to vcm.
* The switch devices are those of kolvi_switch, written out here because this configuration holds
* the prefilter alone.
.subckt c1_load in vcm vdd
xnin in vdd plate 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpin in 0 plate vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1 sum plate sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xnsum sum vdd vcm 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpsum sum 0 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends c1_load

.param tenfold=0
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vslow slow 0 {tenfold*vdd}
vslow_b slow_b 0 {(1-tenfold)*vdd}

* 1 V differential about vcm, 1 kOhm a side
vsrcp srcp vcm dc 0 ac 0.5
vsrcn srcn vcm dc 0 ac -0.5
rsrcp srcp inp 1k
rsrcn srcn inn 1k
xdut inp inn outp outn slow slow_b vdd 0 kolvi_prefilter
xloadp outp vcm vdd c1_load
xloadn outn vcm vdd c1_load

.control
set num_threads=1
save outp outn

* 1 kHz and 250 Hz ranges: slow section shorted
ac dec 50 10 1meg
let rel = db(v(outp) - v(outn)) - db(v(outp)[0] - v(outn)[0])
meas ac pole_hz when rel=-3
let pole_khz = pole_hz / 1000
print pole_khz

* 100 Hz range: slow section in series
alterparam tenfold=1
reset
ac dec 50 10 1meg
let rel = db(v(outp) - v(outn)) - db(v(outp)[0] - v(outn)[0])
meas ac pole_100hz_hz when rel=-3
let pole_100hz_khz = pole_100hz_hz / 1000
print pole_100hz_khz
.endc
.end
