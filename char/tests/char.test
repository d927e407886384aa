source [file join [file dirname [info script]] setup.tcl]

# The characteriser run as make runs it, on the schematic of scdoze_dcsff_1,
# with leakage and capacitance only.
proc characterise {netlist out args} {
    set script [file join $::root char char.tcl]
    set here [pwd]
    cd $::root
    set status [catch {exec [info nameofexecutable] $script -config signoff/scdoze.toml -netlist $netlist \
        -lef [file join $::cases {{cell}.lef}] -out $out -runs [file join $out runs] -jobs 2 {*}$args scdoze_dcsff_1 2>@1} output]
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

cleanupTests
