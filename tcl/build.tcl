drc off

# SCDOZE_CELL names the cell, SCDOZE_BUILD the output folder (default build).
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
