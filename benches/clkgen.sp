Kolvi clock generator testbench
.param period=15.625u

vsup vdd 0 {vdd}
vbuf vdd_buf 0 {vdd}
vss vss 0 0
vmid mid 0 {vdd/2}

* 64 kHz clock through a kit buffer on its own supply
vclk clk_src 0 pulse(0 {vdd} 2u 1n 1n {period/2-1n} {period})
Xbuf clk_src vss vss vdd_buf vdd_buf clk sky130_fd_sc_hd__buf_1

xdut clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vdd vss kolvi_clkgen

* switch gates, ten of W = 0.42 um on each output
XG1 mid ph1 mid vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
XG2 mid ph1d mid vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
XG3 mid ph2 mid vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
XG4 mid ph2d mid vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
XG5 mid ph1b mid vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
XG6 mid ph1db mid vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
XG7 mid ph2b mid vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
XG8 mid ph2db mid vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98

* estimated wire load
Cw1 ph1 0 50f
Cw2 ph1b 0 50f
Cw3 ph1d 0 50f
Cw4 ph1db 0 50f
Cw5 ph2 0 50f
Cw6 ph2b 0 50f
Cw7 ph2d 0 50f
Cw8 ph2db 0 50f

.save v(clk) v(ph1) v(ph1b) v(ph1d) v(ph1db) v(ph2) v(ph2b) v(ph2d) v(ph2db) i(vsup)
.tran 0.1n 40u

* clk falls at 25.4 us: phase 1 ends, phase 2 begins
.meas tran fall_off1 when v(ph1d)={0.1*vdd} fall=1 td=20u
.meas tran fall_off2 when v(ph1db)={0.9*vdd} rise=1 td=20u
.meas tran fall_on1 when v(ph2)={0.1*vdd} rise=1 td=20u
.meas tran fall_on2 when v(ph2b)={0.9*vdd} fall=1 td=20u
.meas tran fall_gap param='min(fall_on1, fall_on2) - max(fall_off1, fall_off2)'

* clk rises at 33.3 us: phase 2 ends, phase 1 begins
.meas tran rise_off1 when v(ph2d)={0.1*vdd} fall=1 td=20u
.meas tran rise_off2 when v(ph2db)={0.9*vdd} rise=1 td=20u
.meas tran rise_on1 when v(ph1)={0.1*vdd} rise=1 td=20u
.meas tran rise_on2 when v(ph1b)={0.9*vdd} fall=1 td=20u
.meas tran rise_gap param='min(rise_on1, rise_on2) - max(rise_off1, rise_off2)'
.meas tran gap_ns param='1e9 * min(fall_gap, rise_gap)'

* delayed phases
.meas tran ph1_fall when v(ph1)={vdd/2} fall=1 td=20u
.meas tran ph1d_fall when v(ph1d)={vdd/2} fall=1 td=20u
.meas tran ph2_fall when v(ph2)={vdd/2} fall=1 td=20u
.meas tran ph2d_fall when v(ph2d)={vdd/2} fall=1 td=20u
.meas tran delay_ns param='1e9 * min(ph1d_fall - ph1_fall, ph2d_fall - ph2_fall)'

* complements, worst skew at mid-rail
.meas tran ph1b_rise when v(ph1b)={vdd/2} rise=1 td=20u
.meas tran ph1db_rise when v(ph1db)={vdd/2} rise=1 td=20u
.meas tran ph2b_rise when v(ph2b)={vdd/2} rise=1 td=20u
.meas tran ph2db_rise when v(ph2db)={vdd/2} rise=1 td=20u
.meas tran skew_ns param='1e9 * max(max(abs(ph1b_rise - ph1_fall), abs(ph1db_rise - ph1d_fall)), max(abs(ph2b_rise - ph2_fall), abs(ph2db_rise - ph2d_fall)))'

* one whole period between rising clk edges
.meas tran idd_avg avg i(vsup) from=17.625u to=33.25u
.meas tran idd_clk_ua param='-1e6 * idd_avg'
.control
set num_threads=1
.endc
.end
