# Signal pins are Metal1 rectangles. They are labelled after the flatten, in
# the order of scdoze::ports or else of the pin calls, and the supplies
# follow as VDD, VDDAO on its Metal3 track in an always-on cell, and VSS.
proc scdoze::pin {name x1 y1 x2 y2 args} {
    variable cell
    variable pins
    if {$cell eq ""} {
        error "scdoze: pin $name: no cell is open"
    }
    if {![regexp {^[A-Z][A-Z0-9_]*$} $name] || $name in {VDD VSS VDDAO}} {
        error "scdoze: bad signal pin name \"$name\""
    }
    set direction input
    foreach {option value} $args {
        switch -- $option {
            -direction {
                if {$value ni {input output inout}} {
                    error "scdoze: pin $name: direction must be input, output or inout"
                }
                set direction $value
            }
            default {
                error "scdoze: pin $name: unknown option \"$option\""
            }
        }
    }
    foreach pin $pins {
        if {[lindex $pin 0] eq $name} {
            error "scdoze: pin $name is given twice"
        }
    }
    rect m1 $x1 $y1 $x2 $y2
    lappend pins [list $name [list $x1 $y1 $x2 $y2] $direction signal]
}

# The order of the signal ports, as in the schematic's .subckt line, if it
# differs from the order of the pin calls
proc scdoze::ports {names} {
    variable ports
    set ports $names
}

proc scdoze::label_pins {} {
    variable pins
    variable ports
    if {$ports ne ""} {
        set named [lsort [lmap pin $pins {lindex $pin 0}]]
        if {[lsort $ports] ne $named} {
            error "scdoze: ports \"$ports\" are not the signal pins \"$named\""
        }
        set pins [lmap name $ports {lindex $pins [lsearch -index 0 -exact $pins $name]}]
    }
    variable width
    variable kind
    variable vdd_rail
    variable vss_rail
    variable vddao_track
    variable vddao_width
    set all $pins
    lappend all [list VDD [list 0 {*}[lindex $vdd_rail 0] $width [lindex $vdd_rail 1]] inout power]
    if {$kind eq "always-on"} {
        set half [expr {$vddao_width / 2.0}]
        lappend all [list VDDAO [list 0 [expr {$vddao_track - $half}] $width [expr {$vddao_track + $half}]] inout power m3]
    }
    lappend all [list VSS [list 0 [lindex $vss_rail 0] $width [lindex $vss_rail 1]] inout ground]
    set index 0
    foreach pin $all {
        lassign $pin name area direction use layer
        if {$layer eq ""} {
            set layer m1
        }
        lassign $area x1 y1 x2 y2
        box values [um $x1] [um $y1] [um $x2] [um $y2]
        label $name c $layer
        port make [incr index]
        port class $direction
        port use $use
        if {$use ne "signal"} {
            port shape abutment
        }
    }
}

proc scdoze::lef_properties {} {
    variable width
    variable height
    property FIXED_BBOX "0 0 [um $width] [um $height]"
    property LEFclass CORE
    property LEFsite CoreSite
    property LEFsymmetry "X Y"
}
