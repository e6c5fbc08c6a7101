* kolvi_prefilter: passive differential RC ahead of the biquad
.subckt kolvi_prefilter inp inn outp outn vss

* series resistor, 4 segments of res_high_po 0.35 um per side
* 283 kOhm at tt puts the pole at 9.8 kHz, and 308 kOhm at ss holds the C1 loss R C1 fs to 0.011
XRP1 inp rp1 vss sky130_fd_pr__res_high_po w=0.35 l=70.15
XRP2 rp1 rp2 vss sky130_fd_pr__res_high_po w=0.35 l=70.15
XRP3 rp2 rp3 vss sky130_fd_pr__res_high_po w=0.35 l=70.15
XRP4 rp3 outp vss sky130_fd_pr__res_high_po w=0.35 l=70.15
XRN1 inn rn1 vss sky130_fd_pr__res_high_po w=0.35 l=70.15
XRN2 rn1 rn2 vss sky130_fd_pr__res_high_po w=0.35 l=70.15
XRN3 rn2 rn3 vss sky130_fd_pr__res_high_po w=0.35 l=70.15
XRN4 rn3 outn vss sky130_fd_pr__res_high_po w=0.35 l=70.15

* differential capacitor, 28 pF as 4 x 7 pF
* bottom plates alternate sides so that each side carries half the plate parasitic
XCD1 outp outn sky130_fd_pr__cap_mim_m3_1 w=59 l=59
XCD2 outn outp sky130_fd_pr__cap_mim_m3_1 w=59 l=59
XCD3 outp outn sky130_fd_pr__cap_mim_m3_1 w=59 l=59
XCD4 outn outp sky130_fd_pr__cap_mim_m3_1 w=59 l=59

* common mode, bottom plate on vss
XCCP outp vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCCN outn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* estimated loads, not extracted
* bottom plate of two 7 pF instances at 2% of their value
CPBP outp vss 0.28p
CPBN outn vss 0.28p
* wire to the biquad's C1 switches
CWP outp vss 50f
CWN outn vss 50f
.ends kolvi_prefilter
