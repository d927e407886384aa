package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] .. ..]]
set deck [file join $root benches switch.sp]
set cases [file join $root tests cases]
set cdl [file join $root cells scdoze_hdrsw_1 scdoze_hdrsw_1.cdl]
set runs [file join $root build tests switch]
set names {drop1_pct off1_ratio wake1_ns inrush1_ma}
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
    puts $handle [join [list "* switch bench test, $name" {*}$lines {*}$body] \n]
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

# The wake cases close their header 1 ns after the bench's trigger, at
# SLEEP's 50 % crossing. VDD then rises from 0 V through ron into 1 pF and
# reaches 90 % after ron C ln 10.
proc wake_ns {ron} {
    return [expr {1.0 + $ron * 1e-12 * log(10) * 1e9}]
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

# Total width in um of the PMOS between VDDAO and VDD.
proc header_width {} {
    global cdl
    set handle [open $cdl]
    set text [read $handle]
    close $handle
    if {![regexp -line {^M\S+\s+VDD\s+\S+\s+VDDAO\s+VDDAO\s+sg13_lv_pmos\s.*\mw=([0-9.]+)u} $text -> width]} {
        error "$cdl has no PMOS from VDDAO to VDD"
    }
    return $width
}

proc agree {figure hand} {
    if {abs($figure / $hand - 1) <= 0.1} {
        return agree
    }
    return "bench $figure %, hand $hand %"
}

# IDEAL HEADERS

test drop_below {a header of 588 ohm drops 4.9 % at 100 uA} -body {
    lassign [bench drop_below switch_drop_below.spice] status
    list $status [near drop_below drop1_pct 4.9 0.001]
} -result {0 {drop1_pct ok}}

test drop_above {a header of 612 ohm drops 5.1 % at 100 uA, past the 5 % limit} -body {
    lassign [bench drop_above switch_drop_above.spice] status
    list $status [near drop_above drop1_pct 5.1 0.001] [side drop_above drop1_pct 5]
} -result {0 {drop1_pct ok} {drop1_pct above 5}}

test off_below {98 nA through the off header is a ratio of 0.00098} -body {
    lassign [bench off_below switch_off_below.spice] status
    list $status [near off_below off1_ratio 0.00098 1e-6]
} -result {0 {off1_ratio ok}}

test off_above {102 nA through the off header is a ratio of 0.00102, past the 0.001 limit} -body {
    lassign [bench off_above switch_off_above.spice] status
    list $status [near off_above off1_ratio 0.00102 1e-6] [side off_above off1_ratio 0.001]
} -result {0 {off1_ratio ok} {off1_ratio above 0.001}}

test wake_below {8165 ohm into 1 pF behind a 1 ns delay wakes in 19.8 ns, with in-rush of VDDAO over ron} -body {
    lassign [bench wake_below switch_wake_below.spice] status
    list $status [near wake_below wake1_ns [wake_ns 8165] 0.01] \
        [near wake_below inrush1_ma [expr {1.2 / 8165 * 1e3}] 0.001]
} -result {0 {wake1_ns ok} {inrush1_ma ok}}

test wake_above {8338 ohm into 1 pF behind a 1 ns delay wakes in 20.2 ns, past the 20 ns limit} -body {
    lassign [bench wake_above switch_wake_above.spice] status
    list $status [near wake_above wake1_ns [wake_ns 8338] 0.01] [side wake_above wake1_ns 20]
} -result {0 {wake1_ns ok} {wake1_ns above 20}}

# SENSE

test off_reverse {an off current out of VDD gives a negative ratio} -body {
    lassign [bench off_reverse switch_off_reverse.spice] status
    list $status [near off_reverse off1_ratio -0.0006 1e-6]
} -result {0 {off1_ratio ok}}

# VDD is up on its own before SLEEP falls, so the wake measure takes the
# earlier crossing and the wake time is negative. The drop and off current
# are what fail this cell.
test swapped {a header on while SLEEP is high fails on drop and off current} -body {
    lassign [bench swapped switch_swapped.spice] status
    list $status [side swapped drop1_pct 5] [side swapped off1_ratio 0.001] [side swapped wake1_ns 0]
} -result {0 {drop1_pct above 5} {off1_ratio above 0.001} {wake1_ns below 0}}

# SCHEMATIC

test schematic_tt {the schematic at tt is inside the drop, off current and wake limits} -body {
    lassign [bench schematic_tt [schematic [file join $runs schematic_tt]] tt 25 1.2] status
    list $status [side schematic_tt drop1_pct 5] [side schematic_tt off1_ratio 0.001] \
        [side schematic_tt wake1_ns 20] [side schematic_tt wake1_ns 0]
} -result {0 {drop1_pct below 5} {off1_ratio below 0.001} {wake1_ns below 20} {wake1_ns above 0}}

# The header's drop at ss worked out from a bare 1 um PMOS with 5 % of the
# supply across it, scaled to the header's width. A factor of 2, or one
# finger's width in place of six, must fall outside the 10 % agreement.
test hand_check {the drop of the schematic at ss is within 10 % of the one worked out from a bare PMOS} -body {
    set vdd 1.08
    lassign [bench schematic_ss [schematic [file join $runs schematic_ss]] ss 125 $vdd] status
    set figure [dict get [printed schematic_ss] drop1_pct]

    lassign [simulate pmos [file join $cases switch_pmos_1um.spice] [header ss 125 $vdd]] dir pmos_status
    lassign [figures $dir $pmos_status {pmos_current pmos_vds}] pmos_status
    set values [printed pmos]
    set ohm_um [expr {[dict get $values pmos_vds] / [dict get $values pmos_current]}]
    set width [header_width]
    set hand [expr {100 * 100e-6 * $ohm_um / $width / $vdd}]
    set finger [expr {100 * 100e-6 * $ohm_um / ($width / 6) / $vdd}]

    list $status $pmos_status $width [agree $figure $hand] \
        [agree $figure [expr {2 * $hand}]] [agree $figure $finger]
} -match glob -result {0 0 6.720 agree {bench * %, hand * %} {bench * %, hand * %}}

# FAILURES

test wake_slow {a header too slow to bring VDD to 90 % within the run fails} -body {
    bench wake_slow switch_wake_slow.spice
} -match glob -result {1 {ngspice: *measure*wake*}}

test missing {a missing netlist fails} -body {
    bench missing switch_missing.spice
} -match glob -result {1 {ngspice exited with an error: *Could not find include file *switch_missing.spice}}

test garbled {a netlist cut off inside its subcircuit fails} -body {
    bench garbled switch_garbled.spice
} -match glob -result {1 {ngspice exited with an error: *Mismatch of .subckt ... .ends*}}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
