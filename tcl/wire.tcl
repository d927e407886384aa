namespace eval scdoze {
    variable widths {m1 0.16 m2 0.20 poly 0.13}
    variable sides {m1 0.09 m2 0.105 poly 0.09}
}

proc scdoze::rect {layer x1 y1 x2 y2} {
    tap_check $layer
    side_check $layer $x1 $x2
    paint_box $layer $x1 $y1 $x2 $y2
}

# Keep wiring off the cell's sides, half a spacing rule away as in the kit.
# Only the rails reach the sides.
proc scdoze::side_check {layer x1 x2} {
    variable sides
    variable width
    if {![dict exists $sides $layer]} {
        return
    }
    set gap [dict get $sides $layer]
    if {min($x1, $x2) < $gap - 0.0025 || max($x1, $x2) > $width - $gap + 0.0025} {
        error "scdoze: $layer from [um $x1] to [um $x2] comes within $gap um of the cell's sides"
    }
}

# A Manhattan path through the points, ?-w WIDTH? x1 y1 x2 y2 ..., squared
# off half a width past every point so that corners and ends are filled.
proc scdoze::path {layer args} {
    variable widths
    set width [dict get $widths $layer]
    if {[lindex $args 0] eq "-w"} {
        set width [lindex $args 1]
        set args [lrange $args 2 end]
    }
    if {[llength $args] < 4 || [llength $args] % 2} {
        error "scdoze: $layer path needs two or more points, not \"$args\""
    }
    foreach value $args {
        if {![string is double -strict $value]} {
            error "scdoze: $layer path: \"$value\" is not a coordinate"
        }
    }
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $args 0 1] break
    foreach {x2 y2} [lrange $args 2 end] {
        if {abs($x1 - $x2) > 0.0025 && abs($y1 - $y2) > 0.0025} {
            error "scdoze: $layer path turns at an angle from [um $x1],[um $y1] to [um $x2],[um $y2]"
        }
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
        set x1 $x2
        set y1 $y2
    }
}

proc scdoze::m1 {args} {
    path m1 {*}$args
}

proc scdoze::m2 {args} {
    path m2 {*}$args
}

proc scdoze::poly {args} {
    path poly {*}$args
}

# Poly from the top of an NMOS gate to the bottom of the PMOS gate above it
proc scdoze::column {nmos pmos {nfinger 0} {pfinger 0}} {
    set x [gate $nmos $nfinger]
    if {abs($x - [gate $pmos $pfinger]) > 0.0025} {
        error "scdoze: $nmos and $pmos are not in one column"
    }
    if {[dict get [info_of $nmos] l] != [dict get [info_of $pmos] l]} {
        error "scdoze: $nmos and $pmos differ in gate length"
    }
    set half [half_length $nmos]
    rect poly [expr {$x - $half}] [lindex [poly_ends $nmos] 1] \
        [expr {$x + $half}] [lindex [poly_ends $pmos] 0]
}

# Gate contact centred on x y: 0.30 um of poly around the cut (Cnt.d) and a
# Metal1 pad with its 0.05 um end caps along -m1 h or v (M1.c1)
proc scdoze::pcont {x y {direction h}} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    switch -- $direction {
        h {rect m1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]}
        v {rect m1 [expr {$x - 0.08}] [expr {$y - 0.13}] [expr {$x + 0.08}] [expr {$y + 0.13}]}
        default {error "scdoze: gate contact direction must be h or v, not \"$direction\""}
    }
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

# Via1 centred on x y. Magic cuts 0.19 um from a 0.20 um via1 square. Each
# metal gets its 0.05 um end caps along its own direction (V1.c1, M2.c1):
# the default suits a horizontal Metal1 track and a vertical Metal2 drop.
# A via that lands on a lone contact needs more Metal1 (M1.d, 0.09 um2):
# square gives it 0.30 by 0.31 um, long 0.45 by 0.21 um.
proc scdoze::via {x y {m1 h} {m2 v}} {
    foreach {layer direction narrow} [list m1 $m1 0.105 m2 $m2 0.10] {
        switch -- $direction {
            h {rect $layer [expr {$x - 0.145}] [expr {$y - $narrow}] [expr {$x + 0.145}] [expr {$y + $narrow}]}
            v {rect $layer [expr {$x - $narrow}] [expr {$y - 0.145}] [expr {$x + $narrow}] [expr {$y + 0.145}]}
            square {rect $layer [expr {$x - 0.15}] [expr {$y - 0.155}] [expr {$x + 0.15}] [expr {$y + 0.155}]}
            long {rect $layer [expr {$x - 0.225}] [expr {$y - $narrow}] [expr {$x + 0.225}] [expr {$y + $narrow}]}
            default {error "scdoze: via pads are h, v, square or long, not \"$direction\""}
        }
    }
    rect via1 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

# Metal2 from one via to another along a straight line
proc scdoze::drop {x y1 y2} {
    via $x $y1
    via $x $y2
    m2 $x $y1 $x $y2
}

# Metal1 as wide as a contact's strap (0.26 um) from y1 to y2 at x, ending
# exactly there, so that a contact meets a track without a notch (M1.b)
proc scdoze::stem {x y1 y2} {
    rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# Via on track Y right over the contact band of column X, BAND n or p, with
# Metal1 as wide as the via pad between them to close the notch (M1.b)
proc scdoze::drain {x y band} {
    via $x $y h h
    set edge [expr {$band eq "n" ? [y n] + 0.08 : [y p] - 0.08}]
    rect m1 [expr {$x - 0.145}] $edge [expr {$x + 0.145}] $y
}
