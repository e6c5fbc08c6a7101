# kolvi_bias layout from the kit's device generators, run headless from the project root
source [file normalize layout/draw.tcl]
set out [file normalize build/layout/kolvi_bias]
file delete -force $out
file mkdir $out
cd $out
load kolvi_bias
snap internal

# m1 from a device pin across to its guard ring, along x or y
proc tie {x y inner {axis x}} {
    if {$axis eq "y"} {
        rect metal1 [expr {$x - 0.2}] $inner [expr {$x + 0.2}] [expr {$y + ($y > $inner ? 0.165 : -0.165)}]
    } else {
        rect metal1 $inner [expr {$y - 0.2}] [expr {$x + ($x > $inner ? 0.165 : -0.165)}] [expr {$y + 0.2}]
    }
    square mcon $x $y 0.085
}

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
    # box values are in internal units, 200 to the um
    lassign [box values] x1 y1 x2 y2
    move to [um [expr {$x - ($x2 - $x1) / 400.0}]] [um [expr {$y - ($y2 - $y1) / 400.0}]]
    select clear
}

proc strap {name x y} {
    stitch $x $y
    drop $name $x $y
}

# tracks, top to bottom
track vdd 6.0
foreach {net y} {kick -6.2 ibias_a -7.2 ibias_b -8.2 ngate -9.2 pgate -10.2} { track $net $y }
track degen -19.5
track vss -20.5

# PMOS mirror, turned so that the 8 um gates run up the row. Sources face the vdd track above,
# drains the tracks below, and one m1 bar across the row's middle joins every gate but the dummies'.
set yp 0
set units {dummy a b a b p1 s2 p2 b a b a dummy}
array set drains {a ibias_a b ibias_b p1 ngate s2 kick p2 pgate}
for {set i 0} {$i < 13} {incr i} {
    set unit [lindex $units $i]
    set x [expr {($i - 6) * 3.66}]
    place mirror$i pfet_01v8 $x $yp {w 2 l 8 nf 1} r90
    via1 $x [expr {$yp + 4.145}]
    drop vdd $x [expr {$yp + 4.145}]
    tie $x [expr {$yp + 4.715}] [expr {$yp + 4.145}] y

    if {$unit eq "dummy"} {
        foreach side {-1 1} {
            rect metal1 [expr {$x - 1.436}] [expr {$yp + $side * 3.9}] [expr {$x + 1.436}] [expr {$yp + $side * 4.26}]
        }
        continue
    }

    via1 $x [expr {$yp - 4.145}]
    drop $drains($unit) $x [expr {$yp - 4.145}]
}

# gate bar, and P2's drain down to it
rect metal1 [expr {-18.3 - 1.436}] [expr {$yp - 0.15}] [expr {18.3 + 1.436}] [expr {$yp + 0.15}]
rect metal1 [expr {3.66 - 0.15}] [expr {$yp - 4.145}] [expr {3.66 + 0.15}] $yp

# beta-multiplier pair, N2 N2 N1 N2 N2 between dummies, drains facing the centre
set xn -13
set yn -15
set pair {dummy n2 n2 n1 n2 n2 dummy}
for {set i 0} {$i < 7} {incr i} {
    set unit [lindex $pair $i]
    set x [expr {$xn + ($i - 3) * 3.43}]
    place pair$i nfet_01v8 $x $yn {w 5 l 2 nf 1}

    if {$unit eq "dummy"} {
        set side [expr {$i == 0 ? -1 : 1}]
        foreach dir {-1 1} {
            rect metal1 [expr {$x - 1.26}] [expr {$yn + $dir * 2.45}] [expr {$x + 1.26}] [expr {$yn + $dir * 2.89}]
        }
        tie [expr {$x + $side * 1.715}] $yn [expr {$x + $side * 1.03}]
        via1 [expr {$x - $side * 1.145}] [expr {$yn - 2.0}]
        drop vss [expr {$x - $side * 1.145}] [expr {$yn - 2.0}]
        continue
    }

    set facing [expr {$i < 3 ? 1 : -1}]
    set drain [expr {$x + $facing * 1.145}]
    set source [expr {$x - $facing * 1.145}]
    via1 $source [expr {$yn - 2.0}]
    if {$unit eq "n1"} {
        rect metal1 [expr {$drain - 0.115}] [expr {$yn + 2.0}] [expr {$drain + 0.115}] [expr {$yn + 2.89}]
        tie [expr {$source - $facing * 0.57}] $yn $source
        drop vss $source [expr {$yn - 2.0}]
    } else {
        via1 $drain [expr {$yn + 2.0}]
        drop pgate $drain [expr {$yn + 2.0}]
        drop degen $source [expr {$yn - 2.0}]
    }
}

# gate bar along the top contacts, over the guard ring between units
rect metal1 [expr {$xn - 2 * 3.43 - 0.98}] [expr {$yn + 2.66}] [expr {$xn + 2 * 3.43 + 0.98}] [expr {$yn + 2.89}]
via1 [expr {$xn + 1.715}] [expr {$yn + 2.775}]
drop ngate [expr {$xn + 1.715}] [expr {$yn + 2.775}]

# guard rings to vss
for {set j 0} {$j < 8} {incr j} {
    strap vss [expr {$xn + ($j - 3.5) * 3.43}] [expr {$yn - 3.285}]
}

# degeneration, four bars in one guard ring joined end to end
set yr -23.5
place degen res_high_po_0p35 0 $yr {l 46.5 nx 4} r90
rect metal1 23.195 [expr {$yr - 1.37}] 25.3 [expr {$yr - 0.29}]
rect metal1 23.195 [expr {$yr + 0.29}] 25.3 [expr {$yr + 1.37}]
rect metal1 -25.3 [expr {$yr - 0.54}] -23.195 [expr {$yr + 0.54}]
via1 -24.25 [expr {$yr - 1.245}]
drop degen -24.25 [expr {$yr - 1.245}]
tie -24.25 [expr {$yr + 1.985}] [expr {$yr + 1.245}] y
# Keep these straps clear of the capacitor, because a via2 within 0.1 um of its plate breaks capm.8.
foreach x {-16 -8 0 8 12} { strap vss $x [expr {$yr + 1.985}] }

# start-up leg apart from the core, the injector above the leak
set xleg 7.5
set yinj -13.0
place injector pfet_01v8 $xleg $yinj {w 0.42 l 4 nf 1}
tie [expr {$xleg - 2.715}] $yinj [expr {$xleg - 2.145}]
via1 [expr {$xleg - 2.145}] $yinj
drop vdd [expr {$xleg - 2.145}] $yinj
via1 [expr {$xleg + 2.145}] $yinj
drop ngate [expr {$xleg + 2.145}] $yinj
via1 [expr {$xleg + 1.5}] [expr {$yinj + 0.53}]
drop kick [expr {$xleg + 1.5}] [expr {$yinj + 0.53}]

set yleak -18.0
place leak nfet_01v8 $xleg $yleak {w 0.42 l 1 nf 1}
rect metal1 [expr {$xleg - 0.76}] $yleak [expr {$xleg - 0.3}] [expr {$yleak + 0.6}]
tie [expr {$xleg - 1.215}] $yleak [expr {$xleg - 0.645}]
via1 [expr {$xleg + 0.645}] $yleak
drop kick [expr {$xleg + 0.645}] $yleak
strap vss $xleg [expr {$yleak - 0.995}]

# kick capacitor, bottom plate on the vss track and top plate on m4 from the kick track
set xc 20
set yc -15.6
place kicker cap_mim_m3_1 $xc $yc {w 10 l 10}
reach vss [expr {$xc - 4}]
square via3 18 $track(kick) 0.16
rect metal4 17.7 [expr {$yc + 3}] 18.3 [expr {$track(kick) + 0.3}]
reach kick 18

# tracks over what lands on them
draw_tracks

# ports, and the start-up nets that the bench sets
proc tag {name port} {
    global track span
    set x [tcl::mathfunc::min {*}$span($name)]
    set y $track($name)
    box [um [expr {$x - 0.2}]] [um [expr {$y - 0.15}]] [um [expr {$x + 0.2}]] [um [expr {$y + 0.15}]]
    label $name c metal3
    if {$port} { port make }
}
foreach name {ibias_a ibias_b vdd vss} { tag $name 1 }
foreach name {ngate kick} { tag $name 0 }

select top cell
gds write ../kolvi_bias.gds
cellname delete "(UNNAMED)"
writeall force
quit -noprompt
