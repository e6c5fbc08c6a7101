Kolvi prefilter loaded by the C1 sampling branch, sampled gain, staircase, held levels and output noise
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $BRANCH
.include $KIT_CELLS

* The model runs this deck once for each filter clock: 64 kHz with the slow section shorted
* (slow = 0), and 6.4 kHz with it in (slow = 1) for the 100 Hz range. Every time and tone below
* is a fixed number of clock periods, so the two runs are the same run slowed ten times.
* A third run at 64 kHz holds the branch at six DC levels for its distortion, through the
* subcircuit held_levels in place of tones (levels = 1).
.param clock=$CLOCK slow=$SLOW levels=$LEVELS
.csparam clock={clock}
.csparam levels={levels}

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

.subckt held_levels vcm ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db slow slow_b vdd
* +-0.2, +-0.4 and +-0.6 V differential
vlevel0_p slevel0_p vcm dc -0.3
vlevel0_n slevel0_n vcm dc 0.3
xlevel0 slevel0_p slevel0_n vcm ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db slow slow_b vdd loaded
vlevel1_p slevel1_p vcm dc -0.2
vlevel1_n slevel1_n vcm dc 0.2
xlevel1 slevel1_p slevel1_n vcm ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db slow slow_b vdd loaded
vlevel2_p slevel2_p vcm dc -0.1
vlevel2_n slevel2_n vcm dc 0.1
xlevel2 slevel2_p slevel2_n vcm ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db slow slow_b vdd loaded
vlevel3_p slevel3_p vcm dc 0.1
vlevel3_n slevel3_n vcm dc -0.1
xlevel3 slevel3_p slevel3_n vcm ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db slow slow_b vdd loaded
vlevel4_p slevel4_p vcm dc 0.2
vlevel4_n slevel4_n vcm dc -0.2
xlevel4 slevel4_p slevel4_n vcm ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db slow slow_b vdd loaded
vlevel5_p slevel5_p vcm dc 0.3
vlevel5_n slevel5_n vcm dc -0.3
xlevel5 slevel5_p slevel5_n vcm ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db slow slow_b vdd loaded

.ends held_levels

.subckt tones vcm ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db slow slow_b vdd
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
.ends tones

xstimuli vcm ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db slow slow_b vdd $STIMULI

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let step = 1u * 64k / clock

if levels = 1

* Tight tolerances, because the default ones bend the held levels into a third harmonic near
* -87 dBc at tt, some 40 dB above the branch's own.
set numdgt=15
option reltol=1e-4 trtol=1
save v(ph1d)
+ v(xstimuli.xlevel0.xbranch.c1p_in) v(xstimuli.xlevel0.xbranch.c1p_sum) v(xstimuli.xlevel0.xbranch.c1n_in) v(xstimuli.xlevel0.xbranch.c1n_sum)
+ v(xstimuli.xlevel1.xbranch.c1p_in) v(xstimuli.xlevel1.xbranch.c1p_sum) v(xstimuli.xlevel1.xbranch.c1n_in) v(xstimuli.xlevel1.xbranch.c1n_sum)
+ v(xstimuli.xlevel2.xbranch.c1p_in) v(xstimuli.xlevel2.xbranch.c1p_sum) v(xstimuli.xlevel2.xbranch.c1n_in) v(xstimuli.xlevel2.xbranch.c1n_sum)
+ v(xstimuli.xlevel3.xbranch.c1p_in) v(xstimuli.xlevel3.xbranch.c1p_sum) v(xstimuli.xlevel3.xbranch.c1n_in) v(xstimuli.xlevel3.xbranch.c1n_sum)
+ v(xstimuli.xlevel4.xbranch.c1p_in) v(xstimuli.xlevel4.xbranch.c1p_sum) v(xstimuli.xlevel4.xbranch.c1n_in) v(xstimuli.xlevel4.xbranch.c1n_sum)
+ v(xstimuli.xlevel5.xbranch.c1p_in) v(xstimuli.xlevel5.xbranch.c1p_sum) v(xstimuli.xlevel5.xbranch.c1n_in) v(xstimuli.xlevel5.xbranch.c1n_sum)
+ v(xstimuli.slevel0_p) v(xstimuli.slevel0_n) v(xstimuli.slevel1_p) v(xstimuli.slevel1_n) v(xstimuli.slevel2_p) v(xstimuli.slevel2_n)
+ v(xstimuli.slevel3_p) v(xstimuli.slevel3_n) v(xstimuli.slevel4_p) v(xstimuli.slevel4_n) v(xstimuli.slevel5_p) v(xstimuli.slevel5_n)
let stop = 0.1m * 64k / clock
tran $&step $&stop
let ph1d = v(ph1d)
let input0 = v(xstimuli.slevel0_p) - v(xstimuli.slevel0_n)
let input1 = v(xstimuli.slevel1_p) - v(xstimuli.slevel1_n)
let input2 = v(xstimuli.slevel2_p) - v(xstimuli.slevel2_n)
let input3 = v(xstimuli.slevel3_p) - v(xstimuli.slevel3_n)
let input4 = v(xstimuli.slevel4_p) - v(xstimuli.slevel4_n)
let input5 = v(xstimuli.slevel5_p) - v(xstimuli.slevel5_n)
let held0 = v(xstimuli.xlevel0.xbranch.c1p_in) - v(xstimuli.xlevel0.xbranch.c1p_sum) - v(xstimuli.xlevel0.xbranch.c1n_in) + v(xstimuli.xlevel0.xbranch.c1n_sum)
let held1 = v(xstimuli.xlevel1.xbranch.c1p_in) - v(xstimuli.xlevel1.xbranch.c1p_sum) - v(xstimuli.xlevel1.xbranch.c1n_in) + v(xstimuli.xlevel1.xbranch.c1n_sum)
let held2 = v(xstimuli.xlevel2.xbranch.c1p_in) - v(xstimuli.xlevel2.xbranch.c1p_sum) - v(xstimuli.xlevel2.xbranch.c1n_in) + v(xstimuli.xlevel2.xbranch.c1n_sum)
let held3 = v(xstimuli.xlevel3.xbranch.c1p_in) - v(xstimuli.xlevel3.xbranch.c1p_sum) - v(xstimuli.xlevel3.xbranch.c1n_in) + v(xstimuli.xlevel3.xbranch.c1n_sum)
let held4 = v(xstimuli.xlevel4.xbranch.c1p_in) - v(xstimuli.xlevel4.xbranch.c1p_sum) - v(xstimuli.xlevel4.xbranch.c1n_in) + v(xstimuli.xlevel4.xbranch.c1n_sum)
let held5 = v(xstimuli.xlevel5.xbranch.c1p_in) - v(xstimuli.xlevel5.xbranch.c1p_sum) - v(xstimuli.xlevel5.xbranch.c1n_in) + v(xstimuli.xlevel5.xbranch.c1n_sum)
wrdata $WAVES ph1d input0 input1 input2 input3 input4 input5 held0 held1 held2 held3 held4 held5

else

* noise first, so that its spectrum is the plot noise1
noise v(xstimuli.xnoise.fp, xstimuli.xnoise.fn) v.xstimuli.vnoise_p dec 20 0.5 5meg
setplot noise1
let density = onoise_spectrum
wrdata $NOISE density

* 1 us steps and 1.63 ms at 64 kHz, stretched with the clock
let stop = 1.63m * 64k / clock
save v(ph1d) v(xstimuli.sst_p) v(xstimuli.sst_n)
+ v(xstimuli.xstair.xbranch.c1p_in) v(xstimuli.xstair.xbranch.c1p_sum) v(xstimuli.xstair.xbranch.c1n_in) v(xstimuli.xstair.xbranch.c1n_sum)
+ v(xstimuli.xband.xbranch.c1p_in) v(xstimuli.xband.xbranch.c1p_sum) v(xstimuli.xband.xbranch.c1n_in) v(xstimuli.xband.xbranch.c1n_sum)
+ v(xstimuli.xbelow.xbranch.c1p_in) v(xstimuli.xbelow.xbranch.c1p_sum) v(xstimuli.xbelow.xbranch.c1n_in) v(xstimuli.xbelow.xbranch.c1n_sum)
+ v(xstimuli.xabove.xbranch.c1p_in) v(xstimuli.xabove.xbranch.c1p_sum) v(xstimuli.xabove.xbranch.c1n_in) v(xstimuli.xabove.xbranch.c1n_sum)
tran $&step $&stop
let ph1d = v(ph1d)
let stair_in = v(xstimuli.sst_p) - v(xstimuli.sst_n)
let stair = v(xstimuli.xstair.xbranch.c1p_in) - v(xstimuli.xstair.xbranch.c1p_sum) - v(xstimuli.xstair.xbranch.c1n_in) + v(xstimuli.xstair.xbranch.c1n_sum)
let tone_band = v(xstimuli.xband.xbranch.c1p_in) - v(xstimuli.xband.xbranch.c1p_sum) - v(xstimuli.xband.xbranch.c1n_in) + v(xstimuli.xband.xbranch.c1n_sum)
let tone_below = v(xstimuli.xbelow.xbranch.c1p_in) - v(xstimuli.xbelow.xbranch.c1p_sum) - v(xstimuli.xbelow.xbranch.c1n_in) + v(xstimuli.xbelow.xbranch.c1n_sum)
let tone_above = v(xstimuli.xabove.xbranch.c1p_in) - v(xstimuli.xabove.xbranch.c1p_sum) - v(xstimuli.xabove.xbranch.c1n_in) + v(xstimuli.xabove.xbranch.c1n_sum)
wrdata $WAVES ph1d stair_in stair tone_band tone_below tone_above

end
.endc
.end
