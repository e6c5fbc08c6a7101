* kolvi_ota: two-stage Miller OTA, fully differential, switched-capacitor CMFB
.subckt kolvi_ota inp inn outp outn vcm ibias ph1 ph1b ph2 ph2b vdd vss

* Every sink is a self-cascode: a long nfet_01v8 at the rail works near triode
* as a degeneration resistor and the nfet_01v8_lvt above it, on the same gate,
* works as its cascode because of its lower threshold. We get cascode output
* impedance from about 0.2 V, where a stacked cascode needs two saturation
* voltages and a second bias line, which 1.62 V at ss and 0 C cannot spare.

* bias diode, 1 uA from ibias
XDIODEB1 diode_mid ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units, 0.5 uA each
XDIODET1 ibias ibias diode_mid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDIODEB2 diode_mid ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDIODET2 ibias ibias diode_mid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail sink
XTAILB1 tail_mid ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four units, 2 uA
XTAILT1 tail ibias tail_mid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAILB2 tail_mid ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTAILT2 tail ibias tail_mid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAILB3 tail_mid ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTAILT3 tail ibias tail_mid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAILB4 tail_mid ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTAILT4 tail ibias tail_mid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, four units a side for common centroid (ABBA over BAAB), a dummy at
* each end of both rows with every terminal on vss
XINP1 d1p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 20/2 a side: weak inversion, large gate for flicker noise and offset
XINN1 d1n inn tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XINN2 d1n inn tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XINP2 d1p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XINN3 d1n inn tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XINP3 d1p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XINP4 d1p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XINN4 d1n inn tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XINDUM1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ dummies: equal etch at the row ends
XINDUM2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XINDUM3 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XINDUM4 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* first-stage loads, fixed half
XLFP d1p pfix vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for output resistance
XLFN d1n pfix vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLFD pfix pfix vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XREFB1 ref_mid ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 uA for the fixed loads
XREFT1 pfix ibias ref_mid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* first-stage loads, steered half
XLSP d1p pcm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLSN d1n pcm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLSD pcm pcm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the inversion of the CM loop
XSENSEB1 sense_mid ctrl vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 uA when ctrl equals the ibias level
XSENSET1 pcm ctrl sense_mid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* a dummy at each end of the load row, every terminal on vdd
XLDUM1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLDUM2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second stage
XOUTP outp d1p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ moderate inversion, low saturation voltage for the swing
XOUTN outn d1n vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSINKPB1 sinkp_mid ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 7 units, 3.5 uA
XSINKPT1 outp ibias sinkp_mid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSINKPB2 sinkp_mid ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSINKPT2 outp ibias sinkp_mid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSINKPB3 sinkp_mid ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSINKPT3 outp ibias sinkp_mid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSINKPB4 sinkp_mid ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSINKPT4 outp ibias sinkp_mid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSINKPB5 sinkp_mid ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSINKPT5 outp ibias sinkp_mid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSINKPB6 sinkp_mid ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSINKPT6 outp ibias sinkp_mid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSINKPB7 sinkp_mid ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSINKPT7 outp ibias sinkp_mid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSINKNB1 sinkn_mid ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSINKNT1 outn ibias sinkn_mid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSINKNB2 sinkn_mid ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSINKNT2 outn ibias sinkn_mid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSINKNB3 sinkn_mid ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSINKNT3 outn ibias sinkn_mid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSINKNB4 sinkn_mid ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSINKNT4 outn ibias sinkn_mid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSINKNB5 sinkn_mid ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSINKNT5 outn ibias sinkn_mid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSINKNB6 sinkn_mid ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSINKNT6 outn ibias sinkn_mid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSINKNB7 sinkn_mid ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSINKNT7 outn ibias sinkn_mid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* a dummy at each end of the two sink rows, every terminal on vss
XSINKDUMB1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal etch at the row ends
XSINKDUMB2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSINKDUMT1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSINKDUMT2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Miller compensation
XRZP d1p zp vss sky130_fd_pr__res_high_po_0p35 l=32 $ nulling resistor, about 37 kOhm, zero near the second pole
XRZN d1n zn vss sky130_fd_pr__res_high_po_0p35 l=32
XCCP1 zp outp sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 4 x 1 pF a side, GBW near 1 MHz at 1 uA per side; the kit draws MIM up to 30 um
XCCP2 zp outp sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCCP3 zp outp sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCCP4 zp outp sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCCN1 zn outn sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCCN2 zn outn sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCCN3 zn outn sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCCN4 zn outn sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* CM sense, continuous
XCSP outp ctrl sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, ten times the sense gate
XCSN outn ctrl sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* CM sense, refreshed
* The ctrl node has no DC path in either phase. Its level is the charge left
* on CS and CR, so a bench must set it for an operating point.
XCRP crp_out crp_ctrl sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1 $ 0.1 pF, refreshes CS within a few clock periods
XCRN crn_out crn_ctrl sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
XS1PN crp_out ph1 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum transmission gates, charge injection cancels between sides
XS1PP crp_out ph1b vcm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1NN crn_out ph1 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1NP crn_out ph1b vcm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2PN crp_ctrl ph1 ibias vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2PP crp_ctrl ph1b ibias vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2NN crn_ctrl ph1 ibias vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2NP crn_ctrl ph1b ibias vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS3PN crp_out ph2 outp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS3PP crp_out ph2b outp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS3NN crn_out ph2 outn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS3NP crn_out ph2b outn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS4PN crp_ctrl ph2 ctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS4PP crp_ctrl ph2b ctrl vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS4NN crn_ctrl ph2 ctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS4NP crn_ctrl ph2b ctrl vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends kolvi_ota
