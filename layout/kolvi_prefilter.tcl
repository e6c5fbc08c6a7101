# kolvi_prefilter layout from the kit's device generators, run headless from the project root
source [file normalize layout/draw.tcl]
set out [file normalize build/layout/kolvi_prefilter]
file delete -force $out
file mkdir $out
cd $out
load kolvi_prefilter
snap internal

proc via4 {x y} {
    square metal4 $x $y 0.59
    square via4 $x $y 0.59
    square metal5 $x $y 0.8
}

# guard ring contact up to m2
proc tie {x y} {
    square mcon $x $y 0.085
    via1 $x $y
}

# place a generated device with its centre at (x, y)
proc place {name device x y params {turn ""}} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$params
    select cell $name
    if {$turn eq "flip"} { sideways }
    # box values are in internal units, 200 to the um
    lassign [box values] x1 y1 x2 y2
    move to [um [expr {$x - ($x2 - $x1) / 400.0}]] [um [expr {$y - ($y2 - $y1) / 400.0}]]
    select clear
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

# m4 from a track up to a y, into a capacitor plate or strip
proc rise {name x top} {
    global track
    square via3 $x $track($name) 0.16
    rect metal4 [expr {$x - 0.3}] [expr {$track($name) - 0.3}] [expr {$x + 0.3}] $top
    reach $name $x
}

# trunk positions in the gate and capacitor columns
array set column {
    cap_vssp 38.83 outp 42.4 inp 43.6 midp 44.8
    midn 81.2 inn 82.4 outn 83.6 cap_vssn 87.37
}

# resistor row: 82 segments of the kit's 0.35 um high-resistance poly, the two legs interleaved
# P N P N with a dummy at each end. Position p runs from -1 to 80, and the tenfold section takes
# 0 to 35 and 44 to 79 about the fast section, so both sections share one centroid.
set ry 0
place rows res_high_po_0p35 0 $ry {l 70.15 nx 82}

proc segment {p} { return [expr {($p - 39.5) * 0.83}] }

# chain a leg's segments end to end, entering at the bottom of the first
set terminals {}
proc chain {positions first inner last} {
    global terminals
    set n [llength $positions]
    lappend terminals bottom $first [lindex $positions 0]
    for {set k 1} {$k < $n} {incr k} {
        set end [expr {$k % 2 ? "top" : "bottom"}]
        lappend terminals $end $inner$k [lindex $positions [expr {$k - 1}]] $end $inner$k [lindex $positions $k]
    }
    lappend terminals [expr {$n % 2 ? "top" : "bottom"}] $last [lindex $positions end]
}

foreach {leg input middle output tenfold fast} {0 inp midp outp rsp rp 1 inn midn outn rsn rn} {
    set positions {}
    for {set p [expr {44 + $leg}]} {$p < 80} {incr p 2} { lappend positions $p }
    for {set p $leg} {$p < 36} {incr p 2} { lappend positions $p }
    chain $positions $input $tenfold $middle
    chain [list [expr {36 + $leg}] [expr {38 + $leg}] [expr {40 + $leg}] [expr {42 + $leg}]] $middle $fast $output
}

# Neighbours in a leg join on m2 at their contacts, the P leg's nearer the end of the contact than
# the N leg's, so each bar clears the contact of the other leg between them. The other nets go down
# to m3 tracks below the row, packed into as few levels as the spans allow, and level 0 is vss.
proc contact {end p} {
    global ry
    set depth [expr {$p % 2 ? 35.3 : 36.85}]
    return [expr {$end eq "top" ? $ry + $depth : $ry - $depth}]
}

foreach {end net p} $terminals {
    via1 [segment $p] [contact $end $p]
    lappend reaches($end,$net) $p
}
set spans {}
foreach key [array names reaches] {
    lassign [split $key ,] end net
    lassign $reaches($key) first second
    if {[llength $reaches($key)] == 2 && abs($first - $second) == 2 && ![info exists column($net)]} {
        set y [contact $end $first]
        rect metal2 [segment $first] [expr {$y - 0.2}] [segment $second] [expr {$y + 0.2}]
        continue
    }
    set xs [lmap p $reaches($key) {segment $p}]
    if {[info exists column($net)]} { lappend xs $column($net) }
    lappend spans [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $net]
}

track res.bottom.vss [expr {$ry - 38.6}]
set levels {}
foreach item [lsort -real -index 0 $spans] {
    lassign $item x1 x2 net
    set level 0
    while {$level < [llength $levels] && [lindex $levels $level] > $x1 - 1.0} { incr level }
    if {$level == [llength $levels]} { lappend levels $x2 } else { lset levels $level $x2 }
    track res.bottom.$net [expr {$ry - 39.4 - 0.8 * $level}]
    foreach p $reaches(bottom,$net) { drop res.bottom.$net [segment $p] [contact bottom $p] }
}

# dummies shorted to the guard ring, which goes to vss at both bottom corners
foreach side {-1 1} {
    foreach y [list [expr {$ry + 36.6}] [expr {$ry - 36.6}]] {
        square mcon [expr {$side * 34.355}] $y 0.085
        rect metal1 [expr {$side * 34.555}] [expr {$y - 0.2}] [expr {$side * 33.49}] [expr {$y + 0.2}]
    }
    via1 [expr {$side * 34.355}] [expr {$ry - 36.6}]
    drop res.bottom.vss [expr {$side * 34.355}] [expr {$ry - 36.6}]
}

# bypass transmission gates of the tenfold section, one pair a leg, mirrored
array set gates {nfet slow_b pfet slow}

set yg -20
track gp.inp [expr {$yg + 3.0}]
track gp.midp [expr {$yg - 3.0}]
track gn.inn [expr {$yg + 3.0}]
track gn.midn [expr {$yg - 3.0}]
track gate.slow_b [expr {$yg + 8.0}]
track gate.slow [expr {$yg + 8.8}]
track gate.vdd [expr {$yg - 8.5}]

foreach {name kind x side pair input middle} {
    np nfet 46.75 -1 gp inp midp
    pp pfet 56.0 -1 gp inp midp
    pn pfet 69.41 1 gn inn midn
    nn nfet 78.66 1 gn inn midn
} {
    if {$kind eq "nfet"} {
        place $name nfet_01v8_lvt $x $yg {w 12.5 l 0.15 nf 4}
        set strips 4
        set pitch 0.48
    } else {
        place $name pfet_01v8_lvt $x $yg {w 12.5 l 0.35 nf 16}
        set strips 16
        set pitch 0.64
    }

    # diffusion strips, alternately the input and the middle node
    for {set k 0} {$k <= $strips} {incr k} {
        set xs [expr {$x + ($k - $strips / 2) * $pitch}]
        if {$k % 2 == 0} {
            via1 $xs [expr {$yg + 2.0}]
            drop $pair.$input $xs [expr {$yg + 2.0}]
        } else {
            via1 $xs [expr {$yg - 2.0}]
            drop $pair.$middle $xs [expr {$yg - 2.0}]
        }
    }

    set gate gate.$gates($kind)
    if {$kind eq "nfet"} {
        # At this length the generator puts every other gate contact at the bottom, so a
        # runner outside the guard ring joins the two rows of contacts.
        set xo [expr {$x + $side * 2.0}]
        rect metal1 [expr {$x + $side * 1.75}] [expr {$yg - 6.64}] $xo [expr {$yg + 6.64}]
        rect metal1 $xo [expr {$yg + 6.41}] [expr {$x - $side * 0.865}] [expr {$yg + 6.64}]
        rect metal1 $xo [expr {$yg - 6.64}] [expr {$x - $side * 0.865}] [expr {$yg - 6.41}]
        via1 [expr {$x - $side * 0.24}] [expr {$yg + 6.61}]
        drop $gate [expr {$x - $side * 0.24}] [expr {$yg + 6.61}]
        tie $x [expr {$yg - 7.035}]
        drop res.bottom.vss $x [expr {$yg - 7.035}]
    } else {
        # both rows of gate contacts barred, as a lone contact is under the m1 minimum area
        rect metal1 [expr {$x - 4.955}] [expr {$yg + 6.455}] [expr {$x + 4.955}] [expr {$yg + 6.685}]
        rect metal1 [expr {$x - 4.955}] [expr {$yg - 6.685}] [expr {$x + 4.955}] [expr {$yg - 6.455}]
        via1 $x [expr {$yg + 6.655}]
        drop $gate $x [expr {$yg + 6.655}]
        foreach dx {-3.2 0 3.2} {
            tie [expr {$x + $dx}] [expr {$yg - 7.08}]
            drop gate.vdd [expr {$x + $dx}] [expr {$yg - 7.08}]
        }
    }
}

# common-mode capacitors above the gates, the left one flipped so the two mirror, bottom
# plates on vss through the outer strips
set ycm 12
place ccp cap_mim_m3_1 50.5 $ycm {w 22 l 22} flip
place ccn cap_mim_m3_1 75.7 $ycm {w 22 l 22}
rise res.bottom.vss $column(cap_vssp) [expr {$ycm - 10.5}]
rise res.bottom.vss $column(cap_vssn) [expr {$ycm - 10.5}]

# leg ends to the gates and the capacitors
trunk $column(inp) res.bottom.inp gp.inp
trunk $column(midp) res.bottom.midp gp.midp
trunk $column(inn) res.bottom.inn gn.inn
trunk $column(midn) res.bottom.midn gn.midn
rise res.bottom.outp $column(outp) [expr {$ycm - 10.0}]
rise res.bottom.outn $column(outn) [expr {$ycm - 10.0}]

# Differential capacitor: sixteen 29.5 um units in four rows, top plates on outp where row and
# column add up even and on outn elsewhere. The pitch keeps every capacitor 1.34 um from the
# unrelated bottom plates around it (capm.11).
set xa -20.32
set ya 53.4
set right_spine 94.49
foreach net {outp outn} { set straps($net) {} }
for {set r 0} {$r < 4} {incr r} {
    set yc [expr {$ya + $r * 31.2}]
    set strap(outp) [expr {$yc - 7.0}]
    set strap(outn) [expr {$yc + 7.0}]
    set vias(outp) {}
    set vias(outn) {}
    for {set c 0} {$c < 4} {incr c} {
        set xc [expr {$xa + $c * 32.5}]
        set top [expr {($r + $c) % 2 ? "outn" : "outp"}]
        set bottom [expr {$top eq "outp" ? "outn" : "outp"}]
        place cd$r$c cap_mim_m3_1 $xc $yc {w 29.5 l 29.5}
        via4 $xc $strap($top)
        lappend vias($top) $xc
        via4 [expr {$xc + 15.77}] $strap($bottom)
        lappend vias($bottom) [expr {$xc + 15.77}]
    }

    # m5 straps over the row, outp to the left spine and outn to the right one. The right spine
    # is on m4, so the outp straps can reach the last column's strips above it.
    rect metal5 [expr {$xa - 15.68}] [expr {$strap(outp) - 0.8}] \
        [expr {[tcl::mathfunc::max {*}$vias(outp)] + 0.8}] [expr {$strap(outp) + 0.8}]
    rect metal5 [expr {[tcl::mathfunc::min {*}$vias(outn)] - 0.8}] [expr {$strap(outn) - 0.8}] \
        [expr {$right_spine + 0.8}] [expr {$strap(outn) + 0.8}]
    # A last strip on outn is too close for a via of its own and joins the spine on m4.
    if {$bottom eq "outn"} {
        rect metal4 [expr {$xc + 16.36}] [expr {$strap(outn) - 0.59}] $right_spine [expr {$strap(outn) + 0.59}]
    } else {
        via4 $right_spine $strap(outn)
    }
    lappend straps(outp) $strap(outp)
    lappend straps(outn) $strap(outn)
}
rect metal5 [expr {$xa - 15.68}] [expr {[lindex $straps(outp) 0] - 0.8}] \
    [expr {$xa - 13.68}] [expr {[lindex $straps(outp) end] + 0.8}]

# array to the common-mode capacitors
via4 52.0 $ycm
rect metal5 51.2 $ycm 52.8 [lindex $straps(outp) 0]
via4 70.0 $ycm
via4 $right_spine $ycm
rect metal5 69.2 [expr {$ycm - 0.8}] [expr {$right_spine + 0.8}] [expr {$ycm + 0.8}]
rect metal4 [expr {$right_spine - 0.59}] $ycm [expr {$right_spine + 0.59}] [lindex $straps(outn) end]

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
foreach {label where} {inp res.bottom.inp inn res.bottom.inn outp res.bottom.outp outn res.bottom.outn
                       slow gate.slow slow_b gate.slow_b vdd gate.vdd vss res.bottom.vss} {
    tag $label $where 1
}
foreach {label where} {midp res.bottom.midp midn res.bottom.midn} {
    tag $label $where 0
}

select top cell
gds write ../kolvi_prefilter.gds
cellname delete "(UNNAMED)"
writeall force
quit -noprompt
