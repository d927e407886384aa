namespace eval libread {}

proc libread::tokens {text} {
    regsub -all {/\*([^*]|\*+[^*/])*\*+/} $text " " text
    regsub -all {\\\r?\n} $text " " text
    set tokens {}
    set at 0
    set length [string length $text]
    while {$at < $length} {
        if {[regexp -start $at {\A\s+} $text space]} {
            incr at [string length $space]
            continue
        }
        if {[regexp -start $at {\A"[^"]*"} $text token]} {
        } elseif {[regexp -start $at {\A[(){};:,]} $text token]} {
        } elseif {[regexp -start $at {\A[^\s(){};:,"]+} $text token]} {
        } else {
            error "Liberty: cannot read from \"[string range $text $at [expr {$at + 20}]]\""
        }
        lappend tokens $token
        incr at [string length $token]
    }
    return $tokens
}

proc libread::unquote {token} {
    if {[string index $token 0] eq "\""} {
        return [string range $token 1 end-1]
    }
    return $token
}

# The library group: a dict of type, name (its arguments), attributes (by
# name, each a list of its values) and groups.
proc libread::parse {text} {
    set tokens [tokens $text]
    set at 0
    set group [statement $tokens at]
    if {$at != [llength $tokens]} {
        error "Liberty: text after the library at \"[lrange $tokens $at [expr {$at + 5}]]\""
    }
    if {[dict get $group kind] ne "group"} {
        error "Liberty: the file holds no group"
    }
    return [dict remove $group kind]
}

proc libread::expect {tokens atVar wanted} {
    upvar 1 $atVar at
    set token [lindex $tokens $at]
    if {$token ne $wanted} {
        error "Liberty: expected \"$wanted\" but found \"$token\" at \"[lrange $tokens [expr {max(0, $at - 4)}] [expr {$at + 4}]]\""
    }
    incr at
}

proc libread::statement {tokens atVar} {
    upvar 1 $atVar at
    set name [lindex $tokens $at]
    if {$name eq "" || [regexp {^[(){};:,]$} $name]} {
        error "Liberty: expected a name but found \"$name\" at \"[lrange $tokens $at [expr {$at + 5}]]\""
    }
    incr at
    if {[lindex $tokens $at] eq ":"} {
        incr at
        set value [lindex $tokens $at]
        if {$value eq "" || [regexp {^[(){};:,]$} $value]} {
            error "Liberty: attribute $name has no value"
        }
        incr at
        expect $tokens at ";"
        return [dict create kind simple name $name values [list [unquote $value]]]
    }
    expect $tokens at "("
    set values {}
    while {[lindex $tokens $at] ne ")"} {
        if {$at >= [llength $tokens]} {
            error "Liberty: $name ( has no closing parenthesis"
        }
        if {[lindex $tokens $at] ne ","} {
            lappend values [unquote [lindex $tokens $at]]
        }
        incr at
    }
    incr at
    if {[lindex $tokens $at] eq ";"} {
        incr at
        return [dict create kind complex name $name values $values]
    }
    expect $tokens at "\{"
    set group [dict create kind group type $name name $values attributes {} groups {}]
    while {[lindex $tokens $at] ne "\}"} {
        if {$at >= [llength $tokens]} {
            error "Liberty: group $name ($values) has no closing brace"
        }
        set child [statement $tokens at]
        if {[dict get $child kind] eq "group"} {
            dict lappend group groups [dict remove $child kind]
        } else {
            dict set group attributes [dict get $child name] [dict get $child values]
        }
    }
    incr at
    return $group
}

# The child groups of a type, and of a name where one is given.
proc libread::children {group type {name ""}} {
    set found {}
    foreach child [dict get $group groups] {
        if {[dict get $child type] eq $type && ($name eq "" || [dict get $child name] eq $name)} {
            lappend found $child
        }
    }
    return $found
}

proc libread::child {group type {name ""}} {
    set found [children $group $type $name]
    if {[llength $found] != 1} {
        error "Liberty: [llength $found] groups $type $name in [dict get $group type] ([dict get $group name]), not 1"
    }
    return [lindex $found 0]
}

proc libread::attribute {group name} {
    if {![dict exists $group attributes $name]} {
        error "Liberty: [dict get $group type] ([dict get $group name]) has no $name"
    }
    return [lindex [dict get $group attributes $name] 0]
}

# The timing group of a pin with this related pin and timing type.
proc libread::timing {pin related type} {
    set found {}
    foreach group [children $pin timing] {
        if {[dict exists $group attributes related_pin] && [attribute $group related_pin] eq $related
            && [dict exists $group attributes timing_type] && [attribute $group timing_type] eq $type} {
            lappend found $group
        }
    }
    if {[llength $found] != 1} {
        error "Liberty: pin [dict get $pin name] has [llength $found] $type arcs from $related, not 1"
    }
    return [lindex $found 0]
}

# A table's values as rows of numbers.
proc libread::values {table} {
    set rows {}
    foreach text [dict get $table attributes values] {
        set row {}
        foreach part [split $text ,] {
            set number [string trim $part]
            if {![string is double -strict $number]} {
                error "Liberty: [dict get $table type] holds \"$number\", which is no number"
            }
            lappend row $number
        }
        lappend rows $row
    }
    return $rows
}
