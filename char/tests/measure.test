source [file join [file dirname [info script]] setup.tcl]

set context [flop_context]
set pair [flop_context {Q IQ QN IQN}]

# OUTCOME OF A RACE

test outcome-1 {a switching output that ends at its rail works, with its delay} {
    measure::outcome $context {q_end 1.19 q_cross 5.2e-9} 1 5e-9
} [list Q [list 1 [expr {5.2e-9 - 5e-9}] 0.0]]

test outcome-2 {an output just past 10% of the swing from its rail does not work} {
    lindex [dict get [measure::outcome $context {q_end 1.0799 q_cross 5.2e-9} 1 5e-9] Q] 0
} 0

test outcome-3 {an output just inside 10% of the swing works} {
    lindex [dict get [measure::outcome $context {q_end 1.0801 q_cross 5.2e-9} 1 5e-9] Q] 0
} 1

test outcome-4 {a switching output whose crossing failed does not work} {
    measure::outcome $context {q_end 1.2 q_cross {}} 1 5e-9
} {Q {0 {} 0.0}}

test outcome-5 {a standing output gives its largest move as a share of the swing} {
    format %.3f [lindex [dict get [measure::outcome $context {q_end 0.0 q_far 0.3} 0 5e-9] Q] 2]
} 0.250

test outcome-6 {an inverted output is judged against the other rail} {
    dict get [measure::outcome $pair {q_end 1.2 q_cross 5.1e-9 qn_end 0.0 qn_cross 5.3e-9} 1 5e-9] QN
} [list 1 [expr {5.3e-9 - 5e-9}] 0.0]

test outcome-7 {an output with no measure at all fails} {
    fails {measure::outcome $context {q_end 1.2} 1 5e-9} "Q has neither a crossing nor a far level"
} ok

# PASSING

set reference {Q {1 100e-12 0}}

test passes-1 {a delay just under 10% of push-out passes} {
    measure::passes [list Q [list 1 [expr {1.1 * 100e-12 * 0.999999}] 0]] $reference
} 1

test passes-2 {a delay just past 10% of push-out fails} {
    measure::passes [list Q [list 1 [expr {1.1 * 100e-12 * 1.000001}] 0]] $reference
} 0

test passes-3 {a standing output just under 10% of disturbance passes} {
    measure::passes {Q {1 {} 0.0999}} {Q {1 {} 0}}
} 1

test passes-4 {a standing output just past 10% of disturbance fails} {
    measure::passes {Q {1 {} 0.1001}} {Q {1 {} 0}}
} 0

test passes-5 {an output that does not work fails however fast} {
    measure::passes {Q {0 50e-12 0}} $reference
} 0

test passes-6 {one failing output of two fails the outcome, in either order} {
    list [measure::passes {Q {1 100e-12 0} QN {0 100e-12 0}} {Q {1 100e-12 0} QN {1 100e-12 0}}] \
        [measure::passes {Q {0 100e-12 0} QN {1 100e-12 0}} {Q {1 100e-12 0} QN {1 100e-12 0}}]
} {0 0}

test passes-7 {a switching output with no reference delay fails} {
    fails {measure::passes {Q {1 100e-12 0}} {Q {1 {} 0}}} "output Q switched where the reference has no delay"
} ok

test reference-1 {a reference that does not work fails} {
    fails {measure::reference {Q {0 {} 0}} "setup"} "setup: Q fails even far from the limit"
} ok

# BISECTION

proc above {limit value} {
    expr {$value >= $limit}
}

test bisect-1 {the least passing value, within the range over 2 to the steps} {
    set found [measure::bisect {above 0.3e-9} -1e-9 1e-9 10 test]
    list [expr {$found >= 0.3e-9}] [expr {$found - 0.3e-9 <= 2e-9 / 1024}]
} {1 1}

test bisect-2 {a high end that fails fails} {
    fails {measure::bisect {above 2e-9} -1e-9 1e-9 10 test} "test: fails even at 1e-09 s"
} ok

test bisect-3 {a low end that passes fails} {
    fails {measure::bisect {above -2e-9} -1e-9 1e-9 10 test} "test: passes even at -1e-09 s, so the search range is too narrow"
} ok

test bisect-4 {the number of trials is fixed by the steps} {
    set ::count 0
    proc counted {value} {
        incr ::count
        expr {$value >= 0.1e-9}
    }
    measure::bisect counted -1e-9 1e-9 10 test
    set ::count
} 12

test greatest-1 {the greater limit of two trials, the second the greater} {
    set found [measure::greatest {first {above 0.1e-9} second {above 0.5e-9}} -1e-9 1e-9 10 test]
    expr {$found >= 0.5e-9 && $found - 0.5e-9 <= 2e-9 / 1024}
} 1

test greatest-2 {the greater limit of two trials, the first the greater} {
    set found [measure::greatest {first {above 0.5e-9} second {above 0.1e-9}} -1e-9 1e-9 10 test]
    expr {$found >= 0.5e-9 && $found - 0.5e-9 <= 2e-9 / 1024}
} 1

test greatest-3 {a second trial that never passes fails} {
    fails {measure::greatest {first {above 0.1e-9} second {above 5e-9}} -1e-9 1e-9 10 test} "test, second: fails even at 1e-09 s"
} ok

test greatest-4 {no trial fails} {
    fails {measure::greatest {} -1e-9 1e-9 10 test} "test: no trial to search"
} ok

# DELAYS

proc delay_values {args} {
    set values {q_s0 0.01 q_s1 1.19 q_s2 0.02 q_a50 3.1e-9 q_a20 3.05e-9 q_a80 3.12e-9 q_b50 9.2e-9 q_b80 9.1e-9 q_b20 9.25e-9}
    return [dict merge $values $args]
}

set energies {a 30e-15 b 5e-15}

test edges-1 {delays run from the clock's 50% time, slews from 20% to 80%, and the rise's energy is less the load's} {
    set figures [measure::edge_figures $context [delay_values] 3e-9 9e-9 $energies 10e-15]
    lmap {edge both} [dict get $figures Q] {list $edge {*}[lmap value $both {format %.3g $value}]}
} {{rise 1e-10 7e-11 1.56e-14} {fall 2e-10 1.5e-10 5e-15}}

test edges-2 {an output just past 10% from its rail before an edge fails} {
    fails {measure::edge_figures $context [delay_values q_s1 1.0799] 3e-9 9e-9 $energies 1e-15} "Q is at 1.0799 V where it should stand at 1.2 V (s1): *"
} ok

test edges-3 {an output that has not settled at the end fails} {
    fails {measure::edge_figures $context [delay_values q_s2 0.5] 3e-9 9e-9 $energies 1e-15} "Q is at 0.5 V where it should stand at 0.0 V (s2): *"
} ok

test edges-4 {a crossing before the clock edge fails} {
    fails {measure::edge_figures $context [delay_values q_a50 2.9e-9] 3e-9 9e-9 $energies 1e-15} "Q rise: delay * s and transition * s, where both must be above 0"
} ok

test edges-5 {an inverted output falls on the edge that stores 1} {
    set values [dict merge [delay_values] {qn_s0 1.2 qn_s1 0 qn_s2 1.2 qn_a50 3.2e-9 qn_a80 3.1e-9 qn_a20 3.3e-9 qn_b50 9.3e-9 qn_b20 9.2e-9 qn_b80 9.4e-9}]
    set figures [measure::edge_figures $pair $values 3e-9 9e-9 $energies 10e-15]
    list [dict keys [dict get $figures QN]] [format %.3g [lindex [dict get $figures QN fall] 2]] \
        [format %.3g [lindex [dict get $figures Q rise] 2]]
} {{fall rise} 7.8e-15 7.8e-15}

test delays-deck-1 {the first edge's energy window ends before the clock's next edge starts} -setup {
    rename pool::simulate saved_simulate
    proc pool::simulate {deck} {
        set ::captured $deck
        error "captured"
    }
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) $cases/kit
} -body {
    catch {measure::delays $context 0.6408e-9 0.3e-12}
    regexp -line {^vclk clk 0 pwl\((.*)\)$} $::captured - points
    regexp -line {^meas tran wa_vdd integ \S+ from=\S+ to=(\S+)$} $::captured - end
    # The clock stands high from the top of each rise to the start of the next
    # fall; the last fall starts at the second last such point.
    set times [lmap {time volts} $points {set time}]
    set levels [lmap {time volts} $points {set volts}]
    set high [lsearch -all $levels 1.2]
    set fall_start [lindex $times [lindex $high end-1]]
    expr {$end < $fall_start}
} -cleanup {
    rename pool::simulate {}
    rename saved_simulate pool::simulate
    set env(PDK_ROOT) $saved
} -result 1

# CHARGE

test flop-energy-1 {energy from the flop's supply, less its standing current over the window} {
    format %.4g [measure::supply_energy $context {wa_vdd -2e-15 ca_vdd -1e-7} a 2e-9 {}]
} 2.16e-15

test charges-1 {charge over swing, less the standing current, on each edge} {
    set values {qa -4.2e-15 ia 0 qb 3.6e-15 ib 1e-7}
    lmap value [measure::charges $values 0 3e-9 1.2] {
        expr {[string is double $value] ? [format %.3g $value] : $value}
    }
} {rise 3.5e-15 fall 2.75e-15}

test charges-2 {a pin that starts high falls first} {
    dict keys [measure::charges {qa 1e-15 ia 0 qb -1e-15 ib 0} 1 3e-9 1.2]
} {fall rise}

test charges-3 {a pin that took no charge fails} {
    fails {measure::charges {qa 0 ia 0 qb 1e-15 ib 0} 0 3e-9 1.2} "the pin took no charge over its rise"
} ok

# STATIC POWER

test static-1 {the power at the finer gmin} {
    measure::static_power $context state {watts {4.0e-10 3.9e-10} level_q {1.2 1.2}} 1
} 3.9e-10

test static-2 {an output that lost the stored value fails} {
    fails {measure::static_power $context state {watts {4e-10 4e-10} level_q {0.2 1.2}} 1} "state: the operating point has Q at 0.2 V, not 1.2 V"
} ok

test static-3 {power that hangs on gmin fails} {
    fails {measure::static_power $context state {watts {9e-10 4e-10} level_q {1.2 1.2}} 1} "state: power is 9e-10 W at gmin 1e-12 and 4e-10 W at 1e-15"
} ok

test static-6 {power at the coarse gmin just inside half the fine one, plus 1 pW, passes} {
    measure::static_power $context state [list watts [list [expr {4e-10 * 1.5 + 1e-12 - 1e-16}] 4e-10] level_q {1.2 1.2}] 1
} 4e-10

test static-7 {power at the coarse gmin just past half the fine one, plus 1 pW, fails} {
    fails {measure::static_power $context state [list watts [list [expr {4e-10 * 1.5 + 1e-12 + 1e-16}] 4e-10] level_q {1.2 1.2}] 1} "state: power is * W at gmin 1e-12 and 4e-10 W at 1e-15"
} ok

test static-8 {an output just past 10% of the swing from its rail fails} {
    fails {measure::static_power $context state {watts {4e-10 4e-10} level_q {1.2 1.0799}} 1} "state: the operating point has Q at 1.0799 V, not 1.2 V"
} ok

test static-4 {power that is not above 0 fails} {
    fails {measure::static_power $context state {watts {0 0} level_q {1.2 1.2}} 1} "state: power is 0 W at gmin 1e-12 and 0 W at 1e-15"
} ok

test static-5 {one operating point only fails} {
    fails {measure::static_power $context state {watts {4e-10} level_q {1.2 1.2}} 1} "state: ngspice did not give the power of two operating points"
} ok

test figures-1 {every value printed under a name, in order} {
    measure::figures "watts = 1e-10\nx = 2\nwatts = 2e-10\n"
} {watts {1e-10 2e-10} x 2}

test nodesets-1 {node voltages become nodesets} {
    measure::nodesets $cases/nodes_good.txt
} {{.nodeset v(vdd)=1.2} {.nodeset v(xdut.qi)=1.2} {.nodeset v(q)=1.5e-07}}

test nodesets-2 {a garbled node line fails} {
    fails {measure::nodesets $cases/nodes_garbled.txt} "*nodes_garbled.txt: cannot read .ic v(xdut.qi) 1.2"
} ok

test nodesets-3 {a file with no node fails} {
    fails {measure::nodesets $cases/nodes_empty.txt} "*nodes_empty.txt holds no node voltage"
} ok

test nodesets-4 {a missing file fails} {
    fails {measure::nodesets $cases/absent.txt} "ngspice wrote no node voltages to *absent.txt"
} ok

# COMBINATIONAL CELLS

proc logic_context {name} {
    set corner [dict create name tt process tt vdd 1.2 temp 25 lib lib/x_tt_1p20V_25C.lib]
    set ports [expr {$name eq "scdoze_iso0_1" ? {A ISO X VDD VDDAO VSS} : {SLEEP SLEEP_OUT VDD VDDAO VSS}}]
    return [measure::context $name [cells::check $name $ports] $ports none.spice $corner]
}

set clamp [logic_context scdoze_iso0_1]
set header [logic_context scdoze_hdrsw_1]

test supplies-1 {the power pin and the rail at vdd, the switched supply too} {
    list [measure::supplies $clamp {}] [measure::supplies $header {}] [measure::supplies $header {VDD 0}]
} {{VDDAO 1 VDD 1} {VDDAO 1 VDD 1} {VDDAO 1 VDD 0}}

test supplies-2 {holding a pin that is no supply fails} {
    fails {measure::supplies $header {SLEEP 0}} "SLEEP is no supply of scdoze_hdrsw_1"
} ok

test supply-energy-1 {the energy of every supply at vdd, less standing current} {
    set values {wa_vddao -2e-15 ca_vddao -1e-7 wa_vdd 1e-16 ca_vdd 0}
    format %.4g [measure::supply_energy $header $values a 2e-9 {}]
} 2.04e-15

test supply-energy-2 {a supply held at 0 V gives no energy} {
    format %.4g [measure::supply_energy $header {wa_vddao -2e-15 ca_vddao 0} a 2e-9 {VDD 0}]
} 2.4e-15

proc arc_values {args} {
    set values {x_s0 0.01 x_s1 1.19 x_s2 0.02 x_a50 1.1e-9 x_a20 1.05e-9 x_a80 1.12e-9 x_b50 5.2e-9 x_b80 5.1e-9 x_b20 5.25e-9}
    return [dict merge $values $args]
}

test arc-figures-1 {a positive arc rises first, and the rise's energy is less the load's CV2} {
    set figures [measure::arc_figures $clamp X positive_unate [arc_values] 1e-9 5e-9 {a 30e-15 b 5e-15} 10e-15]
    lmap {edge both} $figures {list $edge {*}[lmap value $both {format %.3g $value}]}
} {{rise 1e-10 7e-11 1.56e-14} {fall 2e-10 1.5e-10 5e-15}}

test arc-figures-2 {a negative arc falls first} {
    set values {x_s0 1.2 x_s1 0 x_s2 1.2 x_a50 1.2e-9 x_a80 1.1e-9 x_a20 1.3e-9 x_b50 5.1e-9 x_b20 5.05e-9 x_b80 5.12e-9}
    set figures [measure::arc_figures $clamp X negative_unate $values 1e-9 5e-9 {a 5e-15 b 30e-15} 10e-15]
    list [dict keys $figures] [format %.3g [lindex [dict get $figures rise] 2]] [format %.3g [lindex [dict get $figures fall] 0]]
} {{fall rise} 1.56e-14 2e-10}

test arc-figures-3 {an output just past 10% of the swing from its rail before an edge fails} {
    fails {measure::arc_figures $clamp X positive_unate [arc_values x_s1 1.0799] 1e-9 5e-9 {a 0 b 0} 1e-15} "X is at 1.0799 V where it should stand at 1.2 V (s1): it did not settle"
} ok

test arc-figures-4 {an output just inside 10% of the swing passes} {
    dict keys [measure::arc_figures $clamp X positive_unate [arc_values x_s1 1.0801] 1e-9 5e-9 {a 0 b 0} 1e-15]
} {rise fall}

test arc-figures-5 {a crossing before the input edge fails} {
    fails {measure::arc_figures $clamp X positive_unate [arc_values x_b50 4.9e-9] 1e-9 5e-9 {a 0 b 0} 1e-15} "X fall: delay * s and transition * s, where both must be above 0"
} ok

test arc-1 {an arc that the cell does not have fails} {
    fails {measure::arc $clamp X A} "scdoze_iso0_1 has no arc from X to A"
} ok

# The deck that a leakage state writes, caught before it runs.
proc leakage_deck {context levels} {
    rename pool::simulate saved_simulate
    proc pool::simulate {deck} {
        set ::captured $deck
        error "captured"
    }
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $::cases/kit
    catch {measure::logic_leakage $context $levels}
    set ::env(PDK_ROOT) $saved
    rename pool::simulate {}
    rename saved_simulate pool::simulate
    return $::captured
}

test logic-leakage-1 {the off header leaks into VDD held at 0 V, the on header into VDD at vdd} {
    set off [leakage_deck $header {SLEEP 1}]
    set on [leakage_deck $header {SLEEP 0}]
    list [regexp -line {^vvdd vdd 0 0$} $off] [regexp -line {^vvdd vdd 0 1.2$} $on] \
        [regexp -line {^let watts = -\(\(1.2\) \* i\(vvddao\) \+ \(1.2\) \* i\(vsleep\)\)$} $off] \
        [regexp -line {^let watts = -\(\(1.2\) \* i\(vvddao\) \+ \(1.2\) \* i\(vvdd\)\)$} $on]
} {1 1 1 1}

test logic-leakage-2 {the clamp's rail VDD is held at vdd in every state} {
    regexp -line {^vvdd vdd 0 1.2$} [leakage_deck $clamp {A 0 ISO 1}]
} 1

# RETENTION FLOPS

proc retention_context {} {
    set corner [dict create name tt process tt vdd 1.2 temp 25 lib lib/x_tt_1p20V_25C.lib]
    set ports {Q CLK D RESTORE SAVE VDD VDDAO VSS}
    return [measure::context rd [cells::check scdoze_rdcsff_1 $ports] $ports none.spice $corner]
}

set retention [retention_context]

# The first deck that a script writes, caught before it runs.
proc first_deck {script} {
    rename pool::simulate saved_simulate
    proc pool::simulate {deck} {
        set ::captured $deck
        error "captured"
    }
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $::cases/kit
    set ::captured ""
    catch {uplevel 1 $script}
    set ::env(PDK_ROOT) $saved
    rename pool::simulate {}
    rename saved_simulate pool::simulate
    return $::captured
}

# The times of a source's PWL points at mid-rail and above, in ns.
proc high_points {deck node} {
    regexp -line "^v$node $node 0 pwl\\((.*)\\)\$" $deck - points
    set found {}
    foreach {time volts} $points {
        if {$volts > 0.6} {
            lappend found [format %.3f [expr {$time * 1e9}]]
        }
    }
    return $found
}

test retention-supplies-1 {the backup supply is held at vdd beside VDD} {
    measure::supplies $retention {}
} {VDD 1 VDDAO 1}

test retention-energy-1 {the retention flop's energy is that of VDD and VDDAO together} {
    format %.4g [measure::supply_energy $retention {wa_vdd -2e-15 ca_vdd 0 wa_vddao -1e-15 ca_vddao 0} a 2e-9 {}]
} 3.6e-15

test retention-leakage-1 {save and restore high together fail} {
    fails {measure::retention_leakage $retention 0 0 1 1 0} "SAVE=1 RESTORE=1 with CLK=0 is no state of the cell"
} ok

test retention-leakage-2 {save with the clock high fails} {
    fails {measure::retention_leakage $retention 1 0 1 0 0} "SAVE=1 RESTORE=0 with CLK=1 is no state of the cell"
} ok

test retention-leakage-3 {restore with the clock high fails} {
    fails {measure::retention_leakage $retention 1 1 0 1 1} "SAVE=0 RESTORE=1 with CLK=1 is no state of the cell"
} ok

test retention-leakage-4 {the value is saved with the clock low, the clock rises again, and only then D moves} {
    set deck [first_deck {measure::retention_leakage $retention 1 0 0 0 1}]
    list [high_points $deck clk] [high_points $deck save] [high_points $deck d] [regexp -line {^vrestore restore 0 pwl\(0.000000e\+00 0\)$} $deck]
} {{0.542 1.458 3.542} {2.042 2.958} {0.000 4.458} 1}

test retention-leakage-5 {a restore state raises RESTORE after the save pulse, and SAVE stays low} {
    set deck [first_deck {measure::retention_leakage $retention 0 1 0 1 0}]
    list [high_points $deck restore] [high_points $deck save] [high_points $deck clk]
} {4.042 {2.042 2.958} {0.542 1.458}}

test retention-leakage-6 {the operating point takes the power of both supplies and of every input} -setup {
    rename pool::simulate saved_simulate
    proc pool::simulate {deck} {
        if {[regexp {operating point} $deck]} {
            set ::captured $deck
            error "captured"
        }
        return "ok"
    }
    rename measure::nodesets saved_nodesets
    proc measure::nodesets {path} {
        return {}
    }
    rename pool::folder saved_folder
    proc pool::folder {} {
        return .
    }
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) $cases/kit
} -body {
    catch {measure::retention_leakage $retention 0 1 1 0 1}
    list [regexp -line {^let watts = -\(\(1.2\) \* i\(vvdd\) \+ \(1.2\) \* i\(vvddao\) \+ \(1.2\) \* i\(vd\) \+ \(0\) \* i\(vclk\) \+ \(1.2\) \* i\(vsave\) \+ \(0\) \* i\(vrestore\)\)$} $::captured] \
        [regexp -line {^vsave save 0 pwl\(0.000000e\+00 1.2\)$} $::captured]
} -cleanup {
    set env(PDK_ROOT) $saved
    rename pool::simulate {}
    rename saved_simulate pool::simulate
    rename measure::nodesets {}
    rename saved_nodesets measure::nodesets
    rename pool::folder {}
    rename saved_folder pool::folder
} -result {1 1}

test retention-capacitance-1 {restore's edges at 3 and 7 ns come after a save pulse with the clock low} {
    set deck [first_deck {measure::control_capacitance $retention RESTORE 1 0}]
    list [high_points $deck restore] [high_points $deck save] [high_points $deck clk] [high_points $deck d] \
        [regexp -all -line {^meas tran w[ab]_vddao integ} $deck] [regexp -all -line {^meas tran w[ab]_vdd integ} $deck]
} {{3.042 6.958} {2.042 2.458} {0.542 1.458} 1.792 2 2}

test retention-capacitance-2 {save's own first pulse stores the value before its measured edges} {
    high_points [first_deck {measure::control_capacitance $retention SAVE 0 0}] save
} {2.042 2.458 3.042 6.958}

test retention-capacitance-3 {a pin other than save or restore fails} {
    fails {measure::control_capacitance $retention CLK 0 0} "CLK is no save or restore pin of rd"
} ok

test retention-deck-1 {save and restore are held at 0 where a run gives them no wave} {
    set deck [first_deck {measure::delays $retention 18.6e-12 1e-15}]
    list [regexp -line {^vsave save 0 0$} $deck] [regexp -line {^vrestore restore 0 0$} $deck] [regexp -line {^vvddao vddao 0 1.2$} $deck]
} {1 1 1}

# NGSPICE

# These run the schematic of scdoze_dcsff_1 at tt.
proc dcsff_context {} {
    set channel [open [file join $::root cells scdoze_dcsff_1 scdoze_dcsff_1.cdl]]
    set path [makeFile [netlist::from_cdl [read $channel]] scdoze_dcsff_1.spice]
    close $channel
    set ports [netlist::ports $path scdoze_dcsff_1]
    set corner [lindex [corners::load [file join $::root signoff scdoze.toml] $::root] 0]
    return [measure::context scdoze_dcsff_1 [cells::check scdoze_dcsff_1 $ports] $ports $path $corner]
}

test ngspice-1 {clock to Q at the first grid point: rise and fall within 20 to 500 ps} -constraints ngspice -setup {
    set pool::simulator {ngspice -b}
    set pool::spiceinit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    set live [dcsff_context]
} -body {
    set figures [dict get [pool::run [list d [list measure::delays $live 18.6e-12 1e-15]] 1 [makeDirectory ngspice_runs]] d Q]
    lmap edge {rise fall} {
        lassign [dict get $figures $edge] delay transition
        expr {$delay > 20e-12 && $delay < 500e-12 && $transition > 5e-12 && $transition < 200e-12}
    }
} -result {1 1}

test ngspice-2 {leakage of one state lies between 10 pW and 10 nW} -constraints ngspice -setup {
    set pool::simulator {ngspice -b}
    set pool::spiceinit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    set live [dcsff_context]
} -body {
    set watts [dict get [pool::run [list l [list measure::leakage $live 0 1 0]] 1 [makeDirectory ngspice_runs]] l]
    expr {$watts > 10e-12 && $watts < 10e-9}
} -result 1

proc two_captures {context first second} {
    measure::capture $context setup 1 switching 18.6e-12 18.6e-12 {} $first
    measure::capture $context setup 1 switching 18.6e-12 18.6e-12 {} $second
}

test ngspice-5 {a capture after another in the same session equals one in a fresh session} -constraints ngspice -setup {
    set pool::simulator {ngspice -b}
    set pool::interactive {ngspice -p}
    set pool::spiceinit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    set live [dcsff_context]
} -body {
    set results [pool::run [list both [list two_captures $live 1e-9 0.35e-9] \
        alone [list measure::capture $live setup 1 switching 18.6e-12 18.6e-12 {} 0.35e-9]] 2 [makeDirectory ngspice_runs]]
    expr {[dict get $results both] eq [dict get $results alone]}
} -result 1

test ngspice-6 {the clamp's A to X at the first grid point: rise and fall within 20 to 500 ps} -constraints ngspice -setup {
    set pool::simulator {ngspice -b}
    set pool::spiceinit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    set channel [open [file join $root cells scdoze_iso0_1 scdoze_iso0_1.cdl]]
    set path [makeFile [netlist::from_cdl [read $channel]] scdoze_iso0_1.spice]
    close $channel
    set corner [lindex [corners::load [file join $root signoff scdoze.toml] $root] 0]
    set ports [netlist::ports $path scdoze_iso0_1]
    set live [measure::context scdoze_iso0_1 [cells::check scdoze_iso0_1 $ports] $ports $path $corner]
} -body {
    set figures [dict get [pool::run [list d [list measure::arc_delays $live A X 18.6e-12 1e-15]] 1 [makeDirectory ngspice_runs]] d]
    lmap edge {rise fall} {
        lassign [dict get $figures $edge] delay transition
        expr {$delay > 20e-12 && $delay < 500e-12 && $transition > 5e-12 && $transition < 200e-12}
    }
} -cleanup {
    removeFile scdoze_iso0_1.spice
} -result {1 1}

test ngspice-3 {garbled ngspice output fails a delay measurement, never giving a figure} -setup {
    set pool::simulator [list [info nameofexecutable] [file join $cases fake_ngspice.tcl]]
    set pool::spiceinit ""
    set fake [flop_context]
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) $cases/kit
} -body {
    fails {pool::run [list d [list measure::delays $fake 18.6e-12 1e-15]] 1 [makeDirectory ngspice_runs]} \
        "1 of 1 tasks failed\nd: ngspice: Error: unknown deck"
} -cleanup {
    set env(PDK_ROOT) $saved
} -result ok

test ngspice-4 {a missing netlist fails the run} -constraints ngspice -setup {
    set pool::simulator {ngspice -b}
    set pool::spiceinit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    set live [dict replace [dcsff_context] netlist [file join $cases absent.spice]]
} -body {
    fails {pool::run [list d [list measure::delays $live 18.6e-12 1e-15]] 1 [makeDirectory ngspice_runs]} "1 of 1 tasks failed\nd: *"
} -result ok

cleanupTests
