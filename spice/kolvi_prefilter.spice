* kolvi_prefilter: passive differential RC ahead of the biquad
.subckt kolvi_prefilter inp inn outp outn slow slow_b vdd vss

* slow section, 36 segments of res_high_po 0.35 um per side, nine times the fast section
* In the 100 Hz range the biquad runs at 6.4 kHz, and the tenfold resistance puts the pole near
* 1 kHz with the same C1 loss R C1 fs as the 1 kHz range.
XRSP1 inp rsp1 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSP2 rsp1 rsp2 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSP3 rsp2 rsp3 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSP4 rsp3 rsp4 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSP5 rsp4 rsp5 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSP6 rsp5 rsp6 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSP7 rsp6 rsp7 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSP8 rsp7 rsp8 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSP9 rsp8 rsp9 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSP10 rsp9 rsp10 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSP11 rsp10 rsp11 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSP12 rsp11 rsp12 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSP13 rsp12 rsp13 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSP14 rsp13 rsp14 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSP15 rsp14 rsp15 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSP16 rsp15 rsp16 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSP17 rsp16 rsp17 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSP18 rsp17 rsp18 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSP19 rsp18 rsp19 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSP20 rsp19 rsp20 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSP21 rsp20 rsp21 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSP22 rsp21 rsp22 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSP23 rsp22 rsp23 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSP24 rsp23 rsp24 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSP25 rsp24 rsp25 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSP26 rsp25 rsp26 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSP27 rsp26 rsp27 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSP28 rsp27 rsp28 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSP29 rsp28 rsp29 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSP30 rsp29 rsp30 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSP31 rsp30 rsp31 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSP32 rsp31 rsp32 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSP33 rsp32 rsp33 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSP34 rsp33 rsp34 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSP35 rsp34 rsp35 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSP36 rsp35 midp vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSN1 inn rsn1 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSN2 rsn1 rsn2 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSN3 rsn2 rsn3 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSN4 rsn3 rsn4 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSN5 rsn4 rsn5 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSN6 rsn5 rsn6 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSN7 rsn6 rsn7 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSN8 rsn7 rsn8 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSN9 rsn8 rsn9 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSN10 rsn9 rsn10 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSN11 rsn10 rsn11 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSN12 rsn11 rsn12 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSN13 rsn12 rsn13 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSN14 rsn13 rsn14 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSN15 rsn14 rsn15 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSN16 rsn15 rsn16 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSN17 rsn16 rsn17 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSN18 rsn17 rsn18 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSN19 rsn18 rsn19 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSN20 rsn19 rsn20 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSN21 rsn20 rsn21 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSN22 rsn21 rsn22 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSN23 rsn22 rsn23 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSN24 rsn23 rsn24 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSN25 rsn24 rsn25 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSN26 rsn25 rsn26 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSN27 rsn26 rsn27 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSN28 rsn27 rsn28 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSN29 rsn28 rsn29 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSN30 rsn29 rsn30 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSN31 rsn30 rsn31 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSN32 rsn31 rsn32 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSN33 rsn32 rsn33 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSN34 rsn33 rsn34 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSN35 rsn34 rsn35 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRSN36 rsn35 midn vss sky130_fd_pr__res_high_po_0p35 l=70.15

* bypass of the slow section, shorted except in the 100 Hz range
* The gate carries the signal in the 1 kHz and 250 Hz ranges. Its on-resistance moves by 73 Ohm over
* vcm +- 0.3 V at ss 1.62 V 0 C (bench bypass_gate), which puts its HD3 near -118 dBc at 200 Hz and
* full scale; a minimum gate moves by about 20 kOhm (-69 dBc). The pfet is four times the nfet because it is the weaker
* side at the top of the swing, where the resistance peaks.
XBNP1 inp slow_b midp vss sky130_fd_pr__nfet_01v8_lvt w=12.5 l=0.15 ad=3.625 as=3.625 pd=25.58 ps=25.58
XBNP2 inp slow_b midp vss sky130_fd_pr__nfet_01v8_lvt w=12.5 l=0.15 ad=3.625 as=3.625 pd=25.58 ps=25.58
XBNP3 inp slow_b midp vss sky130_fd_pr__nfet_01v8_lvt w=12.5 l=0.15 ad=3.625 as=3.625 pd=25.58 ps=25.58
XBNP4 inp slow_b midp vss sky130_fd_pr__nfet_01v8_lvt w=12.5 l=0.15 ad=3.625 as=3.625 pd=25.58 ps=25.58
XBPP1 inp slow midp vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=0.35 ad=7.25 as=7.25 pd=50.58 ps=50.58
XBPP2 inp slow midp vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=0.35 ad=7.25 as=7.25 pd=50.58 ps=50.58
XBPP3 inp slow midp vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=0.35 ad=7.25 as=7.25 pd=50.58 ps=50.58
XBPP4 inp slow midp vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=0.35 ad=7.25 as=7.25 pd=50.58 ps=50.58
XBPP5 inp slow midp vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=0.35 ad=7.25 as=7.25 pd=50.58 ps=50.58
XBPP6 inp slow midp vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=0.35 ad=7.25 as=7.25 pd=50.58 ps=50.58
XBPP7 inp slow midp vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=0.35 ad=7.25 as=7.25 pd=50.58 ps=50.58
XBPP8 inp slow midp vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=0.35 ad=7.25 as=7.25 pd=50.58 ps=50.58
XBNN1 inn slow_b midn vss sky130_fd_pr__nfet_01v8_lvt w=12.5 l=0.15 ad=3.625 as=3.625 pd=25.58 ps=25.58
XBNN2 inn slow_b midn vss sky130_fd_pr__nfet_01v8_lvt w=12.5 l=0.15 ad=3.625 as=3.625 pd=25.58 ps=25.58
XBNN3 inn slow_b midn vss sky130_fd_pr__nfet_01v8_lvt w=12.5 l=0.15 ad=3.625 as=3.625 pd=25.58 ps=25.58
XBNN4 inn slow_b midn vss sky130_fd_pr__nfet_01v8_lvt w=12.5 l=0.15 ad=3.625 as=3.625 pd=25.58 ps=25.58
XBPN1 inn slow midn vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=0.35 ad=7.25 as=7.25 pd=50.58 ps=50.58
XBPN2 inn slow midn vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=0.35 ad=7.25 as=7.25 pd=50.58 ps=50.58
XBPN3 inn slow midn vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=0.35 ad=7.25 as=7.25 pd=50.58 ps=50.58
XBPN4 inn slow midn vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=0.35 ad=7.25 as=7.25 pd=50.58 ps=50.58
XBPN5 inn slow midn vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=0.35 ad=7.25 as=7.25 pd=50.58 ps=50.58
XBPN6 inn slow midn vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=0.35 ad=7.25 as=7.25 pd=50.58 ps=50.58
XBPN7 inn slow midn vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=0.35 ad=7.25 as=7.25 pd=50.58 ps=50.58
XBPN8 inn slow midn vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=0.35 ad=7.25 as=7.25 pd=50.58 ps=50.58

* fast section, 4 segments of res_high_po 0.35 um per side
* 283 kOhm at tt puts the pole at 9.8 kHz, and 308 kOhm at ss holds the C1 loss R C1 fs to 0.011
XRP1 midp rp1 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRP2 rp1 rp2 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRP3 rp2 rp3 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRP4 rp3 outp vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRN1 midn rn1 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRN2 rn1 rn2 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRN3 rn2 rn3 vss sky130_fd_pr__res_high_po_0p35 l=70.15
XRN4 rn3 outn vss sky130_fd_pr__res_high_po_0p35 l=70.15

* differential capacitor, 28 pF as sixteen 29.5 um units
* The kit's generator clamps a side at 30 um, so the units are drawn and listed one by one. They sit
* in a four by four array, row by row, with the top plate on outp where row and column add up even,
* so each side carries half the bottom-plate parasitic.
XCD1 outp outn sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
XCD2 outn outp sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
XCD3 outp outn sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
XCD4 outn outp sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
XCD5 outn outp sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
XCD6 outp outn sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
XCD7 outn outp sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
XCD8 outp outn sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
XCD9 outp outn sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
XCD10 outn outp sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
XCD11 outp outn sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
XCD12 outn outp sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
XCD13 outn outp sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
XCD14 outp outn sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
XCD15 outn outp sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
XCD16 outp outn sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5

* common mode, bottom plate on vss
XCCP outp vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCCN outn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends kolvi_prefilter
