# Signal pins are Metal1 rectangles. They are labelled after the flatten, in
# the order given, and the rails follow as VDD and VSS.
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

proc scdoze::label_pins {} {
    variable pins
    variable width
    variable vdd_rail
    variable vss_rail
    set all $pins
    lappend all [list VDD [list 0 {*}[lindex $vdd_rail 0] $width [lindex $vdd_rail 1]] inout power]
    lappend all [list VSS [list 0 [lindex $vss_rail 0] $width [lindex $vss_rail 1]] inout ground]
    set index 0
    foreach pin $all {
        lassign $pin name area direction use
        lassign $area x1 y1 x2 y2
        box values [um $x1] [um $y1] [um $x2] [um $y2]
        label $name c m1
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
