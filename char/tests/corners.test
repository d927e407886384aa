source [file join [file dirname [info script]] setup.tcl]

proc load {name} {
    corners::load [file join $::cases corners $name.toml] $::root
}

test load-1 {the project's configuration gives tt and ss as the specification states them} {
    lmap corner [corners::load [file join $root signoff scdoze.toml] $root] {
        list [dict get $corner name] [dict get $corner process] [dict get $corner vdd] [dict get $corner temp] [corners::library $corner]
    }
} {{tt tt 1.2 25 scdoze_tt_1p20V_25C} {ss ss 1.08 125 scdoze_ss_1p08V_125C}}

test load-2 {corners merge by name across the include, in the configuration's order} {
    lmap corner [load good] {
        list [dict get $corner name] [dict get $corner vdd] [dict get $corner temp] [corners::library $corner]
    }
} {{tt 1.2 25 x_tt_1p20V_25C} {cold 1.32 -40 x_ff_1p32V_m40C}}

test load-3 {a corner with no vdd fails} {
    fails {load no_vdd} "corner tt has no vdd"
} ok

test load-4 {an unknown process fails} {
    fails {load bad_process} "corner tt: process typical is not one of tt ss ff sf fs"
} ok

test load-5 {a line in a corner that is no key and value fails} {
    fails {load garbled} "*garbled.toml:4: cannot read vdd 1.2"
} ok

test load-6 {a key given two values in two files fails} {
    fails {load conflict} "*: corner tt gives vdd as 1.2 and elsewhere as 1.08"
} ok

test load-7 {a configuration with no corner fails} {
    fails {load none} "*none.toml and its includes have no \\\[\\\[corner\\\]\\\]"
} ok

test load-8 {a missing include fails} {
    fails {load missing_include} "no configuration */absent.toml"
} ok

test load-9 {a corner with two libs fails} {
    fails {load two_libs} "corner tt: lib must name exactly one file, not 2"
} ok

test load-10 {a vdd that is no number fails} {
    fails {load vdd_text} "corner tt: vdd high is not a number"
} ok

test load-11 {a missing configuration fails} {
    fails {corners::load $cases/corners/absent.toml} "no configuration *absent.toml"
} ok

test library-1 {a library whose name does not match its corner fails} {
    fails {corners::library {name tt process tt vdd 1.08 temp 25 lib lib/x_tt_1p20V_25C.lib}} \
        "corner tt: library x_tt_1p20V_25C does not end in _tt_1p08V_25C"
} ok

cleanupTests
