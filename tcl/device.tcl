namespace eval scdoze {
    # Contacted gate pitch of the generators: gate edge to contact centre
    # is 0.19 um on each side of a shared source or drain.
    variable gate_to_contact 0.19
    # Under 0.30 um the generators widen the diffusion to 0.30 um at each
    # contact and stand the contact 0.03 um further out, which keeps the
    # widening 0.07 um from the gate (Gat.d).
    variable narrow_width 0.30
    variable narrow_gate_to_contact 0.22
    variable contact_half 0.08
    variable diffusion_past_contact 0.07
    variable poly_past_diffusion 0.18

    # Diffusion keeps 0.11 um from the cell's sides, the least found in
    # sg13g2_stdcell, so that Act.b holds against any abutting kit cell.
    variable side_clearance 0.11
    variable activ_space 0.21
}

proc scdoze::nmos {name args} {
    return [device $name nmos {*}$args]
}

proc scdoze::pmos {name args} {
    return [device $name pmos {*}$args]
}

proc scdoze::info_of {name} {
    variable devices
    if {![dict exists $devices $name]} {
        error "scdoze: no device $name"
    }
    return [dict get $devices $name]
}

proc scdoze::gate {name {finger 0}} {
    set gates [dict get [info_of $name] gates]
    if {$finger eq "end"} {
        return [lindex $gates end]
    }
    if {![string is integer -strict $finger] || $finger < 0 || $finger >= [llength $gates]} {
        error "scdoze: $name has no finger $finger"
    }
    return [lindex $gates $finger]
}

# Source and drain columns from left to right, 0 to nf
proc scdoze::col {name index} {
    set columns [dict get [info_of $name] columns]
    if {$index eq "end"} {
        return [lindex $columns end]
    }
    if {![string is integer -strict $index] || $index < 0 || $index >= [llength $columns]} {
        error "scdoze: $name has no column $index"
    }
    return [lindex $columns $index]
}

# Left and right ends of a placed device's diffusion
proc scdoze::diffusion_span {device} {
    variable contact_half
    variable diffusion_past_contact
    set reach [expr {$contact_half + $diffusion_past_contact}]
    set columns [dict get $device columns]
    return [list [expr {[lindex $columns 0] - $reach}] [expr {[lindex $columns end] + $reach}]]
}

proc scdoze::bottom {name} {
    return [dict get [info_of $name] bottom]
}

proc scdoze::top {name} {
    return [dict get [info_of $name] top]
}

# Extent of the Metal1 that the generator draws over a source or drain. A
# narrow device has one contact at the middle of its width.
proc scdoze::strap {name} {
    variable diffusion_past_contact
    variable contact_half
    variable narrow_width
    set device [info_of $name]
    if {[dict get $device w] < $narrow_width - 0.0025} {
        set middle [expr {([dict get $device bottom] + [dict get $device top]) / 2.0}]
        return [list [expr {$middle - $contact_half}] [expr {$middle + $contact_half}]]
    }
    return [list [expr {[dict get $device bottom] + $diffusion_past_contact}] \
                 [expr {[dict get $device top] - $diffusion_past_contact}]]
}

# Ends of the gate poly that the generator draws
proc scdoze::poly_ends {name} {
    variable poly_past_diffusion
    set device [info_of $name]
    return [list [expr {[dict get $device bottom] - $poly_past_diffusion}] \
                 [expr {[dict get $device top] + $poly_past_diffusion}]]
}

proc scdoze::half_length {name} {
    return [expr {[dict get [info_of $name] l] / 2.0}]
}

# Gate edge to contact centre for a device of width w
proc scdoze::contact_offset {w} {
    variable gate_to_contact
    variable narrow_width
    variable narrow_gate_to_contact
    if {$w < $narrow_width - 0.0025} {
        return $narrow_gate_to_contact
    }
    return $gate_to_contact
}

# Place a generated device. Its gate sits at the centre of CoreSite -site,
# at -at microns, or follows from a device whose source or drain it shares
# (-after, -before), or stands in the same column as a device of the other
# type (-over, -under). A shared placement may add -over or -under as a
# check.
proc scdoze::device {name type args} {
    variable cell
    variable devices
    variable site
    variable sites
    variable width
    variable nmos_zone
    variable pmos_zone
    variable contact_half
    variable diffusion_past_contact
    variable side_clearance
    variable activ_space
    variable ties

    if {$cell eq ""} {
        error "scdoze: $name: no cell is open"
    }
    if {[dict exists $devices $name]} {
        error "scdoze: device $name is placed twice"
    }
    set options [dict create -w {} -l 0.13 -nf 1]
    set placement {}
    set column {}
    foreach {option value} $args {
        switch -- $option {
            -w - -l - -nf - -bottom - -top {
                dict set options $option $value
            }
            -site - -at - -after - -before {
                if {$placement ne ""} {
                    error "scdoze: $name: give one of -site, -at, -after and -before"
                }
                set placement [list $option $value]
            }
            -over - -under {
                if {$column ne ""} {
                    error "scdoze: $name: give one of -over and -under"
                }
                set column [list $option $value]
            }
            default {
                error "scdoze: $name: unknown option \"$option\""
            }
        }
    }
    if {[llength $args] % 2} {
        error "scdoze: $name: option [lindex $args end] has no value"
    }
    foreach option {-w -l} {
        set value [dict get $options $option]
        if {![string is double -strict $value] || $value <= 0} {
            error "scdoze: $name: $option must be a length in um, not \"$value\""
        }
    }
    set nf [dict get $options -nf]
    if {![string is integer -strict $nf] || $nf < 1} {
        error "scdoze: $name: -nf must be a whole number of fingers, not \"$nf\""
    }
    set w [dict get $options -w]
    set l [dict get $options -l]
    set half [expr {$l / 2.0}]
    set offset [contact_offset $w]
    set pitch [expr {$l + 2 * $offset}]

    # GATE POSITION
    if {$placement eq "" && $column eq ""} {
        error "scdoze: $name: no position, give -site, -at, -after, -before, -over or -under"
    }
    if {$placement ne ""} {
        lassign $placement option value
        if {$option eq "-at"} {
            if {![string is double -strict $value]} {
                error "scdoze: $name: -at $value is not a position in um"
            }
            set first $value
        } elseif {$option eq "-site"} {
            if {![string is integer -strict $value]} {
                error "scdoze: $name: -site $value is off the CoreSite grid, give a whole site number"
            }
            if {$value < 0 || $value >= $sites} {
                error "scdoze: $name: site $value is outside the cell's $sites sites"
            }
            set first [expr {($value + 0.5) * $site}]
        } else {
            set other [info_of $value]
            if {[dict get $other type] ne $type} {
                error "scdoze: $name: cannot share diffusion with $value, a [dict get $other type]"
            }
            set other_half [expr {[dict get $other l] / 2.0}]
            set between [expr {[contact_offset [dict get $other w]] + $offset}]
            if {$option eq "-after"} {
                set first [expr {[lindex [dict get $other gates] end] + $other_half + $between + $half}]
            } else {
                set first [expr {[lindex [dict get $other gates] 0] - $other_half - $between - $half - ($nf - 1) * $pitch}]
            }
        }
    }
    if {$column ne ""} {
        lassign $column option value
        set other [info_of $value]
        set wanted [expr {$option eq "-over" ? "nmos" : "pmos"}]
        if {[dict get $other type] ne $wanted || $type eq $wanted} {
            error "scdoze: $name: $option needs a $wanted below or above a [expr {$wanted eq "nmos" ? "pmos" : "nmos"}]"
        }
        set aligned [lindex [dict get $other gates] 0]
        if {$placement eq ""} {
            set first $aligned
        } elseif {abs($first - $aligned) > 0.0025} {
            error "scdoze: $name: gate at [um $first] is not in the column of $value at [um $aligned]"
        }
    }
    set gates {}
    for {set finger 0} {$finger < $nf} {incr finger} {
        lappend gates [expr {$first + $finger * $pitch}]
    }
    set columns [list [expr {$first - $half - $offset}]]
    foreach x $gates {
        lappend columns [expr {$x + $half + $offset}]
    }

    # HEIGHT IN THE ZONE
    set zone [expr {$type eq "nmos" ? $nmos_zone : $pmos_zone}]
    if {[dict exists $options -bottom] && [dict exists $options -top]} {
        error "scdoze: $name: give one of -bottom and -top"
    } elseif {[dict exists $options -bottom]} {
        set bottom [dict get $options -bottom]
    } elseif {[dict exists $options -top]} {
        set bottom [expr {[dict get $options -top] - $w}]
    } elseif {$type eq "nmos"} {
        set bottom [lindex $zone 0]
    } else {
        set bottom [expr {[lindex $zone 1] - $w}]
    }
    set top [expr {$bottom + $w}]
    if {$bottom < [lindex $zone 0] - 0.0025 || $top > [lindex $zone 1] + 0.0025} {
        error "scdoze: $name: diffusion [um $bottom] to [um $top] leaves the $type zone [join $zone { to }]"
    }

    # SIDES AND NEIGHBOURS
    set reach [expr {$contact_half + $diffusion_past_contact}]
    set left [expr {[lindex $columns 0] - $reach}]
    set right [expr {[lindex $columns end] + $reach}]
    if {$left < $side_clearance - 0.0025 || $right > $width - $side_clearance + 0.0025} {
        error "scdoze: $name: diffusion [um $left] to [um $right] comes within $side_clearance um of the cell's sides"
    }
    set shared {}
    if {$placement ne "" && [lindex $placement 0] in {-after -before}} {
        set shared [lindex $placement 1]
    }
    dict for {other data} $devices {
        if {[dict get $data type] ne $type} {
            continue
        }
        set other_left [expr {[lindex [dict get $data columns] 0] - $reach}]
        set other_right [expr {[lindex [dict get $data columns] end] + $reach}]
        set apart [expr {max($other_left - $right, $left - $other_right)}]
        set below [expr {max([dict get $data bottom] - $top, $bottom - [dict get $data top])}]
        if {$other eq $shared} {
            set high [expr {max($top, [dict get $data top])}]
            set low [expr {min($bottom, [dict get $data bottom])}]
            if {!(($top >= [dict get $data top] - 0.0025 && $bottom <= [dict get $data bottom] + 0.0025)
                  || ($top <= [dict get $data top] + 0.0025 && $bottom >= [dict get $data bottom] - 0.0025))} {
                error "scdoze: $name shares a column with $other, but neither diffusion spans the other's"
            }
            continue
        }
        if {$apart < $activ_space - 0.0025 && $below < $activ_space - 0.0025} {
            error "scdoze: $name: diffusion comes within $activ_space um of $other"
        }
    }
    if {$type eq "pmos"} {
        foreach tie $ties {
            if {max([dict get $tie left] - $right, $left - [dict get $tie right]) < $activ_space - 0.0025} {
                error "scdoze: $name: diffusion comes within $activ_space um of the VDDAO tie on site [dict get $tie site]"
            }
        }
    }

    # GENERATOR
    set generator [expr {$type eq "nmos" ? "sg13g2::sg13_lv_nmos" : "sg13g2::sg13_lv_pmos"}]
    box values 0 0 0 0
    magic::gencell $generator ${name}_generated w $w l $l nf $nf m 1 \
        viasrc 0 viadrn 0 viagate 0 topc 0 botc 0 guard 0 doports 0
    set definition [instance list celldef ${name}_generated]
    select cell ${name}_generated
    delete
    set centre [expr {($first + [lindex $gates end]) / 2.0}]
    getcell $definition child 0 0 parent [um $centre] [um [expr {($bottom + $top) / 2.0}]]
    identify $name
    flatten -doinplace
    select clear

    dict set devices $name [dict create type $type w $w l $l nf $nf \
        gates $gates columns $columns bottom $bottom top $top]
    if {$shared ne ""} {
        set column [expr {[lindex $placement 0] eq "-after" ? [lindex $columns 0] : [lindex $columns end]}]
        step $name $shared $column
    }
    return $name
}

# Vertical extent of the diffusion at a source or drain column. A narrow
# device is widened to the contact there.
proc scdoze::column_span {name} {
    variable narrow_width
    variable contact_half
    variable diffusion_past_contact
    set device [info_of $name]
    set low [dict get $device bottom]
    set high [dict get $device top]
    if {[dict get $device w] < $narrow_width - 0.0025} {
        set middle [expr {($low + $high) / 2.0}]
        set reach [expr {$contact_half + $diffusion_past_contact}]
        return [list [expr {$middle - $reach}] [expr {$middle + $reach}]]
    }
    return [list $low $high]
}

# Two devices of different widths that share a column meet in a step. The
# wider diffusion is cut back to 0.07 um from the narrower gate (Gat.d) and
# its contacts shrink to those of the narrower device.
proc scdoze::step {first second column} {
    variable narrow_width
    variable gate_to_contact
    variable contact_half
    variable diffusion_past_contact
    set a [info_of $first]
    set b [info_of $second]
    if {[dict get $a w] == [dict get $b w] && [dict get $a bottom] == [dict get $b bottom]} {
        return
    }
    if {[dict get $a w] < [dict get $b w]} {
        lassign [list $first $second] narrow wide
    } else {
        lassign [list $second $first] narrow wide
    }
    # Both are widened to the contact there already.
    if {[dict get [info_of $wide] w] < $narrow_width - 0.0025} {
        return
    }
    set thin [info_of $narrow]
    set side [expr {[lindex [dict get $thin gates] 0] > $column ? 1 : -1}]
    set edge [expr {$column + $side * ($gate_to_contact - 0.07)}]
    set outer [expr {$column + $side * ($contact_half + $diffusion_past_contact)}]
    set type [dict get $thin type]
    set diffusion [expr {$type eq "nmos" ? "ndiff" : "pdiff"}]
    set contact [expr {$type eq "nmos" ? "ndc" : "pdc"}]
    # A narrow device has its contact on diffusion widened to 0.30 um.
    lassign [column_span $narrow] low high
    set reach $diffusion_past_contact
    set pieces {}
    if {[dict get [info_of $wide] bottom] < $low} {
        lappend pieces [list [dict get [info_of $wide] bottom] $low [expr {$low + $reach}]]
    }
    if {[dict get [info_of $wide] top] > $high} {
        lappend pieces [list [dict get [info_of $wide] top] $high [expr {$high - $reach}]]
    }
    foreach piece $pieces {
        lassign $piece far meet inner
        set y1 [expr {min($far, $inner)}]
        set y2 [expr {max($far, $inner)}]
        box values [um [expr {$column - 0.13}]] [um $y1] [um [expr {$column + 0.13}]] [um $y2]
        erase m1
        box values [um [expr {$column - $contact_half}]] [um $y1] [um [expr {$column + $contact_half}]] [um $y2]
        erase $contact
        paint $diffusion
        box values [um [expr {min($edge, $outer)}]] [um [expr {min($far, $meet)}]] \
            [um [expr {max($edge, $outer)}]] [um [expr {max($far, $meet)}]]
        erase $diffusion
    }
}

# Keep the contacts of a source or drain column only between ylo and yhi,
# or take them all away with "none" for a node that needs no wire. Run it
# before any wiring, since it erases the column's Metal1 outside that range.
proc scdoze::contacts {name index args} {
    variable contact_half
    variable diffusion_past_contact
    variable trimmed
    set device [info_of $name]
    set x [col $name $index]
    # A second trim would cut the contacts left by the first.
    set key [list [dict get $device type] [um $x]]
    if {[dict exists $trimmed $key]} {
        error "scdoze: $name column $index at [um $x] has had its contacts set by [dict get $trimmed $key] already"
    }
    dict set trimmed $key "$name $index"
    lassign [strap $name] low high
    if {$args eq "none"} {
        set keep {}
    } elseif {[llength $args] == 2 && [string is double -strict [lindex $args 0]]
              && [string is double -strict [lindex $args 1]]} {
        lassign $args ylo yhi
        if {$ylo > $yhi} {
            lassign [list $yhi $ylo] ylo yhi
        }
        if {$ylo < $low - 0.0025 || $yhi > $high + 0.0025} {
            error "scdoze: $name column $index: contacts [um $ylo] to [um $yhi] leave the diffusion's [um $low] to [um $high]"
        }
        if {$yhi - $ylo < 2 * $contact_half - 0.0025} {
            error "scdoze: $name column $index: [um $ylo] to [um $yhi] holds no contact"
        }
        set keep [list $ylo $yhi]
    } else {
        error "scdoze: $name column $index: give ylo yhi or none, not \"$args\""
    }
    set type [dict get $device type]
    set diffusion [expr {$type eq "nmos" ? "ndiff" : "pdiff"}]
    set contact [expr {$type eq "nmos" ? "ndc" : "pdc"}]
    if {$keep eq ""} {
        set pieces [list [list $low $high]]
    } else {
        set pieces {}
        if {[lindex $keep 0] > $low} {
            lappend pieces [list $low [lindex $keep 0]]
        }
        if {[lindex $keep 1] < $high} {
            lappend pieces [list [lindex $keep 1] $high]
        }
    }
    foreach piece $pieces {
        lassign $piece y1 y2
        box values [um [expr {$x - 0.13}]] [um $y1] [um [expr {$x + 0.13}]] [um $y2]
        erase m1
        box values [um [expr {$x - $contact_half}]] [um $y1] [um [expr {$x + $contact_half}]] [um $y2]
        erase $contact
        paint $diffusion
    }
}

# Contacts of a column only in its row's contact band
proc scdoze::band {name index} {
    set type [dict get [info_of $name] type]
    set middle [y [expr {$type eq "nmos" ? "n" : "p"}]]
    contacts $name $index [expr {$middle - 0.08}] [expr {$middle + 0.08}]
}

# Metal1 from a column's contacts to its row's rail, VSS for NMOS and VDD
# for PMOS. The strap reaches the far side of the contact band, or y.
proc scdoze::rail {name index {y {}}} {
    variable vss_rail
    variable vdd_rail
    set x [col $name $index]
    if {[dict get [info_of $name] type] eq "nmos"} {
        if {$y eq ""} {set y [expr {[scdoze::y n] + 0.08}]}
        rect m1 [expr {$x - 0.13}] [lindex $vss_rail 1] [expr {$x + 0.13}] $y
    } else {
        if {$y eq ""} {set y [expr {[scdoze::y p] - 0.08}]}
        rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [lindex $vdd_rail 0]
    }
}

# Metal1, 0.16 um wide, from a column's contacts to the height y
proc scdoze::tie {name index y} {
    set x [col $name $index]
    set type [dict get [info_of $name] type]
    set middle [y [expr {$type eq "nmos" ? "n" : "p"}]]
    m1 $x $middle $x $y
}

# Gate poly of a device continued from its end to the height y, for a gate
# contact or a poly bridge in the channel
proc scdoze::extend {name y {finger 0}} {
    set x [gate $name $finger]
    set half [half_length $name]
    lassign [poly_ends $name] low high
    if {$y < $low} {
        rect poly [expr {$x - $half}] $y [expr {$x + $half}] $low
    } elseif {$y > $high} {
        rect poly [expr {$x - $half}] $high [expr {$x + $half}] $y
    } else {
        error "scdoze: $name: [um $y] is on its gate already"
    }
}
