* kolvi_vcm: mid-supply reference
.subckt kolvi_vcm vcm vdd vss

* upper half, 360 kOhm
XRU1 vdd upper1 vss sky130_fd_pr__res_high_po_0p35 l=90
XRU2 upper1 upper2 vss sky130_fd_pr__res_high_po_0p35 l=90
XRU3 upper2 upper3 vss sky130_fd_pr__res_high_po_0p35 l=90
XRU4 upper3 vcm vss sky130_fd_pr__res_high_po_0p35 l=90

* lower half, 360 kOhm
XRL1 vcm lower1 vss sky130_fd_pr__res_high_po_0p35 l=90
XRL2 lower1 lower2 vss sky130_fd_pr__res_high_po_0p35 l=90
XRL3 lower2 lower3 vss sky130_fd_pr__res_high_po_0p35 l=90
XRL4 lower3 vss vss sky130_fd_pr__res_high_po_0p35 l=90

* decoupling, 10 pF
* All of it goes to vss so that vcm stays quiet against the ground-referenced input. The
* divider recharges it within 1.8 us, well inside a 7.8 us phase.
XC1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XC2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XC3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XC4 vcm vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
.ends kolvi_vcm
