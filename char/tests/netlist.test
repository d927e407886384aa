source [file join [file dirname [info script]] setup.tcl]

test ports-1 {the ports of the named subcircuit, across a continuation} {
    netlist::ports $cases/flop_good.spice flop
} {Q CLK D VDD VSS}

test ports-2 {the name of the cell is matched without case} {
    netlist::ports $cases/flop_good.spice FLOP
} {Q CLK D VDD VSS}

test ports-3 {a missing netlist fails} {
    fails {netlist::ports $cases/absent.spice flop} "no netlist */absent.spice"
} ok

test ports-4 {an empty netlist fails} {
    fails {netlist::ports $cases/empty.spice flop} "*empty.spice has no subcircuit flop"
} ok

test ports-5 {a netlist without the cell fails} {
    fails {netlist::ports $cases/flop_good.spice nocell} "*flop_good.spice has no subcircuit nocell"
} ok

test ports-6 {a garbled line fails with its line number} {
    fails {netlist::ports $cases/flop_garbled.spice flop} "*flop_garbled.spice:3: unparsed line: %%%% 0x3f 0x00"
} ok

test ports-7 {a subcircuit with no .ends fails} {
    fails {netlist::ports $cases/flop_no_ends.spice flop} "*: subcircuit flop has no .ends"
} ok

test ports-8 {a subcircuit given twice fails} {
    fails {netlist::ports $cases/flop_twice.spice flop} "*: subcircuit flop is defined twice"
} ok

test ports-9 {a subcircuit with no transistor fails} {
    fails {netlist::ports $cases/flop_no_devices.spice flop} "*: subcircuit flop has no transistors"
} ok

test ports-10 {a device line cut short fails} {
    fails {netlist::ports $cases/flop_short_device.spice flop} "*:2: device with too few words: X0 q1 CLK"
} ok

test ports-11 {a port named twice fails} {
    fails {netlist::ports $cases/flop_port_twice.spice flop} "*: subcircuit flop names a port twice"
} ok

test ports-12 {a device outside any subcircuit fails} {
    fails {netlist::ports $cases/flop_outside.spice flop} "*:1: unexpected line outside a subcircuit: X9*"
} ok

test cdl-1 {M lines of a CDL schematic become X lines, and PININFO goes} {
    set channel [open $cases/flop.cdl]
    set text [netlist::from_cdl [read $channel]]
    close $channel
    list [regexp -line {^XMN0 q1 CLK VSS VSS sg13_lv_nmos} $text] [regexp -line {^XMp1 Q q1} $text] \
        [regexp {PININFO} $text]
} {1 1 0}

test cdl-2 {the converted schematic reads as a netlist} -setup {
    set channel [open $cases/flop.cdl]
    set path [makeFile [netlist::from_cdl [read $channel]] flop_from_cdl.spice]
    close $channel
} -body {
    netlist::ports $path flop
} -cleanup {
    removeFile flop_from_cdl.spice
} -result {Q CLK D VDD VSS}

test cdl-3 {the header's schematic is written as a netlist with the schematic's port order} -setup {
    set out [file join [temporaryDirectory] schematic scdoze_hdrsw_1.spice]
} -body {
    netlist::main [list [file join $root cells scdoze_hdrsw_1 scdoze_hdrsw_1.cdl] $out]
    netlist::ports $out scdoze_hdrsw_1
} -cleanup {
    file delete -force [file join [temporaryDirectory] schematic]
} -result {SLEEP SLEEP_OUT VDD VDDAO VSS}

test cdl-4 {a missing schematic fails} {
    fails {netlist::main [list $cases/absent.cdl [file join [temporaryDirectory] absent.spice]]} "cannot read *absent.cdl"
} ok

test cdl-5 {a wrong number of arguments fails} {
    fails {netlist::main {one}} "usage: tclsh char/netlist.tcl CDL OUT"
} ok

cleanupTests
