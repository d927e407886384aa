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

    variable cell {}
    variable work {}
    variable sites 0
    variable width 0
    variable devices {}
    variable pins {}
    variable ports {}
    variable trimmed {}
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

# Start a row cell NAME that is SITES CoreSites wide. Devices and wiring go
# into a scratch cell that export flattens into NAME.
proc scdoze::cell {name sites} {
    variable site
    variable cell
    variable work
    variable devices
    variable pins
    variable ports
    variable trimmed
    variable width
    variable vss_rail
    variable vdd_rail
    variable nwell
    variable nwell_overhang
    variable vss_tap
    variable vdd_tap
    variable tap_contact

    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "scdoze::cell: bad cell name \"$name\""
    }
    if {![string is integer -strict $sites] || $sites < 1} {
        error "scdoze::cell: $name: width must be a whole number of sites, not \"$sites\""
    }
    if {$cell ne ""} {
        error "scdoze::cell: $name: cell $cell is still open"
    }
    set cell $name
    set work ${name}_work
    set devices {}
    set pins {}
    set ports {}
    set trimmed {}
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

    # TAP STRIPS, ONE CONTACT PER SITE
    paint_box psd 0 [lindex $vss_tap 0] $width [lindex $vss_tap 1]
    paint_box nsd 0 [lindex $vdd_tap 0] $width [lindex $vdd_tap 1]
    set vss_middle [expr {([lindex $vss_tap 0] + [lindex $vss_tap 1]) / 2.0}]
    set vdd_middle [expr {([lindex $vdd_tap 0] + [lindex $vdd_tap 1]) / 2.0}]
    for {set index 0} {$index < $sites} {incr index} {
        set x [expr {$index * $site + $tap_contact}]
        paint_box psc $x [expr {$vss_middle - 0.08}] [expr {$x + 0.16}] [expr {$vss_middle + 0.08}]
        paint_box nsc $x [expr {$vdd_middle - 0.08}] [expr {$x + 0.16}] [expr {$vdd_middle + 0.08}]
    }
    return $name
}

proc scdoze::y {track} {
    variable tracks
    if {![dict exists $tracks $track]} {
        error "scdoze: no track $track, only [dict keys $tracks]"
    }
    return [dict get $tracks $track]
}
