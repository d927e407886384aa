source [file join [file dirname [info script]] setup.tcl]
source [file join $root char char.tcl]
source [file join $root char libread.tcl]

set cell [dict create kind flop footprint test clock CLK data D outputs {Q IQ} ties {} power VDD ground VSS]
set corner [dict create name tt process tt vdd 1.2 temp 25 lib lib/x_tt_1p20V_25C.lib]

proc grid {rows columns value} {
    lrepeat $rows [lrepeat $columns $value]
}

# Figures of a flop with every table.
proc full_figures {} {
    set leakage {}
    foreach clock {0 1} {
        foreach data {0 1} {
            foreach stored {0 1} {
                lappend leakage [list [list CLK $clock D $data Q $stored] [expr {(400 + 10 * $clock + 20 * $data + 40 * $stored) * 1e-12}]]
            }
        }
    }
    set figures [dict create area 50.8032 leakage $leakage]
    dict set figures capacitance CLK {rise {3e-15 4e-15} fall {3.5e-15}}
    dict set figures capacitance D {rise {2e-15} fall {2.5e-15 1.5e-15}}
    dict set figures delays Q rise [grid 7 7 {100e-12 30e-12 3e-15}]
    dict set figures delays Q fall [grid 7 7 {120e-12 25e-12 2e-15}]
    dict set figures energy CLK {{{D 0 Q 0} 1e-16 2e-16} {{D 1 Q 1} 1e-16 -2e-16}}
    dict set figures energy D {{{CLK 0 Q 0} 5e-16 4e-16}}
    foreach kind {setup hold} {
        foreach edge {rise fall} {
            dict set figures constraints $kind $edge [grid 4 4 50e-12]
        }
    }
    dict set figures pulse high {100e-12 200e-12 300e-12 400e-12}
    dict set figures pulse low {110e-12 210e-12 310e-12 410e-12}
    return $figures
}

# NUMBERS

test number-1 {six significant digits} {
    liberty::number 0.123456789
} 0.123457

test number-2 {not a number fails} {
    fails {liberty::number NaN x} "x is not a number: 'NaN'"
} ok

test number-3 {an empty value fails, never a zero} {
    fails {liberty::number "" x} "x is not a number: ''"
} ok

test number-4 {infinity fails} {
    fails {liberty::number Inf x} "x is not a number: 'Inf'"
} ok

test number-5 {minus zero is written as 0} {
    liberty::number -0.0
} 0

test scaled-1 {seconds to ns, farads to pF, watts to pW} {
    list [liberty::scaled time 1.5e-10] [liberty::scaled capacitance 3e-15] [liberty::scaled power 4.5e-10]
} {0.15 0.003 450}

test mean-1 {the mean of unequal values is the same in both orders} {
    list [liberty::mean {1 2 6} x] [liberty::mean {6 2 1} x]
} {3.0 3.0}

test extreme-1 {least and greatest of unequal values in both orders} {
    list [liberty::extreme min {3 1 2} x] [liberty::extreme min {1 3 2} x] \
        [liberty::extreme max {3 1 2} x] [liberty::extreme max {1 2 3} x]
} {1 1 3 3}

test extreme-2 {no values fail} {
    fails {liberty::extreme max {} x} "x has no values"
} ok

test when-1 {a condition of pins at levels} {
    liberty::when {CLK 0 D 1 Q 0}
} {!CLK&D&!Q}

# TABLES

test table-1 {a 2 by 2 table in the kit's layout, rows continued with backslashes} {
    liberty::table 2 cell_rise T {1e-9 2e-9} {1e-15 2e-15} time {{1e-10 2e-10} {3e-10 4e-10}} x
} [list "  cell_rise (T) \{" {    index_1 ("1, 2");} {    index_2 ("0.001, 0.002");} "    values ( \\" \
    "      \"0.1, 0.2\", \\" "      \"0.3, 0.4\" \\" "    );" "  \}"]

test table-2 {a table with a row short fails} {
    fails {liberty::table 2 cell_rise T {1e-9 2e-9} {1e-15 2e-15} time {{1e-10 2e-10} {3e-10}} x} "x has a row of 1 values for 2 columns"
} ok

test table-3 {a table with a row missing fails} {
    fails {liberty::table 2 cell_rise T {1e-9 2e-9} {1e-15 2e-15} time {{1e-10 2e-10}} x} "x has 1 rows for 2 index_1 entries"
} ok

test table-4 {a one-index table on one line} {
    lindex [liberty::table 0 rise_constraint mpw {1e-9 2e-9} {} time {1e-10 2e-10} x] 2
} {  values ("0.1, 0.2");}

test table-5 {a table holding no number fails} {
    fails {liberty::table 2 cell_rise T {1e-9} {1e-15} time {{{}}} x} "x is not a number: ''"
} ok

# LEAKAGE AND CAPACITANCE

test leakage-1 {the cell's figure is the mean of its states} {
    lindex [liberty::leakage_lines {{{CLK 0} 4e-10} {{CLK 1} 6e-10}} x] 0
} {    cell_leakage_power : 500;}

test leakage-2 {the same mean with the states in the other order} {
    lindex [liberty::leakage_lines {{{CLK 1} 6e-10} {{CLK 0} 4e-10}} x] 0
} {    cell_leakage_power : 500;}

test leakage-3 {a state given twice fails} {
    fails {liberty::leakage_lines {{{CLK 0} 4e-10} {{CLK 0} 6e-10}} x} "x gives leakage for !CLK twice"
} ok

test leakage-4 {leakage of zero fails} {
    fails {liberty::leakage_lines {{{CLK 0} 0}} x} "x leakage when !CLK is 0 W, not above 0"
} ok

test leakage-5 {no state fails} {
    fails {liberty::leakage_lines {} x} "x has no leakage state"
} ok

test capacitance-1 {mean, rise and fall, and the range of each} {
    liberty::capacitance_lines {rise {2e-15 4e-15} fall {1e-15 3e-15}} x
} {{      capacitance : 0.0025;} {      rise_capacitance : 0.003;} {      rise_capacitance_range (0.002, 0.004);} {      fall_capacitance : 0.002;} {      fall_capacitance_range (0.001, 0.003);}}

test capacitance-2 {the range is the same with the values in the other order} {
    lindex [liberty::capacitance_lines {rise {4e-15 2e-15} fall {3e-15 1e-15}} x] 2
} {      rise_capacitance_range (0.002, 0.004);}

test capacitance-3 {no fall capacitance fails} {
    fails {liberty::capacitance_lines {rise {2e-15}} x} "x has no fall capacitance"
} ok

# CELLS

test flop-1 {the cell has its pins, ff group, power pins and every table} {
    set text [join [liberty::flop flop $cell [full_figures]] \n]
    list [regexp {ff \(IQ,IQN\) \{\s+clocked_on : "CLK";\s+next_state : "D";} $text] \
        [regexp {pin \(Q\) \{\s+direction : "output";\s+function : "IQ";} $text] \
        [regexp {pg_pin \(VDD\) \{\s+pg_type : primary_power;} $text] \
        [regexp -all {leakage_power \(\)} $text] [regexp -all {cell_(rise|fall) \(TIMING_DELAY_7x7ds1\)} $text] \
        [regexp -all {timing_type : (setup|hold)_rising;} $text] [regexp -all {timing_type : min_pulse_width;} $text] \
        [regexp {cell_leakage_power : 435;} $text] [regexp -all {internal_power \(\)} $text] \
        [regexp {when : "D&Q";\s+rise_power \(scalar\) \{\s+values \("0.0001"\);\s+\}\s+fall_power \(scalar\) \{\s+values \("-0.0002"\);} $text] \
        [regexp {rise_power \(POWER_7x7ds1\)} $text]
} {1 1 1 8 2 2 1 1 4 1 1}

test flop-2 {braces balance} {
    set text [liberty::library x $corner source [list [liberty::flop flop $cell [full_figures]]]]
    expr {[regexp -all \{ $text] == [regexp -all \} $text]}
} 1

test flop-3 {without tables, the cell still has its function, capacitance and leakage} {
    set figures [dict remove [full_figures] delays constraints pulse energy]
    set text [join [liberty::flop flop $cell $figures] \n]
    list [regexp {timing \(\)} $text] [regexp -all -line {^\s+capacitance : } $text] [regexp {function : "IQ"} $text]
} {0 2 1}

test flop-4 {an area that is not above 0 fails} {
    fails {liberty::flop flop $cell [dict replace [full_figures] area 0]} "flop area is 0, not above 0"
} ok

test flop-5 {a delay table without its fall fails} {
    set figures [full_figures]
    dict unset figures delays Q fall
    fails {liberty::flop flop $cell $figures} "flop Q has no fall delays"
} ok

test header-1 {the kit's units, thresholds and the corner's conditions} {
    set text [join [liberty::header x_tt_1p20V_25C $corner source] \n]
    list [regexp {capacitive_load_unit \(1,pf\);} $text] [regexp {time_unit : "1ns";} $text] \
        [regexp {leakage_power_unit : "1pW";} $text] [regexp {current_unit : "1uA";} $text] \
        [regexp {slew_upper_threshold_pct_rise : 80;} $text] [regexp {input_threshold_pct_fall : 50;} $text] \
        [regexp {voltage_map \(VDD, 1.2\);} $text] [regexp {nom_temperature : 25;} $text] \
        [regexp {^/\* Generated by char/char.tcl from source} $text]
} {1 1 1 1 1 1 1 1 1}

# RETENTION FLOPS

set retention_cell [dict create kind retention footprint rdcsff clock CLK data D outputs {Q IQ} ties {} \
    save SAVE restore RESTORE power VDD backup VDDAO ground VSS]

proc retention_figures {} {
    set figures [full_figures]
    dict set figures leakage [list {{CLK 0 D 0 SAVE 0 RESTORE 0 Q 0} 500e-12} {{CLK 0 D 0 SAVE 1 RESTORE 0 Q 1} 700e-12}]
    dict set figures capacitance SAVE {rise {2e-15} fall {2e-15}}
    dict set figures capacitance RESTORE {rise {1.5e-15 2.5e-15} fall {2e-15}}
    return $figures
}

test retention-1 {the retention flop: its style, backup supply, and save and restore pins on the backup supply} {
    set text [join [liberty::flop rdcsff $retention_cell [retention_figures]] \n]
    list [regexp {retention_cell : "rdcsff";} $text] \
        [regexp {pg_pin \(VDD\) \{\s+pg_type : primary_power;\s+voltage_name : "VDD";} $text] \
        [regexp {pg_pin \(VDDAO\) \{\s+pg_type : backup_power;\s+voltage_name : "VDDAO";} $text] \
        [regexp {pg_pin \(VSS\) \{\s+pg_type : primary_ground;} $text] \
        [regexp {pin \(SAVE\) \{\s+direction : "input";\s+retention_pin \(save, "0"\);\s+related_power_pin : "VDDAO";\s+related_ground_pin : "VSS";} $text] \
        [regexp {pin \(RESTORE\) \{\s+direction : "input";\s+retention_pin \(restore, "0"\);\s+related_power_pin : "VDDAO";} $text] \
        [regexp -all {related_power_pin : "VDD";} $text] [regexp -all -line {^\s+capacitance : } $text] \
        [regexp {pin \(SAVE\) [^\}]*internal_power} $text] [regexp {cell_leakage_power : 600;} $text] \
        [regexp {when : "!CLK&!D&SAVE&!RESTORE&Q";} $text] \
        [regexp {ff \(IQ,IQN\) \{\s+clocked_on : "CLK";\s+next_state : "D";} $text] \
        [regexp -all {timing_type : (setup|hold)_rising;} $text] [regexp -all {timing_type : min_pulse_width;} $text]
} {1 1 1 1 1 1 3 4 0 1 1 1 2 1}

test retention-2 {a plain flop has no retention attributes or backup supply} {
    set text [join [liberty::flop flop $cell [full_figures]] \n]
    list [regexp {retention} $text] [regexp {backup_power} $text]
} {0 0}

test retention-3 {a save pin with no capacitance fails} {
    set figures [retention_figures]
    dict unset figures capacitance SAVE
    fails {liberty::flop rdcsff $retention_cell $figures} "rdcsff SAVE has no capacitance"
} ok

test retention-4 {braces balance, the library maps VDDAO, and the retention flop reads back} {
    set text [liberty::library x $corner source [list [liberty::cell rdcsff $retention_cell [retention_figures]]] [liberty::supplies $retention_cell]]
    set group [libread::child [libread::parse $text] cell rdcsff]
    list [expr {[regexp -all \{ $text] == [regexp -all \} $text]}] [regexp {voltage_map \(VDDAO, 1.2\);} $text] \
        [dict get [libread::child $group pin SAVE] attributes retention_pin] [liberty::supplies $retention_cell]
} {1 1 {save 0} {VDD VSS VDDAO}}

# ISOLATION CELLS AND SWITCHES

set flop_cell $cell

proc logic_figures {cell} {
    set figures [dict create area 14.5152]
    foreach levels [cells::states [dict get $cell inputs]] {
        dict lappend figures leakage [list $levels [expr {(100 + 10 * [llength [dict keys $levels]]) * 1e-12}]]
    }
    foreach pin [dict get $cell inputs] {
        dict set figures capacitance $pin {rise {2e-15 1.5e-15} fall {2.5e-15}}
    }
    foreach arc [cells::arcs $cell] {
        lassign $arc input output sense
        dict set figures delays $output $input [dict create sense $sense \
            rise [grid 7 7 {100e-12 30e-12 3e-15}] fall [grid 7 7 {120e-12 25e-12 2e-15}]]
    }
    return $figures
}

proc logic_text {name} {
    set cell [cells::get $name]
    join [liberty::logic $name $cell [logic_figures $cell]] \n
}

test logic-1 {the clamp is an isolation cell on VDDAO, with its enable and data pins} {
    set text [logic_text scdoze_iso0_1]
    list [regexp {is_isolation_cell : true;} $text] \
        [regexp {pin \(ISO\) \{\s+direction : "input";\s+isolation_cell_enable_pin : true;} $text] \
        [regexp {pin \(A\) \{\s+direction : "input";\s+isolation_cell_data_pin : true;} $text] \
        [regexp {pg_pin \(VDDAO\) \{\s+pg_type : primary_power;\s+voltage_name : "VDDAO";\s+\}} $text] \
        [regexp {pg_pin \(VSS\) \{\s+pg_type : primary_ground;} $text] [regexp {pg_pin \(VDD\)} $text] \
        [regexp -all {related_power_pin : "VDDAO";} $text] [regexp -all {related_ground_pin : "VSS";} $text] \
        [regexp {function : "\(A&!ISO\)";} $text] \
        [regexp {related_pin : "A";\s+timing_sense : positive_unate;\s+timing_type : combinational;} $text] \
        [regexp {related_pin : "ISO";\s+timing_sense : negative_unate;\s+timing_type : combinational;} $text] \
        [regexp -all {internal_power \(\)} $text] [regexp -all {leakage_power \(\)} $text] \
        [regexp {cell_leakage_power : 120;} $text] [regexp -all -line {^\s+capacitance : 0.002;} $text] \
        [regexp {switch} $text]
} {1 1 1 1 1 0 3 3 1 1 1 2 4 1 2 0}

test logic-2 {the header switches VDD from VDDAO under SLEEP} {
    set text [logic_text scdoze_hdrsw_1]
    list [regexp {switch_cell_type : coarse_grain;} $text] \
        [regexp {pg_pin \(VDDAO\) \{\s+pg_type : primary_power;\s+voltage_name : "VDDAO";\s+direction : input;\s+\}} $text] \
        [regexp {pg_pin \(VDD\) \{\s+pg_type : internal_power;\s+voltage_name : "VDD";\s+direction : output;\s+switch_function : "SLEEP";\s+pg_function : "VDDAO";\s+\}} $text] \
        [regexp {pin \(SLEEP\) \{\s+direction : "input";\s+switch_pin : true;\s+related_power_pin : "VDDAO";} $text] \
        [regexp {pin \(SLEEP_OUT\) \{\s+direction : "output";\s+function : "SLEEP";\s+related_power_pin : "VDDAO";} $text] \
        [regexp {related_pin : "SLEEP";\s+timing_sense : positive_unate;} $text] \
        [regexp -all {when : "!?SLEEP";} $text] [regexp {isolation} $text]
} {1 1 1 1 1 1 2 0}

test logic-3 {braces balance, and the library maps VDDAO} {
    set cell [cells::get scdoze_hdrsw_1]
    set text [liberty::library x $corner source [list [liberty::logic hdrsw $cell [logic_figures $cell]]] [liberty::supplies $cell]]
    list [expr {[regexp -all \{ $text] == [regexp -all \} $text]}] \
        [regexp {voltage_map \(VDD, 1.2\);\s+voltage_map \(VDDAO, 1.2\);\s+voltage_map \(VSS, 0\);} $text]
} {1 1}

test logic-4 {a library of flops alone maps VDD and VSS only} {
    regexp -all {voltage_map} [liberty::library x $corner source {} [liberty::supplies $flop_cell]]
} 2

test logic-5 {an input with no capacitance fails} {
    set cell [cells::get scdoze_iso0_1]
    set figures [logic_figures $cell]
    dict unset figures capacitance ISO
    fails {liberty::logic iso $cell $figures} "iso ISO has no capacitance"
} ok

test logic-6 {an arc without its fall delays fails} {
    set cell [cells::get scdoze_iso0_1]
    set figures [logic_figures $cell]
    dict unset figures delays X A fall
    fails {liberty::logic iso $cell $figures} "iso A to X has no fall delays"
} ok

test logic-7 {an area that is not above 0 fails} {
    set cell [cells::get scdoze_hdrsw_1]
    fails {liberty::logic sw $cell [dict replace [logic_figures $cell] area -1]} "sw area is -1, not above 0"
} ok

test logic-8 {without delays the cell has no timing, and still its leakage} {
    set cell [cells::get scdoze_iso0_1]
    set text [join [liberty::logic iso $cell [dict remove [logic_figures $cell] delays]] \n]
    list [regexp {timing \(\)} $text] [regexp -all {leakage_power \(\)} $text]
} {0 4}

test cell-1 {the cell group follows the kind} {
    list [regexp {ff \(IQ,IQN\)} [join [liberty::cell flop $flop_cell [full_figures]]]] \
        [regexp {is_isolation_cell} [join [liberty::cell iso [cells::get scdoze_iso0_1] [logic_figures [cells::get scdoze_iso0_1]]]]]
} {1 1}

test logic-figures-1 {results become the clamp's figures: leakage by state, energy where X stands} {
    set corner_tt [dict create name tt process tt vdd 1.2 temp 25 lib lib/x_tt_1p20V_25C.lib]
    set context [measure::context iso [cells::get scdoze_iso0_1] {A ISO X VDD VDDAO VSS} none.spice $corner_tt]
    set results {}
    foreach key {11 00 10 01} {
        dict set results iso/tt/leakage_$key [scan $key %d]e-12
    }
    foreach key {A_0 A_1 ISO_0 ISO_1} value {1e-15 2e-15 3e-15 4e-15} {
        dict set results iso/tt/capacitance_$key [list rise [list $value 1e-16] fall [list $value 2e-16]]
    }
    set figures [char::logic_figures $context $results 14.5]
    list [lindex [dict get $figures leakage] 0] [lindex [dict get $figures leakage] end] \
        [dict get $figures capacitance A] [dict get $figures energy A] [dict get $figures energy ISO] [dict exists $figures delays]
} {{{A 0 ISO 0} 0e-12} {{A 1 ISO 1} 11e-12} {rise {1e-15 2e-15} fall {1e-15 2e-15}} {{{ISO 1} 1e-16 2e-16}} {{{A 0} 1e-16 2e-16}} 0}

test logic-tasks-1 {the clamp's tasks: four states, four capacitance runs, two arcs over the grid, no constraints} {
    set corner_tt [dict create name tt process tt vdd 1.2 temp 25 lib lib/x_tt_1p20V_25C.lib]
    set context [measure::context iso [cells::get scdoze_iso0_1] {A ISO X VDD VDDAO VSS} none.spice $corner_tt]
    set names [dict keys [char::tasks $context {leakage capacitance delays constraints pulse}]]
    list [llength [lsearch -all $names */leakage_*]] [llength [lsearch -all $names */capacitance_*]] \
        [llength [lsearch -all $names */delay_A_X_*]] [llength [lsearch -all $names */delay_ISO_X_*]] [llength $names]
} {4 4 49 49 106}

# MAIN PROGRAM

test area-1 {the area of the named macro in a LEF of several} {
    format %.4f [char::area $cases/two_macros.lef flop]
} 50.8032

test area-2 {a macro with no SIZE fails} {
    fails {char::area $cases/no_size.lef flop} "*no_size.lef has no SIZE for MACRO flop"
} ok

test area-3 {a garbled SIZE fails} {
    fails {char::area $cases/garbled_size.lef flop} "*garbled_size.lef: cannot read   SIZE 13.44 x 3.78 ;"
} ok

test area-4 {a missing LEF fails} {
    fails {char::area $cases/absent.lef flop} "no LEF *absent.lef"
} ok

test options-1 {an unknown option fails} {
    fails {char::options {-config x -fast 1 cell}} "unknown option -fast*"
} ok

test options-2 {no cell fails} {
    fails {char::options {-config x}} "no cell named*"
} ok

test options-3 {an unknown part fails} {
    fails {char::options {-config x -parts {leakage noise} cell}} "unknown part noise*"
} ok

test options-4 {no configuration fails} {
    fails {char::options {cell}} "no -config*"
} ok

test figures-1 {results become the cell's figures, leakage states in a fixed order} {
    set context [flop_context]
    set results {}
    foreach key {111 000 101 010 100 001 011 110} {
        dict set results flop/tt/leakage_$key [scan $key %d]e-12
    }
    foreach key {CLK_11 CLK_01 D_10 D_01} {
        dict set results flop/tt/capacitance_$key {rise {2e-15 1e-16} fall {3e-15 2e-16}}
    }
    set figures [char::figures $context $results 50]
    list [lindex [dict get $figures leakage] 0] [lindex [dict get $figures leakage] end] \
        [dict get $figures capacitance CLK] [dict exists $figures delays] [dict get $figures energy CLK] \
        [llength [dict get $figures energy D]]
} {{{CLK 0 D 0 Q 0} 0e-12} {{CLK 1 D 1 Q 1} 111e-12} {rise {2e-15 2e-15} fall {3e-15 3e-15}} 0 {{{D 1 Q 1} 1e-16 2e-16}} 2}

proc retention_context {} {
    set corner [dict create name tt process tt vdd 1.2 temp 25 lib lib/x_tt_1p20V_25C.lib]
    set ports {Q CLK D RESTORE SAVE VDD VDDAO VSS}
    return [measure::context rd [cells::check scdoze_rdcsff_1 $ports] $ports none.spice $corner]
}

test leakage-states-1 {a plain flop's four input states; a retention flop's eight, with save or restore one at a time and only while the clock is low} {
    set states [char::leakage_states [cells::get scdoze_rdcsff_1]]
    list [char::leakage_states [cells::get scdoze_dcsff_1]] [llength $states] \
        [lsearch -all -inline $states {1 ? 1 ?}] [lsearch -all -inline $states {1 ? ? 1}] [lsearch -all -inline $states {? ? 1 1}] \
        [lsearch -all -inline $states {0 1 ? ?}]
} {{{0 0} {0 1} {1 0} {1 1}} 8 {} {} {} {{0 1 0 0} {0 1 1 0} {0 1 0 1}}}

test retention-tasks-1 {the retention flop's tasks: sixteen leakage states and four capacitance runs of each input} {
    set tasks [char::tasks [retention_context] {leakage capacitance}]
    set names [dict keys $tasks]
    list [llength [lsearch -all $names */leakage_*]] [llength [lsearch -all $names */capacitance_*]] \
        [lindex [dict get $tasks rd/tt/leakage_00101] 0] [lindex [dict get $tasks rd/tt/capacitance_SAVE_10] 0] \
        [lindex [dict get $tasks rd/tt/capacitance_CLK_10] 0] [lrange [dict get $tasks rd/tt/leakage_00101] 2 end]
} {16 16 measure::retention_leakage measure::control_capacitance measure::capacitance {0 0 1 0 1}}

test retention-figures-1 {results become the retention flop's figures: leakage by every input, capacitance of save and restore and no energy of theirs} {
    set context [retention_context]
    set results {}
    foreach key {11001 00100 00010 00000} {
        dict set results rd/tt/leakage_$key [scan $key %d]e-12
    }
    foreach pin {CLK D SAVE RESTORE} {
        foreach key {00 11 10} {
            dict set results rd/tt/capacitance_${pin}_$key {rise {2e-15 1e-16} fall {3e-15 2e-16}}
        }
    }
    set figures [char::figures $context $results 72.576]
    list [lindex [dict get $figures leakage] 0] [lindex [dict get $figures leakage] end] \
        [dict keys [dict get $figures energy]] \
        [lmap entry [dict get $figures energy CLK] {lindex $entry 0}] [lmap entry [dict get $figures energy D] {lindex $entry 0}] \
        [dict get $figures capacitance RESTORE]
} {{{CLK 0 D 0 SAVE 0 RESTORE 0 Q 0} 0e-12} {{CLK 1 D 1 SAVE 0 RESTORE 0 Q 1} 11001e-12} {CLK D} {{D 0 Q 0} {D 1 Q 1}} {{CLK 0 Q 0} {CLK 1 Q 0} {CLK 1 Q 1}} {rise {2e-15 2e-15 2e-15} fall {3e-15 3e-15 3e-15}}}

cleanupTests
