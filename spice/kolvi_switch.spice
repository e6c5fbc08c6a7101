* kolvi_switch: CMOS transmission gate
.subckt kolvi_switch a b en en_b vdd vss
* LVT on both sides because at vcm, ss 1.62 V 0 C, regular devices of this size sit at
* threshold (877 kOhm). Here Ron is at most 47 kOhm over vcm +- 0.3 V, so a 0.75 pF
* capacitor through two switches settles with 70 ns. Off, both gates are 0.8 V beyond
* the channel, so the low threshold adds no leakage.
XN a en b vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP a en_b b vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ shortest pfet_01v8_lvt
.ends kolvi_switch
