package require tcltest 2.5
namespace import tcltest::*

testConstraint knownMiss 0
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root checks rails.py]
set cases [file join $root tests cases]
set runs [file join $root build tests rails]
set gds [file join $runs cases.gds]
file delete -force $runs
file mkdir $runs

# qi on Metal2 over the VSS rail from the core to the balloon, until the
# retention flop's two-row redraw
set redraw {scdoze_rdcsff_1}

# HELPERS

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Runs the check on one cell. Returns its exit status and output lines.
proc rails {path cell args} {
    global script
    set command [list klayout -b -r $script -rd gds=$path -rd cell=$cell]
    foreach {name value} $args {
        lappend command -rd $name=$value
    }
    set status 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status [split [string trim $output] \n]]
}

proc kit_layers {} {
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech sg13g2.lyp]
}

proc makefile_cells {} {
    global root
    set text [read_text [file join $root Makefile]]
    if {![regexp -line {^CELLS\s*:=(.*)$} $text -> cells] || [llength $cells] == 0} {
        error "no CELLS in [file join $root Makefile]"
    }
    return $cells
}

# CASE LAYOUTS

test rails_draw {the case layouts are drawn from tests/cases/rails.txt} -body {
    exec klayout -b -r [file join $root checks tests draw.py] \
        -rd cases=[file join $cases rails.txt] -rd gds=$gds 2>@1
    file isfile $gds
} -result 1

# SINGLE ROW

foreach metal {metal2 metal3} layer {Metal2.drawing Metal3.drawing} pair {10/0 30/0} {
    test rails_${metal}_vss_clear "$metal 5 nm above the VSS band passes" -body {
        rails $gds ${metal}_vss_clear
    } -result [list 0 [list "${metal}_vss_clear: no Metal2 or higher metal over the 2 rails"]]

    test rails_${metal}_vss_over "$metal 5 nm into the VSS band fails" -body {
        rails $gds ${metal}_vss_over
    } -result [list 1 [list \
        "${metal}_vss_over: $layer $pair box 0.480 0.215 1.440 0.600 lies over the rail at y = 0.000" \
        "${metal}_vss_over: 1 shape of Metal2 or above lies over the rails"]]

    test rails_${metal}_vss_touch "$metal on the edge of the VSS band passes" -body {
        rails $gds ${metal}_vss_touch
    } -result [list 0 [list "${metal}_vss_touch: no Metal2 or higher metal over the 2 rails"]]

    test rails_${metal}_vdd_clear "$metal 5 nm below the VDD band passes" -body {
        rails $gds ${metal}_vdd_clear
    } -result [list 0 [list "${metal}_vdd_clear: no Metal2 or higher metal over the 2 rails"]]

    test rails_${metal}_vdd_over "$metal 5 nm into the VDD band fails" -body {
        rails $gds ${metal}_vdd_over
    } -result [list 1 [list \
        "${metal}_vdd_over: $layer $pair box 0.480 3.200 1.440 3.565 lies over the rail at y = 3.780" \
        "${metal}_vdd_over: 1 shape of Metal2 or above lies over the rails"]]

    test rails_${metal}_vdd_touch "$metal on the edge of the VDD band passes" -body {
        rails $gds ${metal}_vdd_touch
    } -result [list 0 [list "${metal}_vdd_touch: no Metal2 or higher metal over the 2 rails"]]
}

test rails_one_nanometre {Metal2 1 nm into the VSS band fails} -body {
    rails $gds metal2_vss_over_1nm
} -result {1 {{metal2_vss_over_1nm: Metal2.drawing 10/0 box 0.480 0.219 1.440 0.600 lies over the rail at y = 0.000} {metal2_vss_over_1nm: 1 shape of Metal2 or above lies over the rails}}}

test rails_every_layer {drawing and pin shapes of Metal2 to TopMetal2 are each found} -body {
    lassign [rails $gds every_layer_over] status lines
    list $status [lmap line [lrange $lines 0 end-1] {lrange $line 1 2}] [lindex $lines end]
} -result {1 {{Metal2.drawing 10/0} {Metal2.pin 10/2} {Metal3.drawing 30/0} {Metal3.pin 30/2} {Metal4.drawing 50/0} {Metal4.pin 50/2} {Metal5.drawing 67/0} {Metal5.pin 67/2} {TopMetal1.drawing 126/0} {TopMetal1.pin 126/2} {TopMetal2.drawing 134/0} {TopMetal2.pin 134/2}} {every_layer_over: 12 shapes of Metal2 or above lie over the rails}}

test rails_other_layers {Metal1 and Via1 over the rails pass} -body {
    rails $gds other_layers_over
} -result {0 {{other_layers_over: no Metal2 or higher metal over the 2 rails}}}

test rails_polygon_over {a polygon 5 nm into the band fails} -body {
    rails $gds polygon_over
} -result {1 {{polygon_over: Metal3.drawing 30/0 box 0.480 0.215 1.440 1.500 lies over the rail at y = 0.000} {polygon_over: 1 shape of Metal2 or above lies over the rails}}}

test rails_polygon_touch {a polygon on the edge of the band passes} -body {
    rails $gds polygon_touch
} -result {0 {{polygon_touch: no Metal2 or higher metal over the 2 rails}}}

test rails_placed {metal in a placed cell is found where it is placed} -body {
    rails $gds placed_over
} -result {1 {{placed_over: Metal2.drawing 10/0 box 1.000 3.300 1.500 3.600 lies over the rail at y = 3.780} {placed_over: 1 shape of Metal2 or above lies over the rails}}}

# TWO ROWS

test rails_two_row_clear {a two-row cell with metal 5 nm off each band passes} -body {
    rails $gds two_row_clear
} -result {0 {{two_row_clear: no Metal2 or higher metal over the 3 rails}}}

test rails_two_row_middle {a two-row cell with metal over the middle rail fails} -body {
    rails $gds two_row_middle
} -result {1 {{two_row_middle: Metal2.drawing 10/0 box 0.480 3.700 1.440 3.900 lies over the rail at y = 3.780} {two_row_middle: 1 shape of Metal2 or above lies over the rails}}}

# BOUNDARIES

test rails_no_boundary {a cell without a boundary fails} -body {
    rails $gds no_boundary
} -result {2 {{rails: no_boundary has 0 prBoundary.boundary shapes on 189/4, not one}}}

test rails_tall_boundary {a boundary 5 nm taller than a row fails} -body {
    rails $gds tall_boundary
} -result {2 {{rails: tall_boundary is 3.785 um high, not a whole number of 3.78 um rows}}}

test rails_short_boundary {a boundary 5 nm shorter than a row fails} -body {
    rails $gds short_boundary
} -result {2 {{rails: short_boundary is 3.775 um high, not a whole number of 3.78 um rows}}}

# INPUTS

test rails_missing_gds {a missing GDS fails} -body {
    rails [file join $runs missing.gds] metal2_vss_clear
} -match glob -result {2 {{rails: no GDS file */build/tests/rails/missing.gds}}}

test rails_missing_cell {a GDS without the cell fails} -body {
    rails $gds nocell
} -match glob -result {2 {{rails: */build/tests/rails/cases.gds has no cell nocell}}}

test rails_garbled_gds {a text file in place of a GDS fails} -body {
    set path [file join $runs garbled.gds]
    file copy -force [file join $cases rails_garbled.txt] $path
    rails $path metal2_vss_clear
} -match glob -result {2 {{rails: */garbled.gds is not a GDS file, it does not begin with a HEADER record}}}

test rails_truncated_gds {a GDS cut short fails} -body {
    set handle [open $gds rb]
    set data [read $handle]
    close $handle
    set path [file join $runs truncated.gds]
    set handle [open $path wb]
    puts -nonewline $handle [string range $data 0 [expr {[string length $data] / 2}]]
    close $handle
    rails $path metal2_vss_clear
} -match glob -result {2 {{rails: */truncated.gds: *end-of-file*}}}

test rails_no_cell_given {a run that names no cell fails} -body {
    rails $gds ""
} -result {2 {{rails: no cell given, use -rd cell=...}}}

# LAYER PROPERTIES

test rails_nokit {a kit root without the kit fails} -setup {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $runs nokit]
} -body {
    rails $gds metal2_vss_clear
} -cleanup {
    set env(PDK_ROOT) $saved
} -match glob -result {2 {{rails: no layer properties file */nokit/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp}}}

test rails_missing_layer {layer properties without TopMetal2.pin fail} -body {
    set text [string map {<name>TopMetal2.pin</name> <name>TopMetal2.gone</name>} [read_text [kit_layers]]]
    rails $gds metal2_vss_clear layers [write_text [file join $runs no_pin.lyp] $text]
} -match glob -result {2 {{rails: */no_pin.lyp has no layer TopMetal2.pin}}}

test rails_unread_layer {a layer source that cannot be read fails} -body {
    set text [read_text [kit_layers]]
    if {![regsub {(<name>Metal3.drawing</name>\s*<source>)30/0} $text {\130-0} text]} {
        error "no Metal3.drawing source in [kit_layers]"
    }
    rails $gds metal2_vss_clear layers [write_text [file join $runs unread.lyp] $text]
} -match glob -result {2 {{rails: */unread.lyp: cannot read the source '30-0' of Metal3.drawing}}}

test rails_garbled_layers {a garbled layer properties file fails} -body {
    rails $gds metal2_vss_clear layers [file join $cases rails_garbled.txt]
} -match glob -result {2 {{rails: */rails_garbled.txt: syntax error*}}}

# BUILT CELLS

if {[catch {makefile_cells} cells]} {
    set problem $cells
    set cells {}
}

test rails_cells {the Makefile lists the cells} -body {
    if {[info exists problem]} {
        error $problem
    }
    expr {[llength $cells] > 0}
} -result 1

foreach cell $cells {
    set constraints {}
    if {$cell in $redraw} {
        set constraints knownMiss
    }
    test rails_$cell "no Metal2 or higher metal of $cell lies over its rails" -constraints $constraints -body {
        lassign [rails [file join $root build gds $cell.gds] $cell] status lines
        join [linsert $lines 0 "exit status $status"] \n
    } -match glob -result "exit status 0\n$cell: no Metal2 or higher metal over the * rails"
}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
