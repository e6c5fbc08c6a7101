* kolvi: anti-alias filter top
.subckt kolvi inp inn outp outn clk rst_n range_sel1 range_sel0 ready vdd vss

* control logic
Xctrl clk rst_n range_sel1 range_sel0 clk_filter bank1 bank1_b slow slow_b int_rst int_rst_b ready
+ vdd vss kolvi_ctrl

* references
Xbias ibias_a ibias_b vdd vss kolvi_bias
Xvcm vcm vdd vss kolvi_vcm
Xclock clk_filter ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vdd vss kolvi_clkgen

* signal path
Xprefilter inp inn filter_p filter_n slow slow_b vdd vss kolvi_prefilter
Xbiquad filter_p filter_n outp outn vcm ibias_a ibias_b ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db
+ bank1 bank1_b int_rst int_rst_b vdd vss kolvi_biquad

* estimated wire loads
Cw_clk_filter clk_filter vss 20f
Cw_ph1 ph1 vss 100f
Cw_ph1b ph1b vss 100f
Cw_ph1d ph1d vss 100f
Cw_ph1db ph1db vss 100f
Cw_ph2 ph2 vss 100f
Cw_ph2b ph2b vss 100f
Cw_ph2d ph2d vss 100f
Cw_ph2db ph2db vss 100f
Cw_bank1 bank1 vss 20f
Cw_bank1_b bank1_b vss 20f
Cw_slow slow vss 20f
Cw_slow_b slow_b vss 20f
Cw_rst int_rst vss 20f
Cw_rst_b int_rst_b vss 20f
Cw_ibias_a ibias_a vss 30f
Cw_ibias_b ibias_b vss 30f
Cw_vcm vcm vss 100f
* the prefilter's outputs to the biquad's C1 switches, with the 50 fF that the prefilter held
* before it was drawn
Cw_filter_p filter_p vss 70f
Cw_filter_n filter_n vss 70f
.ends kolvi
