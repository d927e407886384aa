package require tcltest 2.5
namespace import tcltest::*

testConstraint knownMiss 0
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root benches flops.tcl]
set cases [file join $root tests cases]
set extracted [file join $root build extracted]
set runs [file join $root build tests flops]
file delete -force $runs
source $script
source [file join $root char libread.tcl]

# HELPERS

# Runs the bench standalone. Returns the exit status and the figures as a
# dict, or on failure what it printed from its first "flops:" line on.
proc bench {name args} {
    global script runs
    set status [catch {exec [info nameofexecutable] $script {*}$args -dir [file join $runs $name] 2>@1} output]
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    if {$status} {
        set first [lsearch -glob $lines flops:*]
        return [list $status [join [lrange $lines [expr {$first < 0 ? 0 : $first}] end] \n]]
    }
    set figures {}
    foreach line $lines {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $status $figures]
}

proc tt {} {
    return {-corner tt -temp 25 -vdd 1.2}
}

proc kit_cells {} {
    global extracted
    return [lmap cell {sg13g2_buf_1 sg13g2_dfrbp_1} {file join $extracted $cell.spice}]
}

# The figures as printed, by name.
proc printed {measured prefixes} {
    set figures {}
    foreach line [split [flops::format_figures [flops::figures $measured $prefixes]] \n] {
        regexp {^(\w+) = (\S+)$} $line -> name value
        dict set figures $name $value
    }
    return $figures
}

# A flop and a kit whose figures give exactly the ratios asked for. The kit
# takes 20 fJ at every step, has 200 ps clock-to-Q, 100 ps setup, 30 ps hold
# and 50 pW.
proc pair {{ratios {}}} {
    set kit_energy {}
    foreach percent $flops::activities {
        dict set kit_energy $percent [expr {$percent ? 20e-15 : {20e-15 20e-15}}]
    }
    set kit [dict create energy $kit_energy clock {rise 200e-12 fall 200e-12} \
        setup {rise 100e-12 fall 100e-12} hold {rise 30e-12 fall 30e-12} leakage [lrepeat 8 50e-12]]
    set mine $kit
    set settings [dict merge {e0 0.1 e100 0.5 peak 0.6 cq 1.0 dq 1.0 hold 0 leak 0.5} $ratios]
    dict with settings {}
    dict set mine energy 0 [list [expr {$e0 * 20e-15}] [expr {$e0 * 20e-15}]]
    foreach percent {10 20 30 40 50 60 70 80 90} {
        dict set mine energy $percent [expr {min($peak, 0.55) * 20e-15}]
    }
    dict set mine energy 50 [expr {$peak * 20e-15}]
    dict set mine energy 100 [expr {$e100 * 20e-15}]
    dict set mine clock [dict create rise [expr {$cq * 200e-12}] fall [expr {$cq * 200e-12}]]
    set setup [expr {$dq * 300e-12 - $cq * 200e-12}]
    dict set mine setup [dict create rise $setup fall $setup]
    dict set mine hold [dict create rise [expr {30e-12 + $hold * 1e-12}] fall [expr {30e-12 + $hold * 1e-12}]]
    dict set mine leakage [lrepeat 8 [expr {$leak * 50e-12}]]
    return [dict create dcsff $mine kit $kit]
}

# FIGURES AT THE LIMITS

# row, figure, setting and limit of every row of the specification
set limits {
    dcsff_energy_idle dcsff_e0_ratio e0 0.25
    dcsff_energy_full dcsff_e100_ratio e100 1.0
    dcsff_energy_peak dcsff_e_peak_ratio peak 1.0
    dcsff_clock_to_q dcsff_cq_ratio cq 1.3
    dcsff_data_to_q dcsff_dq_ratio dq 1.5
    dcsff_hold dcsff_hold_excess_ps hold 50
    dcsff_leakage dcsff_leak_ratio leak 1.0
    rdcsff_energy_idle dcsff_e0_ratio e0 0.35
    rdcsff_energy_peak dcsff_e_peak_ratio peak 1.2
    rdcsff_clock_to_q dcsff_cq_ratio cq 1.4
    rdcsff_data_to_q dcsff_dq_ratio dq 1.6
    rdcsff_hold dcsff_hold_excess_ps hold 50
    rdcsff_leakage dcsff_leak_ratio leak 1.3
}
foreach {row figure setting limit} $limits {
    test limit_$row "$figure just past $limit is printed past it, just inside is not" -body {
        set past [dict get [printed [pair [list $setting [expr {$limit * 1.0001}]]] dcsff] $figure]
        set inside [dict get [printed [pair [list $setting [expr {$limit * 0.9999}]]] dcsff] $figure]
        list [expr {$past > $limit}] [expr {$inside <= $limit}]
    } -result {1 1}
}

test limit_peak_at_zero {the peak takes the 0% step's greater ratio} -body {
    set measured [pair {e0 0.9 peak 0.6}]
    dict set measured dcsff energy 0 {4e-15 24e-15}
    dict get [printed $measured dcsff] dcsff_e_peak_ratio
} -result 1.2

test hold_below_kit {a hold shorter than the kit's gives a negative excess} -body {
    dict get [printed [pair {hold -20}] dcsff] dcsff_hold_excess_ps
} -result -20

# WORST EDGES AND STEPS

foreach {name clock} {rise_slower {rise 300e-12 fall 200e-12} fall_slower {rise 200e-12 fall 300e-12}} {
    test cq_$name "the slower clock-to-Q edge counts ($name)" -body {
        set measured [pair]
        dict set measured dcsff clock $clock
        set figures [printed $measured dcsff]
        list [dict get $figures dcsff_cq_ps] [dict get $figures dcsff_cq_ratio]
    } -result {300 1.5}
}

foreach {name clock} {rise_slower {rise 300e-12 fall 200e-12} fall_slower {rise 200e-12 fall 300e-12}} {
    test kit_cq_$name "the kit's slower clock-to-Q edge counts ($name)" -body {
        set measured [pair]
        dict set measured kit clock $clock
        set figures [printed $measured dcsff]
        list [dict get $figures kit_cq_ps] [dict get $figures dcsff_cq_ratio]
    } -result {300 0.666667}
}

foreach kind {setup hold} {
    foreach {name edges} {rise_greater {rise 80e-12 fall 40e-12} fall_greater {rise 40e-12 fall 80e-12}} {
        test ${kind}_$name "the greater $kind of the two D edges counts ($name)" -body {
            set measured [pair]
            dict set measured dcsff $kind $edges
            dict get [printed $measured dcsff] dcsff_${kind}_ps
        } -result 80
    }
}

test dq_sum {data-to-Q adds the greater setup and the slower clock-to-Q} -body {
    set measured [pair]
    dict set measured dcsff setup {rise 150e-12 fall 250e-12}
    dict set measured dcsff clock {rise 350e-12 fall 250e-12}
    dict get [printed $measured dcsff] dcsff_dq_ratio
} -result 2

foreach {name levels} {one_greater {10e-15 2e-15} zero_greater {2e-15 10e-15}} {
    test e0_$name "the greater of the two 0% runs counts ($name)" -body {
        set measured [pair]
        dict set measured dcsff energy 0 $levels
        set figures [printed $measured dcsff]
        list [dict get $figures dcsff_e0_ratio] [dict get $figures dcsff_e0_fj]
    } -result {0.5 10}
}

test e0_by_level {each 0% run is held to the kit's run at the same level} -body {
    set measured [pair]
    dict set measured dcsff energy 0 {4e-15 6e-15}
    dict set measured kit energy 0 {8e-15 30e-15}
    dict get [printed $measured dcsff] dcsff_e0_ratio
} -result 0.5

foreach {name step} {early 10 late 90} {
    test peak_$name "the greatest step is the peak ($name)" -body {
        set measured [pair]
        dict set measured dcsff energy $step 18e-15
        dict get [printed $measured dcsff] dcsff_e_peak_ratio
    } -result 0.9
}

test peak_needs_every_step {no peak is printed without all eleven steps} -body {
    set measured [pair]
    dict unset measured dcsff energy 60
    dict exists [printed $measured dcsff] dcsff_e_peak_ratio
} -result 0

test ratio_zero_kit {a kit figure of 0 fails} -body {
    set measured [pair]
    dict set measured kit leakage [lrepeat 8 0.0]
    flops::figures $measured dcsff
} -returnCodes error -result {dcsff leakage: the kit's figure is 0.0}

test ratio_garbled {a figure that is no number fails} -body {
    set measured [pair]
    dict set measured dcsff energy 100 1.2.3e-15
    flops::figures $measured dcsff
} -returnCodes error -result {1.2.3e-15 is not a number}

test energy_table {energy.dat has a column per flop and the kit, the 0% row the greater run} -body {
    set measured [pair {e100 0.5}]
    dict set measured dcsff energy 0 {1e-15 3e-15}
    set rows [split [string trim [flops::energy_table $measured dcsff]] \n]
    list [llength $rows] [lindex $rows 0] [lindex $rows 1] [lindex $rows end]
} -result [list 12 "activity\tdcsff\tkit" "0\t3\t20" "100\t10\t20"]

# DATA PATTERN

foreach percent {0 10 35 50 99 100} {
    test pattern_$percent "D changes in exactly round(200 a) counted cycles at $percent%" -body {
        set positions [flops::positions [flops::transitions $percent]]
        list [llength $positions] [llength [lsort -unique $positions]] \
            [expr {[llength $positions] ? [lindex $positions 0] >= 0 && [lindex $positions end] <= 199 : 1}]
    } -result [list [expr {2 * $percent}] [expr {2 * $percent}] 1]
}

test pattern_window {the data source turns over round(200 a) times inside the count} -body {
    set plan [flops::plan]
    lmap percent {0 30 100} {
        set inside 0
        foreach time [flops::data_times $percent] {
            incr inside [expr {$time > [dict get $plan start] && $time < [dict get $plan end]}]
        }
        set inside
    }
} -result {0 60 200}

test pattern_fixed {the pattern is the same on every run} -body {
    list [flops::positions 20] [expr {[flops::positions 137] eq [flops::positions 137]}]
} -result {{14 31 33 39 58 68 92 101 102 104 105 120 134 135 147 162 170 181 186 194} 1}

test lfsr_maximal {the LFSR runs through all 65535 nonzero states} -body {
    set state $flops::seed
    set count 0
    while {1} {
        set state [flops::lfsr_step $state]
        incr count
        if {$state == $flops::seed || $count > 70000} {
            break
        }
    }
    set count
} -result 65535

test checks_follow_pattern {Q is expected at D's level of the last edge} -body {
    set plan [flops::plan]
    set result {}
    foreach {time level} [flops::checks 100 0] {
        lappend result [format %.4g [expr {($time - [dict get $plan first]) / $flops::period}]] $level
    }
    set result
} -result {0.7 0 50.7 0 100.7 0 150.7 0 199.7 1}

# HAND CHECKS

# Review finding 1: 2 fF on CLK takes C V^2 = 2.88 fJ per cycle at 1.2 V,
# and 2 fF on a D that changes every cycle half of that. The loaded driver
# dissipates more than the unloaded reference, so the figure lies a little
# above C V^2 (3.05 fJ for 2 fF, 6.01 fJ for 4 fF on CLK at tt, from
# tclsh benches/flops.tcl -netlist "build/extracted/sg13g2_buf_1.spice
# tests/cases/flops_clock_load.spice" -corner tt -temp 25 -vdd 1.2
# -flops scdoze_clockload_1 -kit "" -parts energy -activities 0 -dir DIR,
# with the capacitor changed for 4 fF). A factor of 2 or a swapped edge
# falls far outside C V^2 to 7% above it.
proc hand_check {value expected} {
    expr {$value >= $expected && $value <= 1.07 * $expected}
}

test hand_clock_load {2 fF on CLK at 0% activity takes 2.88 fJ per cycle} -body {
    lassign [bench hand_clock_load -netlist [list {*}[kit_cells] [file join $cases flops_clock_load.spice]] \
        {*}[tt] -flops scdoze_clockload_1 -kit "" -parts energy -activities 0] status figures
    list $status [hand_check [dict get $figures clockload_e0_fj] 2.88] [dict get $figures clockload_e0_fj]
} -match glob -result {0 1 *}

test hand_data_load {2 fF on D at 100% activity takes 1.44 fJ per cycle} -body {
    lassign [bench hand_data_load -netlist [list {*}[kit_cells] [file join $cases flops_data_load.spice]] \
        {*}[tt] -flops scdoze_dataload_1 -kit "" -parts energy -activities 100] status figures
    list $status [hand_check [dict get $figures dataload_e100_fj] 1.44] [dict get $figures dataload_e100_fj]
} -match glob -result {0 1 *}

# The bench's timing with an ideal ramp of 18.6 ps on the extracted
# scdoze_dcsff_1 and 1 fF on Q, against the committed Liberty at that point.
test hand_liberty {clock-to-Q, setup and hold agree with the characteriser's Liberty} -body {
    set handle [open [file join $root lib scdoze_tt_1p20V_25C.lib]]
    set library [libread::parse [read $handle]]
    close $handle
    set cell [libread::child $library cell scdoze_dcsff_1]
    set arc [libread::timing [libread::child $cell pin Q] CLK rising_edge]
    set liberty(cq) [expr {1000 * max([lindex [libread::values [libread::child $arc cell_rise]] 0 0],
        [lindex [libread::values [libread::child $arc cell_fall]] 0 0])}]
    foreach {kind type} {setup setup_rising hold hold_rising} {
        set arc [libread::timing [libread::child $cell pin D] CLK $type]
        set liberty($kind) [expr {1000 * max([lindex [libread::values [libread::child $arc rise_constraint]] 0 0],
            [lindex [libread::values [libread::child $arc fall_constraint]] 0 0])}]
    }
    lassign [bench hand_liberty -netlist [file join $extracted scdoze_dcsff_1.spice] {*}[tt] \
        -flops scdoze_dcsff_1 -kit "" -driver ideal -slew 0.0186 -load 1 -parts timing] status figures
    set result [list $status]
    foreach {kind share} {cq 0.02 setup 0.02 hold 0.02} {
        set bench [dict get $figures dcsff_${kind}_ps]
        lappend result $kind [expr {abs($bench - $liberty($kind)) <= max(3, $share * $liberty($kind))}]
        puts "hand_liberty: $kind [format %.1f $bench] ps, Liberty [format %.1f $liberty($kind)] ps"
    }
    set result
} -result {0 cq 1 setup 1 hold 1}

# IDLE CLOCK ENERGY AGAINST THE LIBERTY
# signoff's energy item for CLK at D = Q = 0 is open in signoff/pending: its
# deck toggles CLK right after the edge that captured that state, while the
# capture still recharges the sensing stack. This stands in for it. A cycle at
# 0% activity must cost the Liberty's CLK capacitance times VDD squared plus
# the CLK pin's rise and fall energy in that state, within 5%.

# The CLK capacitance (fF) and the rise and fall energy (fJ) at D = Q = 0 of a
# flop in a parsed Liberty
proc idle_clock {library name} {
    set pin [libread::child [libread::child $library cell $name] pin CLK]
    set capacitance [expr {1000 * [libread::attribute $pin capacitance]}]
    set energy {}
    foreach group [libread::children $pin internal_power] {
        if {[dict exists $group attributes when] && [libread::attribute $group when] eq "!D&!Q"} {
            foreach edge {rise_power fall_power} {
                lappend energy [expr {1000 * [lindex [libread::values [libread::child $group $edge]] 0 0]}]
            }
        }
    }
    if {[llength $energy] != 2} {
        error "Liberty: $name has no CLK energy at !D&!Q"
    }
    return [list $capacitance {*}$energy]
}

# 1 where MEASURED lies within SHARE of EXPECTED, 0 where it does not
proc within {expected measured share} {
    foreach value [list $expected $measured $share] {
        if {![string is double -strict $value]} {
            error "not a number: \"$value\""
        }
    }
    expr {abs($measured - $expected) <= $share * abs($expected)}
}

test idle_within_limit {4.9% over and under the Liberty's figure are within 5%} -body {
    list [within 5.0 5.245 0.05] [within 5.0 4.755 0.05]
} -result {1 1}

test idle_past_limit {5.1% over and under are not} -body {
    list [within 5.0 5.255 0.05] [within 5.0 4.745 0.05]
} -result {0 0}

test idle_garbled {a figure that is not a number fails} -body {
    within 5.0 n/a 0.05
} -returnCodes error -result {not a number: "n/a"}

test idle_no_state {a Liberty without the CLK energy at D = Q = 0 fails} -body {
    set library [libread::parse {library (x) { cell (f) { pin (CLK) { capacitance : 0.004; } } }}]
    idle_clock $library f
} -returnCodes error -result {Liberty: f has no CLK energy at !D&!Q}

test hand_liberty_idle {a cycle at 0% activity costs the Liberty's idle clock energy} -body {
    set handle [open [file join $root lib scdoze_tt_1p20V_25C.lib]]
    set library [libread::parse [read $handle]]
    close $handle
    lassign [idle_clock $library scdoze_dcsff_1] capacitance rise fall
    set expected [expr {$capacitance * 1.2 * 1.2 + $rise + $fall}]
    lassign [bench hand_liberty_idle -netlist [list [file join $extracted scdoze_dcsff_1.spice] {*}[kit_cells]] \
        {*}[tt] -flops scdoze_dcsff_1 -kit sg13g2_dfrbp_1 -parts energy -activities 0] status figures
    set measured [dict get $figures dcsff_e0_fj]
    puts [format "hand_liberty_idle: %.3f fJ a cycle, Liberty %.3f fJ (CLK %.3f fF, rise %.3f, fall %.3f fJ)" \
        $measured $expected $capacitance $rise $fall]
    list $status [within $expected $measured 0.05]
} -result {0 1}

# TIME STEP

# One energy point and one clock-to-Q of scdoze_dcsff_1 and the kit, at the
# bench's step and at a tenth of it: no figure may move by more than 1%, and
# neither ratio may cross its limit.
test step_tenfold {a tenth of the step moves no figure by more than 1%} -body {
    set netlists [list [file join $extracted scdoze_dcsff_1.spice] {*}[kit_cells]]
    set tasks {}
    foreach {tag step} [list coarse $flops::step fine [expr {$flops::step / 10}]] {
        set options [dict create netlist $netlists corner tt temp 25 vdd 1.2 dir $runs \
            flops scdoze_dcsff_1 kit sg13g2_dfrbp_1 driver sg13g2_buf_1 parts {energy timing} \
            activities 0 step [expr {$step * 1e9}] slew [expr {$flops::slew * 1e9}] load [expr {$flops::load * 1e15}]]
        set setup [flops::prepare $options]
        foreach cell {scdoze_dcsff_1 sg13g2_dfrbp_1} {
            lappend tasks step_energy_${tag}_$cell [list flops::energy_run $setup $cell 0 0]
            lappend tasks step_clock_${tag}_$cell [list flops::clock_to_q $setup $cell]
        }
    }
    set results [pool::run $tasks [dict get $setup jobs] $runs]
    set moved {}
    foreach kind {energy clock} {
        foreach cell {scdoze_dcsff_1 sg13g2_dfrbp_1} {
            foreach tag {coarse fine} {
                set coarse_fine($tag) [dict get $results step_${kind}_${tag}_$cell]
                if {$kind eq "clock"} {
                    set coarse_fine($tag) [tcl::mathfunc::max {*}[dict values $coarse_fine($tag)]]
                }
                set by_step($kind,$cell,$tag) $coarse_fine($tag)
            }
            set change [expr {abs($coarse_fine(fine) - $coarse_fine(coarse)) / $coarse_fine(fine)}]
            puts [format "step_tenfold: %s of %s %.6g at %.3g s, %.6g at a tenth, %.3f%%" \
                $kind $cell $coarse_fine(coarse) $flops::step $coarse_fine(fine) [expr {100 * $change}]]
            if {$change > 0.01} {
                lappend moved "$kind of $cell"
            }
        }
    }
    foreach {kind limit} {energy 0.25 clock 1.3} {
        foreach tag {coarse fine} {
            set verdict($tag) [expr {$by_step($kind,scdoze_dcsff_1,$tag) / $by_step($kind,sg13g2_dfrbp_1,$tag) <= $limit}]
        }
        if {$verdict(coarse) != $verdict(fine)} {
            lappend moved "verdict of $kind"
        }
    }
    set moved
} -result {}

# FAILURES

test missing {a missing netlist fails} -body {
    bench missing -netlist [file join $cases flops_missing.spice] {*}[tt]
} -match glob -result {1 {flops: netlist *flops_missing.spice does not exist}}

test no_flop {a netlist without a flop fails} -body {
    bench no_flop -netlist [file join $cases flops_no_flop.spice] {*}[tt]
} -result {1 {flops: no cell of the netlist is named like scdoze_*dcsff*_N}}

test unknown_pin {a pin with no role fails} -body {
    bench unknown_pin -netlist [file join $cases flops_extra_port.spice] {*}[tt]
} -result {1 {flops: scdoze_scandcsff_1: port SE has no role in the flops bench as a flop}}

test no_clock {a flop with no CLK fails} -body {
    bench no_clock -netlist [file join $cases flops_no_clock.spice] {*}[tt]
} -result {1 {flops: scdoze_noclockdcsff_1: no port CLK}}

test no_kit {a netlist without the kit flop fails} -body {
    bench no_kit -netlist [file join $cases flops_clock_load.spice] {*}[tt] -flops scdoze_clockload_1
} -result {1 {flops: the netlist has no cell sg13g2_dfrbp_1}}

test no_driver {a netlist without the driver cell fails} -body {
    bench no_driver -netlist [file join $cases flops_clock_load.spice] {*}[tt] -flops scdoze_clockload_1 -kit ""
} -result {1 {flops: the netlist has no driver cell sg13g2_buf_1}}

test ideal_energy {the energy runs refuse an ideal driver} -body {
    bench ideal_energy -netlist [file join $cases flops_clock_load.spice] {*}[tt] -flops scdoze_clockload_1 \
        -kit "" -driver ideal
} -result {1 {flops: the energy runs need a driver cell, not an ideal one}}

test sim_error {an ngspice error fails} -body {
    bench sim_error -netlist [file join $cases flops_sim_error.spice] {*}[tt] -kit "" -driver ideal -parts leakage
} -match glob -result {1 {flops: * of 8 tasks failed*ngspice failed*}}

test stuck {a Q that the settle cycles do not set fails} -body {
    bench stuck -netlist [list {*}[kit_cells] [file join $cases flops_stuck.spice]] {*}[tt] -kit "" \
        -parts energy -activities 0
} -match glob -result {1 {flops: * of 2 tasks failed*scdoze_stuckdcsff_1 at activity 0%: Q is * V at 4.7e-08 s, where D was 1 at the last edge*}}

test garbled {garbled ngspice output fails} -setup {
    set saved $env(PATH)
    set env(PATH) [file join $cases flops_fake]:$env(PATH)
} -body {
    bench garbled -netlist [list {*}[kit_cells] [file join $cases flops_clock_load.spice]] {*}[tt] \
        -flops scdoze_clockload_1 -kit "" -parts energy -activities 0
} -cleanup {
    set env(PATH) $saved
} -match glob -result {1 {flops: * of 2 tasks failed*ngspice printed no value of e_vvdd*}}

test bad_activity {an activity past 100% fails} -body {
    bench bad_activity -netlist [file join $cases flops_clock_load.spice] {*}[tt] -activities {0 105}
} -result {1 {flops: activity 105 is not a whole percent from 0 to 100}}

test bad_part {an unknown part fails} -body {
    bench bad_part -netlist [file join $cases flops_clock_load.spice] {*}[tt] -parts power
} -result {1 {flops: unknown part power; parts are energy, timing and leakage}}

test bad_vdd {a supply that is not a number fails} -body {
    bench bad_vdd -netlist [file join $cases flops_clock_load.spice] -corner tt -temp 25 -vdd high
} -result {1 {flops: -vdd high is not a positive number}}

test both_models {-header and -corner together fail} -body {
    bench both_models -netlist [file join $cases flops_clock_load.spice] {*}[tt] -header x.spice
} -match glob -result {1 {*flops: give exactly one of -header and -corner}}

test no_environment {no options and no SIGNOFF variables fail} -setup {
    set saved [array get env SIGNOFF_*]
    array unset env SIGNOFF_*
} -body {
    list [catch {exec [info nameofexecutable] $script 2>@1} output] [lindex [split $output \n] end-1]
} -cleanup {
    array set env $saved
} -result {1 {flops: SIGNOFF_NETLIST is not set, and no options were given}}

test signoff_environment {the SIGNOFF variables stand for the options} -setup {
    set saved [array get env SIGNOFF_*]
    array set env [list SIGNOFF_NETLIST [file join $cases flops_extra_port.spice] \
        SIGNOFF_HEADER [file join $cases toggle_ideal.spice] \
        SIGNOFF_DIR [file join $runs signoff_environment] SIGNOFF_VDD 1.2]
} -body {
    list [catch {exec [info nameofexecutable] $script 2>@1} output] [lindex [split $output \n] 0]
} -cleanup {
    array unset env SIGNOFF_*
    array set env $saved
} -result {1 {flops: scdoze_scandcsff_1: port SE has no role in the flops bench as a flop}}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
