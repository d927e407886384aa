package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] .. ..]]
set deck [file join $root benches isolation.sp]
set cases [file join $root tests cases]
set cdl [file join $root cells scdoze_iso0_1 scdoze_iso0_1.cdl]
set runs [file join $root build tests isolation]
source [file join $root benches tests deck.tcl]
set names {iso0_clamp_ok iso0_float_ratio}
file delete -force $runs
cd $root

# HELPERS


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
