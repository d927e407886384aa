source [file join [file dirname [info script]] setup.tcl]

# The committed LEF and typical Liberty of scdoze_hdrsw_1 must let OpenROAD
# define it as the power switch of a power domain, with the pins that the
# slice's flow will name. A pin name that the views lack must fail, so that
# the test can tell a pass from a command that checks nothing.

proc define_switch {name pins} {
    global env root
    if {[auto_execok openroad] eq ""} {
        error "openroad is not on the path"
    }
    set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef]
    set dir [file join $root build openroad $name]
    file delete -force $dir
    file mkdir $dir
    set script [file join $dir define.tcl]
    set handle [open $script w]
    puts $handle [join [list \
        "read_lef [file join $kit sg13g2_tech.lef]" \
        "read_lef [file join $kit sg13g2_stdcell.lef]" \
        "read_lef [file join $root lef scdoze_hdrsw_1.lef]" \
        "read_liberty [file join $root lib scdoze_tt_1p20V_25C.lib]" \
        "read_verilog [file join $root tests cases openroad switch_top.v]" \
        "link_design top" \
        "define_power_switch_cell -name scdoze_hdrsw_1 $pins" \
        "puts \"switch cell defined\""] \n]
    close $handle
    set status [catch {exec openroad -no_init -exit $script 2>@1} output]
    set errors [lsearch -all -inline -regexp [split $output \n] {^\[ERROR|^Error}]
    return [list $status [lindex $errors 0] [expr {[string first "switch cell defined" $output] >= 0}]]
}

test switch-1 {OpenROAD defines scdoze_hdrsw_1 as a power switch with our pin names} -body {
    define_switch pins {-control SLEEP -acknowledge SLEEP_OUT -power_switchable VDD -power VDDAO -ground VSS}
} -result {0 {} 1}

test switch-2 {a pin that the views lack fails} -body {
    define_switch wrong {-control SLEEP -acknowledge SLEEP_ACK -power_switchable VDD -power VDDAO -ground VSS}
} -match glob -result {1 {*PDN-1047*SLEEP_ACK*} 0}

cleanupTests
