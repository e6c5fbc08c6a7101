# kolvi_ota layout from the kit's device generators, run headless from the project root
source [file normalize layout/draw.tcl]
set out [file normalize build/layout/kolvi_ota]
file delete -force $out
file mkdir $out
cd $out
load kolvi_ota
snap internal

# substrate or well tie on a guard ring, m1 reaching in from the device side along x or y
proc tie {x y inner {axis x}} {
    if {$axis eq "y"} {
        rect metal1 [expr {$x - 0.2}] $inner [expr {$x + 0.2}] [expr {$y + ($y > $inner ? 0.165 : -0.165)}]
    } else {
        rect metal1 $inner [expr {$y - 0.2}] [expr {$x + ($x > $inner ? 0.165 : -0.165)}] [expr {$y + 0.2}]
    }
    square mcon $x $y 0.085
}

# guard ring up to m2
proc stitch {x y} {
    square mcon $x $y 0.085
    via1 $x $y
}

# place a generated device with its centre at (x, y)
proc place {name device x y params {turn ""}} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$params
    select cell $name
    if {$turn eq "r90"} { rotate 90 }
    if {$turn eq "flip"} { sideways }
    # box values are in internal units, 200 to the um
    lassign [box values] x1 y1 x2 y2
    move to [um [expr {$x - ($x2 - $x1) / 400.0}]] [um [expr {$y - ($y2 - $y1) / 400.0}]]
    select clear
}

# guard ring straight to a track
proc strap {name x y} {
    stitch $x $y
    drop $name $x $y
}

# m4 trunk joining tracks of one net
proc trunk {x args} {
    global track
    set ys {}
    foreach name $args {
        lappend ys $track($name)
        square via3 $x $track($name) 0.16
        reach $name $x
    }
    rect metal4 [expr {$x - 0.3}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] \
        [expr {$x + 0.3}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
}

# m4 from a track up into a capacitor plate
proc rise {name x top} {
    global track
    square via3 $x $track($name) 0.16
    rect metal4 [expr {$x - 0.3}] [expr {$track($name) - 0.3}] [expr {$x + 0.3}] $top
    reach $name $x
}

# dummy: gate pads shorted to both diffusions
proc short {x y half inner outer} {
    rect metal1 [expr {$x - $half}] [expr {$y + $inner}] [expr {$x + $half}] [expr {$y + $outer}]
    rect metal1 [expr {$x - $half}] [expr {$y - $inner}] [expr {$x + $half}] [expr {$y - $outer}]
}

# tracks, bottom to top
track base.vss 0
foreach {net y} {sinkp_mid 7.5 sinkn_mid 8.5 tail_mid 9.5 diode_mid 10.5 ref_mid 11.5
                 sense_mid 12.5 ibias 13.5 ctrl 14.5} { track sink.$net $y }
foreach {net y} {ibias 20.2 pfix 21.2 pcm 22.2 outp 23.2 outn 24.2 tail 25.2} { track top.$net $y }
foreach {net y} {vss 26.2 d1p 27.2 d1n 28.2 inp 29.2 inn 30.2} { track lo.$net $y }
foreach {net y} {inn 45.4 inp 46.4 vss 47.4 tail 48.4 d1n 49.4 d1p 50.4} { track hi.$net $y }
foreach {net y} {d1p 51.6 d1n 52.6 pfix 53.6 pcm 54.6 outp 55.6 outn 56.6} { track load.$net $y }
track rail.vdd 65.2
foreach {net y} {ph1 66.2 ph2 67.2 vss 68.2} { track swn.$net $y }
foreach {net y} {crp_out 72.0 crn_out 73.0 crp_ctrl 74.0 crn_ctrl 75.0 vcm 76.0
                 ibias 77.0 outp 78.0 outn 79.0 ctrl 80.0} { track cm.$net $y }
foreach {net y} {ph1b 84.0 ph2b 85.0 vdd 86.0} { track swp.$net $y }
track milp.outp -1.0
track miln.outn -1.0

# self-cascode sinks: turned rail units below, lvt cascodes above, groups spread about the axis
set ysb 3.6
set yst 17.2
set groups {dummy ref sinkn sinkp sinkp sinkn tail diode tail sinkn sinkp sinkp
            sinkn sinkn sinkp tail diode tail sinkp sinkn sinkn sinkp sense dummy}
array set drains {diode ibias tail tail ref pfix sense pcm sinkp outp sinkn outn}
for {set i 0} {$i < 24} {incr i} {
    set group [lindex $groups $i]
    set x [expr {($i - 11.5) * 3.1}]
    place rail$i nfet_01v8 $x $ysb {w 1 l 4 nf 1} r90
    place casc$i nfet_01v8_lvt $x $yst {w 2 l 1 nf 1}
    # join the guard rings, every other cascode join strapped down to vss
    if {$i < 23} {
        rect locali [expr {$x + 1.37}] [expr {$ysb - 0.3}] [expr {$x + 1.73}] [expr {$ysb + 0.3}]
        rect locali [expr {$x + 1.3}] [expr {$yst - 0.3}] [expr {$x + 1.8}] [expr {$yst + 0.3}]
        if {$i % 2 == 0} { strap base.vss [expr {$x + 1.55}] $yst }
    }
    via1 $x [expr {$ysb - 2.2}]
    drop base.vss $x [expr {$ysb - 2.2}]
    tie $x [expr {$ysb - 2.715}] [expr {$ysb - 2.2}] y
    via1 $x [expr {$ysb + 2.2}]
    via1 $x [expr {$yst - 1.275}]

    if {$group eq "dummy"} {
        set side [expr {$i == 0 ? -1 : 1}]
        short $x $ysb 0.89 1.9 2.26
        tie [expr {$x + $side * 1.285}] $ysb [expr {$x + $side * 0.66}]
        short $x $yst 0.76 0.95 1.39
        tie [expr {$x + $side * 1.215}] $yst [expr {$x + $side * 0.53}]

        # the cascode dummy reaches vss through the rail dummy
        rect metal2 [expr {$x - 0.15}] [expr {$ysb + 2.2}] [expr {$x + 0.15}] [expr {$yst - 1.275}]
        continue
    }

    set gate [expr {$group eq "sense" ? "ctrl" : "ibias"}]
    drop sink.${group}_mid $x [expr {$ysb + 2.2}]
    via1 [expr {$x + 0.775}] $ysb
    drop sink.$gate [expr {$x + 0.775}] $ysb
    drop sink.$gate $x [expr {$yst - 1.275}]
    via1 [expr {$x - 0.645}] [expr {$yst - 0.6}]
    drop sink.${group}_mid [expr {$x - 0.645}] [expr {$yst - 0.6}]
    via1 [expr {$x + 0.645}] [expr {$yst + 0.6}]
    drop top.$drains($group) [expr {$x + 0.645}] [expr {$yst + 0.6}]
}

# input pair in common centroid, ABBA over BAAB, a dummy at each end
foreach {y dir chan units} {
    34.4 -1 lo {dummy inn inp inp inn dummy}
    40.97 1 hi {dummy inp inn inn inp dummy}
} {
    set tail [expr {$chan eq "lo" ? "top.tail" : "hi.tail"}]

    # guard ring to vss at both ends and between every two units
    for {set k -3} {$k <= 3} {incr k} {
        strap $chan.vss [expr {$k * 3.43}] [expr {$y + $dir * 3.285}]
    }

    for {set i 0} {$i < 6} {incr i} {
        set unit [lindex $units $i]
        set x [expr {($i - 2.5) * 3.43}]
        set ypin [expr {$y + $dir * 2.0}]
        set ygate [expr {$y + $dir * 2.775}]
        place $chan$i nfet_01v8_lvt $x $y {w 5 l 2 nf 1}
        via1 [expr {$x - 1.145}] $ypin

        if {$unit eq "dummy"} {
            set side [expr {$i == 0 ? -1 : 1}]
            short $x $y 1.26 2.45 2.89
            tie [expr {$x + $side * 1.715}] $y [expr {$x + $side * 1.03}]
            drop $chan.vss [expr {$x - 1.145}] $ypin
            continue
        }

        drop $tail [expr {$x - 1.145}] $ypin
        via1 [expr {$x + 1.145}] $ypin
        drop $chan.[expr {$unit eq "inp" ? "d1p" : "d1n"}] [expr {$x + 1.145}] $ypin
        via1 $x $ygate
        drop $chan.$unit $x $ygate
    }
}

# first-stage loads, interdigitated so each side's pair of loads shares a centroid
set yld 60.2
array set loadnets {lsd {pcm pcm} lfp {d1p pfix} lsn {d1n pcm} lfn {d1n pfix} lsp {d1p pcm} lfd {pfix pfix}}
set loads {dummy lsd lfp lsn lfn lsp lfd dummy}
for {set i 0} {$i < 8} {incr i} {
    set unit [lindex $loads $i]
    set x [expr {($i - 3.5) * 2.66}]
    place load$i pfet_01v8 $x $yld {w 1 l 4 nf 1} r90
    via1 $x [expr {$yld + 2.2}]
    drop rail.vdd $x [expr {$yld + 2.2}]
    tie $x [expr {$yld + 2.715}] [expr {$yld + 2.2}] y

    if {$unit eq "dummy"} {
        set side [expr {$i == 0 ? -1 : 1}]
        short $x $yld 0.935 1.9 2.26
        tie [expr {$x + $side * 1.33}] $yld [expr {$x + $side * 0.705}]
        continue
    }

    lassign $loadnets($unit) drain gate
    via1 $x [expr {$yld - 2.2}]
    drop load.$drain $x [expr {$yld - 2.2}]
    via1 [expr {$x + 0.82}] $yld
    drop load.$gate [expr {$x + 0.82}] $yld
}

# second-stage devices, four fingers each
set yout 60.8
foreach {name x side out gate} {outp -16 -1 outp d1p outn 16 1 outn d1n} {
    place $name pfet_01v8 $x $yout {w 5 l 1 nf 4}
    rect metal1 [expr {$x - 2.415}] [expr {$yout - 2.935}] [expr {$x + 2.415}] [expr {$yout - 2.705}]
    foreach dx {-2.58 0 2.58} {
        via1 [expr {$x + $dx}] [expr {$yout + 2.0}]
        drop rail.vdd [expr {$x + $dx}] [expr {$yout + 2.0}]
    }
    foreach dx {-1.29 1.29} {
        via1 [expr {$x + $dx}] [expr {$yout - 2.0}]
        drop load.$out [expr {$x + $dx}] [expr {$yout - 2.0}]
    }
    via1 [expr {$x + $side * 1.94}] [expr {$yout - 2.82}]
    drop load.$gate [expr {$x + $side * 1.94}] [expr {$yout - 2.82}]
    tie [expr {$x + $side * 3.15}] $yout [expr {$x + $side * 2.465}]
    foreach dx {-1.29 1.29} { strap rail.vdd [expr {$x + $dx}] [expr {$yout + 3.33}] }
}

# CMFB switches: nfet row, pfet row above, each transmission gate in one column.
# With a gate contact on one side only, the generator moves the diffusion off the
# cell centre, hence the pin offsets below.
set ysn 70.1
set ysp 82.0
set switches {s4p s3p s2p s1p s1n s2n s3n s4n}
array set pins {s1p {vcm crp_out} s2p {ibias crp_ctrl} s3p {outp crp_out} s4p {ctrl crp_ctrl}
                s1n {crn_out vcm} s2n {crn_ctrl ibias} s3n {crn_out outn} s4n {crn_ctrl ctrl}}
for {set i 0} {$i < 8} {incr i} {
    set switch [lindex $switches $i]
    set phase [expr {[string index $switch 1] < 3 ? 1 : 2}]
    set x [expr {($i - 3.5) * 1.58}]
    place swn$i nfet_01v8 $x $ysn {w 0.42 l 0.15 nf 1 topc 0}
    place swp$i pfet_01v8 $x $ysp {w 0.42 l 0.15 nf 1 botc 0}
    foreach dx {-0.275 0.275} net $pins($switch) {
        via1 [expr {$x + $dx}] [expr {$ysn + 0.155}]
        via1 [expr {$x + $dx}] [expr {$ysp - 0.18}]
        rect metal2 [expr {$x + $dx - 0.15}] [expr {$ysn + 0.155}] [expr {$x + $dx + 0.15}] [expr {$ysp - 0.18}]
        square via2 [expr {$x + $dx}] $track(cm.$net) 0.14
        reach cm.$net [expr {$x + $dx}]
    }
    via1 $x [expr {$ysn - 0.42}]
    drop swn.ph$phase $x [expr {$ysn - 0.42}]
    via1 $x [expr {$ysp + 0.42}]
    drop swp.ph${phase}b $x [expr {$ysp + 0.42}]
}
# switch guard rings to their rails at both ends and in the middle
foreach side {-1 1} {
    foreach {y name} [list $ysn swn.vss $ysp swp.vdd] {
        tie [expr {$side * 6.32}] $y [expr {$side * 6.15}]
        rect metal1 [expr {$side * 6.15}] [expr {$y - 0.2}] [expr {$side * 6.95}] [expr {$y + 0.2}]
        via1 [expr {$side * 6.75}] $y
        drop $name [expr {$side * 6.75}] $y
    }
}
strap swn.vss 0 [expr {$ysn - 0.84}]
strap swp.vdd 0 [expr {$ysp + 0.865}]

# CMFB capacitors, the left ones flipped so the halves mirror
place csp cap_mim_m3_1 -18 93.0 {w 10 l 10} flip
place crp cap_mim_m3_1 -5.5 91.6 {w 7.1 l 7.1} flip
place crn cap_mim_m3_1 5.5 91.6 {w 7.1 l 7.1}
place csn cap_mim_m3_1 18 93.0 {w 10 l 10}
foreach side {-1 1} p {p n} {
    rise cm.cr${p}_out [expr {$side * 4.5}] 88.65
    rise cm.cr${p}_ctrl [expr {$side * 9.72}] 88.25
    rise cm.out$p [expr {$side * 16}] 88.6
    rise cm.ctrl [expr {$side * 23.67}] 88.2
}

# Miller capacitors and nulling resistors on the flanks. The left column is
# flipped so that both bottom-plate strips face outward and each resistor meets
# its top plate on m4.
place ccp cap_mim_m3_1 -55.6 49.0 {w 22.36 l 22.36 ny 4} flip
place ccn cap_mim_m3_1 55.6 49.0 {w 22.36 l 22.36 ny 4}
place rzp res_high_po_0p35 -41.8 69.1 {l 32}
place rzn res_high_po_0p35 41.8 70.1 {l 32}
foreach {side y first out} {-1 69.1 load.d1p milp.outp 1 70.1 load.d1n miln.outn} {
    set x [expr {$side * 41.8}]
    via1 $x [expr {$y - 16.6}]
    drop $first $x [expr {$y - 16.6}]

    # inner side of the guard ring on an m2 strap down to two vss tracks
    set inner [expr {$x - $side * 0.74}]
    for {set k -4} {$k <= 4} {incr k} { stitch $inner [expr {$y + $k * 4.66}] }
    drop hi.vss $inner [expr {$y + 18.64}]
    drop swn.vss $inner $track(swn.vss)

    # top terminal up to m4 and across to the top plate
    via1 $x [expr {$y + 16.3}]
    rect metal2 [expr {$x - 0.15}] [expr {$y + 16.3}] [expr {$x + 0.15}] [expr {$y + 17.35}]
    square via2 $x [expr {$y + 17.0}] 0.14
    rect metal3 [expr {$x - 0.2}] [expr {$y + 16.8}] [expr {$x + 0.2}] [expr {$y + 17.9}]
    square via3 $x [expr {$y + 17.7}] 0.16
    rect metal4 [expr {$x - $side * 0.3}] [expr {$y + 17.4}] [expr {$side * 44.5}] [expr {$y + 18.0}]

    # bottom plate strip down under the array to the output
    set xs [expr {$side * 67.45}]
    rect metal4 [expr {$xs - 0.26}] -1.3 [expr {$xs + 0.26}] 1.2
    square via3 $xs -1.0 0.16
    reach $out $xs
}

# trunks
trunk -39 milp.outp top.outp load.outp cm.outp
trunk 39 miln.outn top.outn load.outn cm.outn
trunk -30 top.pfix load.pfix
trunk 30 top.pcm load.pcm
trunk -26 sink.ibias top.ibias cm.ibias
trunk 26 sink.ctrl cm.ctrl
trunk -14.4 top.tail hi.tail
trunk -13.2 lo.d1p hi.d1p load.d1p
trunk 13.2 lo.d1n hi.d1n load.d1n
trunk -12 lo.inp hi.inp
trunk 12 lo.inn hi.inn
trunk 14.4 base.vss lo.vss hi.vss swn.vss
trunk -10.8 rail.vdd swp.vdd

# tracks over what lands on them
draw_tracks

# ports and the inner nets that benches reach
proc tag {label where port} {
    global track span
    set x [tcl::mathfunc::min {*}$span($where)]
    set y $track($where)
    box [um [expr {$x - 0.2}]] [um [expr {$y - 0.15}]] [um [expr {$x + 0.2}]] [um [expr {$y + 0.15}]]
    label $label c metal3
    if {$port} { port make }
}
foreach {label where} {inp lo.inp inn lo.inn outp top.outp outn top.outn vcm cm.vcm ibias top.ibias
                       ph1 swn.ph1 ph1b swp.ph1b ph2 swn.ph2 ph2b swp.ph2b vdd rail.vdd vss base.vss} {
    tag $label $where 1
}
foreach {label where} {ctrl sink.ctrl tail top.tail d1p lo.d1p d1n lo.d1n} {
    tag $label $where 0
}

select top cell
gds write ../kolvi_ota.gds
cellname delete "(UNNAMED)"
writeall force
quit -noprompt
