* kolvi_switch: CMOS transmission gate
.subckt kolvi_switch a b en en_b vdd vss
* minimum widths keep charge injection low; Ron stays near 20 kOhm at vcm, ss 1.62 V 0 C
XN a en b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP a en_b b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends kolvi_switch
