Kolvi prefilter loaded by the C1 sampling branch, sampled gain, staircase and output noise
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $BRANCH

* The source has 1 kOhm a side as in the whole-filter benches. The summing plates of C1 go
* to vcm, where the OTA's virtual ground holds them in the filter.
.subckt loaded source_p source_n vcm ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vdd
rsp source_p inp 1k
rsn source_n inn 1k
xprefilter inp inn fp fn 0 kolvi_prefilter
xbranch fp fn vcm vcm vcm ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vdd 0 sampling_branch
.ends loaded

vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}

* 64 kHz clock through a kit buffer, as in the whole-filter fixture
vclk clk_source 0 pulse(0 {vdd} 1u 2n 2n 7.8105u 15.625u)
xclk clk_source 0 0 vdd vdd clk sky130_fd_sc_hd__buf_1
xclock clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vdd 0 kolvi_clkgen

* 1 kHz and the two tones near the clock at 0.1 V peak differential, from t = 0
.param small=0.05 dwell={13/64k}
v1k_p s1k_p vcm sin(0 {small} 1k)
v1k_n s1k_n vcm sin(0 {-small} 1k)
x1k s1k_p s1k_n vcm ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vdd loaded
v63k_p s63k_p vcm sin(0 {small} 63k)
v63k_n s63k_n vcm sin(0 {-small} 63k)
x63k s63k_p s63k_n vcm ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vdd loaded
v65k_p s65k_p vcm sin(0 {small} 65k)
v65k_n s65k_n vcm sin(0 {-small} 65k)
x65k s65k_p s65k_n vcm ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vdd loaded

* DC staircase over the full scale, -0.6 V to +0.6 V differential in equal steps of 0.2 V after
* a step from -0.8 V, so that what the prefilter has not settled at the end of a step is the
* same at every step. Each step lasts 13 clock periods.
.param d1={dwell} d2={2*dwell} d3={3*dwell} d4={4*dwell} d5={5*dwell} d6={6*dwell} d7={7*dwell}
vstair_p sst_p vcm pwl(0 -0.4 {d1} -0.4 {d1+1u} -0.3 {d2} -0.3 {d2+1u} -0.2 {d3} -0.2 {d3+1u} -0.1
+ {d4} -0.1 {d4+1u} 0 {d5} 0 {d5+1u} 0.1 {d6} 0.1 {d6+1u} 0.2 {d7} 0.2 {d7+1u} 0.3)
vstair_n sst_n vcm pwl(0 0.4 {d1} 0.4 {d1+1u} 0.3 {d2} 0.3 {d2+1u} 0.2 {d3} 0.2 {d3+1u} 0.1
+ {d4} 0.1 {d4+1u} 0 {d5} 0 {d5+1u} -0.1 {d6} -0.1 {d6+1u} -0.2 {d7} -0.2 {d7+1u} -0.3)
xstair sst_p sst_n vcm ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vdd loaded

* noise copy with the branch held in ph1, C1 across the prefilter output
vnoise_p snz_p vcm dc 0 ac 0.5
vnoise_n snz_n vcm dc 0 ac -0.5
vhold_on on 0 {vdd}
xnoise snz_p snz_n vcm on 0 on 0 0 on 0 on vdd loaded

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* noise first, so that its spectrum is the plot noise1
noise v(xnoise.fp, xnoise.fn) vnoise_p dec 20 0.5 5meg
setplot noise1
let density = onoise_spectrum
wrdata prefilter_noise.dat density

save v(ph1d) v(sst_p) v(sst_n)
+ v(xstair.xbranch.c1p_in) v(xstair.xbranch.c1p_sum) v(xstair.xbranch.c1n_in) v(xstair.xbranch.c1n_sum)
+ v(x1k.xbranch.c1p_in) v(x1k.xbranch.c1p_sum) v(x1k.xbranch.c1n_in) v(x1k.xbranch.c1n_sum)
+ v(x63k.xbranch.c1p_in) v(x63k.xbranch.c1p_sum) v(x63k.xbranch.c1n_in) v(x63k.xbranch.c1n_sum)
+ v(x65k.xbranch.c1p_in) v(x65k.xbranch.c1p_sum) v(x65k.xbranch.c1n_in) v(x65k.xbranch.c1n_sum)
tran 1u 1.63m
let ph1d = v(ph1d)
let stair_in = v(sst_p) - v(sst_n)
let stair = v(xstair.xbranch.c1p_in) - v(xstair.xbranch.c1p_sum) - v(xstair.xbranch.c1n_in) + v(xstair.xbranch.c1n_sum)
let tone_1k = v(x1k.xbranch.c1p_in) - v(x1k.xbranch.c1p_sum) - v(x1k.xbranch.c1n_in) + v(x1k.xbranch.c1n_sum)
let tone_63k = v(x63k.xbranch.c1p_in) - v(x63k.xbranch.c1p_sum) - v(x63k.xbranch.c1n_in) + v(x63k.xbranch.c1n_sum)
let tone_65k = v(x65k.xbranch.c1p_in) - v(x65k.xbranch.c1p_sum) - v(x65k.xbranch.c1n_in) + v(x65k.xbranch.c1n_sum)
wrdata prefilter.dat ph1d stair_in stair tone_1k tone_63k tone_65k
.endc
.end
