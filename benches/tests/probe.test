package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root benches probes dcsff.tcl]
set runs [file join $root build tests probe]
file delete -force $runs
file mkdir $runs
cd $root
source $script

proc probe_run {args} {
    global script
    set status [catch {exec tclsh $script {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output "" output
    return [list $status [split [string trim $output] \n]]
}

# NETLIST

test drop_keepers {dropping the keepers leaves 29 devices, all as X lines} -body {
    set dir [file join $runs drop]
    file mkdir $dir
    set handle [open [probe::netlist $dir {MN11 MN12}]]
    set lines [split [read $handle] \n]
    close $handle
    list [llength [lsearch -all -regexp $lines {^XM}]] [llength [lsearch -all -regexp $lines {^M}]] \
        [llength [lsearch -all -regexp $lines {^XMN1[12] }]]
} -result {29 0 0}

test drop_unknown {dropping a device that is not there fails} -body {
    set dir [file join $runs drop_unknown]
    file mkdir $dir
    probe::netlist $dir {MN99}
} -returnCodes error -match glob -result {*has no device MN99}

test pwl_late_edge {an edge at 500 us keeps its slew} -body {
    probe::pwl {0 0 500.035e-6 1} 1.2
} -result {PWL(0 0.0 0.000500035 0.0 0.0005000351 1.2)}

# HOLD

test hold_flips {without the keepers Q flips during a 50 us hold at ss} -body {
    lassign [probe_run hold -corner ss -temp 125 -vdd 1.08 -hold 50e-6 \
        -dir [file join $runs hold_29] -drop MN11,MN12] status lines
    list $status [lmap line [lrange $lines 1 end] {expr {[lindex $line end] eq "never" ? "never" : "flips"}}]
} -result {0 {flips flips}}

test hold_kept {with the keepers Q holds through a 50 us hold at ss} -body {
    lassign [probe_run hold -corner ss -temp 125 -vdd 1.08 -hold 50e-6 \
        -dir [file join $runs hold_31]] status lines
    list $status [lmap line [lrange $lines 1 end] {lindex $line end}]
} -result {0 {never never}}

# FAILURES

test no_mode {no mode fails} -body {
    probe_run -corner tt
} -match glob -result {1 {{probe: usage:*}}}

test no_vdd {a missing option fails} -body {
    probe_run hold -corner tt -temp 25 -dir [file join $runs no_vdd]
} -match glob -result {1 {{probe: usage:*}}}

test short_hold {a hold too short for the late reading fails} -body {
    probe_run hold -corner tt -temp 25 -vdd 1.2 -hold 1e-6 -dir [file join $runs short_hold]
} -result {1 {{probe: -hold must be at least 2e-6 s for hold}}}

test bad_corner {an unknown corner fails} -body {
    probe_run delay -corner nokit -temp 25 -vdd 1.2 -dir [file join $runs bad_corner]
} -result {1 {{probe: unknown corner nokit}}}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
