# drawing helpers of the leaf scripts, all in um

proc um {v} { return [format %.3fum $v] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square metal1 $x $y 0.2
    square metal2 $x $y 0.2
    square via1 $x $y 0.13
}

# horizontal m3 tracks, drawn last over the span of what lands on them
array set track {}
array set span {}

proc track {name y} {
    global track span
    set track($name) $y
    set span($name) {}
}

proc reach {name x} {
    global span
    lappend span($name) $x
}

# m2 strap from a pin via at (x, y) to a track
proc drop {name x y} {
    global track
    set ty $track($name)
    set end [expr {$ty > $y ? $ty + 0.25 : $ty - 0.25}]
    rect metal2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $end
    square via2 $x $ty 0.14
    reach $name $x
}

proc draw_tracks {} {
    global track span
    foreach name [array names track] {
        set xs $span($name)
        if {$xs eq ""} { continue }
        rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$track($name) - 0.2}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$track($name) + 0.2}]
    }
}
