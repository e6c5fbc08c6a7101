Kolvi prefilter bypass gate, resistance over the signal swing with the slow section shorted
* A current of 1 uA into each middle node returns through the gate and the slow section in parallel,
* whose 2.5 MOhm changes the reading by a few parts per million.
Vdd vdd 0 {vdd}
Vslow slow 0 0
Vslow_b slow_b 0 {vdd}
Vcm cm 0 {vdd/2}
Vp inp cm 0
Vn inn 0 {vdd/2}
Ip 0 xdut.midp 1u
In 0 xdut.midn 1u
Xdut inp inn outp outn slow slow_b vdd 0 kolvi_prefilter

.control
set num_threads=1
dc vp -0.3 0.3 0.01
let ron = (v(xdut.midp) - v(inp)) / 1u
let ron_min = vecmin(ron)
let ron_max = vecmax(ron)
let ron_spread = ron_max - ron_min
echo "ron_min_ohm = $&ron_min"
echo "ron_max_ohm = $&ron_max"
echo "ron_spread_ohm = $&ron_spread"
.endc
.end
