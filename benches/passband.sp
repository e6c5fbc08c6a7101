Kolvi passband, 1 kHz range
* +100 mV until 1.5 ms after the release of reset, then a 100 mV peak 1 kHz tone read over two
* periods after 1.5 ms; the tone window's mean is the output at 0 V
.param tstart=1.7m ftone=1k step=0.1 sel1=0 sel0=0
.param cm_start=0 tcm=10u
.csparam tstop=5.2m
.include benches/passband.inc
.end
