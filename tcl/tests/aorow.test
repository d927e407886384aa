source [file join [file dirname [file normalize [info script]]] setup.tcl]

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set folder [makeDirectory scdoze_aorow_test]

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# DIRECTION, USE and the rectangles of each layer of one LEF pin
proc lef_pin {path name} {
    set text [read_text $path]
    if {![regexp "\n  PIN $name\n(.*?)\n  END $name\n" $text -> body]} {
        return {}
    }
    set pin [dict create rects {}]
    regexp {DIRECTION (\S+) ;} $body -> direction
    regexp {USE (\S+) ;} $body -> use
    dict set pin direction $direction
    dict set pin use $use
    set layer {}
    foreach line [split $body \n] {
        if {[regexp {LAYER (\S+) ;} $line -> layer]} {
            continue
        }
        if {[regexp {RECT (\S+) (\S+) (\S+) (\S+) ;} $line -> x1 y1 x2 y2]} {
            dict lappend pin rects [list $layer $x1 $y1 $x2 $y2]
        }
    }
    return $pin
}

proc fresh {name sites args} {
    scdoze::reset
    scdoze::cell $name $sites {*}$args
}

# PROBE: AN INVERTER ON VDDAO WITH ONE TIE
set probe [file join $folder probe_aoinv.tcl]
set handle [open $probe w]
puts -nonewline $handle {scdoze::cell probe_aoinv 6 -kind always-on
namespace eval scdoze::probe {
namespace path ::scdoze
aotie -site 1
nmos MN -w 0.42 -site 3 -bottom 0.55
pmos MP -w 0.84 -over MN
foreach {device index} {MN 0 MN 1 MP 0 MP 1} {
    band $device $index
}
rail MN 0
aovia [col MP 0] [y p]
column MN MP
pcont [expr {[gate MN] - 0.215}] [y t4]
pin A [expr {[gate MN] - 0.365}] 1.30 [expr {[gate MN] - 0.065}] 1.75
m1 [col MN 1] [y n] [col MN 1] [y p]
pin Y [expr {[col MN 1] - 0.08}] 1.30 [expr {[col MN 1] + 0.08}] 2.00 -direction output
}
}
close $handle
scdoze::build probe_aoinv $probe $folder
set lef [file join $folder lef probe_aoinv.lef]

test aorow-1 {the tracks of an upright row and the flipped row above it are whole Metal3 pitches apart} -body {
    set apart [expr {$scdoze::height + ($scdoze::height - $scdoze::vddao_track) - $scdoze::vddao_track}]
    set pitches [expr {$apart / 0.48}]
    list [expr {abs($pitches - round($pitches)) < 1e-6}] [format %.2f $apart] $scdoze::vddao_width
} -result {1 1.92 0.20}

test aorow-2 {the track lands at its height and reaches both sides} -body {
    set half [expr {$scdoze::vddao_width / 2.0}]
    set want [list Metal3 0.000 [scdoze::um [expr {$scdoze::vddao_track - $half}]] \
        2.880 [scdoze::um [expr {$scdoze::vddao_track + $half}]]]
    expr {$want in [dict get [lef_pin $lef VDDAO] rects]}
} -result 1

test aorow-3 {VDDAO is an inout power pin beside VDD and VSS} -body {
    set pins [regexp -all -inline {\n  PIN (\S+)\n} [read_text $lef]]
    set pin [lef_pin $lef VDDAO]
    list [lmap {match name} $pins {set name}] [dict get $pin direction] [dict get $pin use]
} -result {{A Y VDD VDDAO VSS} INOUT POWER}

test aorow-4 {no N+ tap under the VDD rail, the VSS taps and the n-well stay} -body {
    load probe_aoinv
    set found {}
    foreach x {0.24 0.72 1.20 1.68 2.16 2.64} {
        lappend found [layers_at $x 3.78] [layers_at $x 0]
    }
    lsort -unique $found
} -result {{metal1 nwell} psubdiffcont}

test aorow-5 {the tie stacks contact, Via1 and Via2 on the track} -body {
    load probe_aoinv
    layers_at 0.72 $scdoze::vddao_track
} -result {nsubdiffcont nwell via1 via2}

test aorow-6 {VDD taps in an always-on cell are refused} -body {
    fresh probe_refuse 4 -kind always-on
    scdoze::vdd_taps
} -returnCodes error -result {scdoze: probe_refuse is an always-on cell, so its n-well is tied to VDDAO by scdoze::aotie and never to the VDD rail}

test aorow-7 {an N+ tap drawn directly with scdoze::rect in an always-on cell is refused} -body {
    fresh probe_direct_tap 4 -kind always-on
    scdoze::rect nsc 0.88 3.70 1.04 3.86
} -returnCodes error -match glob -result {scdoze: probe_direct_tap is an always-on cell, so it gets N+ taps (nsc) only from scdoze::aotie*}

test aorow-8 {a PMOS next to a tie is refused} -body {
    fresh probe_crowded 6 -kind always-on
    scdoze::aotie -site 2
    scdoze::pmos MP1 -w 0.84 -site 3
} -returnCodes error -match glob -result {*MP1: diffusion comes within 0.21 um of the VDDAO tie on site 2}

test aorow-9 {a tie next to a PMOS is refused} -body {
    fresh probe_crowded 6 -kind always-on
    scdoze::pmos MP1 -w 0.84 -site 3
    scdoze::aotie -site 2
} -returnCodes error -match glob -result {*tie on site 2: diffusion comes within 0.21 um of MP1}

test aorow-10 {a tie on the first site is too close to the side} -body {
    fresh probe_edge 4 -kind always-on
    scdoze::aotie -site 0
} -returnCodes error -match glob -result {*within 0.11 um of the cell's sides}

test aorow-11 {a gated cell has no VDDAO track} -body {
    fresh probe_gated 4
    list [catch {scdoze::aotie -site 1} message] $message \
        [catch {scdoze::aovia 1.2 2.96} message] $message
} -result {1 {scdoze: VDDAO tie: probe_gated is a gated cell and has no VDDAO track} 1 {scdoze: VDDAO via at 1.200,2.960: probe_gated is a gated cell and has no VDDAO track}}

test aorow-12 {an unknown row kind is refused} -body {
    fresh probe_kind 4 -kind sleepy
} -returnCodes error -result {scdoze::cell: probe_kind: -kind must be gated or always-on, not "sleepy"}

test aorow-13 {the gated row is unchanged: scdoze_dcsff_1 rebuilds its committed LEF} -body {
    set here [pwd]
    cd $root
    try {
        scdoze::build scdoze_dcsff_1 cells/scdoze_dcsff_1/scdoze_dcsff_1.tcl [file join $folder gated]
    } finally {
        cd $here
    }
    expr {[read_text [file join $folder gated lef scdoze_dcsff_1.lef]] eq [read_text [file join $root lef scdoze_dcsff_1.lef]]}
} -result 1

removeDirectory scdoze_aorow_test
finish_tests
