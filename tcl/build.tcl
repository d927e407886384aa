# magic -dnull -noconsole -rcfile KIT tcl/build.tcl, with SCDOZE_CELL set to
# the cell and SCDOZE_BUILD to the output folder (default build)

drc off
if {[catch {
    source [file join [file dirname [file normalize [info script]]] scdoze.tcl]
    if {![info exists env(SCDOZE_CELL)] || $env(SCDOZE_CELL) eq ""} {
        error "scdoze: SCDOZE_CELL names no cell"
    }
    set name $env(SCDOZE_CELL)
    set directory build
    if {[info exists env(SCDOZE_BUILD)]} {
        set directory $env(SCDOZE_BUILD)
    }
    scdoze::build $name [file join cells $name $name.tcl] $directory
} message]} {
    puts stderr $message
    exit 1
}
exit 0
