namespace eval scdoze {
    variable library [file dirname [file normalize [info script]]]
}

foreach part {row device wire pin dcsff export} {
    source [file join $scdoze::library $part.tcl]
}
