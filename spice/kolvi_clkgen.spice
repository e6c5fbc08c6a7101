* kolvi_clkgen: two-phase non-overlapping clock with delayed phases
.subckt kolvi_clkgen clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vdd vss

* input
Xclock_inv clk vss vss vdd vdd clock_n sky130_fd_sc_hd__inv_1

* phase 1
Xnand1 clk enable1 vss vss vdd vdd early1_n sky130_fd_sc_hd__nand2_1
Xph1 early1_n vss vss vdd vdd ph1 sky130_fd_sc_hd__inv_1
Xph1b early1_n vss vss vdd vdd ph1b sky130_fd_sc_hd__buf_1

* phase 1 lag, 100 kOhm into 100 fF
* Each delay is a poly resistor into a MIM capacitor. Its RC moves only with the passive
* corners (about 23% shorter at ff), and kit delay cells would need some 35 stages instead.
* The inverter after it is long so that its slow input edge draws little crossover current.
* Every chain has an even number of segments, so both of its ends sit at the foot of its
* column beside the row.
XRlag1a early1_n rlag1a vss sky130_fd_pr__res_high_po_0p35 l=25
XRlag1b rlag1a rlag1b vss sky130_fd_pr__res_high_po_0p35 l=25
XRlag1c rlag1b rlag1c vss sky130_fd_pr__res_high_po_0p35 l=25
XRlag1d rlag1c slow_lag1 vss sky130_fd_pr__res_high_po_0p35 l=25
XClag1 slow_lag1 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XPlag1 lag1 slow_lag1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNlag1 lag1 slow_lag1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlate1 lag1 vss vss vdd vdd late1_n sky130_fd_sc_hd__inv_1
Xph1d late1_n vss vss vdd vdd ph1d sky130_fd_sc_hd__inv_1
Xph1db late1_n vss vss vdd vdd ph1db sky130_fd_sc_hd__buf_1

* phase 1 release of phase 2, 165 kOhm into 167 fF
XRgap1a late1_n rgap1a vss sky130_fd_pr__res_high_po_0p35 l=27.5
XRgap1b rgap1a rgap1b vss sky130_fd_pr__res_high_po_0p35 l=27.5
XRgap1c rgap1b rgap1c vss sky130_fd_pr__res_high_po_0p35 l=27.5
XRgap1d rgap1c rgap1d vss sky130_fd_pr__res_high_po_0p35 l=27.5
XRgap1e rgap1d rgap1e vss sky130_fd_pr__res_high_po_0p35 l=27.5
XRgap1f rgap1e slow_gap1 vss sky130_fd_pr__res_high_po_0p35 l=27.5
XCgap1 slow_gap1 vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9
XPgap1 gap1 slow_gap1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNgap1 gap1 slow_gap1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xenable2 gap1 vss vss vdd vdd enable2 sky130_fd_sc_hd__inv_1

* phase 2
Xnand2 clock_n enable2 vss vss vdd vdd early2_n sky130_fd_sc_hd__nand2_1
Xph2 early2_n vss vss vdd vdd ph2 sky130_fd_sc_hd__inv_1
Xph2b early2_n vss vss vdd vdd ph2b sky130_fd_sc_hd__buf_1

* phase 2 lag, 100 kOhm into 100 fF
XRlag2a early2_n rlag2a vss sky130_fd_pr__res_high_po_0p35 l=25
XRlag2b rlag2a rlag2b vss sky130_fd_pr__res_high_po_0p35 l=25
XRlag2c rlag2b rlag2c vss sky130_fd_pr__res_high_po_0p35 l=25
XRlag2d rlag2c slow_lag2 vss sky130_fd_pr__res_high_po_0p35 l=25
XClag2 slow_lag2 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XPlag2 lag2 slow_lag2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNlag2 lag2 slow_lag2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlate2 lag2 vss vss vdd vdd late2_n sky130_fd_sc_hd__inv_1
Xph2d late2_n vss vss vdd vdd ph2d sky130_fd_sc_hd__inv_1
Xph2db late2_n vss vss vdd vdd ph2db sky130_fd_sc_hd__buf_1

* phase 2 release of phase 1, 165 kOhm into 167 fF
XRgap2a late2_n rgap2a vss sky130_fd_pr__res_high_po_0p35 l=27.5
XRgap2b rgap2a rgap2b vss sky130_fd_pr__res_high_po_0p35 l=27.5
XRgap2c rgap2b rgap2c vss sky130_fd_pr__res_high_po_0p35 l=27.5
XRgap2d rgap2c rgap2d vss sky130_fd_pr__res_high_po_0p35 l=27.5
XRgap2e rgap2d rgap2e vss sky130_fd_pr__res_high_po_0p35 l=27.5
XRgap2f rgap2e slow_gap2 vss sky130_fd_pr__res_high_po_0p35 l=27.5
XCgap2 slow_gap2 vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9
XPgap2 gap2 slow_gap2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNgap2 gap2 slow_gap2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xenable1 gap2 vss vss vdd vdd enable1 sky130_fd_sc_hd__inv_1
.ends kolvi_clkgen
