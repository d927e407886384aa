source [file join [file dirname [info script]] setup.tcl]
source [file join $root char char.tcl]
source [file join $root char libread.tcl]

# The characteriser run as make runs it, by default on scdoze_dcsff_1.
proc characterise {netlist out args} {
    characterise_cells $netlist $out {scdoze_dcsff_1} {*}$args
}

proc characterise_cells {netlist out cells args} {
    set script [file join $::root char char.tcl]
    set here [pwd]
    cd $::root
    set status [catch {exec [info nameofexecutable] $script -config signoff/scdoze.toml -netlist $netlist \
        -lef [file join $::cases {{cell}.lef}] -out $out -runs [file join $out runs] -jobs 2 {*}$args {*}$cells 2>@1} output]
    cd $here
    return [list $status $output]
}

test main-1 {both Liberty files are written, with leakage in every state} -constraints ngspice -setup {
    set channel [open [file join $root cells scdoze_dcsff_1 scdoze_dcsff_1.cdl]]
    set netlist [makeFile [netlist::from_cdl [read $channel]] scdoze_dcsff_1.spice]
    close $channel
    set out [makeDirectory char_out]
} -body {
    lassign [characterise $netlist $out -parts {leakage capacitance}] status output
    set found {}
    foreach name {scdoze_tt_1p20V_25C scdoze_ss_1p08V_125C} {
        set channel [open [file join $out $name.lib]]
        set text [read $channel]
        close $channel
        lappend found [regexp -all {leakage_power \(\)} $text] [regexp "library \\($name\\)" $text]
    }
    list $status {*}$found
} -cleanup {
    removeFile scdoze_dcsff_1.spice
    removeDirectory char_out
} -result {0 8 1 8 1}

test main-2 {a missing netlist fails with its name, and writes no Liberty} -setup {
    set out [makeDirectory char_out]
} -body {
    lassign [characterise [file join $cases absent.spice] $out] status output
    list $status [string match "*char: no netlist *absent.spice*" $output] [llength [glob -nocomplain -directory $out *.lib]]
} -cleanup {
    removeDirectory char_out
} -result {1 1 0}

test main-3 {a garbled netlist fails with the line, and writes no Liberty} -setup {
    set out [makeDirectory char_out]
    set netlist [makeFile ".subckt scdoze_dcsff_1 Q CLK D VDD VSS\nX0 q CLK VSS VSS sg13_lv_nmos w=1u l=0.13u\n%%%%\n.ends\n" garbled.spice]
} -body {
    lassign [characterise $netlist $out] status output
    list $status [string match "*garbled.spice:3: unparsed line: %%%%*" $output] [llength [glob -nocomplain -directory $out *.lib]]
} -cleanup {
    removeFile garbled.spice
    removeDirectory char_out
} -result {1 1 0}

test main-4 {a netlist that ngspice refuses fails every task, and writes no Liberty} -constraints ngspice -setup {
    set out [makeDirectory char_out]
    set netlist [makeFile ".subckt scdoze_dcsff_1 Q CLK D VDD VSS\nX0 Q CLK VSS VSS nokit_nmos w=1u l=0.13u\n.ends\n" refused.spice]
} -body {
    lassign [characterise $netlist $out -parts leakage] status output
    list $status [string match "*char: * of 16 tasks failed*ngspice failed: *nokit_nmos*" $output] [llength [glob -nocomplain -directory $out *.lib]]
} -cleanup {
    removeFile refused.spice
    removeDirectory char_out
} -result {1 1 0}

# THE CLAMP AND THE HEADER

proc schematic {name} {
    set channel [open [file join $::root cells $name $name.cdl]]
    set path [makeFile [netlist::from_cdl [read $channel]] $name.spice]
    close $channel
    return $path
}

proc attribute {group name} {
    if {![dict exists $group attributes $name]} {
        return ""
    }
    libread::attribute $group $name
}

# Whether each pin of a cell names the supplies given.
proc related {cell power ground} {
    set found 1
    foreach pin [libread::children $cell pin] {
        if {[attribute $pin related_power_pin] ne $power || [attribute $pin related_ground_pin] ne $ground} {
            set found 0
        }
    }
    return $found
}

proc arc_sense {cell output input} {
    attribute [libread::timing [libread::child $cell pin $output] $input combinational] timing_sense
}

proc leakages {cell} {
    set found {}
    foreach group [libread::children $cell leakage_power] {
        dict set found [attribute $group when] [attribute $group value]
    }
    return $found
}

# The clamp and the header at tt only, on a grid of two slews and two loads,
# so that the run takes seconds.
test main-5 {the clamp and the header get their Liberty attributes, tables and leakage} -constraints ngspice -setup {
    schematic scdoze_iso0_1
    schematic scdoze_hdrsw_1
    set out [makeDirectory logic_out]
    set grids [list $liberty::slews $liberty::loads]
    set liberty::slews {0.0186e-9 0.6408e-9}
    set liberty::loads {0.001e-12 0.108e-12}
    set here [pwd]
    cd $root
} -body {
    char::main [list -config [file join $cases corners tt_only.toml] -netlist [file join [temporaryDirectory] {{cell}.spice}] \
        -lef [file join $cases {{cell}.lef}] -out $out -runs [file join $out runs] -jobs 2 scdoze_iso0_1 scdoze_hdrsw_1]
    set channel [open [file join $out scdoze_tt_1p20V_25C.lib]]
    set library [libread::parse [read $channel]]
    close $channel
    set clamp [libread::child $library cell scdoze_iso0_1]
    set header [libread::child $library cell scdoze_hdrsw_1]
    set clamp_leakage [leakages $clamp]
    set header_leakage [leakages $header]
    set switched [libread::child $header pg_pin VDD]
    list [attribute $clamp area] [attribute $clamp is_isolation_cell] \
        [attribute [libread::child $clamp pin ISO] isolation_cell_enable_pin] \
        [attribute [libread::child $clamp pin A] isolation_cell_data_pin] \
        [attribute [libread::child $clamp pg_pin VDDAO] pg_type] [attribute [libread::child $clamp pg_pin VSS] pg_type] \
        [related $clamp VDDAO VSS] [attribute [libread::child $clamp pin X] function] \
        [arc_sense $clamp X A] [arc_sense $clamp X ISO] \
        [llength [libread::children [libread::child $clamp pin X] internal_power]] \
        [expr {[attribute [libread::child $clamp pin A] capacitance] > 0 && [attribute [libread::child $clamp pin ISO] capacitance] > 0}] \
        [lsort [dict keys $clamp_leakage]] [expr {[attribute $clamp cell_leakage_power] > 0}] \
        [attribute $header switch_cell_type] [attribute [libread::child $header pin SLEEP] switch_pin] \
        [attribute [libread::child $header pin SLEEP_OUT] function] [related $header VDDAO VSS] \
        [attribute [libread::child $header pg_pin VDDAO] direction] \
        [lmap key {pg_type direction switch_function pg_function} {attribute $switched $key}] \
        [arc_sense $header SLEEP_OUT SLEEP] [expr {[attribute [libread::child $header pin SLEEP] capacitance] > 0}] \
        [expr {[dict get $header_leakage SLEEP] > [dict get $header_leakage !SLEEP]}] \
        [llength [libread::values [libread::child [libread::timing [libread::child $header pin SLEEP_OUT] SLEEP combinational] cell_rise]]]
} -cleanup {
    cd $here
    lassign $grids liberty::slews liberty::loads
    removeFile scdoze_iso0_1.spice
    removeFile scdoze_hdrsw_1.spice
    removeDirectory logic_out
} -result {14.5152 true true true primary_power primary_ground 1 (A&!ISO) positive_unate negative_unate 2 1 {!A&!ISO !A&ISO A&!ISO A&ISO} 1 coarse_grain true SLEEP 1 input {internal_power output SLEEP VDDAO} positive_unate 1 1 2}

test main-6 {a clamp netlist whose ports miss VDDAO fails, and writes no Liberty} -setup {
    set out [makeDirectory char_out]
} -body {
    lassign [characterise_cells [file join $cases iso_no_vddao.spice] $out scdoze_iso0_1] status output
    list $status [string match "*char: scdoze_iso0_1: char/cells.tcl names VDDAO, which is no port of the netlist*" $output] \
        [llength [glob -nocomplain -directory $out *.lib]]
} -cleanup {
    removeDirectory char_out
} -result {1 1 0}

test main-7 {a garbled header netlist fails with the line, and writes no Liberty} -setup {
    set out [makeDirectory char_out]
} -body {
    lassign [characterise_cells [file join $cases hdrsw_garbled.spice] $out scdoze_hdrsw_1] status output
    list $status [string match "*hdrsw_garbled.spice:3: unparsed line: SLEEP_OUT sb VDDAO VDDAO*" $output] \
        [llength [glob -nocomplain -directory $out *.lib]]
} -cleanup {
    removeDirectory char_out
} -result {1 1 0}

test main-8 {a missing netlist of the header fails with its name, and writes no Liberty} -setup {
    set out [makeDirectory char_out]
} -body {
    lassign [characterise_cells [file join $cases absent_{cell}.spice] $out scdoze_hdrsw_1] status output
    list $status [string match "*char: no netlist *absent_scdoze_hdrsw_1.spice*" $output] [llength [glob -nocomplain -directory $out *.lib]]
} -cleanup {
    removeDirectory char_out
} -result {1 1 0}

test main-9 {a header netlist that ngspice refuses fails every task, and writes no Liberty} -constraints ngspice -setup {
    set out [makeDirectory char_out]
    set netlist [makeFile ".subckt scdoze_hdrsw_1 SLEEP SLEEP_OUT VDD VDDAO VSS\nX0 SLEEP_OUT SLEEP VSS VSS nokit_nmos w=1u l=0.13u\n.ends\n" refused.spice]
} -body {
    lassign [characterise_cells $netlist $out scdoze_hdrsw_1 -parts leakage] status output
    list $status [string match "*char: * of 4 tasks failed*ngspice failed: *nokit_nmos*" $output] [llength [glob -nocomplain -directory $out *.lib]]
} -cleanup {
    removeFile refused.spice
    removeDirectory char_out
} -result {1 1 0}

# THE RETENTION FLOP

# At tt only, on a grid of two slews and two loads and one constraint slew,
# so that the run takes about a minute.
test main-10 {the retention flop gets its Liberty attributes, flop tables, capacitances and leakage} -constraints ngspice -setup {
    schematic scdoze_rdcsff_1
    set out [makeDirectory retention_out]
    set grids [list $liberty::slews $liberty::loads $liberty::constraint_slews]
    set liberty::slews {0.0186e-9 0.6408e-9}
    set liberty::loads {0.001e-12 0.108e-12}
    set liberty::constraint_slews {0.0186e-9}
    set here [pwd]
    cd $root
} -body {
    char::main [list -config [file join $cases corners tt_only.toml] -netlist [file join [temporaryDirectory] {{cell}.spice}] \
        -lef [file join $cases {{cell}.lef}] -out $out -runs [file join $out runs] -jobs 2 scdoze_rdcsff_1]
    set channel [open [file join $out scdoze_tt_1p20V_25C.lib]]
    set library [libread::parse [read $channel]]
    close $channel
    set flop [libread::child $library cell scdoze_rdcsff_1]
    set q [libread::child $flop pin Q]
    set clock [libread::child $flop pin CLK]
    set data [libread::child $flop pin D]
    set ff [libread::child $flop ff]
    set arc [libread::timing $q CLK rising_edge]
    set delays [concat {*}[libread::values [libread::child $arc cell_rise]] {*}[libread::values [libread::child $arc cell_fall]]]
    set setup [libread::values [libread::child [libread::timing $data CLK setup_rising] rise_constraint]]
    set hold [libread::values [libread::child [libread::timing $data CLK hold_rising] fall_constraint]]
    set pulse [libread::values [libread::child [libread::timing $clock CLK min_pulse_width] rise_constraint]]
    set capacitances [lmap pin {CLK D SAVE RESTORE} {attribute [libread::child $flop pin $pin] capacitance}]
    set leakage [leakages $flop]
    list [attribute $flop area] [attribute $flop retention_cell] \
        [lmap pin {SAVE RESTORE} {dict get [libread::child $flop pin $pin] attributes retention_pin}] \
        [lmap pin {SAVE RESTORE} {attribute [libread::child $flop pin $pin] related_power_pin}] \
        [lmap pin {VDD VDDAO VSS} {attribute [libread::child $flop pg_pin $pin] pg_type}] \
        [lmap pin {CLK D Q} {attribute [libread::child $flop pin $pin] related_power_pin}] \
        [attribute $ff clocked_on] [attribute $ff next_state] [attribute $q function] \
        [llength $delays] [expr {[tcl::mathfunc::min {*}$delays] > 0.02 && [tcl::mathfunc::max {*}$delays] < 2}] \
        [llength [libread::children $q internal_power]] \
        [expr {[lindex $setup 0 0] > -0.5 && [lindex $setup 0 0] < 1 && [lindex $hold 0 0] > -0.5 && [lindex $hold 0 0] < 1}] \
        [expr {[lindex $pulse 0 0] > 0 && [lindex $pulse 0 0] < 1}] \
        [lmap value $capacitances {expr {$value > 0.0005 && $value < 0.02}}] \
        [dict size $leakage] [llength [lsearch -all -regexp [dict keys $leakage] {(^|&)SAVE&RESTORE&}]] \
        [llength [lsearch -all -regexp [dict keys $leakage] {^CLK.*&(SAVE|RESTORE)&}]] \
        [expr {[attribute $flop cell_leakage_power] > 10 && [attribute $flop cell_leakage_power] < 10000}]
} -cleanup {
    cd $here
    lassign $grids liberty::slews liberty::loads liberty::constraint_slews
    removeFile scdoze_rdcsff_1.spice
    removeDirectory retention_out
} -result {72.576 rdcsff {{save 0} {restore 0}} {VDDAO VDDAO} {primary_power backup_power primary_ground} {VDD VDD VDD} CLK D IQ 8 1 1 1 1 {1 1 1 1} 16 0 0 1}

test main-11 {a retention netlist whose ports miss SAVE fails, and writes no Liberty} -setup {
    set out [makeDirectory char_out]
} -body {
    lassign [characterise_cells [file join $cases rdcsff_no_save.spice] $out scdoze_rdcsff_1] status output
    list $status [string match "*char: scdoze_rdcsff_1: char/cells.tcl names SAVE, which is no port of the netlist*" $output] \
        [llength [glob -nocomplain -directory $out *.lib]]
} -cleanup {
    removeDirectory char_out
} -result {1 1 0}

test main-12 {a garbled retention netlist fails with the line, and writes no Liberty} -setup {
    set out [makeDirectory char_out]
} -body {
    lassign [characterise_cells [file join $cases rdcsff_garbled.spice] $out scdoze_rdcsff_1] status output
    list $status [string match "*rdcsff_garbled.spice:4: unparsed line: b SAVE s1 VSS*" $output] \
        [llength [glob -nocomplain -directory $out *.lib]]
} -cleanup {
    removeDirectory char_out
} -result {1 1 0}

test main-13 {a missing netlist of the retention flop fails with its name, and writes no Liberty} -setup {
    set out [makeDirectory char_out]
} -body {
    lassign [characterise_cells [file join $cases absent_{cell}.spice] $out scdoze_rdcsff_1] status output
    list $status [string match "*char: no netlist *absent_scdoze_rdcsff_1.spice*" $output] [llength [glob -nocomplain -directory $out *.lib]]
} -cleanup {
    removeDirectory char_out
} -result {1 1 0}

cleanupTests
