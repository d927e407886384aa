package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] .. ..]]
set deck [file join $root benches static_high.sp]
set cases [file join $root tests cases]
set runs [file join $root build tests static]
set names {dcsff_sense_high_mv dcsff_static_held}
source [file join $root benches tests deck.tcl]
file delete -force $runs
cd $root
source [file join $root benches probes dcsff.tcl]

# HELPERS

# The sensing node whose maximum the figure is, within the rounding of the
# printed figure, provided that node is the higher of the two.
proc taken_from {values} {
    set figure [dict get $values dcsff_sense_high_mv]
    set first [expr {1000 * [dict get $values sense1]}]
    set second [expr {1000 * [dict get $values sense2]}]
    if {abs($figure - $first) <= 0.001 && $first > $second} {
        return dcs1
    }
    if {abs($figure - $second) <= 0.001 && $second > $first} {
        return dcs2
    }
    return "$figure mV, with dcs1 at $first mV and dcs2 at $second mV"
}

proc above {values limit} {
    set figure [dict get $values dcsff_sense_high_mv]
    if {$figure > $limit} {
        return "above $limit mV"
    }
    return "$figure mV, not above $limit mV"
}

proc elements {path} {
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    return [lsearch -all -inline -not -regexp $lines {^\s*(\*|$)}]
}

# SCHEMATIC WITHOUT KEEPERS

test schematic_cases {the schematic cases are the schematic less their dropped devices} -setup {
    set dir [file join $runs schematic_cases]
    file mkdir $dir
} -body {
    set differing {}
    foreach {netlist drop} {
        static_no_keepers.spice {MN11 MN12}
        static_no_mn11.spice MN11
        static_no_mn12.spice MN12
    } {
        if {[elements [file join $cases $netlist]] ne [elements [probe::netlist $dir $drop]]} {
            lappend differing $netlist
        }
    }
    return $differing
} -result {}

test no_keepers {without MN11 and MN12 the idle sensing nodes rise above 100 mV at tt} -body {
    lassign [bench no_keepers static_no_keepers.spice tt] status figures
    set values [printed no_keepers]
    list $status [above $values 100] [dict get $values dcsff_static_held]
} -result {0 {above 100 mV} 1}

test no_mn11 {without MN11 the figure is the maximum of dcs1, which is above that of dcs2} -body {
    lassign [bench no_mn11 static_no_mn11.spice tt] status figures
    set values [printed no_mn11]
    list $status [taken_from $values] [above $values 100] [dict get $values dcsff_static_held]
} -result {0 dcs1 {above 100 mV} 1}

test no_mn12 {without MN12 the figure is the maximum of dcs2, which is above that of dcs1} -body {
    lassign [bench no_mn12 static_no_mn12.spice tt] status figures
    set values [printed no_mn12]
    list $status [taken_from $values] [above $values 100] [dict get $values dcsff_static_held]
} -result {0 dcs2 {above 100 mV} 1}

# IDEAL CELLS

test sense_above {a sensing node at 100.1 mV is printed as 100.1 mV} -body {
    bench sense_above static_sense_above.spice
} -result {0 {{dcsff_sense_high_mv = 100.1} {dcsff_static_held = 1}}}

test sense_below {a sensing node at 99.9 mV on dcs2 is printed as 99.9 mV} -body {
    bench sense_below static_sense_below.spice
} -result {0 {{dcsff_sense_high_mv = 99.9} {dcsff_static_held = 1}}}

test window {a step before the window does not count, a late peak does} -body {
    bench window static_window.spice
} -result {0 {{dcsff_sense_high_mv = 80} {dcsff_static_held = 1}}}

test held {Q just inside 10 % and 90 % of the supply is held} -body {
    bench held static_held.spice
} -result {0 {{dcsff_sense_high_mv = 0} {dcsff_static_held = 1}}}

test low_past {Q just above 10 % of the supply with D high is not held} -body {
    bench low_past static_low_past.spice
} -result {0 {{dcsff_sense_high_mv = 0} {dcsff_static_held = 0}}}

test high_past {Q just below 90 % of the supply with D low is not held} -body {
    bench high_past static_high_past.spice
} -result {0 {{dcsff_sense_high_mv = 0} {dcsff_static_held = 0}}}

test glitch {Q that leaves its level in the hold and comes back is not held} -body {
    bench glitch static_glitch.spice
} -result {0 {{dcsff_sense_high_mv = 0} {dcsff_static_held = 0}}}

# FAILURES

test missing {a missing netlist fails} -body {
    bench missing static_missing.spice
} -match glob -result {1 {ngspice exited with an error: *Could not find include file *static_missing.spice}}

test garbled {a netlist cut off inside its subcircuit fails} -body {
    bench garbled static_garbled.spice
} -match glob -result {1 {ngspice exited with an error: *Mismatch of .subckt ... .ends*}}

test no_sense {a cell with no sensing nodes fails, and the deck prints no number for it} -body {
    lassign [bench no_sense static_no_sense.spice] status reason
    list $status [dict get [printed no_sense] dcsff_sense_high_mv]
} -result {1 {}}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
