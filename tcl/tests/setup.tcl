package require tcltest 2.5
namespace import ::tcltest::*
drc off
source [file join [file dirname [file dirname [file normalize [info script]]]] scdoze.tcl]
# Scratch files go under build/tests, which git ignores.
set scratch [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] build tests]
file mkdir $scratch
configure -tmpdir $scratch
if {[info exists env(SCDOZE_TCLTEST)]} {
    configure {*}$env(SCDOZE_TCLTEST)
}

# Layers that Magic reports at a point of the cell in the layout window,
# without the pwell that it reads from a GDS file
proc layers_at {x y} {
    box values [scdoze::um $x] [scdoze::um $y] [scdoze::um [expr {$x + 0.005}]] [scdoze::um [expr {$y + 0.005}]]
    select clear
    select area
    set found [lsort [lsearch -all -inline -not -exact [lindex [what -list] 0] pwell]]
    select clear
    return $found
}

# Close the file: tcltest's summary, then Magic's exit status
proc finish_tests {} {
    set failed $::tcltest::numTests(Failed)
    cleanupTests
    exit [expr {$failed > 0}]
}
