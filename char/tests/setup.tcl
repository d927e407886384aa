package require tcltest 2.5
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $tests]]
set cases [file join $root tests cases char]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
foreach part {spice pool netlist corners cells measure liberty} {
    source [file join $root char $part.tcl]
}

# The flop of these tests, with a context as the characteriser makes it.
proc flop_context {{outputs {Q IQ}}} {
    set cell [dict create kind flop footprint test clock CLK data D outputs $outputs ties {} power VDD ground VSS]
    set corner [dict create name tt process tt vdd 1.2 temp 25 lib lib/x_tt_1p20V_25C.lib]
    return [measure::context flop $cell [list {*}[dict keys $outputs] CLK D VDD VSS] none.spice $corner]
}

# Whether the result matches a pattern, for tests that check error messages.
proc fails {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    if {[string match $pattern $message]} {
        return ok
    }
    return $message
}

testConstraint iverilog [expr {[auto_execok iverilog] ne ""}]
testConstraint ngspice [expr {[auto_execok ngspice] ne "" && [info exists env(PDK_ROOT)]
    && [file exists [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]]}]
