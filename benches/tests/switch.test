package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] .. ..]]
set deck [file join $root benches switch.sp]
set cases [file join $root tests cases]
set cdl [file join $root cells scdoze_hdrsw_1 scdoze_hdrsw_1.cdl]
set runs [file join $root build tests switch]
source [file join $root benches tests deck.tcl]
set names {drop1_pct off1_ratio wake1_ns inrush1_ma}
file delete -force $runs
cd $root

# HELPERS

# The wake cases close their header 1 ns after the bench's trigger, at
# SLEEP's 50 % crossing. VDD then rises from 0 V through ron into 1 pF and
# reaches 90 % after ron C ln 10.
proc wake_ns {ron} {
    return [expr {1.0 + $ron * 1e-12 * log(10) * 1e9}]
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

# VDD is up on its own before SLEEP falls, so VDD never rises through 90 %
# after the trigger and the wake measure fails, which voids the run. The
# drop and off current that the log still prints are above their limits.
test swapped {a header on while SLEEP is high fails the run, with drop and off current above their limits} -body {
    lassign [bench swapped switch_swapped.spice] status reason
    list $status [string match {*wake*} $reason] [side swapped drop1_pct 5] [side swapped off1_ratio 0.001]
} -result {1 1 {drop1_pct above 5} {off1_ratio above 0.001}}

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

# The Liberty's leakage with SLEEP at 1 is taken with VDD at 0 V, which
# signoff's leakage deck cannot set (signoff/pending). It must equal the
# bench's off current times VDDAO plus the power of the cell in the same
# state with VDD held at vdd, as signoff simulates it. The schematic stands
# for the extracted netlist: its wiring has no resistance and does not move
# a DC figure.
proc liberty_leakage {path cell when} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set start [string first "cell ($cell)" $text]
    if {$start < 0} {
        error "$path has no cell $cell"
    }
    set next [string first "\n  cell (" $text [expr {$start + 1}]]
    set body [string range $text $start [expr {$next < 0 ? "end" : $next}]]
    set found {}
    foreach {all value state} [regexp -all -inline {leakage_power \(\) \{\s*value : (\S+);\s*when : "([^"]*)";} $body] {
        if {$state eq $when} {
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        error "$path gives $cell [llength $found] leakage values when $when"
    }
    return [lindex $found 0]
}

test liberty_sleep_leakage {the Liberty's leakage with SLEEP at 1 at ss is the off current times VDDAO plus the rest of the cell} -body {
    set vdd 1.08
    set netlist [schematic [file join $runs sleep_netlist]]
    lassign [bench sleep_bench $netlist ss 125 $vdd] status
    set off [expr {[dict get [printed sleep_bench] off1_ratio] * 100e-6}]
    set lines [header ss 125 $vdd]
    lappend lines ".include $netlist"
    lassign [simulate sleep_state [file join $cases switch_sleep_state.spice] $lines] dir state_status
    lassign [figures $dir $state_status sleep_power_pw] state_status
    set rest [dict get [printed sleep_state] sleep_power_pw]
    set liberty [liberty_leakage [file join $root lib scdoze_ss_1p08V_125C.lib] scdoze_hdrsw_1 SLEEP]
    set expected [expr {$off * $vdd * 1e12 + $rest}]
    list $status $state_status [expr {abs($liberty - $expected) <= 0.02 * $expected}] \
        [expr {abs($liberty - $rest) <= 0.02 * $rest}]
} -result {0 0 1 0}

test liberty_no_cell {a Liberty without the header fails the comparison} -body {
    list [catch {liberty_leakage [file join $cases switch_lib_two_values.lib] scdoze_iso0_1 SLEEP} message] $message
} -match glob -result {1 {*switch_lib_two_values.lib has no cell scdoze_iso0_1}}

test liberty_two_values {a Liberty with two values for one state fails the comparison} -body {
    list [catch {liberty_leakage [file join $cases switch_lib_two_values.lib] scdoze_hdrsw_1 SLEEP} message] $message
} -match glob -result {1 {*gives scdoze_hdrsw_1 2 leakage values when SLEEP}}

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
