source [file join [file dirname [file normalize [info script]]] setup.tcl]

proc fresh {name sites} {
    scdoze::reset
    scdoze::cell $name $sites
}

test device-1 {a gate on site k stands at the centre of the site} -body {
    fresh probe_grid 4
    scdoze::nmos MN1 -w 0.42 -site 2
    scdoze::pmos MP1 -w 0.84 -over MN1
    list [scdoze::um [scdoze::gate MN1]] [scdoze::um [scdoze::gate MP1]]
} -result {1.200 1.200}

test device-2 {a device off the site grid is refused} -body {
    fresh probe_off 4
    scdoze::nmos MN1 -w 0.42 -site 1.5
} -returnCodes error -match glob -result {*-site 1.5 is off the CoreSite grid*}

test device-3 {a device beyond the cell's sites is refused} -body {
    fresh probe_out 4
    scdoze::nmos MN1 -w 0.42 -site 4
} -returnCodes error -match glob -result {*outside the cell's 4 sites*}

test device-4 {a device too close to a side is refused} -body {
    fresh probe_side 4
    scdoze::nmos MN1 -w 0.42 -site 0 -nf 2
    scdoze::nmos MN2 -w 0.42 -before MN1
} -returnCodes error -match glob -result {*within 0.11 um of the cell's sides*}

test device-5 {a column's contacts are set once} -body {
    fresh probe_twice 4
    scdoze::nmos MN1 -w 0.42 -site 1 -bottom 0.55
    scdoze::band MN1 0
    scdoze::contacts MN1 0 0.62 0.78
} -returnCodes error -match glob -result {*has had its contacts set by MN1 0 already*}

test device-6 {narrow devices in a chain have contacts at their columns, 0.57 um apart} -body {
    fresh probe_narrow 6
    scdoze::nmos MN1 -w 0.15 -site 2 -bottom 0.745
    scdoze::nmos MN2 -w 0.15 -after MN1 -bottom 0.745
    set found {}
    foreach index {0 1} device {MN1 MN1} {
        lappend found [scdoze::um [scdoze::col $device $index]] [expr {"ndiffc" in [layers_at [scdoze::col $device $index] 0.82]}]
    }
    lappend found [scdoze::um [scdoze::col MN2 1]] [expr {"ndiffc" in [layers_at [scdoze::col MN2 1] 0.82]}]
} -result {0.915 1 1.485 1 2.055 1}

test device-7 {a narrow device's column can lose its contact} -body {
    fresh probe_narrow_none 6
    scdoze::nmos MN1 -w 0.15 -site 2 -bottom 0.745
    scdoze::contacts MN1 1 none
    layers_at [scdoze::col MN1 1] 0.82
} -result {ndiff}

test device-8 {a gate placed with -at stands at that position} -body {
    fresh probe_at 6
    scdoze::nmos MN1 -w 0.42 -at 1.035
    scdoze::um [scdoze::gate MN1]
} -result {1.035}

test device-9 {a position that is not a number is refused} -body {
    fresh probe_at_bad 6
    scdoze::nmos MN1 -w 0.42 -at left
} -returnCodes error -match glob -result {*-at left is not a position in um*}

test device-10 {a narrow device keeps its contact on a column it shares with a wide one} -body {
    fresh probe_step 6
    scdoze::nmos MN1 -w 0.80 -site 2
    scdoze::nmos MN2 -w 0.15 -after MN1 -bottom 0.745
    set x [scdoze::col MN2 0]
    list [expr {"ndiffc" in [layers_at $x 0.82]}] [expr {"ndiffc" in [layers_at $x 1.10]}]
} -result {1 0}

test device-11 {two narrow devices of different widths share a widened column unchanged} -body {
    fresh probe_narrow_pair 6
    scdoze::nmos MN1 -w 0.22 -site 2 -bottom 0.71
    scdoze::nmos MN2 -w 0.15 -after MN1 -bottom 0.745
    set x [scdoze::col MN2 0]
    list [expr {"ndiffc" in [layers_at $x 0.82]}] [layers_at [expr {$x + 0.14}] 0.70]
} -result {1 ndiff}

finish_tests
