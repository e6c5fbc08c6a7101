Kolvi prefilter loaded by the C1 sampling branch, sampled gain, staircase and output noise
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $BRANCH

* The model runs this deck once for each filter clock: 64 kHz with the slow section shorted
* (slow = 0), and 6.4 kHz with it in (slow = 1) for the 100 Hz range. Every time and tone below
* is a fixed number of clock periods, so the two runs are the same run slowed ten times.
.param clock=$CLOCK slow=$SLOW
.csparam clock={clock}

* The source has 1 kOhm a side as in the whole-filter benches. The summing plates of C1 go
* to vcm, where the OTA's virtual ground holds them in the filter.
.subckt loaded source_p source_n vcm ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db slow slow_b vdd
rsp source_p inp 1k
rsn source_n inn 1k
xprefilter inp inn fp fn slow slow_b vdd 0 kolvi_prefilter
xbranch fp fn vcm vcm vcm ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vdd 0 sampling_branch
.ends loaded

vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vslow slow 0 {slow*vdd}
vslow_b slow_b 0 {(1-slow)*vdd}

* filter clock through a kit buffer, as in the whole-filter fixture
vclk clk_source 0 pulse(0 {vdd} 1u 2n 2n {0.5/clock-2n} {1/clock})
xclk clk_source 0 0 vdd vdd clk sky130_fd_sc_hd__buf_1
xclock clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vdd 0 kolvi_clkgen

* a tone in the band (clock/64) and the two that fold onto it, at 0.1 V peak differential, from t = 0
.param small=0.05 band={clock/64} below={clock-band} above={clock+band}
vband_p sband_p vcm sin(0 {small} {band})
vband_n sband_n vcm sin(0 {-small} {band})
xband sband_p sband_n vcm ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db slow slow_b vdd loaded
vbelow_p sbelow_p vcm sin(0 {small} {below})
vbelow_n sbelow_n vcm sin(0 {-small} {below})
xbelow sbelow_p sbelow_n vcm ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db slow slow_b vdd loaded
vabove_p sabove_p vcm sin(0 {small} {above})
vabove_n sabove_n vcm sin(0 {-small} {above})
xabove sabove_p sabove_n vcm ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db slow slow_b vdd loaded

* DC staircase over the full scale, -0.6 V to +0.6 V differential in equal steps of 0.2 V after
* a step from -0.8 V, so that what the prefilter has not settled at the end of a step is the
* same at every step. Each step lasts 13 clock periods.
.param dwell={13/clock}
.param d1={dwell} d2={2*dwell} d3={3*dwell} d4={4*dwell} d5={5*dwell} d6={6*dwell} d7={7*dwell}
vstair_p sst_p vcm pwl(0 -0.4 {d1} -0.4 {d1+1u} -0.3 {d2} -0.3 {d2+1u} -0.2 {d3} -0.2 {d3+1u} -0.1
+ {d4} -0.1 {d4+1u} 0 {d5} 0 {d5+1u} 0.1 {d6} 0.1 {d6+1u} 0.2 {d7} 0.2 {d7+1u} 0.3)
vstair_n sst_n vcm pwl(0 0.4 {d1} 0.4 {d1+1u} 0.3 {d2} 0.3 {d2+1u} 0.2 {d3} 0.2 {d3+1u} 0.1
+ {d4} 0.1 {d4+1u} 0 {d5} 0 {d5+1u} -0.1 {d6} -0.1 {d6+1u} -0.2 {d7} -0.2 {d7+1u} -0.3)
xstair sst_p sst_n vcm ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db slow slow_b vdd loaded

* noise copy with the branch held in ph1, C1 across the prefilter output
vnoise_p snz_p vcm dc 0 ac 0.5
vnoise_n snz_n vcm dc 0 ac -0.5
vhold_on on 0 {vdd}
xnoise snz_p snz_n vcm on 0 on 0 0 on 0 on slow slow_b vdd loaded

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* noise first, so that its spectrum is the plot noise1
noise v(xnoise.fp, xnoise.fn) vnoise_p dec 20 0.5 5meg
setplot noise1
let density = onoise_spectrum
wrdata $NOISE density

* 1 us steps and 1.63 ms at 64 kHz, stretched with the clock
let step = 1u * 64k / clock
let stop = 1.63m * 64k / clock
save v(ph1d) v(sst_p) v(sst_n)
+ v(xstair.xbranch.c1p_in) v(xstair.xbranch.c1p_sum) v(xstair.xbranch.c1n_in) v(xstair.xbranch.c1n_sum)
+ v(xband.xbranch.c1p_in) v(xband.xbranch.c1p_sum) v(xband.xbranch.c1n_in) v(xband.xbranch.c1n_sum)
+ v(xbelow.xbranch.c1p_in) v(xbelow.xbranch.c1p_sum) v(xbelow.xbranch.c1n_in) v(xbelow.xbranch.c1n_sum)
+ v(xabove.xbranch.c1p_in) v(xabove.xbranch.c1p_sum) v(xabove.xbranch.c1n_in) v(xabove.xbranch.c1n_sum)
tran $&step $&stop
let ph1d = v(ph1d)
let stair_in = v(sst_p) - v(sst_n)
let stair = v(xstair.xbranch.c1p_in) - v(xstair.xbranch.c1p_sum) - v(xstair.xbranch.c1n_in) + v(xstair.xbranch.c1n_sum)
let tone_band = v(xband.xbranch.c1p_in) - v(xband.xbranch.c1p_sum) - v(xband.xbranch.c1n_in) + v(xband.xbranch.c1n_sum)
let tone_below = v(xbelow.xbranch.c1p_in) - v(xbelow.xbranch.c1p_sum) - v(xbelow.xbranch.c1n_in) + v(xbelow.xbranch.c1n_sum)
let tone_above = v(xabove.xbranch.c1p_in) - v(xabove.xbranch.c1p_sum) - v(xabove.xbranch.c1n_in) + v(xabove.xbranch.c1n_sum)
wrdata $WAVES ph1d stair_in stair tone_band tone_below tone_above
.endc
.end
