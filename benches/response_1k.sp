Kolvi response to a sum of tones, 1 kHz range
* 20 mV peak tones from 125 Hz to 2 kHz, read over one period of 125 Hz after 1.5 ms
.param fbase=125 tsettle=1.5m sel1=0 sel0=0 tmax=1u
.include benches/response.inc
.end
