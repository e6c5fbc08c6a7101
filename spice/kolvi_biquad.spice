* kolvi_biquad, typed out by model/write_biquad.py (edit the script, not this file)
* switched-capacitor biquad, two-integrator loop with C4 damping B
.subckt kolvi_biquad inp inn outp outn vcm ibias_a ibias_b ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db
+ bank1 bank1_b int_rst int_rst_b vdd vss

* Each OTA's inn drives its outp, so CA_P runs from san to oap, and a capacitor from
* a p signal into an inn summing node is non-inverting.
* Input plates switch on the delayed phases and summing plates on the early ones, so
* the summing side always opens first.
* Every MIM has w = 15.66 um and a length near the unit's (Cu = 0.5 pF), with the top
* plate (c0) on the summing side, so ratios hold over the kit's MIM edge bias.

* integrators
XA sap san oap oan vcm ibias_a ph1 ph1b ph2 ph2b vdd vss kolvi_ota
XB sbp sbn outp outn vcm ibias_b ph1 ph1b ph2 ph2b vdd vss kolvi_ota

* C1 samples the prefilter, cross-coupled for the inverting DC gain
XC1_P1 c1p_sum c1p_in sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XSC1P_1 c1p_in inp ph1d ph1db vdd vss kolvi_switch
XSC1P_2 c1p_sum vcm ph1 ph1b vdd vss kolvi_switch
XSC1P_3 c1p_in vcm ph2d ph2db vdd vss kolvi_switch
XSC1P_4 c1p_sum sap ph2 ph2b vdd vss kolvi_switch
XC1_N1 c1n_sum c1n_in sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XSC1N_1 c1n_in inn ph1d ph1db vdd vss kolvi_switch
XSC1N_2 c1n_sum vcm ph1 ph1b vdd vss kolvi_switch
XSC1N_3 c1n_in vcm ph2d ph2db vdd vss kolvi_switch
XSC1N_4 c1n_sum san ph2 ph2b vdd vss kolvi_switch

* C2 samples the output, cross-coupled for negative loop feedback
XC2_P1 c2p_sum c2p_in sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XSC2P_1 c2p_in outp ph1d ph1db vdd vss kolvi_switch
XSC2P_2 c2p_sum vcm ph1 ph1b vdd vss kolvi_switch
XSC2P_3 c2p_in vcm ph2d ph2db vdd vss kolvi_switch
XSC2P_4 c2p_sum sap ph2 ph2b vdd vss kolvi_switch
XC2_N1 c2n_sum c2n_in sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XSC2N_1 c2n_in outn ph1d ph1db vdd vss kolvi_switch
XSC2N_2 c2n_sum vcm ph1 ph1b vdd vss kolvi_switch
XSC2N_3 c2n_in vcm ph2d ph2db vdd vss kolvi_switch
XSC2N_4 c2n_sum san ph2 ph2b vdd vss kolvi_switch

* C3 samples integrator A, straight
XC3_P1 c3p_sum c3p_in sky130_fd_pr__cap_mim_m3_1 w=15.66 l=11.76
XC3_P2 c3p_sum c3p_in sky130_fd_pr__cap_mim_m3_1 w=15.66 l=11.76
XSC3P_1 c3p_in oap ph1d ph1db vdd vss kolvi_switch
XSC3P_2 c3p_sum vcm ph1 ph1b vdd vss kolvi_switch
XSC3P_3 c3p_in vcm ph2d ph2db vdd vss kolvi_switch
XSC3P_4 c3p_sum sbn ph2 ph2b vdd vss kolvi_switch
XC3_N1 c3n_sum c3n_in sky130_fd_pr__cap_mim_m3_1 w=15.66 l=11.76
XC3_N2 c3n_sum c3n_in sky130_fd_pr__cap_mim_m3_1 w=15.66 l=11.76
XSC3N_1 c3n_in oan ph1d ph1db vdd vss kolvi_switch
XSC3N_2 c3n_sum vcm ph1 ph1b vdd vss kolvi_switch
XSC3N_3 c3n_in vcm ph2d ph2db vdd vss kolvi_switch
XSC3N_4 c3n_sum sbp ph2 ph2b vdd vss kolvi_switch

* C4 damps B, cross-coupled
XC4_P1 c4p_sum c4p_in sky130_fd_pr__cap_mim_m3_1 w=15.66 l=22.97
XSC4P_1 c4p_in outp ph1d ph1db vdd vss kolvi_switch
XSC4P_2 c4p_sum vcm ph1 ph1b vdd vss kolvi_switch
XSC4P_3 c4p_in vcm ph2d ph2db vdd vss kolvi_switch
XSC4P_4 c4p_sum sbp ph2 ph2b vdd vss kolvi_switch
XC4_N1 c4n_sum c4n_in sky130_fd_pr__cap_mim_m3_1 w=15.66 l=22.97
XSC4N_1 c4n_in outn ph1d ph1db vdd vss kolvi_switch
XSC4N_2 c4n_sum vcm ph1 ph1b vdd vss kolvi_switch
XSC4N_3 c4n_in vcm ph2d ph2db vdd vss kolvi_switch
XSC4N_4 c4n_sum sbn ph2 ph2b vdd vss kolvi_switch

* CA
XCA_P1 san oap sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.46
XCA_P2 san oap sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.46
XCA_P3 san oap sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.46
XCA_P4 san oap sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.46
XCA_P5 san oap sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.46
XCA_P6 san oap sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.46
XCA_P7 san oap sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.46
XCA_P8 san oap sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.46
XCA_P9 san oap sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.46
XCA_P10 san oap sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.46
XCA_P11 san oap sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.46
XCA_P12 san oap sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.46
XCA_P13 san oap sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.46
XCA_P14 san oap sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.46
XCA_P15 san oap sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.46
XCA_P16 san oap sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.46
XCA_N1 sap oan sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.46
XCA_N2 sap oan sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.46
XCA_N3 sap oan sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.46
XCA_N4 sap oan sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.46
XCA_N5 sap oan sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.46
XCA_N6 sap oan sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.46
XCA_N7 sap oan sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.46
XCA_N8 sap oan sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.46
XCA_N9 sap oan sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.46
XCA_N10 sap oan sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.46
XCA_N11 sap oan sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.46
XCA_N12 sap oan sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.46
XCA_N13 sap oan sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.46
XCA_N14 sap oan sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.46
XCA_N15 sap oan sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.46
XCA_N16 sap oan sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.46

* CB
XCB_P1 sbn outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=16.43
XCB_P2 sbn outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=16.43
XCB_P3 sbn outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=16.43
XCB_P4 sbn outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=16.43
XCB_P5 sbn outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=16.43
XCB_P6 sbn outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=16.43
XCB_P7 sbn outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=16.43
XCB_P8 sbn outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=16.43
XCB_P9 sbn outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=16.43
XCB_P10 sbn outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=16.43
XCB_N1 sbp outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=16.43
XCB_N2 sbp outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=16.43
XCB_N3 sbp outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=16.43
XCB_N4 sbp outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=16.43
XCB_N5 sbp outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=16.43
XCB_N6 sbp outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=16.43
XCB_N7 sbp outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=16.43
XCB_N8 sbp outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=16.43
XCB_N9 sbp outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=16.43
XCB_N10 sbp outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=16.43

* CA bank 1, both plates on vcm when unselected so that it joins empty
XCA_BANK_P1 caxp_top caxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_P2 caxp_top caxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_P3 caxp_top caxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_P4 caxp_top caxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_P5 caxp_top caxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_P6 caxp_top caxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_P7 caxp_top caxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_P8 caxp_top caxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_P9 caxp_top caxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_P10 caxp_top caxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_P11 caxp_top caxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_P12 caxp_top caxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_P13 caxp_top caxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_P14 caxp_top caxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_P15 caxp_top caxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_P16 caxp_top caxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_P17 caxp_top caxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_P18 caxp_top caxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_P19 caxp_top caxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_P20 caxp_top caxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_P21 caxp_top caxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_P22 caxp_top caxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_P23 caxp_top caxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_P24 caxp_top caxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_P25 caxp_top caxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_P26 caxp_top caxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_P27 caxp_top caxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_P28 caxp_top caxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_P29 caxp_top caxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_P30 caxp_top caxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_P31 caxp_top caxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_P32 caxp_top caxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_P33 caxp_top caxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_P34 caxp_top caxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_P35 caxp_top caxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_P36 caxp_top caxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_P37 caxp_top caxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_P38 caxp_top caxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_P39 caxp_top caxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_P40 caxp_top caxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_P41 caxp_top caxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_P42 caxp_top caxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_P43 caxp_top caxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_P44 caxp_top caxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_P45 caxp_top caxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XSCAXP_1 caxp_top san bank1 bank1_b vdd vss kolvi_switch_wide
XSCAXP_2 caxp_bottom oap bank1 bank1_b vdd vss kolvi_switch_wide
XSCAXP_3 caxp_top vcm bank1_b bank1 vdd vss kolvi_switch
XSCAXP_4 caxp_bottom vcm bank1_b bank1 vdd vss kolvi_switch
XCA_BANK_N1 caxn_top caxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_N2 caxn_top caxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_N3 caxn_top caxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_N4 caxn_top caxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_N5 caxn_top caxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_N6 caxn_top caxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_N7 caxn_top caxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_N8 caxn_top caxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_N9 caxn_top caxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_N10 caxn_top caxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_N11 caxn_top caxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_N12 caxn_top caxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_N13 caxn_top caxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_N14 caxn_top caxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_N15 caxn_top caxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_N16 caxn_top caxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_N17 caxn_top caxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_N18 caxn_top caxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_N19 caxn_top caxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_N20 caxn_top caxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_N21 caxn_top caxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_N22 caxn_top caxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_N23 caxn_top caxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_N24 caxn_top caxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_N25 caxn_top caxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_N26 caxn_top caxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_N27 caxn_top caxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_N28 caxn_top caxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_N29 caxn_top caxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_N30 caxn_top caxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_N31 caxn_top caxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_N32 caxn_top caxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_N33 caxn_top caxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_N34 caxn_top caxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_N35 caxn_top caxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_N36 caxn_top caxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_N37 caxn_top caxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_N38 caxn_top caxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_N39 caxn_top caxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_N40 caxn_top caxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_N41 caxn_top caxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_N42 caxn_top caxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_N43 caxn_top caxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_N44 caxn_top caxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XCA_BANK_N45 caxn_top caxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.49
XSCAXN_1 caxn_top sap bank1 bank1_b vdd vss kolvi_switch_wide
XSCAXN_2 caxn_bottom oan bank1 bank1_b vdd vss kolvi_switch_wide
XSCAXN_3 caxn_top vcm bank1_b bank1 vdd vss kolvi_switch
XSCAXN_4 caxn_bottom vcm bank1_b bank1 vdd vss kolvi_switch

* CB bank 1, both plates on vcm when unselected so that it joins empty
XCB_BANK_P1 cbxp_top cbxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.45
XCB_BANK_P2 cbxp_top cbxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.45
XCB_BANK_P3 cbxp_top cbxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.45
XCB_BANK_P4 cbxp_top cbxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.45
XCB_BANK_P5 cbxp_top cbxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.45
XCB_BANK_P6 cbxp_top cbxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.45
XCB_BANK_P7 cbxp_top cbxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.45
XCB_BANK_P8 cbxp_top cbxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.45
XCB_BANK_P9 cbxp_top cbxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.45
XCB_BANK_P10 cbxp_top cbxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.45
XCB_BANK_P11 cbxp_top cbxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.45
XCB_BANK_P12 cbxp_top cbxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.45
XCB_BANK_P13 cbxp_top cbxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.45
XCB_BANK_P14 cbxp_top cbxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.45
XCB_BANK_P15 cbxp_top cbxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.45
XCB_BANK_P16 cbxp_top cbxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.45
XCB_BANK_P17 cbxp_top cbxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.45
XCB_BANK_P18 cbxp_top cbxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.45
XCB_BANK_P19 cbxp_top cbxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.45
XCB_BANK_P20 cbxp_top cbxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.45
XCB_BANK_P21 cbxp_top cbxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.45
XCB_BANK_P22 cbxp_top cbxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.45
XCB_BANK_P23 cbxp_top cbxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.45
XCB_BANK_P24 cbxp_top cbxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.45
XCB_BANK_P25 cbxp_top cbxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.45
XCB_BANK_P26 cbxp_top cbxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.45
XCB_BANK_P27 cbxp_top cbxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.45
XCB_BANK_P28 cbxp_top cbxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.45
XCB_BANK_P29 cbxp_top cbxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.45
XCB_BANK_P30 cbxp_top cbxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.45
XCB_BANK_P31 cbxp_top cbxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.45
XCB_BANK_P32 cbxp_top cbxp_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.45
XSCBXP_1 cbxp_top sbn bank1 bank1_b vdd vss kolvi_switch_wide
XSCBXP_2 cbxp_bottom outp bank1 bank1_b vdd vss kolvi_switch_wide
XSCBXP_3 cbxp_top vcm bank1_b bank1 vdd vss kolvi_switch
XSCBXP_4 cbxp_bottom vcm bank1_b bank1 vdd vss kolvi_switch
XCB_BANK_N1 cbxn_top cbxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.45
XCB_BANK_N2 cbxn_top cbxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.45
XCB_BANK_N3 cbxn_top cbxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.45
XCB_BANK_N4 cbxn_top cbxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.45
XCB_BANK_N5 cbxn_top cbxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.45
XCB_BANK_N6 cbxn_top cbxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.45
XCB_BANK_N7 cbxn_top cbxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.45
XCB_BANK_N8 cbxn_top cbxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.45
XCB_BANK_N9 cbxn_top cbxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.45
XCB_BANK_N10 cbxn_top cbxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.45
XCB_BANK_N11 cbxn_top cbxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.45
XCB_BANK_N12 cbxn_top cbxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.45
XCB_BANK_N13 cbxn_top cbxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.45
XCB_BANK_N14 cbxn_top cbxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.45
XCB_BANK_N15 cbxn_top cbxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.45
XCB_BANK_N16 cbxn_top cbxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.45
XCB_BANK_N17 cbxn_top cbxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.45
XCB_BANK_N18 cbxn_top cbxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.45
XCB_BANK_N19 cbxn_top cbxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.45
XCB_BANK_N20 cbxn_top cbxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.45
XCB_BANK_N21 cbxn_top cbxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.45
XCB_BANK_N22 cbxn_top cbxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.45
XCB_BANK_N23 cbxn_top cbxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.45
XCB_BANK_N24 cbxn_top cbxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.45
XCB_BANK_N25 cbxn_top cbxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.45
XCB_BANK_N26 cbxn_top cbxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.45
XCB_BANK_N27 cbxn_top cbxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.45
XCB_BANK_N28 cbxn_top cbxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.45
XCB_BANK_N29 cbxn_top cbxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.45
XCB_BANK_N30 cbxn_top cbxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.45
XCB_BANK_N31 cbxn_top cbxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.45
XCB_BANK_N32 cbxn_top cbxn_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.45
XSCBXN_1 cbxn_top sbp bank1 bank1_b vdd vss kolvi_switch_wide
XSCBXN_2 cbxn_bottom outn bank1 bank1_b vdd vss kolvi_switch_wide
XSCBXN_3 cbxn_top vcm bank1_b bank1 vdd vss kolvi_switch
XSCBXN_4 cbxn_bottom vcm bank1_b bank1 vdd vss kolvi_switch

* reset
* We short each OTA's outputs rather than CA and CB, because CA and CB shorted with
* the summing nodes on vcm would hang four output sinks on the vcm divider.
XRSAP sap vcm int_rst int_rst_b vdd vss kolvi_switch
XRSAN san vcm int_rst int_rst_b vdd vss kolvi_switch
XRSBP sbp vcm int_rst int_rst_b vdd vss kolvi_switch
XRSBN sbn vcm int_rst int_rst_b vdd vss kolvi_switch
XROA oap oan int_rst int_rst_b vdd vss kolvi_switch_wide
XROB outp outn int_rst int_rst_b vdd vss kolvi_switch_wide

* estimated metal3 bottom plates, 2% of each capacitor with fringe and wiring, not extracted
CBP_C1P c1p_in vss 10.0f
CBP_C1N c1n_in vss 10.0f
CBP_C2P c2p_in vss 10.0f
CBP_C2N c2n_in vss 10.0f
CBP_C3P c3p_in vss 15.1f
CBP_C3N c3n_in vss 15.1f
CBP_C4P c4p_in vss 14.6f
CBP_C4N c4n_in vss 14.6f
CBP_CAP oap vss 158.0f
CBP_CAN oan vss 158.0f
CBP_CBP outp vss 104.9f
CBP_CBN outn vss 104.9f
CBP_CAXP caxp_bottom vss 445.2f
CBP_CAXN caxn_bottom vss 445.2f
CBP_CBXP cbxp_bottom vss 315.8f
CBP_CBXN cbxn_bottom vss 315.8f

* estimated wire loads, not extracted
CW_SAP sap vss 30f
CW_SAN san vss 30f
CW_SBP sbp vss 30f
CW_SBN sbn vss 30f
CW_OAP oap vss 60f
CW_OAN oan vss 60f
CW_OUTP outp vss 60f
CW_OUTN outn vss 60f
.ends kolvi_biquad
