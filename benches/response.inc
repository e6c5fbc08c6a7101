* Sum-of-tones body of the response records; the deck sets fbase, tsettle, sel1, sel0 and the
* largest time step tmax
.param amplitude=0.02
.param f1={fbase} f2={2*fbase} f3={4*fbase} f4={6*fbase} f5={8*fbase} f6={12*fbase} f7={16*fbase}
.csparam tstop={tsettle+1/fbase}
.csparam tmax={tmax}

.include benches/logic_events.inc
.include benches/kolvi_top.inc

* The supply ramps from 0 V with rst_n low, so that the start is a power-up (see the design notes)
Vdd vdd 0 pwl(0 0 10u {vdd})
Vclock vclock vdd 0

Vrst rst_n 0 pwl(0 0 200u 0 200.01u {vdd})
Vrange1 range_sel1 0 {sel1}
Vrange0 range_sel0 0 {sel0}

* tones, half on each side
Vcm_in cm_in 0 pwl(0 0 10u {vdd/2})
Vt1_p t1_p cm_in sin(0 {amplitude/2} {f1})
Vt2_p t2_p t1_p sin(0 {amplitude/2} {f2})
Vt3_p t3_p t2_p sin(0 {amplitude/2} {f3})
Vt4_p t4_p t3_p sin(0 {amplitude/2} {f4})
Vt5_p t5_p t4_p sin(0 {amplitude/2} {f5})
Vt6_p t6_p t5_p sin(0 {amplitude/2} {f6})
Vt7_p drive_p t6_p sin(0 {amplitude/2} {f7})
Vt1_n t1_n cm_in sin(0 {-amplitude/2} {f1})
Vt2_n t2_n t1_n sin(0 {-amplitude/2} {f2})
Vt3_n t3_n t2_n sin(0 {-amplitude/2} {f3})
Vt4_n t4_n t3_n sin(0 {-amplitude/2} {f4})
Vt5_n t5_n t4_n sin(0 {-amplitude/2} {f5})
Vt6_n t6_n t5_n sin(0 {-amplitude/2} {f6})
Vt7_n drive_n t6_n sin(0 {-amplitude/2} {f7})
Rsource_p drive_p inp 1k
Rsource_n drive_n inn 1k

.save v(outp) v(outn) v(drive_p) v(drive_n)
* ngspice drops trtol to 1 in a deck that holds XSPICE devices, such as the bridges of the logic's
* event view, which doubles the time points; xtrtol restores the default of 7.
.control
set num_threads=1
set xtrtol=7
tran 1u $&tstop 0 $&tmax
let vd = v(outp) - v(outn)
let vin = v(drive_p) - v(drive_n)
set wr_singlescale
set wr_vecnames
wrdata response.dat vd vin
.endc
