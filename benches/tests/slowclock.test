package require tcltest 2.5
namespace import tcltest::*

# Cases listed in tests/known_misses carry the knownMiss constraint; all.tcl runs them apart.
testConstraint knownMiss 0
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] .. ..]]
set deck [file join $root benches slow_clock.sp]
set cases [file join $root tests cases]
set runs [file join $root build tests slowclock]
set names {dcsff_capture_ok rdcsff_capture_ok}
set cdl [file join $root cells scdoze_rdcsff_1 scdoze_rdcsff_1.cdl]
source [file join $root benches tests deck.tcl]
file delete -force $runs
cd $root
source [file join $root benches probes dcsff.tcl]

# HELPERS

# The measures of Q that miss their limit, in the order the log prints them
proc misses {name} {
    set values [printed $name]
    set supply [dict get $values supply]
    set missed {}
    dict for {key value} $values {
        if {[regexp {^zero_[ac]\d+$} $key] && $value >= 0.1 * $supply} {
            lappend missed $key
        }
        if {[regexp {^one_[pb]\d+$} $key] && $value <= 0.9 * $supply} {
            lappend missed $key
        }
    }
    return $missed
}

# IDEAL FLOPS

test ideal {an ideal flop captures every value at every slew} -body {
    lassign [bench ideal slow_ideal.spice] status figures
    list $status $figures [misses ideal]
} -result {0 {{dcsff_capture_ok = 1} {rdcsff_capture_ok = 1}} {}}

test high_past {Q high at 0.89 of the supply is not a 1} -body {
    lassign [bench high_past slow_high_past.spice] status figures
    list $status $figures [misses high_past]
} -result {0 {{dcsff_capture_ok = 0} {rdcsff_capture_ok = 0}} {one_p0 one_b0 one_p1 one_b1 one_p2 one_b2 one_p3 one_b3 one_p4 one_b4 one_p5 one_b5 one_p6 one_b6 one_p7 one_b7 one_p8 one_b8 one_p9 one_b9 one_p10 one_b10 one_p11 one_b11 one_p12 one_b12 one_p13 one_b13}}

test high_inside {Q high at 0.91 of the supply is a 1} -body {
    bench high_inside slow_high_inside.spice
} -result {0 {{dcsff_capture_ok = 1} {rdcsff_capture_ok = 1}}}

test low_past {Q low at 0.11 of the supply is not a 0} -body {
    lassign [bench low_past slow_low_past.spice] status figures
    list $status $figures [misses low_past]
} -result {0 {{dcsff_capture_ok = 0} {rdcsff_capture_ok = 0}} {zero_a0 zero_c0 zero_a1 zero_c1 zero_a2 zero_c2 zero_a3 zero_c3 zero_a4 zero_c4 zero_a5 zero_c5 zero_a6 zero_c6 zero_a7 zero_c7 zero_a8 zero_c8 zero_a9 zero_c9 zero_a10 zero_c10 zero_a11 zero_c11 zero_a12 zero_c12 zero_a13 zero_c13}}

test low_inside {Q low at 0.09 of the supply is a 0} -body {
    bench low_inside slow_low_inside.spice
} -result {0 {{dcsff_capture_ok = 1} {rdcsff_capture_ok = 1}}}

# MISSED EDGES

test slowest_edge {a flop that takes no edge with a full ramp over 3 ns fails on the 2.51 ns copy alone, whose Q stays at the 1 it powers up with} -body {
    lassign [bench slowest_edge slow_slew_limit.spice] status figures
    list $status $figures [misses slowest_edge]
} -result {0 {{dcsff_capture_ok = 0} {rdcsff_capture_ok = 0}} {zero_a6 zero_c6 zero_a13 zero_c13}}

test first_preset {a flop that keeps Q at 1 through the edge at 21 ns fails the check before the edge at 41 ns} -body {
    lassign [bench first_preset slow_first_preset.spice] status figures
    list $status $figures [misses first_preset]
} -result {0 {{dcsff_capture_ok = 0} {rdcsff_capture_ok = 0}} {zero_a0 zero_a1 zero_a2 zero_a3 zero_a4 zero_a5 zero_a6 zero_a7 zero_a8 zero_a9 zero_a10 zero_a11 zero_a12 zero_a13}}

test first_from_zero {a flop that powers up at 0 and takes no first edge fails the check before the edge at 21 ns} -body {
    lassign [bench first_from_zero slow_first_zero.spice] status figures
    list $status $figures [misses first_from_zero]
} -result {0 {{dcsff_capture_ok = 0} {rdcsff_capture_ok = 0}} {one_p0 one_p1 one_p2 one_p3 one_p4 one_p5 one_p6 one_p7 one_p8 one_p9 one_p10 one_p11 one_p12 one_p13}}

test last_edge {a flop that takes no edge after 60 ns fails the last check} -body {
    lassign [bench last_edge slow_last.spice] status figures
    list $status $figures [misses last_edge]
} -result {0 {{dcsff_capture_ok = 0} {rdcsff_capture_ok = 0}} {zero_c0 zero_c1 zero_c2 zero_c3 zero_c4 zero_c5 zero_c6 zero_c7 zero_c8 zero_c9 zero_c10 zero_c11 zero_c12 zero_c13}}

# TIME STEP

# The ideal flop and the one that misses the slowest edge, rerun with the
# deck's step cut tenfold. No transistor-level case is rerun here, because a
# tenfold run of the 14 extracted flops takes about an hour.
test step_tenfold {a tenth of the deck's step gives the same figures and misses} -setup {
    set handle [open $deck]
    set text [read $handle]
    close $handle
    regexp -line {^\.tran ([0-9.]+)p (\S+)$} $text line step stop
    set fine [file join $runs fine.sp]
    file mkdir $runs
    set handle [open $fine w]
    puts -nonewline $handle [string map [list $line ".tran [expr {$step / 10.0}]p $stop"] $text]
    close $handle
} -body {
    set found {}
    foreach {name path} [list coarse_ideal $deck fine_ideal $fine coarse_slowest $deck fine_slowest $fine] \
            netlist {slow_ideal.spice slow_ideal.spice slow_slew_limit.spice slow_slew_limit.spice} {
        set lines [header "" 25 1.2]
        lappend lines ".include [file join $cases $netlist]"
        lassign [simulate $name $path $lines] dir status
        lappend found [figures $dir $status] [misses $name]
    }
    list $step {*}$found
} -result {5 {0 {{dcsff_capture_ok = 1} {rdcsff_capture_ok = 1}}} {} {0 {{dcsff_capture_ok = 1} {rdcsff_capture_ok = 1}}} {} {0 {{dcsff_capture_ok = 0} {rdcsff_capture_ok = 0}}} {zero_a6 zero_c6 zero_a13 zero_c13} {0 {{dcsff_capture_ok = 0} {rdcsff_capture_ok = 0}}} {zero_a6 zero_c6 zero_a13 zero_c13}}

# ONE CELL ALONE

test retention_slowest_edge {a retention flop that takes no edge with a full ramp over 3 ns fails its own figure alone} -body {
    lassign [bench retention_slowest_edge slow_retention_slew_limit.spice] status figures
    list $status $figures [misses retention_slowest_edge]
} -result {0 {{dcsff_capture_ok = 1} {rdcsff_capture_ok = 0}} {zero_a13 zero_c13}}

test plain_slowest_edge {a plain flop that takes no edge with a full ramp over 3 ns fails its own figure alone} -body {
    lassign [bench plain_slowest_edge slow_plain_slew_limit.spice] status figures
    list $status $figures [misses plain_slowest_edge]
} -result {0 {{dcsff_capture_ok = 0} {rdcsff_capture_ok = 1}} {zero_a6 zero_c6}}

test retention_pins {the retention flop runs with SAVE and RESTORE at VSS and VDDAO at the supply} -body {
    bench retention_pins slow_retention_pins.spice
} -result {0 {{dcsff_capture_ok = 1} {rdcsff_capture_ok = 1}}}

test retention_pins_save_high {the same case fails in a copy of the deck with SAVE at the supply} -setup {
    set handle [open $deck]
    set text [read $handle]
    close $handle
    set copy [file join $runs save_high.sp]
    file mkdir $runs
    set handle [open $copy w]
    puts -nonewline $handle [string map {{d VSS VSS VDD VDD VSS scdoze_rdcsff_1} {d VSS VDD VDD VDD VSS scdoze_rdcsff_1}} $text]
    close $handle
} -body {
    set lines [header "" 25 1.2]
    lappend lines ".include [file join $cases slow_retention_pins.spice]"
    lassign [simulate retention_pins_save_high $copy $lines] dir status
    figures $dir $status
} -result {0 {{dcsff_capture_ok = 1} {rdcsff_capture_ok = 0}}}

# SCHEMATICS

# Both schematics as one netlist for the deck
proc schematics {dir} {
    file mkdir $dir
    set plain [probe::netlist $dir {}]
    set retention [schematic [file join $dir retention]]
    set path [file join $dir both.spice]
    set out [open $path w]
    foreach part [list $plain $retention] {
        set handle [open $part]
        puts $out [read $handle]
        close $handle
    }
    close $out
    return $path
}

test schematic {both schematics capture every value at every slew at tt, 25 C} -body {
    lassign [bench schematic [schematics [file join $runs schematic_netlist]] tt] status figures
    list $status $figures [misses schematic]
} -result {0 {{dcsff_capture_ok = 1} {rdcsff_capture_ok = 1}} {}}

test schematic_cold {both schematics capture every value at every slew at ss, 1.08 V, -40 C} -body {
    lassign [bench schematic_cold [schematics [file join $runs schematic_cold_netlist]] ss -40 1.08] status figures
    list $status $figures [misses schematic_cold]
} -result {0 {{dcsff_capture_ok = 1} {rdcsff_capture_ok = 1}} {}}

# FAILURES

test missing {a missing netlist fails} -body {
    bench missing slow_missing.spice
} -match glob -result {1 {ngspice exited with an error: *Could not find include file *slow_missing.spice}}

test short_line {an element line with one node fails, although ngspice only warns of it} -body {
    bench short_line slow_short_line.spice
} -match glob -result {1 {ngspice: Warning: 'c.x0.c2 x0.slave *' is not a valid capacitor instance line, ignored!}}

test unknown_model {an element on a model that is not defined fails} -body {
    lassign [bench unknown_model slow_unknown_model.spice] status reason
    list $status $reason [lsearch -inline [log_lines [file join $runs unknown_model]] "Unable to find *"]
} -result {1 {ngspice exited with an error: Error on line 8 or its substitute:} {Unable to find definition of model no_such_switch}}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
