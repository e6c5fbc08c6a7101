* kolvi_switch_wide: CMOS transmission gate, ten times the minimum width
.subckt kolvi_switch_wide a b en en_b vdd vss
* In series with the range bank (up to 22 pF) and across the OTA outputs in reset.
* At most 2.4 kOhm over vcm +- 0.3 V at ss 1.62 V 0 C, so a bank branch charges with 110 ns.
XN a en b vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
XP a en_b b vdd sky130_fd_pr__pfet_01v8_lvt w=4.2 l=0.35 ad=1.218 as=1.218 pd=8.98 ps=8.98
.ends kolvi_switch_wide
