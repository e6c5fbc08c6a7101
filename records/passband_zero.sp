Kolvi passband bench at 0 V, the level that the passband tone window's mean stands for
.param tstart=1.7m ftone=1k step=0 sel1=0 sel0=0
.param cm_start=0 tcm=10u
.csparam tstop=1.7m
.include benches/passband.inc
.end
