namespace eval scdoze {
    # ROW OF sg13g2_stdcell, IN UM
    variable site 0.48
    variable height 3.78
    variable vss_rail {-0.22 0.22}
    variable vdd_rail {3.56 4.00}
    variable nwell {1.75 4.17}
    variable nwell_overhang 0.24
    variable vss_tap {-0.15 0.15}
    variable vdd_tap {3.63 3.93}
    variable tap_contact 0.16        ;# contact edge from the site's left side

    # Gate zones of the gated row. The NMOS zone ends 0.31 um below the n-well
    # (NW.c) and starts 0.30 um above the pSD of the VSS tap (pSD.i). The
    # PMOS zone starts 0.31 um inside the n-well and stops where its pSD
    # clears the VDD tap.
    variable nmos_zone {0.48 1.44}
    variable pmos_zone {2.06 3.30}

    # Horizontal Metal1 tracks t3 to t7 at a 0.365 um pitch, so that a via
    # pad (0.21 um) on one track keeps 0.18 um from a wire on the next.
    # Source and drain contacts sit in one band per row, n for NMOS and p
    # for PMOS. t6 lies 0.015 um under the pitch, 0.18 um over the via pads
    # of t5 and under those of t7, and gate contacts below a 0.84 um PMOS
    # sit on g6, 0.015 um lower still (Cnt.e). pt runs over the PMOS
    # contacts 0.22 um under the VDD rail, the space that M1.e asks beside
    # the rail over more than 1 um; a contact that pt passes over ends 0.18
    # um under it, at 3.00 um. No such track is left under the NMOS
    # contacts. A via on an NMOS contact sits on nv, its square pad flush
    # with the top of the band. low and high are Metal2 tracks over the rails.
    variable tracks {
        nv 0.745  n 0.82  t3 1.16  t4 1.525  t5 1.89  g6 2.24  t6 2.255  t7 2.62  p 2.96  pt 3.26
        low 0.205  high 3.575
    }

    # VDDAO track of the always-on row, on Metal3 across the whole cell.
    # ORFS's make_tracks gives Metal3 a 0.48 um pitch. Rows are 3.78 um, not
    # a whole number of pitches, so no one height is on the block's grid in
    # every row. Always-on rows come in pairs about a shared VDD rail, the
    # lower one upright and the upper one flipped, which puts the two tracks
    # of a pair 7.56 - 2 h apart. With h = 2.82 that is 1.92 um, four
    # pitches, so both tracks of a pair lie on one Metal3 grid: on the
    # default grid from y = 0 where the pair's lower row starts at 0.06 um
    # modulo 0.48 (row 7, then every eighth row), and anywhere else with a
    # Metal3 y offset of the lower row's y + 2.82 modulo 0.48, which the
    # block's flow sets. A height of 2.88 would leave one track of every
    # pair off the grid. The tie's Metal1 pad (2.70 to 2.94) stays under pt
    # and clear of the VDD rail. The width is the kit's minimum (M3.a), which
    # keeps a Via2 or Via3 with a 0.29 um Metal3 pad on either neighbouring
    # track 0.235 um away (M3.b). The tech LEF's 2 mA/um gives it 0.4 mA.
    variable vddao_track 2.82
    variable vddao_width 0.20

    # N+ tie of the always-on n-well: diffusion as narrow as Cnt.c allows
    # and as tall as Act.d then needs, and a Metal1 pad of M1.d area that
    # stays low enough for pt to pass over it.
    variable tie_diffusion {0.30 0.42}
    variable tie_pad {0.38 0.24}

    variable cell {}
    variable kind gated
    variable work {}
    variable sites 0
    variable width 0
    variable devices {}
    variable pins {}
    variable ports {}
    variable trimmed {}
    variable ties {}
}

# Microns to the 5 nm database grid, as text for Magic
proc scdoze::um {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc scdoze::paint_box {type x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $type
}

# Start a row cell NAME that is SITES CoreSites wide, in a gated row or
# with -kind always-on in an always-on row. Devices and wiring go into a
# scratch cell that export flattens into NAME.
proc scdoze::cell {name sites args} {
    variable site
    variable cell
    variable kind
    variable work
    variable devices
    variable pins
    variable ports
    variable trimmed
    variable ties
    variable width
    variable vss_rail
    variable vdd_rail
    variable nwell
    variable nwell_overhang
    variable vss_tap
    variable tap_contact
    variable vddao_track
    variable vddao_width

    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "scdoze::cell: bad cell name \"$name\""
    }
    if {![string is integer -strict $sites] || $sites < 1} {
        error "scdoze::cell: $name: width must be a whole number of sites, not \"$sites\""
    }
    if {[llength $args] % 2} {
        error "scdoze::cell: $name: option [lindex $args end] has no value"
    }
    set row gated
    foreach {option value} $args {
        switch -- $option {
            -kind {
                if {$value ni {gated always-on}} {
                    error "scdoze::cell: $name: -kind must be gated or always-on, not \"$value\""
                }
                set row $value
            }
            default {
                error "scdoze::cell: $name: unknown option \"$option\""
            }
        }
    }
    if {$cell ne ""} {
        error "scdoze::cell: $name: cell $cell is still open"
    }
    set cell $name
    set kind $row
    set work ${name}_work
    set devices {}
    set pins {}
    set ports {}
    set trimmed {}
    set ties {}
    set scdoze::sites $sites
    set width [expr {$sites * $site}]

    if {[lsearch -exact [cellname list allcells] $work] >= 0} {
        cellname delete $work
    }
    load $work -silent
    tech unlock *

    # RAILS AND WELL
    paint_box m1 0 [lindex $vss_rail 0] $width [lindex $vss_rail 1]
    paint_box m1 0 [lindex $vdd_rail 0] $width [lindex $vdd_rail 1]
    paint_box nwell -$nwell_overhang [lindex $nwell 0] \
        [expr {$width + $nwell_overhang}] [lindex $nwell 1]

    # VSS TAP STRIP, ONE CONTACT PER SITE
    paint_box psd 0 [lindex $vss_tap 0] $width [lindex $vss_tap 1]
    set vss_middle [expr {([lindex $vss_tap 0] + [lindex $vss_tap 1]) / 2.0}]
    for {set index 0} {$index < $sites} {incr index} {
        set x [expr {$index * $site + $tap_contact}]
        paint_box psc $x [expr {$vss_middle - 0.08}] [expr {$x + 0.16}] [expr {$vss_middle + 0.08}]
    }

    if {$kind eq "gated"} {
        vdd_taps
    } else {
        set half [expr {$vddao_width / 2.0}]
        paint_box m3 0 [expr {$vddao_track - $half}] $width [expr {$vddao_track + $half}]
    }
    return $name
}

# N+ tap strip under the VDD rail with one contact per site, which ties the
# n-well to VDD. Every gated cell gets it from scdoze::cell.
proc scdoze::vdd_taps {} {
    variable cell
    variable kind
    variable site
    variable sites
    variable width
    variable vdd_tap
    variable tap_contact
    if {$cell eq ""} {
        error "scdoze: VDD taps: no cell is open"
    }
    if {$kind ne "gated"} {
        error "scdoze: $cell is an always-on cell, so its n-well is tied to VDDAO by scdoze::aotie and never to the VDD rail"
    }
    paint_box nsd 0 [lindex $vdd_tap 0] $width [lindex $vdd_tap 1]
    set vdd_middle [expr {([lindex $vdd_tap 0] + [lindex $vdd_tap 1]) / 2.0}]
    for {set index 0} {$index < $sites} {incr index} {
        set x [expr {$index * $site + $tap_contact}]
        paint_box nsc $x [expr {$vdd_middle - 0.08}] [expr {$x + 0.16}] [expr {$vdd_middle + 0.08}]
    }
}

# N+ diffusion of any kind, which would tap the n-well, is drawn in an
# always-on cell only by scdoze::aotie.
proc scdoze::tap_check {layer} {
    variable cell
    variable kind
    if {$kind eq "always-on"
            && [regexp {^(hv)?(nsd|nsc|ntap|ntapc|ntapdiff|ntapdiffcont|nsub\w*|nndiff|nnd)$} $layer]} {
        error "scdoze: $cell is an always-on cell, so it gets N+ taps ($layer) only from scdoze::aotie, which ties them to VDDAO"
    }
}

# VDDAO wiring only in an always-on cell
proc scdoze::always_on {what} {
    variable cell
    variable kind
    if {$cell eq ""} {
        error "scdoze: $what: no cell is open"
    }
    if {$kind ne "always-on"} {
        error "scdoze: $what: $cell is a $kind cell and has no VDDAO track"
    }
}

# N+ tie of the n-well to VDDAO on CoreSite -site N. Contact, Via1 and Via2
# stack at the centre of the site on the track, with Metal2 between them.
# The tie keeps PMOS diffusion Act.b away from its own diffusion at any
# height, because pSD must clear the tie and still enclose every PFET gate
# by 0.30 um (pSD.i); PMOS thus stay out of its site and 0.12 um beyond.
proc scdoze::aotie {args} {
    variable site
    variable sites
    variable width
    variable devices
    variable ties
    variable vddao_track
    variable tie_diffusion
    variable tie_pad
    variable side_clearance
    variable activ_space
    always_on "VDDAO tie"
    if {[llength $args] != 2 || [lindex $args 0] ne "-site"} {
        error "scdoze: VDDAO tie: give -site N, not \"$args\""
    }
    set number [lindex $args 1]
    if {![string is integer -strict $number]} {
        error "scdoze: VDDAO tie: -site $number is off the CoreSite grid, give a whole site number"
    }
    if {$number < 0 || $number >= $sites} {
        error "scdoze: VDDAO tie: site $number is outside the cell's $sites sites"
    }

    set x [expr {($number + 0.5) * $site}]
    set y $vddao_track
    lassign $tie_diffusion across along
    set left [expr {$x - $across / 2.0}]
    set right [expr {$x + $across / 2.0}]
    if {$left < $side_clearance - 0.0025 || $right > $width - $side_clearance + 0.0025} {
        error "scdoze: VDDAO tie on site $number: diffusion [um $left] to [um $right] comes within $side_clearance um of the cell's sides"
    }
    dict for {name data} $devices {
        if {[dict get $data type] ne "pmos"} {
            continue
        }
        lassign [diffusion_span $data] other_left other_right
        if {max($other_left - $right, $left - $other_right) < $activ_space - 0.0025} {
            error "scdoze: VDDAO tie on site $number: diffusion comes within $activ_space um of $name"
        }
    }
    foreach tie $ties {
        if {max([dict get $tie left] - $right, $left - [dict get $tie right]) < $activ_space - 0.0025} {
            error "scdoze: VDDAO tie on site $number: diffusion comes within $activ_space um of the tie on site [dict get $tie site]"
        }
    }

    paint_box nsd $left [expr {$y - $along / 2.0}] $right [expr {$y + $along / 2.0}]
    paint_box nsc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    lassign $tie_pad pad_x pad_y
    rect m1 [expr {$x - $pad_x / 2.0}] [expr {$y - $pad_y / 2.0}] [expr {$x + $pad_x / 2.0}] [expr {$y + $pad_y / 2.0}]
    stack $x $y h
    lappend ties [dict create site $number left $left right $right]
    return $number
}

# VDDAO via stack from the Metal1 point x y to the track, for a PMOS source
# or any other node on VDDAO. M1 gives the Metal1 pad of the Via1 as in
# scdoze::via. The default square holds M1.d on a contact band alone and
# still keeps 0.23 um from the straps of the next columns but one.
proc scdoze::aovia {x y {m1 square}} {
    always_on "VDDAO via at [um $x],[um $y]"
    stack $x $y $m1
}

# Via1 at x y, Metal2 to the track and Via2 onto it. The Metal2 is 0.20 um
# wide and goes on downwards until it holds M2.d (0.144 um2), so that the
# Metal2 track high can still pass over it.
proc scdoze::stack {x y m1} {
    variable vddao_track
    via $x $y $m1 v
    set top [expr {max($y, $vddao_track) + 0.145}]
    set bottom [expr {min($y, $vddao_track) - 0.145}]
    set bottom [expr {min($bottom, $top - 0.74)}]
    rect m2 [expr {$x - 0.10}] $bottom [expr {$x + 0.10}] $top
    rect via2 [expr {$x - 0.10}] [expr {$vddao_track - 0.10}] [expr {$x + 0.10}] [expr {$vddao_track + 0.10}]
}

proc scdoze::y {track} {
    variable tracks
    if {![dict exists $tracks $track]} {
        error "scdoze: no track $track, only [dict keys $tracks]"
    }
    return [dict get $tracks $track]
}
