* kolvi_bias: constant-gm bias current source
.subckt kolvi_bias ibias_a ibias_b vdd vss

* nmos pair 1:4, weak inversion at 0.25 uA
XN1 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ wide and long for weak inversion and matching
XN2a pgate ngate degen vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ four copies of the XN1 unit, so the 1:4 ratio matches
XN2b pgate ngate degen vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XN2c pgate ngate degen vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XN2d pgate ngate degen vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNDUM1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ dummies at the row ends, every terminal on vss
XNDUM2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* degeneration, 188 kOhm
XR1 degen degen1 vss sky130_fd_pr__res_high_po_0p35 l=46.5 $ four equal bars, drawn side by side in one guard ring
XR2 degen1 degen2 vss sky130_fd_pr__res_high_po_0p35 l=46.5
XR3 degen2 degen3 vss sky130_fd_pr__res_high_po_0p35 l=46.5
XR4 degen3 vss vss sky130_fd_pr__res_high_po_0p35 l=46.5

* pmos mirror, long for matching and output resistance
XP1 ngate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, 0.25 uA
XP2 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* outputs, four units each
XPA1 ibias_a pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four units, 1 uA
XPA2 ibias_a pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPA3 ibias_a pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPA4 ibias_a pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB1 ibias_b pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB2 ibias_b pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB3 ibias_b pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB4 ibias_b pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPDUM1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dummies at the row ends, every terminal on vdd
XPDUM2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up
* The capacitor holds kick at vss while the supply ramps, so the injector XS1 feeds ngate until
* the core runs. Then XS2 mirrors the core current, pulls kick to vdd and the injector draws
* nothing. XS3 only leaks, to discharge kick after a long power-down.
XS1 ngate kick vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow and long to keep the injected current small
XS2 kick pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a mirror unit, placed in the mirror row
XS3 kick vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off, its leakage alone discharges kick
XC1 kick vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, keeps kick low until XS2 takes over
.ends kolvi_bias
