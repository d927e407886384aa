namespace eval spice {
    variable lower 0.2
    variable upper 0.8
    variable options "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
    variable number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
}

# INPUT EDGES

# The driver is a straight ramp, so its full length is the 20-80% slew over
# the share of the swing between the two slew thresholds.
proc spice::ramp {slew} {
    variable lower
    variable upper
    if {![string is double -strict $slew] || $slew <= 0} {
        error "slew $slew is not a positive time"
    }
    return [expr {$slew / ($upper - $lower)}]
}

# Each edge is {time slew}, with time at the 50% crossing, and turns the pin
# over. Edges that overlap add up and are clipped to the rails, so a pulse
# shorter than its own ramps never reaches the far rail.
proc spice::pwl {level edges low high} {
    if {$level ni {0 1}} {
        error "start level $level is not 0 or 1"
    }
    set shapes {}
    set times {0.0}
    set direction [expr {$level ? -1 : 1}]
    foreach edge [lsort -real -index 0 $edges] {
        lassign $edge time slew
        set length [ramp $slew]
        set start [expr {$time - $length / 2.0}]
        if {$start < 0} {
            error "edge at $time s with slew $slew s starts before time 0"
        }
        lappend shapes [list $start $length $direction]
        lappend times $start [expr {$start + $length}]
        set direction [expr {-$direction}]
    }
    set points {}
    foreach time [lsort -real -unique $times] {
        set share $level
        foreach shape $shapes {
            lassign $shape start length sign
            set part [expr {($time - $start) / $length}]
            set part [expr {$part < 0 ? 0.0 : $part > 1 ? 1.0 : $part}]
            set share [expr {$share + $sign * $part}]
        }
        set share [expr {$share < 0 ? 0.0 : $share > 1 ? 1.0 : $share}]
        lappend points [format %.6e $time] [format %.6g [expr {$low + $share * ($high - $low)}]]
    }
    return $points
}

# DECKS

proc spice::models {corner} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set folder [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set file [file join $folder cornerMOSlv.lib]
    if {![file readable $file]} {
        error "no IHP SG13G2 device models at $file"
    }
    return [list ".lib $file mos_[dict get $corner process]"]
}

proc spice::node {port} {
    return [string tolower [regsub -all {\W} $port _]]
}

# A deck holds one cell, a source on every port but the outputs, a load on
# each output and the control lines given. With no control lines it has no
# control block, for an interactive ngspice.
proc spice::deck {title corner netlist cell ports sources loads control {extra ""}} {
    variable options
    set lines [list "* $title" {*}[models $corner]]
    lappend lines ".temp [dict get $corner temp]"
    lappend lines [string trim ".option $options $extra"]
    lappend lines ".include \"[file normalize $netlist]\""
    lappend lines "xdut [join [lmap port $ports {node $port}]] $cell"
    dict for {port source} $sources {
        set name [node $port]
        lappend lines "v$name $name 0 [element $source]"
    }
    dict for {port farads} $loads {
        lappend lines "cload_[node $port] [node $port] 0 $farads"
    }
    if {[llength $control]} {
        lappend lines .control "set num_threads=1" {*}$control quit .endc
    }
    lappend lines .end
    return [join $lines \n]\n
}

proc spice::element {source} {
    if {[llength $source] == 1} {
        return $source
    }
    return "pwl([join $source])"
}

# LOGS

# Lines that make a run worthless. A failed measure is read apart, since a
# search expects some.
proc spice::errors {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*Error: measure} $line] || [regexp {meas\S*\s+\S+\s+\S+.*failed!} $line]} {
            continue
        }
        if {[regexp -nocase {^\s*(error|fatal)\y|simulation\(s\) aborted|timestep too small|no such command|unable to open|could not find|singular matrix|^\s*undefined|too (few|many) parameters} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

proc spice::failed_measures {text} {
    set names {}
    foreach {- name} [regexp -all -inline -line {meas\S*\s+\S+\s+(\S+).*failed!} $text] {
        lappend names [string tolower $name]
    }
    return $names
}

# Every "name = number" line, the last one of a name winning.
proc spice::values {text} {
    variable number
    set found {}
    foreach line [split $text \n] {
        if {[regexp "^\\s*(\[A-Za-z_\]\\w*)\\s*=\\s*($number)(\\s|\$)" $line - name value]} {
            dict set found [string tolower $name] $value
        }
    }
    return $found
}

proc spice::clean {text} {
    set errors [errors $text]
    if {[llength $errors]} {
        error "ngspice: [lindex $errors 0]"
    }
}

proc spice::check {text} {
    if {[string trim $text] eq ""} {
        error "ngspice printed nothing"
    }
    set errors [errors $text]
    if {[llength $errors]} {
        error "ngspice: [lindex $errors 0]"
    }
}

# The values asked for, from a run that must have none of the errors above.
# A name in optional may be missing because its measure failed.
proc spice::results {text names {optional {}}} {
    check $text
    set values [values $text]
    set failed [failed_measures $text]
    set result {}
    foreach name $names {
        set key [string tolower $name]
        if {[dict exists $values $key]} {
            dict set result $name [dict get $values $key]
        } elseif {$key in $failed && $name in $optional} {
            dict set result $name {}
        } elseif {$key in $failed} {
            error "ngspice: measure $name failed"
        } else {
            error "ngspice printed no value of $name"
        }
    }
    return $result
}
