package require tcltest 2.5
namespace import tcltest::*

# the bench cannot tell a RESTORE that writes a 1 from one that does not when
# the slave wakes at 1 by itself; kept as a known miss
testConstraint knownMiss 0
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] .. ..]]
set deck [file join $root benches retention.sp]
set cases [file join $root tests cases]
set cdl [file join $root cells scdoze_rdcsff_1 scdoze_rdcsff_1.cdl]
# The core of scdoze_rdcsff_1 is that of scdoze_dcsff_1, with the same device names.
set core_cdl [file join $root cells scdoze_dcsff_1 scdoze_dcsff_1.cdl]
set runs [file join $root build tests retention]
source [file join $root benches tests deck.tcl]
set names {held_one held_zero slave_low_mv standby_ratio}
file delete -force $runs
cd $root

# HELPERS

# The schematic with the kit's own SPICE netlist of sg13g2_dfrbp_1 beside it.
proc schematic_with_kit {dir} {
    global env
    set cell [schematic $dir]
    set path [file join $dir cells.spice]
    set handle [open $path w]
    puts $handle ".include $cell"
    puts $handle ".include [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]"
    close $handle
    return $path
}

# Name, body net, model and width in um of every device line of a CDL.
proc devices {path} {
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set found {}
    foreach line $lines {
        if {![string match M* $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {![regexp {\mw=([0-9.]+)([un])\M} $line -> value unit]} {
            error "$path: no width in $line"
        }
        set width [expr {$unit eq "n" ? $value / 1000.0 : $value}]
        lappend found [list [lindex $words 0] [lindex $words 4] [lindex $words 5] $width]
    }
    if {![llength $found]} {
        error "$path has no device lines"
    }
    return $found
}

# Devices of the retention flop that scdoze_dcsff_1 has too, by name.
proc core_names {core} {
    return [lmap device [devices $core] {lindex $device 0}]
}

# Total width in um of the core's PMOS, whose bodies must be on VDDAO.
proc core_pmos_width {path core} {
    set names [core_names $core]
    set total 0
    set count 0
    foreach device [devices $path] {
        lassign $device name body model width
        if {$name ni $names || $model ne "sg13_lv_pmos"} {
            continue
        }
        if {$body ne "VDDAO"} {
            error "$path: $name has its body on $body, not VDDAO"
        }
        set total [expr {$total + $width}]
        incr count
    }
    if {!$count} {
        error "$path has no PMOS of the core"
    }
    return $total
}

# The devices that are not in the core, as a subcircuit scdoze_balloon with
# the ports of the retention flop.
proc balloon_netlist {dir path core} {
    set names [core_names $core]
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set ports [lsearch -inline -regexp -nocase $lines {^\.subckt\s}]
    if {$ports eq ""} {
        error "$path has no .subckt line"
    }
    set body [list [regsub -nocase {^\.subckt\s+\S+} $ports ".subckt scdoze_balloon"]]
    foreach line $lines {
        if {[string match M* $line] && [lindex $line 0] ni $names} {
            lappend body X$line
        }
    }
    lappend body .ends
    file mkdir $dir
    set out [file join $dir balloon.spice]
    set handle [open $out w]
    puts $handle [join $body \n]
    close $handle
    return $out
}

proc agree {figure hand} {
    if {abs($figure / $hand - 1) <= 0.2} {
        return agree
    }
    return "bench $figure pW, hand $hand pW"
}

# IDEAL CELLS

test hold {ideal cells hold both values, with the slave at 0 V and standby at 100 pA against 500 pA} -body {
    lassign [bench hold retention_hold.spice] status figures
    list $status [lrange $figures 0 1] [near hold slave_low_mv 0 0.1] [near hold standby_ratio 0.2 1e-6]
} -result {0 {{held_one = 1} {held_zero = 1}} {slave_low_mv ok} {standby_ratio ok}}

test lost_one {a balloon that SAVE always writes to 0 loses the 1} -body {
    lassign [bench lost_one retention_lost_one.spice] status figures
    list $status [lrange $figures 0 1]
} -result {0 {{held_one = 0} {held_zero = 1}}}

test lost_zero {a balloon that SAVE always writes to 1 loses the 0} -body {
    lassign [bench lost_zero retention_lost_zero.spice] status figures
    list $status [lrange $figures 0 1]
} -result {0 {{held_one = 1} {held_zero = 0}}}

test rail_inside {Q at 0.91 and 0.09 of VDD after restore holds both values} -body {
    lassign [bench rail_inside retention_rail_inside.spice] status figures
    list $status [lrange $figures 0 1]
} -result {0 {{held_one = 1} {held_zero = 1}}}

test rail_past {Q at 0.89 and 0.11 of VDD after restore holds neither value} -body {
    lassign [bench rail_past retention_rail_past.spice] status figures
    list $status [lrange $figures 0 1]
} -result {0 {{held_one = 0} {held_zero = 0}}}

test wake_one {a slave that wakes at 1 before RESTORE still holds both values} -body {
    lassign [bench wake_one retention_wake_one.spice] status figures
    list $status [lrange $figures 0 1]
} -result {0 {{held_one = 1} {held_zero = 1}}}

test restore_no_one {a RESTORE that writes only a 0 loses the 1 when the slave wakes at 0} -body {
    lassign [bench restore_no_one retention_restore_no_one.spice] status figures
    list $status [lrange $figures 0 1]
} -result {0 {{held_one = 0} {held_zero = 1}}}

# The schematic's slave wakes at 1 in both copies at tt and ss. The bench's
# edge after wake writes the other level before RESTORE, so RESTORE must
# still write the 1.
test restore_no_one_wake_one {a RESTORE that writes only a 0 loses the 1 when the slave wakes at 1} -body {
    lassign [bench restore_no_one_wake_one retention_restore_no_one_wake_one.spice] status figures
    list $status [lrange $figures 0 1]
} -result {0 {{held_one = 0} {held_zero = 1}}}

test slave_past {qi at 121 mV while VDD is off is past the 120 mV limit} -body {
    lassign [bench slave_past retention_slave_past.spice] status
    list $status [near slave_past slave_low_mv 121 0.01] [side slave_past slave_low_mv 120]
} -result {0 {slave_low_mv ok} {slave_low_mv above 120}}

test slave_inside {qb at 119 mV while VDD is off is inside the 120 mV limit} -body {
    lassign [bench slave_inside retention_slave_inside.spice] status
    list $status [near slave_inside slave_low_mv 119 0.05] [side slave_inside slave_low_mv 120]
} -result {0 {slave_low_mv ok} {slave_low_mv below 120}}

test slave_one_first {the higher slave node is taken when it is qb of the cell holding a 1} -body {
    lassign [bench slave_one_first retention_slave_one_first.spice] status
    list $status [near slave_one_first slave_low_mv 121 0.01]
} -result {0 {slave_low_mv ok}}

test slave_zero_first {the higher slave node is taken when it is qi of the cell holding a 0} -body {
    lassign [bench slave_zero_first retention_slave_zero_first.spice] status
    list $status [near slave_zero_first slave_low_mv 121 0.01]
} -result {0 {slave_low_mv ok}}

test standby_past {150.5 pA of standby against 500 pA is past the 0.3 limit} -body {
    lassign [bench standby_past retention_standby_past.spice] status
    list $status [near standby_past standby_ratio 0.301 1e-6] [side standby_past standby_ratio 0.3]
} -result {0 {standby_ratio ok} {standby_ratio above 0.3}}

test standby_inside {149.5 pA of standby against 500 pA is inside the 0.3 limit} -body {
    lassign [bench standby_inside retention_standby_inside.spice] status
    list $status [near standby_inside standby_ratio 0.299 1e-6] [side standby_inside standby_ratio 0.3]
} -result {0 {standby_ratio ok} {standby_ratio below 0.3}}

test standby_one_greater {the greater standby is taken when the cell holding a 1 draws more} -body {
    lassign [bench standby_one_greater retention_standby_one_greater.spice] status
    list $status [near standby_one_greater standby_ratio 0.301 1e-6]
} -result {0 {standby_ratio ok}}

test standby_zero_greater {the greater standby is taken when the cell holding a 0 draws more} -body {
    lassign [bench standby_zero_greater retention_standby_zero_greater.spice] status
    list $status [near standby_zero_greater standby_ratio 0.301 1e-6]
} -result {0 {standby_ratio ok}}

test kit_one_greater {the kit flop's leakage is the mean of its two values when the 1 draws more} -body {
    lassign [bench kit_one_greater retention_kit_one_greater.spice] status
    list $status [near kit_one_greater standby_ratio 0.2 1e-6]
} -result {0 {standby_ratio ok}}

test kit_zero_greater {the kit flop's leakage is the mean of its two values when the 0 draws more} -body {
    lassign [bench kit_zero_greater retention_kit_zero_greater.spice] status
    list $status [near kit_zero_greater standby_ratio 0.2 1e-6]
} -result {0 {standby_ratio ok}}

# FAILURES

test standby_lost {a standby copy that loses its balloon value fails} -body {
    bench standby_lost retention_standby_lost.spice
} -result {1 {ngspice: Error: a standby copy lost the value that .ic gave it}}

test kit_renamed {a kit flop without the nets net5 and net2 fails} -body {
    bench kit_renamed retention_kit_renamed.spice
} -match glob -result {1 {ngspice exited with an error: *IC on non-existent node - xk1.net5*}}

test missing {a missing netlist fails} -body {
    bench missing retention_missing.spice
} -match glob -result {1 {ngspice exited with an error: *Could not find include file *retention_missing.spice}}

test garbled {a netlist cut off inside its subcircuit fails} -body {
    bench garbled retention_garbled.spice
} -match glob -result {1 {ngspice exited with an error: *Mismatch of .subckt ... .ends*}}

test width_body {a core PMOS with its body on VDD fails the width sum} -body {
    list [catch {core_pmos_width $core_cdl $core_cdl} message] $message
} -match glob -result {1 {*MP0 has its body on VDD, not VDDAO}}

test width_missing {a missing CDL fails the width sum} -body {
    list [catch {core_pmos_width [file join $cases retention_missing.cdl] $core_cdl} message] $message
} -match glob -result {1 {couldn't open *retention_missing.cdl*}}

# TIME STEP

# Mismatch sample 11 at tt, which lost the saved 1 numerically as VDD
# returned when the deck's step was 0.5 ns, rerun on the extracted cells with
# the deck's step and with a tenth of it. The slave's low point is a few uV,
# so it is held to 1 % of its 120 mV limit rather than of itself.
test step_tenfold {a tenth of the deck's step changes no verdict and moves no figure by more than 1 %} -setup {
    set handle [open $deck]
    set text [read $handle]
    close $handle
    regexp -line {^\.tran (\S+) (\S+) 0 ([0-9.]+)n$} $text line print stop step
    set fine [file join $runs fine.sp]
    file mkdir $runs
    set handle [open $fine w]
    puts -nonewline $handle [string map [list $line ".tran $print $stop 0 [expr {$step / 10.0}]n"] $text]
    close $handle
} -body {
    set lines [list ".lib [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib] mos_tt_mismatch" \
        ".option seed=11" ".temp 25" ".param vdd=1.2"]
    foreach cell {scdoze_rdcsff_1 sg13g2_dfrbp_1} {
        lappend lines ".include [file join $root build extracted $cell.spice]"
    }
    set verdicts {}
    foreach {name path} [list step_coarse $deck step_fine $fine] {
        lassign [simulate $name $path $lines] dir status
        lassign [figures $dir $status] status found
        lappend verdicts $status [lrange $found 0 1]
        set value($name) [printed $name]
    }
    set ratio [expr {[dict get $value(step_fine) standby_ratio] / [dict get $value(step_coarse) standby_ratio] - 1}]
    set slave [expr {[dict get $value(step_fine) slave_low_mv] - [dict get $value(step_coarse) slave_low_mv]}]
    list $step {*}$verdicts [expr {abs($ratio) <= 0.01}] [expr {abs($slave) <= 1.2}]
} -result {0.1 0 {{held_one = 1} {held_zero = 1}} 0 {{held_one = 1} {held_zero = 1}} 1 1}

# SCHEMATIC

test schematic_tt {the schematic at tt holds both values, loses the slave and meets the standby limit} -body {
    lassign [bench schematic_tt [schematic_with_kit [file join $runs schematic_tt]] tt 25 1.2] status figures
    list $status [lrange $figures 0 1] [side schematic_tt slave_low_mv 120] [side schematic_tt standby_ratio 0.3]
} -result {0 {{held_one = 1} {held_zero = 1}} {slave_low_mv below 120} {standby_ratio below 0.3}}

# The standby power at ss worked out as the balloon part alone plus the
# body current of a bare 1 um PMOS times the core's PMOS width. The core
# nodes float up to 0.1 to 0.2 V in the cell, so the hand sum is about 10 %
# high. Twice or half the core's share must fall outside the 20 % agreement.
test hand_check {deep-standby power of the schematic at ss is within 20 % of the balloon alone plus the core's PMOS bodies} -body {
    set vdd 1.08
    lassign [bench schematic_ss [schematic_with_kit [file join $runs schematic_ss]] ss 125 $vdd] status
    set figure [dict get [printed schematic_ss] standby_one_pw]

    set lines [header ss 125 $vdd]
    lappend lines ".include [balloon_netlist [file join $runs balloon_netlist] $cdl $core_cdl]"
    lassign [simulate balloon [file join $cases retention_balloon.spice] $lines] dir balloon_status
    lassign [figures $dir $balloon_status balloon_pw] balloon_status
    set balloon [dict get [printed balloon] balloon_pw]

    lassign [simulate pmos [file join $cases retention_pmos_1um.spice] [header ss 125 $vdd]] dir pmos_status
    lassign [figures $dir $pmos_status pmos_pw] pmos_status
    set width [core_pmos_width $cdl $core_cdl]
    set core [expr {$width * [dict get [printed pmos] pmos_pw]}]

    list $status $balloon_status $pmos_status [format %.3f $width] [expr {$core > $balloon}] \
        [agree $figure [expr {$balloon + $core}]] \
        [agree $figure [expr {$balloon + 2 * $core}]] [agree $figure [expr {$balloon + $core / 2}]]
} -match glob -result {0 0 0 9.800 1 agree {bench * pW, hand * pW} {bench * pW, hand * pW}}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
