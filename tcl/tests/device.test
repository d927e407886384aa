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

finish_tests
