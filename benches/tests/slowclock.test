package require tcltest 2.5
namespace import tcltest::*

# Cases listed in tests/known_misses carry the knownMiss constraint; all.tcl runs them apart.
testConstraint knownMiss 0
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] .. ..]]
set deck [file join $root benches slow_clock.sp]
set cases [file join $root tests cases]
set runs [file join $root build tests slowclock]
file delete -force $runs
cd $root
source [file join $root benches probes dcsff.tcl]

# HELPERS

# Runs the deck as signoff does: its title line gives way to a header with
# the models (none for the ideal cases), seed, temperature and supply, and
# the netlist is included ahead of the deck's body.
# Returns the exit status and the figure line, or the reason for a failure.
proc bench {name netlist {corner ""}} {
    global deck cases runs env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the path"
    }
    set dir [file join $runs $name]
    file mkdir $dir

    set lines [list "* slow-clock bench test, $name"]
    if {$corner ne ""} {
        lappend lines ".lib [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib] mos_$corner"
    }
    lappend lines ".option seed=1" ".temp 25" ".param vdd=1.2" ".include [file join $cases $netlist]"
    set handle [open $deck]
    lappend lines {*}[lrange [split [read $handle] \n] 1 end]
    close $handle
    set handle [open [file join $dir run.sp] w]
    puts $handle [join $lines \n]
    close $handle

    file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $dir
    set env(PDK) ihp-sg13g2
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b run.sp >& ngspice.log}]
    cd $here
    return [figures $dir $status]
}

proc log_lines {dir} {
    set handle [open [file join $dir ngspice.log]]
    set lines [split [read $handle] \n]
    close $handle
    return $lines
}

# The figure must be printed once, as a number. An error line, a failed
# measure or an ngspice exit status voids the run. ngspice only warns of an
# element line that it cannot read and then drops the line, so that warning
# is taken for an error here, as signoff takes it.
proc figures {dir status} {
    set lines [log_lines $dir]
    set errors [lsearch -all -inline -regexp -nocase $lines \
        {^\s*(error|fatal)|failed!|aborted|interrupted due to error|timestep too small|is not a valid .* line, ignored}]
    if {$status} {
        return [list 1 "ngspice exited with an error: [string trim [lindex $errors 0]]"]
    }
    if {[llength $errors]} {
        return [list 1 "ngspice: [string trim [lindex $errors 0]]"]
    }
    set name dcsff_capture_ok
    set matches [lsearch -all -inline -regexp $lines "^$name ="]
    if {[llength $matches] != 1} {
        return [list 1 "$name is printed [llength $matches] times"]
    }
    set value [string trim [string range [lindex $matches 0] [string length "$name ="] end]]
    if {![string is double -strict $value]} {
        return [list 1 "$name is not a number: '$value'"]
    }
    return [list 0 [list "$name = $value"]]
}

# Every "name = value" line of a run's log, measures and figure alike.
proc printed {name} {
    global runs
    set values {}
    foreach line [log_lines [file join $runs $name]] {
        if {[regexp {^(\w+)\s*=\s*(\S*)} $line -> key value]} {
            dict set values $key $value
        }
    }
    return $values
}

# The measures of Q that miss their limit, in the order the log prints them
proc misses {name} {
    set values [printed $name]
    set supply [dict get $values supply]
    set missed {}
    dict for {key value} $values {
        if {[regexp {^zero_[ac]\d$} $key] && $value >= 0.1 * $supply} {
            lappend missed $key
        }
        if {[regexp {^one_[pb]\d$} $key] && $value <= 0.9 * $supply} {
            lappend missed $key
        }
    }
    return $missed
}

# IDEAL FLOPS

test ideal {an ideal flop captures every value at every slew} -body {
    lassign [bench ideal slow_ideal.spice] status figures
    list $status $figures [misses ideal]
} -result {0 {{dcsff_capture_ok = 1}} {}}

test high_past {Q high at 0.89 of the supply is not a 1} -body {
    lassign [bench high_past slow_high_past.spice] status figures
    list $status $figures [misses high_past]
} -result {0 {{dcsff_capture_ok = 0}} {one_p0 one_b0 one_p1 one_b1 one_p2 one_b2 one_p3 one_b3 one_p4 one_b4 one_p5 one_b5 one_p6 one_b6}}

test high_inside {Q high at 0.91 of the supply is a 1} -body {
    bench high_inside slow_high_inside.spice
} -result {0 {{dcsff_capture_ok = 1}}}

test low_past {Q low at 0.11 of the supply is not a 0} -body {
    lassign [bench low_past slow_low_past.spice] status figures
    list $status $figures [misses low_past]
} -result {0 {{dcsff_capture_ok = 0}} {zero_a0 zero_c0 zero_a1 zero_c1 zero_a2 zero_c2 zero_a3 zero_c3 zero_a4 zero_c4 zero_a5 zero_c5 zero_a6 zero_c6}}

test low_inside {Q low at 0.09 of the supply is a 0} -body {
    bench low_inside slow_low_inside.spice
} -result {0 {{dcsff_capture_ok = 1}}}

# MISSED EDGES

test slowest_edge {a flop that takes no edge with a full ramp over 3 ns fails on the 2.51 ns copy alone, whose Q stays at the 1 it powers up with} -body {
    lassign [bench slowest_edge slow_slew_limit.spice] status figures
    list $status $figures [misses slowest_edge]
} -result {0 {{dcsff_capture_ok = 0}} {zero_a6 zero_c6}}

test first_preset {a flop that keeps Q at 1 through the edge at 21 ns fails the check before the edge at 41 ns} -body {
    lassign [bench first_preset slow_first_preset.spice] status figures
    list $status $figures [misses first_preset]
} -result {0 {{dcsff_capture_ok = 0}} {zero_a0 zero_a1 zero_a2 zero_a3 zero_a4 zero_a5 zero_a6}}

test first_from_zero {a flop that powers up at 0 and takes no first edge fails the check before the edge at 21 ns} -body {
    lassign [bench first_from_zero slow_first_zero.spice] status figures
    list $status $figures [misses first_from_zero]
} -result {0 {{dcsff_capture_ok = 0}} {one_p0 one_p1 one_p2 one_p3 one_p4 one_p5 one_p6}}

test last_edge {a flop that takes no edge after 60 ns fails the last check} -body {
    lassign [bench last_edge slow_last.spice] status figures
    list $status $figures [misses last_edge]
} -result {0 {{dcsff_capture_ok = 0}} {zero_c0 zero_c1 zero_c2 zero_c3 zero_c4 zero_c5 zero_c6}}

# SCHEMATIC

test schematic {the schematic captures every value at every slew at tt, 25 C} -setup {
    set dir [file join $runs schematic_netlist]
    file mkdir $dir
} -body {
    lassign [bench schematic [probe::netlist $dir {}] tt] status figures
    list $status $figures [misses schematic]
} -result {0 {{dcsff_capture_ok = 1}} {}}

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
