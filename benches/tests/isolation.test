package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] .. ..]]
set deck [file join $root benches isolation.sp]
set cases [file join $root tests cases]
set cdl [file join $root cells scdoze_iso0_1 scdoze_iso0_1.cdl]
set runs [file join $root build tests isolation]
set names {iso0_clamp_ok iso0_float_ratio}
file delete -force $runs
cd $root

# HELPERS

# The lines signoff puts in place of a deck's title line, without models for
# the ideal cases.
proc header {corner temp vdd} {
    global env
    set lines {}
    if {$corner ne ""} {
        lappend lines ".lib [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib] mos_$corner"
    }
    lappend lines ".option seed=1" ".temp $temp" ".param vdd=$vdd"
    return $lines
}

# Runs a deck with its title line replaced by the given lines.
# Returns the run's directory and ngspice's exit status.
proc simulate {name path lines} {
    global runs env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the path"
    }
    set dir [file join $runs $name]
    file mkdir $dir

    set handle [open $path]
    set body [lrange [split [read $handle] \n] 1 end]
    close $handle
    set handle [open [file join $dir run.sp] w]
    puts $handle [join [list "* isolation bench test, $name" {*}$lines {*}$body] \n]
    close $handle

    file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $dir
    set env(PDK) ihp-sg13g2
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b run.sp >& ngspice.log}]
    cd $here
    return [list $dir $status]
}

# Runs the bench as signoff does, on a case or on a netlist elsewhere.
# Returns the exit status and the figure lines, or the reason for a failure.
proc bench {name netlist {corner ""} {temp 25} {vdd 1.2}} {
    global deck cases names
    set lines [header $corner $temp $vdd]
    lappend lines ".include [file join $cases $netlist]"
    lassign [simulate $name $deck $lines] dir status
    return [figures $dir $status $names]
}

proc log_lines {dir} {
    set handle [open [file join $dir ngspice.log]]
    set lines [split [read $handle] \n]
    close $handle
    return $lines
}

# Every figure must be printed once, as a number. An error line, a failed
# measure or an ngspice exit status voids the run.
proc figures {dir status names} {
    set lines [log_lines $dir]
    set errors [lsearch -all -inline -regexp -nocase $lines \
        {^\s*(error|fatal)|failed!|aborted|timestep too small|parameters for subcircuit}]
    if {$status} {
        return [list 1 "ngspice exited with an error: [string trim [lindex $errors 0]]"]
    }
    if {[llength $errors]} {
        return [list 1 "ngspice: [string trim [lindex $errors 0]]"]
    }
    set found {}
    foreach name $names {
        set matches [lsearch -all -inline -regexp $lines "^$name ="]
        if {[llength $matches] != 1} {
            return [list 1 "$name is printed [llength $matches] times"]
        }
        set value [string trim [string range [lindex $matches 0] [string length "$name ="] end]]
        if {![string is double -strict $value]} {
            return [list 1 "$name is not a number: '$value'"]
        }
        lappend found "$name = $value"
    }
    return [list 0 $found]
}

# Every "name = value" line of a run's log.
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

proc near {run name expected tolerance} {
    set value [dict get [printed $run] $name]
    if {abs($value - $expected) <= $tolerance} {
        return "$name ok"
    }
    return "$name = $value, not within $tolerance of $expected"
}

proc side {run name limit} {
    set value [dict get [printed $run] $name]
    if {$value > $limit} {
        return "$name above $limit"
    }
    if {$value < $limit} {
        return "$name below $limit"
    }
    return "$name at $limit"
}

# The schematic with X lines for the kit's device subcircuits.
proc schematic {dir} {
    global cdl
    set handle [open $cdl]
    set lines [split [read $handle] \n]
    close $handle
    set out [lmap line $lines {expr {[string match M* $line] ? "X$line" : $line}}]
    file mkdir $dir
    set path [file join $dir cell.spice]
    set handle [open $path w]
    puts $handle [join $out \n]
    close $handle
    return $path
}


# IDEAL CLAMPS

test ideal {an ideal clamp holds X at 0 and draws the same current at every A} -body {
    bench ideal isolation_ideal.spice
} -result {0 {{iso0_clamp_ok = 1} {iso0_float_ratio = 1}}}

test zero_above {X at 11 % of VDDAO with A at 0 is not clamped} -body {
    lassign [bench zero_above isolation_zero_above.spice] status
    list $status [dict get [printed zero_above] iso0_clamp_ok]
} -result {0 0}

test zero_below {X at 9 % of VDDAO with A at 0 is clamped} -body {
    lassign [bench zero_below isolation_zero_below.spice] status
    list $status [dict get [printed zero_below] iso0_clamp_ok]
} -result {0 1}

test half_above {X at 11 % of VDDAO with A at VDDAO/2 is not clamped} -body {
    lassign [bench half_above isolation_half_above.spice] status
    list $status [dict get [printed half_above] iso0_clamp_ok]
} -result {0 0}

test half_below {X at 9 % of VDDAO with A at VDDAO/2 is clamped} -body {
    lassign [bench half_below isolation_half_below.spice] status
    list $status [dict get [printed half_below] iso0_clamp_ok]
} -result {0 1}

test full_above {X at 11 % of VDDAO with A at VDDAO is not clamped} -body {
    lassign [bench full_above isolation_full_above.spice] status
    list $status [dict get [printed full_above] iso0_clamp_ok]
} -result {0 0}

test full_below {X at 9 % of VDDAO with A at VDDAO is clamped} -body {
    lassign [bench full_below isolation_full_below.spice] status
    list $status [dict get [printed full_below] iso0_clamp_ok]
} -result {0 1}

# FLOATING INPUT CURRENT

test ratio_below {a VDDAO current 1.98 times higher at A = VDDAO/2 than at A = 0 is a ratio of 1.98} -body {
    lassign [bench ratio_below isolation_ratio_below.spice] status
    list $status [near ratio_below iso0_float_ratio 1.98 0.001]
} -result {0 {iso0_float_ratio ok}}

test ratio_above {a VDDAO current 2.02 times higher at A = VDDAO/2 is a ratio of 2.02, past the limit of 2} -body {
    lassign [bench ratio_above isolation_ratio_above.spice] status
    list $status [near ratio_above iso0_float_ratio 2.02 0.001] [side ratio_above iso0_float_ratio 2]
} -result {0 {iso0_float_ratio ok} {iso0_float_ratio above 2}}

test ratio_inverted {a VDDAO current twice as high at A = 0 as at A = VDDAO/2 is a ratio of 0.5} -body {
    lassign [bench ratio_inverted isolation_ratio_inverted.spice] status
    list $status [near ratio_inverted iso0_float_ratio 0.5 0.001] [side ratio_inverted iso0_float_ratio 1]
} -result {0 {iso0_float_ratio ok} {iso0_float_ratio below 1}}

# SCHEMATIC

test schematic_tt {the schematic at tt clamps X at every A and is inside the current ratio limit} -body {
    lassign [bench schematic_tt [schematic [file join $runs schematic_tt]] tt 25 1.2] status
    list $status [dict get [printed schematic_tt] iso0_clamp_ok] [side schematic_tt iso0_float_ratio 2] \
        [side schematic_tt iso0_float_ratio 0]
} -result {0 1 {iso0_float_ratio below 2} {iso0_float_ratio above 0}}

# FAILURES

test no_current {a clamp that draws no VDDAO current fails, since the ratio is 0 over 0} -body {
    lassign [bench no_current isolation_no_current.spice] status reason
    list $status $reason [dict get [printed no_current] iso0_float_ratio]
} -result {1 {ngspice: Error: argument out of range for divide} {}}

test missing {a missing netlist fails} -body {
    bench missing isolation_missing.spice
} -match glob -result {1 {ngspice exited with an error: *Could not find include file *isolation_missing.spice}}

test garbled {a netlist whose subcircuit lacks the VDD port fails} -body {
    bench garbled isolation_garbled.spice
} -match glob -result {1 {ngspice exited with an error: Too many parameters for subcircuit*}}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
