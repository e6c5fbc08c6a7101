Kolvi response to a sum of tones, 100 Hz range
* 20 mV peak tones from 25 Hz to 400 Hz, read over one period of 25 Hz after 16.2 ms; the output
* holds for 78 us at a time in this range, so a step of 4 us resolves it
.param fbase=25 tsettle=16.2m sel1={vdd} sel0=0 tmax=4u
.include benches/response.inc
.end
