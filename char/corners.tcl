namespace eval corners {
    variable number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
}

proc corners::value {text where} {
    variable number
    set text [string trim $text]
    if {[regexp "^($number)\\s*(#.*)?\$" $text - value]} {
        return $value
    }
    if {[regexp {^"([^"]*)"\s*(#.*)?$} $text - value]} {
        return $value
    }
    if {[regexp {^\[(.*)\]\s*(#.*)?$} $text - inside]} {
        set values {}
        foreach part [split $inside ,] {
            if {[string trim $part] ne ""} {
                lappend values [value $part $where]
            }
        }
        return $values
    }
    error "$where: cannot read the value $text"
}

# {file {entries}} for each file, the configuration first. An entry is a dict
# of one [[corner]] table.
proc corners::tables {path root} {
    if {![file readable $path]} {
        error "no configuration $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set include ""
    set entries {}
    set inside 0
    set number 0
    foreach line $lines {
        incr number
        set where "$path:$number"
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            set inside [expr {[regexp {^\[\[\s*corner\s*\]\]\s*(#.*)?$} $line]}]
            if {$inside} {
                lappend entries {}
            } elseif {![regexp {^\[\[?[\w.]+\]\]?\s*(#.*)?$} $line]} {
                error "$where: cannot read the table header $line"
            }
            continue
        }
        if {![regexp {^([A-Za-z_][\w-]*)\s*=\s*(.*)$} $line - key text]} {
            if {$inside} {
                error "$where: cannot read $line"
            }
            continue
        }
        if {$inside} {
            set entry [lindex $entries end]
            if {[dict exists $entry $key]} {
                error "$where: $key is given twice in one corner"
            }
            dict set entry $key [value $text $where]
            lset entries end $entry
        } elseif {$key eq "include" && ![llength $entries] && $include eq ""} {
            set include [value $text $where]
        }
    }
    set found [list $path $entries]
    if {$include ne ""} {
        lappend found {*}[tables [file join $root $include] $root]
    }
    return $found
}

# A list of corner dicts: name, process, vdd, temp and lib. The included file
# is found from the project's root. Only [[corner]] tables are read closely,
# and a line in them that is no plain key and value fails.
proc corners::load {path {root .}} {
    set merged {}
    set order {}
    foreach {file entries} [tables $path $root] {
        foreach entry $entries {
            if {![dict exists $entry name]} {
                error "$file: a \[\[corner\]\] has no name"
            }
            set name [dict get $entry name]
            if {$name ni $order} {
                lappend order $name
                dict set merged $name {}
            }
            dict for {key value} $entry {
                if {[dict exists $merged $name $key] && [dict get $merged $name $key] ne $value} {
                    error "$file: corner $name gives $key as $value and elsewhere as [dict get $merged $name $key]"
                }
                dict set merged $name $key $value
            }
        }
    }
    if {![llength $order]} {
        error "$path and its includes have no \[\[corner\]\]"
    }
    set corners {}
    foreach name $order {
        set corner [dict get $merged $name]
        foreach key {process vdd temp lib} {
            if {![dict exists $corner $key]} {
                error "corner $name has no $key"
            }
        }
        if {[dict get $corner process] ni {tt ss ff sf fs}} {
            error "corner $name: process [dict get $corner process] is not one of tt ss ff sf fs"
        }
        foreach key {vdd temp} {
            if {![string is double -strict [dict get $corner $key]]} {
                error "corner $name: $key [dict get $corner $key] is not a number"
            }
        }
        if {[dict get $corner vdd] <= 0} {
            error "corner $name: vdd [dict get $corner vdd] is not above 0"
        }
        if {[llength [dict get $corner lib]] != 1} {
            error "corner $name: lib must name exactly one file, not [llength [dict get $corner lib]]"
        }
        lappend corners $corner
    }
    return $corners
}

# The library's name from the file that the corner's lib names, which must
# end in the corner's process, voltage and temperature (tt_1p20V_25C).
proc corners::library {corner} {
    set name [file rootname [file tail [lindex [dict get $corner lib] 0]]]
    set volts [string map {. p} [format %.2f [dict get $corner vdd]]]
    set temp [string map {- m} [format %g [dict get $corner temp]]]
    set tail [dict get $corner process]_${volts}V_${temp}C
    if {![string match *_$tail $name]} {
        error "corner [dict get $corner name]: library $name does not end in _$tail"
    }
    return $name
}
