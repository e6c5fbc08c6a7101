# kolvi_clkgen layout from the kit's cells and device generators, run headless from the project root
source [file normalize layout/draw.tcl]
set out [file normalize build/layout/kolvi_clkgen]
file delete -force $out
file mkdir $out
cd $out
addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
load kolvi_clkgen
snap internal

# pads run 0.32 um along y for the via's wider end enclosure
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square via1 $x $y 0.13
}

proc contact {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square mcon $x $y 0.085
}

# place a generated device with its centre at (x, y)
proc place {name device x y params {flip 0}} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$params
    select cell $name
    if {$flip} { sideways }
    # box values are in internal units, 200 to the um
    lassign [box values] x1 y1 x2 y2
    move to [um [expr {$x - ($x2 - $x1) / 400.0}]] [um [expr {$y - ($y2 - $y1) / 400.0}]]
    select clear
}

# kit cell in the row with its left edge at x. Magic moves a cell by its bounding box,
# which the n-well widens by 0.19 um a side and the rails lower by 0.24 um.
proc cell {name type x flip} {
    box 0 0 0 0
    getcell sky130_fd_sc_hd__$type
    identify $name
    if {$flip} { sideways }
    move to [um [expr {$x - 0.19}]] [um -0.24]
    select clear
}

# m2 strap from a via at (x, y) to a track, narrower than the shared one to fit the cell row, with a pad at the via2
proc drop {name x y} {
    global track
    set ty $track($name)
    set end [expr {$ty > $y ? $ty + 0.2 : $ty - 0.2}]
    rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $end
    rect metal2 [expr {$x - 0.14}] [expr {$ty - 0.19}] [expr {$x + 0.14}] [expr {$ty + 0.19}]
    square via2 $x $ty 0.14
    reach $name $x
}

# kit cell pin on li up to a track
proc pin {name x y} {
    contact $x $y
    via1 $x $y
    drop $name $x $y
}

# port label on metal
proc mark {name x y layer} {
    box [um [expr {$x - 0.08}]] [um [expr {$y - 0.08}]] [um [expr {$x + 0.08}]] [um [expr {$y + 0.08}]]
    label $name c $layer
    port make
}

# m4 from a track up into a capacitor's top plate
proc rise {name x top} {
    global track
    square via3 $x $track($name) 0.16
    rect metal4 [expr {$x - 0.3}] [expr {$track($name) - 0.3}] [expr {$x + 0.3}] $top
    reach $name $x
}

# tracks over the row, both phases' nets of one kind at one height
track clk 3.6
track clock_n 4.4
track enable2 5.2
track enable1 6.0
foreach {net y} {early%_n 6.8 late%_n 7.6 lag% 8.4 gap% 9.2 slow_lag% 10.0 slow_gap% 10.8} {
    foreach phase {1 2} { track [string map [list % $phase] $net] $y }
}
track vdd 11.6
track vss 12.4

# pins of the kit's cells from the cell's left edge, unflipped
array set pins {
    inv_1 {A {0.485 1.195} Y {0.885 1.9}}
    buf_1 {A {0.275 1.17} X {1.16 2.0}}
    nand2_1 {A {1.105 1.2} B {0.26 1.19} Y {0.7 2.0}}
}

# row: the clock inverter in the middle, then each phase path mirrored out to its end tap,
# phase 1 on the left; a tap on each side of the middle keeps every cell within 15 um of one
cell clock_inv inv_1 -0.69 0
pin clk -0.205 1.195
pin clock_n 0.195 1.9

set slots {
    nand nand2_1 {A in B enable% Y early%_n}
    ph inv_1 {A early%_n Y ph%}
    phb buf_1 {A early%_n X ph%b}
    late inv_1 {A lag% Y late%_n}
    phd inv_1 {A late%_n Y ph%d}
    phdb buf_1 {A late%_n X ph%db}
    enable inv_1 {A gap% Y enable#}
}
foreach side {-1 1} phase {1 2} other {2 1} in {clk clock_n} {
    set flip [expr {$side < 0}]
    cell tap_mid$phase tapvpwrvgnd_1 [expr {$side > 0 ? 0.69 : -1.15}] $flip
    set x 1.15
    foreach {role type nets} $slots {
        cell $role$phase $type [expr {$side > 0 ? $x : -$x - 1.38}] $flip
        foreach {port net} $nets {
            set net [string map [list % $phase # $other in $in] $net]
            lassign [dict get $pins($type) $port] dx y
            set px [expr {$side * ($x + $dx)}]
            if {[string match ph* $net]} {
                contact $px $y
                mark $net $px $y metal1
            } else {
                pin $net $px $y
            }
        }
        set x [expr {$x + 1.38}]
    }
    cell tap_end$phase tapvpwrvgnd_1 [expr {$side > 0 ? $x : -$x - 0.46}] $flip

    # rails to their tracks through the taps
    via1 [expr {$side * 0.92}] 0
    drop vss [expr {$side * 0.92}] 0
    via1 [expr {$side * ($x + 0.23)}] 2.72
    drop vdd [expr {$side * ($x + 0.23)}] 2.72
}

# RC delays, each phase's mirrored about the middle. The resistor segments stand in columns
# outside the row with both ends of each chain at the bottom, their guard rings on the vss rail.
set yn 14.1
set yp 17.1
foreach side {-1 1} phase {1 2} {
    set flip [expr {$side > 0}]
    foreach {kind xr l n from} {lag 14.2 25 4 early gap 19.93 27.5 6 late} {
        set ring [expr {$l / 2.0 + 2.645}]
        place r$kind$phase res_high_po_0p35 [expr {$side * $xr}] $ring [list l $l nx $n]
        set ybot 1.645
        set ytop [expr {2 * $ring - $ybot}]
        set xs {}
        for {set k 0} {$k < $n} {incr k} {
            lappend xs [expr {$side * ($xr + ($k - ($n - 1) / 2.0) * 0.83)}]
        }

        # segments in series, straps alternating top and bottom
        for {set k 1} {$k < $n} {incr k} {
            set y [expr {$k % 2 ? $ytop : $ybot}]
            rect metal1 [expr {[lindex $xs [expr {$k - 1}]] - $side * 0.125}] [expr {$y - 0.3}] \
                [expr {[lindex $xs $k] + $side * 0.125}] [expr {$y + 0.3}]
        }
        via1 [lindex $xs 0] $ybot
        drop $from${phase}_n [lindex $xs 0] $ybot
        via1 [lindex $xs end] $ybot
        drop slow_$kind$phase [lindex $xs end] $ybot

        foreach x $xs { square mcon $x 0 0.085 }
    }
    rect metal1 [expr {$side * 11.27}] -0.24 [expr {$side * 23.1}] 0.24

    # long-channel inverters, p over n, sources tied to their rings
    foreach {kind xc} {lag 3.0 gap 7.3} {
        set x [expr {$side * $xc}]
        place n$kind$phase nfet_01v8 $x $yn {w 0.42 l 1}
        place p$kind$phase pfet_01v8 $x $yp {w 0.42 l 1}
        rect metal1 [expr {$x - 0.115}] [expr {$yn + 0.37}] [expr {$x + 0.115}] [expr {$yp - 0.415}]
        foreach y [list $yn $yp] {
            rect metal1 [expr {$x - $side * 1.33}] [expr {$y - 0.16}] [expr {$x - $side * 0.53}] [expr {$y + 0.16}]
            square mcon [expr {$x - $side * 1.215}] $y 0.085
        }
        via1 [expr {$x - $side * 1.215}] $yp
        drop vdd [expr {$x - $side * 1.215}] $yp
        via1 [expr {$x - $side * 0.645}] $yn
        drop vss [expr {$x - $side * 0.645}] $yn
        via1 $x [expr {$yn - 0.485}]
        drop slow_$kind$phase $x [expr {$yn - 0.485}]
        via1 [expr {$x + $side * 0.645}] $yn
        via1 [expr {$x + $side * 0.645}] $yp
        drop $kind$phase [expr {$x + $side * 0.645}] $yp
    }

    # capacitors above, top plates outward, bottom plates joined on m3 to the vss track
    place clag$phase cap_mim_m3_1 [expr {$side * 4.93}] 22.7 {w 7 l 7} $flip
    place cgap$phase cap_mim_m3_1 [expr {$side * 5.93}] 32.3 {w 9 l 9} $flip
    rise slow_lag$phase [expr {$side * 5.0}] 19.8
    rise slow_gap$phase [expr {$side * 10.2}] 28.4
    rect metal3 [expr {$side * 0.5}] 12.2 [expr {$side * 0.8}] 37.0
}

# tracks over what lands on them
draw_tracks

# ports on their tracks
foreach name {clk vdd vss} {
    mark $name [tcl::mathfunc::min {*}$span($name)] $track($name) metal3
}

select top cell
gds write ../kolvi_clkgen.gds
cellname delete "(UNNAMED)"
writeall force
quit -noprompt
