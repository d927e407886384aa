package require tcltest 2.5
namespace import tcltest::*

# the bench misses a crossing shorter than ngspice's step; kept as a known miss
testConstraint knownMiss 0
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root benches toggle.tcl]
set cases [file join $root tests cases]
set runs [file join $root build tests toggle]
file delete -force $runs
source $script

# HELPERS

# Runs the bench standalone on a case with ideal elements.
# Returns the exit status and the figure lines, or the last line on failure.
proc bench {name netlist args} {
    global script cases runs
    set command [list tclsh $script -netlist [file join $cases $netlist] \
        -header [file join $cases toggle_ideal.spice] -vdd 1.2 \
        -dir [file join $runs $name] {*}$args]
    return [run $command]
}

proc run {command} {
    set status [catch {exec {*}$command 2>@1} output]
    set lines [split [string trim $output] \n]
    if {$status} {
        set last [lsearch -inline -all $lines toggle:*]
        return [list $status [lindex $last end]]
    }
    return [list $status [lsearch -inline -all -regexp $lines {^\w+ = }]]
}

# COUNTS

test follow {a node that follows CLK counts in both runs} -body {
    bench follow toggle_follow.spice
} -result {0 {{follow_transitions = 400}}}

test threshold {a divider peaking just below half the supply does not count, just above it does} -body {
    bench threshold toggle_threshold.spice
} -result {0 {{below_transitions = 0} {above_transitions = 400}}}

test once {a node that crosses once counts once in each run} -body {
    bench once toggle_once.spice
} -result {0 {{once_transitions = 2}}}

test unequal {unequal counts on two nodes add up, in both orders} -body {
    bench unequal toggle_unequal.spice
} -result {0 {{manyfirst_transitions = 402} {oncefirst_transitions = 402}}}

test level {counts of the D at 0 and D at 1 runs add up} -body {
    bench level toggle_level.spice
} -result {0 {{level_transitions = 201}}}

test pieces {a piece of the CLK net is the port and does not count} -body {
    bench pieces toggle_pieces.spice
} -result {0 {{pieces_transitions = 0}}}

test hierarchy {nets inside a subcell are internal nodes} -body {
    bench hierarchy toggle_hierarchy.spice
} -result {0 {{hier_transitions = 800}}}

test odd_name {a net name with a minus sign is probed} -body {
    bench odd_name toggle_odd_name.spice
} -result {0 {{odd_transitions = 400}}}

test narrow {a pulse of 20 ps counts} -body {
    bench narrow toggle_narrow.spice
} -result {0 {{narrow_transitions = 4}}}

test narrow_1ps {a pulse of 1 ps counts} -constraints knownMiss -body {
    bench narrow_1ps toggle_narrow_1ps.spice
} -result {0 {{narrow_transitions = 4}}}

test retention_pins {one run counts a dcsff and an rdcsff, with SAVE and RESTORE low and VDDAO up} -body {
    bench retention_pins toggle_retention.spice
} -result {0 {{dcsff_transitions = 0} {rdcsff_transitions = 400}}}

test cell_option {-cell runs one cell of the netlist} -body {
    bench cell_option toggle_threshold.spice -cell scdoze_above_1
} -result {0 {{above_transitions = 400}}}

test signoff_environment {the SIGNOFF variables stand for the options} -setup {
    set saved [array get env SIGNOFF_*]
    array set env [list \
        SIGNOFF_NETLIST [file join $cases toggle_once.spice] \
        SIGNOFF_HEADER [file join $cases toggle_ideal.spice] \
        SIGNOFF_DIR [file join $runs signoff_environment] \
        SIGNOFF_VDD 1.2]
} -body {
    run [list tclsh $script]
} -cleanup {
    array unset env SIGNOFF_*
    array set env $saved
} -result {0 {{once_transitions = 2}}}

# FAILURES

test stuck {Q that never follows D stops the bench} -body {
    bench stuck toggle_stuck.spice
} -match glob -result {1 {*Q is 0.000 V at the start of the counted cycles with D at 1*}}

test missing {a missing netlist fails} -body {
    bench missing toggle_missing.spice
} -match glob -result {1 {*toggle_missing.spice does not exist}}

test empty {a netlist with no subcircuit fails} -body {
    bench empty toggle_empty.spice
} -match glob -result {1 {*no .subckt in the netlist}}

test no_ends {a subcircuit with no .ends fails} -body {
    bench no_ends toggle_no_ends.spice
} -match glob -result {1 {*scdoze_follow_1 has no .ends}}

test bad_element {an unknown element line fails} -body {
    bench bad_element toggle_bad_element.spice
} -match glob -result {1 {*:5: cannot read line in scdoze_follow_1: Z1 n1 VSS 1k}}

test short_line {an element line with too few nodes fails} -body {
    bench short_line toggle_short_line.spice
} -match glob -result {1 {*:4: cannot read line in scdoze_follow_1: C1 n1}}

test no_subckt {elements outside a subcircuit fail} -body {
    bench no_subckt toggle_no_subckt.spice
} -match glob -result {1 {*:2: line outside a .subckt: R1 CLK n1 1k}}

test extra_port {a port with no role fails} -body {
    bench extra_port toggle_extra_port.spice
} -match glob -result {1 {*port SE has no role in the toggle bench}}

test no_data {a cell with no D fails} -body {
    bench no_data toggle_no_data.spice
} -match glob -result {1 {*scdoze_nodata_1: no port D}}

test no_internal {a cell with no internal net fails} -body {
    bench no_internal toggle_no_internal.spice
} -match glob -result {1 {*scdoze_wire_1 has no internal net}}

test sim_error {an ngspice error fails} -body {
    bench sim_error toggle_sim_error.spice
} -match glob -result {1 {*ngspice in * exited with an error, see ngspice.log}}

test unknown_cell {-cell of a cell not in the netlist fails} -body {
    bench unknown_cell toggle_follow.spice -cell scdoze_other_1
} -match glob -result {1 {*has no cell scdoze_other_1}}

test bad_vdd {a supply that is not a number fails} -body {
    run [list tclsh $script -netlist [file join $cases toggle_follow.spice] \
        -header [file join $cases toggle_ideal.spice] -vdd high -dir [file join $runs bad_vdd]]
} -result {1 {toggle: -vdd high is not a positive number}}

test both_models {-header and -corner together fail} -body {
    run [list tclsh $script -netlist [file join $cases toggle_follow.spice] \
        -header [file join $cases toggle_ideal.spice] -corner tt -temp 25 -vdd 1.2 \
        -dir [file join $runs both_models]]
} -result {1 {toggle: give exactly one of -header and -corner}}

test no_environment {no options and no SIGNOFF variables fail} -setup {
    set saved [array get env SIGNOFF_*]
    array unset env SIGNOFF_*
} -body {
    run [list tclsh $script]
} -cleanup {
    array set env $saved
} -result {1 {toggle: SIGNOFF_NETLIST is not set, and no options were given}}

# PROCEDURES

test crossings_exact {a sample exactly at the threshold is not above it} -body {
    toggle::count_crossings {0 1 2 3} {0 0.6 0.6 0} 0.6 0 3
} -result 0

test crossings_past {a sample just past the threshold counts twice} -body {
    toggle::count_crossings {0 1 2 3} {0 0.601 0.601 0} 0.6 0 3
} -result 2

test crossings_window {samples outside the window do not count} -body {
    toggle::count_crossings {0 1 2 3 4 5} {1 0 1 1 0 1} 0.6 2 3.5
} -result 0

test crossings_none {a window with no sample fails} -body {
    toggle::count_crossings {0 1} {0 1} 0.6 2 3
} -returnCodes error -result {no sample between 2 and 3}

test schematic_nets {the internal nets of scdoze_dcsff_1 come from its netlist} -body {
    set cells [toggle::read_netlist [file join $root cells scdoze_dcsff_1 scdoze_dcsff_1.cdl]]
    list [toggle::top_cells $cells] [lsort [toggle::internal_nets $cells scdoze_dcsff_1]]
} -result {scdoze_dcsff_1 {a1 a2 db dcs1 dcs1b dcs2 dcs2b k1 k2 pc qb qi sr1 sr2}}

test deck_long_period {a data edge 225 us into the run keeps its slew} -body {
    set dir [file join $runs deck_long_period]
    file mkdir $dir
    set netlist [file join $cases toggle_follow.spice]
    set cells [toggle::read_netlist $netlist]
    toggle::write_deck $dir {} $netlist $cells scdoze_follow_1 0 1.2 100e-6
    set handle [open [file join $dir toggle.sp]]
    set deck [read $handle]
    close $handle
    lindex [regexp -line -inline {^Vd .*$} $deck] 0
} -result {Vd d 0 PWL(0 1.2 0.000225 1.2 0.0002250001 0)}

test figure_names {figure names drop the prefix and the drive} -body {
    lmap cell {scdoze_dcsff_1 scdoze_dcsffr_1 scdoze_rdcsff_1 SCDOZE_DCSFF_2} {toggle::figure_name $cell}
} -result {dcsff dcsffr rdcsff dcsff}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
