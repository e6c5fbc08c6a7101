Kolvi response to a sum of tones, 250 Hz range
* 20 mV peak tones from 62.5 Hz to 1 kHz, read over one period of 62.5 Hz after 6 ms
.param fbase=62.5 tsettle=6m sel1=0 sel0={vdd} tmax=1u
.include benches/response.inc
.end
