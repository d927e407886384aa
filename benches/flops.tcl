set flops_root [file dirname [file dirname [file normalize [info script]]]]
foreach part {spice pool measure} {
    source [file join $flops_root char $part.tcl]
}
source [file join $flops_root benches toggle.tcl]

namespace eval flops {
    variable pattern {^scdoze_.*dcsff.*_[0-9]+$}
    variable kit sg13g2_dfrbp_1
    variable driver sg13g2_buf_1
    variable parts {energy timing leakage}

    variable period 10e-9
    variable cycles 200
    variable settle 4
    variable offset 0.25                ;# D moves this share of a period after CLK rises
    variable slew 60e-12                ;# 20-80% of the ideal sources
    variable load 5e-15
    variable step 1e-9                  ;# longest time step of every transient
    variable activities {0 10 20 30 40 50 60 70 80 90 100}

    # 16-bit Galois LFSR, x^16 + x^14 + x^13 + x^11 + 1
    variable polynomial 0xB400
    variable seed 0xACE1

    # setup and hold search, source gap in seconds
    variable lowest -0.6e-9
    variable highest 2.0e-9
    variable far 3e-9
    variable steps 12

    # Energy decks leave trtol at ngspice's default. The characteriser's 0.15
    # is kept for timing and leakage, where hand check 2 compares with it.
    variable energy_options "klu method=gear reltol=1e-3 chgtol=1e-16"

    variable roles {
        VDD supply VDDAO supply VSS ground
        CLK clock D data Q output Q_N open
        RESET_B high SAVE low RESTORE low
    }
    variable driver_roles {A input X output VDD supply VSS ground}

    # pin gaps of the setup and hold runs, by task and source gap
    variable gaps {}
}

proc flops::fail {message {code FLOPS}} {
    return -code error -errorcode $code $message
}

# NETLIST

# Every .subckt of the netlist files, as toggle::read_netlist reads them.
proc flops::read_netlists {paths} {
    if {![llength $paths]} {
        fail "no netlist given"
    }
    set cells [dict create]
    foreach path $paths {
        if {[catch {toggle::read_netlist $path} found]} {
            fail $found
        }
        dict for {name body} $found {
            if {[toggle::find_cell $cells $name] ne ""} {
                fail "$name is defined in more than one netlist"
            }
            dict set cells $name $body
        }
    }
    return $cells
}

# Our flops are found by name, so a new one joins with no change here.
proc flops::find_flops {cells} {
    variable pattern
    set found {}
    foreach name [dict keys $cells] {
        if {[regexp -nocase $pattern $name]} {
            lappend found $name
        }
    }
    return [lsort $found]
}

proc flops::pin_roles {cells cell table needed what} {
    set found [toggle::find_cell $cells $cell]
    if {$found eq ""} {
        fail "the netlist has no cell $cell"
    }
    set result {}
    foreach port [dict get $cells $found ports] {
        set key [string toupper $port]
        if {![dict exists $table $key]} {
            fail "$found: port $port has no role in the flops bench as a $what"
        }
        lappend result $port [dict get $table $key]
    }
    foreach port $needed {
        if {$port ni [string toupper [dict keys $result]]} {
            fail "$found: no port $port"
        }
    }
    return $result
}

proc flops::flop_roles {cells cell} {
    variable roles
    return [pin_roles $cells $cell $roles {CLK D Q VDD VSS} flop]
}

proc flops::driver_roles {cells cell} {
    variable driver_roles
    return [pin_roles $cells $cell $driver_roles {A X VDD VSS} driver]
}

# DECKS

# The flop's instance line, its Q load and its supply sources, with CLK and D
# on the nodes that pins gives for clock and data. Tie-offs high go to the
# flop's own VDD.
proc flops::flop_lines {setup cell pins} {
    set vdd [dict get $setup vdd]
    set nodes {}
    set lines {}
    set supplies {}
    foreach {port role} [dict get $setup roles $cell] {
        set node [spice::node $port]
        switch -- $role {
            supply {
                lappend supplies v$node
                lappend lines "v$node $node 0 $vdd"
            }
            ground - low { set node 0 }
            high { set node vdd }
            clock - data { set node [dict get $pins $role] }
            output { lappend lines "cload_$node $node 0 [dict get $setup load]" }
        }
        lappend nodes $node
    }
    return [list [list "xflop [join $nodes] $cell" {*}$lines] $supplies]
}

# The flop's CLK and D nodes: the drivers' outputs, or the sources' nodes
# where the driver is ideal.
proc flops::pins {setup} {
    if {[dict get $setup driver] eq ""} {
        return {clock clk data data}
    }
    return {clock clk_pin data d_pin}
}

# A driver cell from input to output on a supply source of its own.
proc flops::driver_lines {setup name input output} {
    set nodes {}
    foreach {port role} [dict get $setup roles [dict get $setup driver]] {
        switch -- $role {
            input { lappend nodes $input }
            output { lappend nodes $output }
            supply { lappend nodes v$name }
            ground { lappend nodes 0 }
        }
    }
    return [list "x$name [join $nodes] [dict get $setup driver]" "vv$name v$name 0 [dict get $setup vdd]"]
}

proc flops::head {setup title options} {
    set lines [list "* $title" {*}[dict get $setup models] ".option $options"]
    foreach path [dict get $setup netlists] {
        lappend lines ".include \"[file normalize $path]\""
    }
    return $lines
}

proc flops::tran {setup stop} {
    set step [dict get $setup step]
    return [format "tran %.6g %.9g 0 %.6g" [expr {$step / 10}] $stop $step]
}

# PWL points of a source that starts at level and turns over at each time,
# each a ramp centred on its time.
proc flops::waveform {level times ramp vdd} {
    set volts [expr {$level ? $vdd : 0}]
    set points [list 0 $volts]
    set last 0
    foreach time [lsort -real $times] {
        set start [expr {$time - $ramp / 2}]
        if {$start <= $last} {
            fail "edges at [format %.6g $time] s overlap or start before time 0"
        }
        lappend points [format %.9e $start] $volts
        set volts [expr {$volts ? 0 : $vdd}]
        lappend points [format %.9e [expr {$start + $ramp}]] $volts
        set last [expr {$start + $ramp}]
    }
    return "pwl([join $points])"
}

# ENERGY

proc flops::lfsr_step {state} {
    variable polynomial
    set low [expr {$state & 1}]
    set state [expr {$state >> 1}]
    if {$low} {
        set state [expr {$state ^ $polynomial}]
    }
    return $state
}

# 16 steps of the LFSR give each draw a fresh word.
proc flops::lfsr_word {stateVar} {
    upvar 1 $stateVar state
    for {set bit 0} {$bit < 16} {incr bit} {
        set state [lfsr_step $state]
    }
    return $state
}

# Cycles of the counted ones in which D changes, by a Fisher-Yates selection
# from the seeded LFSR.
proc flops::positions {count} {
    variable cycles
    variable seed
    if {$count < 0 || $count > $cycles} {
        fail "$count changes of D do not fit in $cycles cycles"
    }
    set state $seed
    set order {}
    for {set index 0} {$index < $cycles} {incr index} {
        lappend order $index
    }
    for {set index 0} {$index < $count} {incr index} {
        set pick [expr {$index + [lfsr_word state] % ($cycles - $index)}]
        set held [lindex $order $index]
        lset order $index [lindex $order $pick]
        lset order $pick $held
    }
    return [lsort -integer [lrange $order 0 [expr {$count - 1}]]]
}

proc flops::transitions {percent} {
    variable cycles
    return [expr {round($cycles * $percent / 100.0)}]
}

# Time plan in periods. CLK rises at k + 1/2 and falls at k + 1. D holds the
# other level until 1 + offset, so the settle edges at 2.5 and 3.5 write the
# start level. The count runs from settle + 1/4 over the counted cycles, and
# D changes at k + 1/2 + offset.
proc flops::plan {} {
    variable period
    variable cycles
    variable settle
    variable offset
    set start [expr {($settle + 0.25) * $period}]
    return [dict create start $start end [expr {$start + $cycles * $period}] \
        stop [expr {$start + ($cycles + 0.05) * $period}] \
        first [expr {$settle * $period}] change [expr {(0.5 + $offset) * $period}]]
}

proc flops::clock_times {} {
    variable period
    variable cycles
    variable settle
    set times {}
    for {set cycle 0} {$cycle < $settle + $cycles} {incr cycle} {
        lappend times [expr {($cycle + 0.5) * $period}] [expr {($cycle + 1) * $period}]
    }
    return $times
}

proc flops::data_times {percent} {
    variable period
    set plan [plan]
    set times [list [expr {$period + [dict get $plan change]}]]
    foreach cycle [positions [transitions $percent]] {
        lappend times [expr {[dict get $plan first] + $cycle * $period + [dict get $plan change]}]
    }
    return $times
}

# Q is looked at 0.2 period after the rising edge of a few counted cycles,
# where it must show what D held at that edge.
proc flops::checks {percent level} {
    variable period
    variable cycles
    set plan [plan]
    set changes [positions [transitions $percent]]
    set result {}
    foreach cycle [list 0 [expr {$cycles / 4}] [expr {$cycles / 2}] [expr {3 * $cycles / 4}] [expr {$cycles - 1}]] {
        set before 0
        foreach change $changes {
            incr before [expr {$change < $cycle}]
        }
        set time [expr {[dict get $plan first] + ($cycle + 0.7) * $period}]
        lappend result $time [expr {($level + $before) % 2}]
    }
    return $result
}

# One deck: the flop with its CLK and D drivers, and a reference pair of the
# same drivers with no load, all fed by the same two ideal sources.
proc flops::energy_deck {setup cell percent level} {
    variable energy_options
    set vdd [dict get $setup vdd]
    set ramp [spice::ramp [dict get $setup slew]]
    set plan [plan]
    lassign [flop_lines $setup $cell {clock clk_pin data d_pin}] lines supplies
    set deck [head $setup "flops energy, $cell, activity $percent%, D starting at $level" $energy_options]
    lappend deck "vclk clk 0 [waveform 0 [clock_times] $ramp $vdd]"
    lappend deck "vdata data 0 [waveform [expr {!$level}] [data_times $percent] $ramp $vdd]"
    lappend deck {*}$lines
    lappend deck {*}[driver_lines $setup clock clk clk_pin] {*}[driver_lines $setup data data d_pin]
    lappend deck {*}[driver_lines $setup clock_reference clk clk_reference]
    lappend deck {*}[driver_lines $setup data_reference data d_reference]

    set control [list [tran $setup [dict get $plan stop]]]
    set names {}
    foreach source [list {*}$supplies vvclock vvdata vvclock_reference vvdata_reference] {
        lappend control [format "meas tran e_%s integ i(%s) from=%.9g to=%.9g" $source $source \
            [dict get $plan start] [dict get $plan end]]
        lappend names e_$source
    }
    set index 0
    foreach {time expected} [checks $percent $level] {
        lappend control [format "meas tran q_%d find v(q) at=%.9g" $index $time]
        lappend names q_$index
        incr index
    }
    lappend deck .control "set num_threads=1" {*}$control quit .endc .end
    return [list [join $deck \n]\n $supplies $names]
}

# Energy per counted cycle: the flop's own supplies and its drivers, less the
# reference pair.
proc flops::cycle_energy {values supplies vdd} {
    variable cycles
    set charge 0.0
    foreach source [list {*}$supplies vvclock vvdata] {
        set charge [expr {$charge - [dict get $values e_$source]}]
    }
    foreach source {vvclock_reference vvdata_reference} {
        set charge [expr {$charge + [dict get $values e_$source]}]
    }
    return [expr {$charge * $vdd / $cycles}]
}

proc flops::energy_run {setup cell percent level} {
    lassign [energy_deck $setup $cell $percent $level] deck supplies names
    set values [spice::results [pool::simulate $deck] $names]
    set vdd [dict get $setup vdd]
    set index 0
    foreach {time expected} [checks $percent $level] {
        set found [dict get $values q_$index]
        if {abs($found - $expected * $vdd) > 0.1 * $vdd} {
            fail "$cell at activity $percent%: Q is $found V at [format %.6g $time] s, where D was $expected at the last edge"
        }
        incr index
    }
    return [cycle_energy $values $supplies $vdd]
}

# TIMING

# The deck of one flop driven through its drivers, or straight from the
# sources where the driver is ideal. The sources are vclk and vdata.
proc flops::timing_deck {setup cell title waves control} {
    set vdd [dict get $setup vdd]
    set pins [pins $setup]
    lassign [flop_lines $setup $cell $pins] lines supplies
    set deck [head $setup "flops timing, $cell, $title" $spice::options]
    foreach {role source node} {clock vclk clk data vdata data} {
        lassign [dict get $waves $role] level edges
        lappend deck "$source $node 0 pwl([join [spice::pwl $level $edges 0 $vdd]])"
    }
    lappend deck {*}$lines
    if {[dict get $setup driver] ne ""} {
        lappend deck {*}[driver_lines $setup clock clk clk_pin] {*}[driver_lines $setup data data d_pin]
    }
    if {[llength $control]} {
        lappend deck .control "set num_threads=1" {*}$control quit .endc
    }
    lappend deck .end
    return [join $deck \n]\n
}

proc flops::half {setup} {
    expr {[dict get $setup vdd] / 2.0}
}

# Clock-to-Q of a rising and a falling Q, each with D set 3 ns before the
# edge and held 4 ns after it: {rise seconds fall seconds}, pin to pin.
proc flops::clock_to_q {setup cell} {
    set slew [dict get $setup slew]
    set vdd [dict get $setup vdd]
    set half [half $setup]
    set clock [lmap time {0.5e-9 1.5e-9 5e-9 8e-9 12e-9} {list $time $slew}]
    set data [lmap time {2e-9 9e-9} {list $time $slew}]
    set waves [dict create clock [list 0 $clock] data [list 0 $data]]
    set stop 15e-9
    set control {}
    lappend control [tran $setup $stop]
    set clock_pin [dict get [pins $setup] clock]
    foreach {tag time edge} {a 5e-9 rise b 12e-9 fall} {
        set from [expr {$time - 1e-9}]
        lappend control [format "meas tran clock_%s when v(%s)=%.6g rise=1 td=%.6g" $tag $clock_pin $half $from]
        lappend control [format "meas tran q_%s when v(q)=%.6g %s=1 td=%.6g" $tag $half $edge $from]
        lappend control [format "meas tran level_%s find v(q) at=%.6g" $tag $from]
    }
    lappend control [format "meas tran level_c find v(q) at=%.6g" [expr {$stop - 1e-12}]]
    set deck [timing_deck $setup $cell "clock to Q" $waves $control]
    set values [spice::results [pool::simulate $deck] \
        {clock_a q_a level_a clock_b q_b level_b level_c}]
    foreach {tag expected} {a 0 b 1 c 0} {
        set level [dict get $values level_$tag]
        if {abs($level - $expected * $vdd) > 0.1 * $vdd} {
            fail "$cell: Q is at $level V where it should stand at [expr {$expected * $vdd}] V, so it did not store"
        }
    }
    set result {}
    foreach {tag edge} {a rise b fall} {
        set delay [expr {[dict get $values q_$tag] - [dict get $values clock_$tag]}]
        if {$delay <= 0} {
            fail "$cell: clock-to-Q of the $edge edge is $delay s"
        }
        dict set result $edge $delay
    }
    return $result
}

# One race in the task's interactive ngspice, which keeps the circuit and
# alters the two sources on later runs.
proc flops::session_run {setup cell title waves control} {
    set vdd [dict get $setup vdd]
    if {![pool::has_session]} {
        spice::clean [pool::session [timing_deck $setup $cell $title $waves {}]]
        return [pool::send [join [list "set num_threads=1" {*}$control] \n]]
    }
    set commands {}
    foreach {role source} {clock vclk data vdata} {
        lassign [dict get $waves $role] level edges
        lappend commands "alter @$source\[pwl\] = \[ [join [spice::pwl $level $edges 0 $vdd]] \]"
    }
    return [pool::send [join [list {*}$commands "destroy all" {*}$control] \n]]
}

# A setup or hold race as measure::capture runs it, with the gap between the
# sources. Q is judged by measure::outcome and measure::passes from the CLK
# pin's crossing, and the gap at the pins is kept for the limit found.
proc flops::capture {setup cell task kind edge race reference gap} {
    variable gaps
    set slew [dict get $setup slew]
    set ramp [spice::ramp $slew]
    set half [half $setup]
    set before [expr {!$edge}]
    if {$kind eq "setup"} {
        set expected $edge
        set data_time [expr {3.5e-9 + max($ramp / 2, $ramp / 2 - $gap)}]
        set clock_time [expr {$data_time + $gap}]
    } else {
        set expected $before
        set clock_time [expr {3.5e-9 + max($ramp / 2, $ramp / 2 - $gap)}]
        set data_time [expr {$clock_time + $gap}]
    }
    set stored [expr {$race eq "switching" ? !$expected : $expected}]
    set begin [expr {min($data_time, $clock_time) - $ramp / 2}]
    set stop [expr {max($data_time, $clock_time) + $ramp / 2 + 4e-9}]

    set clock_edges [list [list 0.5e-9 $slew] [list 1.5e-9 $slew] [list $clock_time $slew]]
    set data_edges [list [list $data_time $slew]]
    if {$before != $stored} {
        lappend data_edges [list 2e-9 $slew]
    }
    set waves [dict create clock [list 0 $clock_edges] data [list $stored $data_edges]]

    lassign [dict values [pins $setup]] clock_pin data_pin
    set control [list [tran $setup $stop]]
    lappend control [format "meas tran clock_pin when v(%s)=%.6g rise=1 td=%.9g" $clock_pin $half $begin]
    lappend control [format "meas tran data_pin when v(%s)=%.6g %s=1 td=%.9g" $data_pin $half \
        [expr {$edge ? "rise" : "fall"}] $begin]
    lappend control [format "meas tran q_end find v(q) at=%.9g" [expr {$stop - 1e-12}]]
    set names {clock_pin data_pin q_end}
    set optional {}
    if {$stored != $expected} {
        lappend control [format "meas tran q_cross when v(q)=%.6g %s=last td=%.9g" $half \
            [expr {$expected ? "rise" : "fall"}] $begin]
        lappend names q_cross
        lappend optional q_cross
    } else {
        lappend control [format "meas tran q_far %s v(q) from=%.9g to=%.9g" \
            [expr {$expected ? "min" : "max"}] $begin [expr {$stop - 1e-12}]]
        lappend names q_far
    }
    set title "$kind [expr {$edge ? "rise" : "fall"}] $race, gap $gap"
    set text [session_run $setup $cell $title $waves $control]
    set values [spice::results $text $names $optional]

    set clock_at [dict get $values clock_pin]
    set data_at [dict get $values data_pin]
    dict set gaps $task $gap [expr {$kind eq "setup" ? $clock_at - $data_at : $data_at - $clock_at}]
    set context [dict create vdd [dict get $setup vdd] cell {outputs {Q IQ}}]
    set outcome [measure::outcome $context $values $expected $clock_at]
    if {$reference eq ""} {
        return $outcome
    }
    return [measure::passes $outcome $reference]
}

# Setup or hold of one D edge at the pins: the greater of the switching and
# the standing race, by measure::greatest.
proc flops::constraint {setup cell task kind edge} {
    variable gaps
    variable lowest
    variable highest
    variable far
    variable steps
    set what "$cell: $kind of D [expr {$edge ? "rising" : "falling"}]"
    set trials {}
    foreach race {switching standing} {
        set reference [measure::reference [capture $setup $cell $task $kind $edge $race "" $far] $what]
        lappend trials "$race race" [list flops::capture $setup $cell $task $kind $edge $race $reference]
    }
    set limit [measure::greatest $trials $lowest $highest $steps $what]
    return [dict get $gaps $task $limit]
}

# LEAKAGE

# DC power from the flop's supplies with CLK and D held and the value stored
# by a transient before the operating point, at gmin 1e-12 and 1e-15.
proc flops::leakage {setup cell clock_level data_level stored} {
    set vdd [dict get $setup vdd]
    set slew [dict get $setup slew]
    set supplies [lindex [flop_lines $setup $cell {clock clk data data}] 1]
    set clock_edges [list [list 0.5e-9 $slew]]
    if {!$clock_level} {
        lappend clock_edges [list 1.5e-9 $slew]
    }
    set data_edges [expr {$data_level == $stored ? {} : [list [list 2.5e-9 $slew]]}]
    set title "leakage, CLK $clock_level, D $data_level, stored $stored"

    set body [head $setup "flops $title, $cell" $spice::options]
    lappend body {*}[lindex [flop_lines $setup $cell {clock clk data data}] 0]
    set transient [list {*}$body \
        "vclk clk 0 pwl([join [spice::pwl 0 $clock_edges 0 $vdd]])" \
        "vdata data 0 pwl([join [spice::pwl $stored $data_edges 0 $vdd]])"]
    set static [list {*}$body \
        "vclk clk 0 [expr {$clock_level * $vdd}]" "vdata data 0 [expr {$data_level * $vdd}]"]

    set text [pool::simulate [join [list {*}$transient .control "set num_threads=1" \
        [tran $setup 10e-9] "wrnodev nodes.txt" quit .endc .end] \n]\n]
    spice::check $text
    set nodesets [measure::nodesets [file join [pool::folder] nodes.txt]]

    set watch [lmap source $supplies {format "%.6g * i(%s)" $vdd $source}]
    set prints [list "let watts = -([join $watch { + }])" "print watts" "let level_q = v(q)" "print level_q"]
    set text [pool::simulate [join [list {*}$static {*}$nodesets .control "set num_threads=1" \
        op {*}$prints "option gmin=1e-15" op {*}$prints quit .endc .end] \n]\n]
    spice::check $text
    set context [dict create vdd $vdd]
    return [measure::settled_power $context "$cell $title" [measure::figures $text] [list Q $stored]]
}

# FIGURES

proc flops::ratio {ours theirs what} {
    if {![string is double -strict $ours] || ![string is double -strict $theirs]} {
        fail "$what: $ours over $theirs is no ratio of numbers"
    }
    if {$theirs <= 0} {
        fail "$what: the kit's figure is $theirs"
    }
    return [expr {double($ours) / $theirs}]
}

proc flops::numbers {values what} {
    if {![llength $values]} {
        fail "no value to take the $what of"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            fail "$value is not a number"
        }
    }
}

proc flops::greatest {values} {
    numbers $values greatest
    return [tcl::mathfunc::max {*}$values]
}

proc flops::mean {values} {
    numbers $values mean
    return [expr {[tcl::mathfunc::double [::tcl::mathop::+ {*}$values]] / [llength $values]}]
}

# The energy ratio of each step: at 0% the greater of the D = Q = 0 and
# D = Q = 1 runs, each over the kit's run at the same level.
proc flops::energy_ratios {ours kit what} {
    set ratios {}
    dict for {percent joules} $ours {
        if {![dict exists $kit $percent]} {
            fail "$what: the kit has no energy at $percent%"
        }
        if {$percent == 0} {
            set pairs [lmap mine $joules theirs [dict get $kit 0] {ratio $mine $theirs "$what at 0%"}]
            if {[llength $pairs] != 2} {
                fail "$what: the 0% step needs a D = Q = 0 and a D = Q = 1 run"
            }
            dict set ratios 0 [greatest $pairs]
        } else {
            dict set ratios $percent [ratio $joules [dict get $kit $percent] "$what at $percent%"]
        }
    }
    return $ratios
}

# The figures that the bench prints, in order, from the measured values of
# each flop by prefix, the kit's under "kit". Each prefix has any of: energy
# {percent joules ...} with two values at 0%, clock {rise s fall s}, setup
# and hold {rise s fall s} of each D edge, leakage {watts ...}.
proc flops::figures {measured prefixes} {
    variable activities
    set kit [expr {[dict exists $measured kit] ? [dict get $measured kit] : {}}]
    set lines {}
    set printed {}
    foreach prefix [list {*}$prefixes kit] {
        if {![dict exists $measured $prefix]} {
            continue
        }
        set mine [dict get $measured $prefix]
        set own {}
        if {[dict exists $mine energy]} {
            set energy [dict get $mine energy]
            if {[dict exists $energy 0]} {
                lappend own e0_fj [expr {[greatest [dict get $energy 0]] * 1e15}]
            }
            if {[dict exists $energy 100]} {
                lappend own e100_fj [expr {[greatest [dict get $energy 100]] * 1e15}]
            }
        }
        if {[dict exists $mine clock]} {
            lappend own cq_ps [expr {[greatest [dict values [dict get $mine clock]]] * 1e12}]
        }
        foreach kind {setup hold} {
            if {[dict exists $mine $kind]} {
                lappend own ${kind}_ps [expr {[greatest [dict values [dict get $mine $kind]]] * 1e12}]
            }
        }
        if {[dict exists $mine leakage]} {
            lappend own leak_pw [expr {[mean [dict get $mine leakage]] * 1e12}]
        }
        if {$prefix eq "kit"} {
            foreach {name value} $own {
                lappend lines kit_$name $value
            }
            continue
        }

        set ratios {}
        if {[dict exists $mine energy] && [dict exists $kit energy]} {
            set steps [energy_ratios [dict get $mine energy] [dict get $kit energy] $prefix]
            foreach {percent name} {0 e0_ratio 100 e100_ratio} {
                if {[dict exists $steps $percent]} {
                    lappend ratios $name [dict get $steps $percent]
                }
            }
            if {[lsort -integer [dict keys $steps]] eq $activities} {
                lappend ratios e_peak_ratio [greatest [dict values $steps]]
            }
        }
        if {[dict exists $mine clock] && [dict exists $kit clock]} {
            set slower [greatest [dict values [dict get $mine clock]]]
            set kit_slower [greatest [dict values [dict get $kit clock]]]
            lappend ratios cq_ratio [ratio $slower $kit_slower "$prefix clock-to-Q"]
            if {[dict exists $mine setup] && [dict exists $kit setup]} {
                set ours [expr {[greatest [dict values [dict get $mine setup]]] + $slower}]
                set theirs [expr {[greatest [dict values [dict get $kit setup]]] + $kit_slower}]
                lappend ratios dq_ratio [ratio $ours $theirs "$prefix data-to-Q"]
            }
        }
        if {[dict exists $mine hold] && [dict exists $kit hold]} {
            lappend ratios hold_excess_ps [expr {([greatest [dict values [dict get $mine hold]]] \
                - [greatest [dict values [dict get $kit hold]]]) * 1e12}]
        }
        if {[dict exists $mine leakage] && [dict exists $kit leakage]} {
            lappend ratios leak_ratio [ratio [mean [dict get $mine leakage]] [mean [dict get $kit leakage]] \
                "$prefix leakage"]
        }
        foreach {name value} [list {*}$ratios {*}$own] {
            lappend lines ${prefix}_$name $value
        }
    }
    return $lines
}

proc flops::format_figures {lines} {
    set text {}
    foreach {name value} $lines {
        lappend text [format "%s = %.6g" $name $value]
    }
    return [join $text \n]
}

# Activity in %, then fJ per cycle of each flop and the kit's. The 0% row
# holds the greater of each flop's two runs.
proc flops::energy_table {measured prefixes} {
    variable activities
    set columns [list {*}$prefixes kit]
    set rows [list [join [list activity {*}$columns] \t]]
    foreach percent $activities {
        set row [list $percent]
        foreach prefix $columns {
            if {![dict exists $measured $prefix energy $percent]} {
                set row {}
                break
            }
            lappend row [format %.6g [expr {[greatest [dict get $measured $prefix energy $percent]] * 1e15}]]
        }
        if {[llength $row]} {
            lappend rows [join $row \t]
        }
    }
    return [join $rows \n]\n
}

# MAIN

proc flops::usage {} {
    return "usage: tclsh benches/flops.tcl (with SIGNOFF_NETLIST, SIGNOFF_HEADER, SIGNOFF_DIR and SIGNOFF_VDD set)
   or: tclsh benches/flops.tcl -netlist FILES -vdd VOLTS -dir DIR (-header FILE | -corner tt|ss|ff|sf|fs -temp CELSIUS)
       \[-flops CELLS\] \[-kit CELL\] \[-driver CELL|ideal\] \[-parts energy|timing|leakage ...\]
       \[-activities PERCENTS\] \[-jobs N\] \[-step NS\] \[-slew NS\] \[-load FF\]"
}

proc flops::options {arguments} {
    global env
    variable kit
    variable driver
    variable parts
    variable activities
    variable step
    variable slew
    variable load
    set options [dict create flops "" kit $kit driver $driver parts $parts activities $activities \
        step [expr {$step * 1e9}] slew [expr {$slew * 1e9}] load [expr {$load * 1e15}]]
    if {[info exists env(JOBS)] && $env(JOBS) ne ""} {
        dict set options jobs $env(JOBS)
    }
    if {![llength $arguments]} {
        foreach {key variable} {netlist SIGNOFF_NETLIST header SIGNOFF_HEADER dir SIGNOFF_DIR vdd SIGNOFF_VDD} {
            if {![info exists env($variable)] || $env($variable) eq ""} {
                fail "$variable is not set, and no options were given" USAGE
            }
            dict set options $key $env($variable)
        }
        dict set options netlist [list [dict get $options netlist]]
        return $options
    }
    if {[llength $arguments] % 2} {
        fail "odd argument list" USAGE
    }
    foreach {key value} $arguments {
        if {$key ni {-netlist -header -corner -temp -vdd -dir -flops -kit -driver -parts
                -activities -jobs -step -slew -load}} {
            fail "unknown option $key" USAGE
        }
        dict set options [string range $key 1 end] $value
    }
    foreach key {netlist vdd dir} {
        if {![dict exists $options $key]} {
            fail "-$key is missing" USAGE
        }
    }
    if {[dict exists $options header] == [dict exists $options corner]} {
        fail "give exactly one of -header and -corner" USAGE
    }
    if {[dict exists $options corner] && ![dict exists $options temp]} {
        fail "-corner needs -temp" USAGE
    }
    return $options
}

proc flops::models {options} {
    global env
    if {[dict exists $options header]} {
        set header [dict get $options header]
        if {![file isfile $header]} {
            fail "header $header does not exist"
        }
        return [list ".include \"[file normalize $header]\""]
    }
    set corner [dict get $options corner]
    set temp [dict get $options temp]
    if {$corner ni {tt ss ff sf fs}} {
        fail "unknown corner $corner"
    }
    if {![string is double -strict $temp]} {
        fail "-temp $temp is not a number"
    }
    if {![info exists env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set library [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    if {![file isfile $library]} {
        fail "no $library"
    }
    return [list ".lib $library mos_$corner" ".temp $temp"]
}

proc flops::positive {name value} {
    if {![string is double -strict $value] || $value <= 0} {
        fail "-$name $value is not a positive number"
    }
}

# The bench's settings from the options, with every cell checked.
proc flops::prepare {options} {
    global env
    dict with options {}
    positive vdd $vdd
    foreach name {step slew load} {
        positive $name [set $name]
    }
    foreach part $parts {
        if {$part ni {energy timing leakage}} {
            fail "unknown part $part; parts are energy, timing and leakage"
        }
    }
    foreach percent [dict get $options activities] {
        if {![string is integer -strict $percent] || $percent < 0 || $percent > 100} {
            fail "activity $percent is not a whole percent from 0 to 100"
        }
    }
    # signoff sets OMP_NUM_THREADS to 1, which nproc would obey
    if {![info exists jobs]} {
        set jobs [expr {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} cores] ? 1 : $cores}]
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        fail "-jobs $jobs is not a whole number of 1 or more"
    }

    set models [models $options]
    set cells [read_netlists $netlist]
    if {$flops eq ""} {
        set flops [find_flops $cells]
        if {![llength $flops]} {
            fail "no cell of the netlist is named like scdoze_*dcsff*_N"
        }
    }
    set roles {}
    set prefixes {}
    foreach cell [list {*}$flops {*}[expr {$kit eq "" ? {} : [list $kit]}]] {
        set found [toggle::find_cell $cells $cell]
        if {$found eq ""} {
            fail "the netlist has no cell $cell"
        }
        dict set roles $found [flop_roles $cells $found]
        if {$cell ne $kit} {
            set prefix [toggle::figure_name $found]
            if {$prefix eq "kit" || $prefix in [dict values $prefixes]} {
                fail "$found gives the figure prefix $prefix, which another cell has"
            }
            dict set prefixes $found $prefix
        }
    }
    if {$kit ne ""} {
        set kit [toggle::find_cell $cells $kit]
        dict set prefixes $kit kit
    }
    if {$driver eq "ideal"} {
        if {"energy" in $parts} {
            fail "the energy runs need a driver cell, not an ideal one"
        }
        set driver ""
    } else {
        set found [toggle::find_cell $cells $driver]
        if {$found eq ""} {
            fail "the netlist has no driver cell $driver"
        }
        set driver $found
        dict set roles $driver [driver_roles $cells $driver]
    }
    if {![info exists env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set spiceinit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file isfile $spiceinit]} {
        fail "no $spiceinit"
    }
    if {[auto_execok ngspice] eq ""} {
        fail "ngspice is not on the path"
    }
    set pool::spiceinit $spiceinit

    return [dict create vdd $vdd models $models netlists $netlist dir $dir jobs $jobs \
        parts $parts activities [lsort -integer -unique $activities] \
        roles $roles prefixes $prefixes driver $driver \
        step [expr {$step * 1e-9}] slew [expr {$slew * 1e-9}] load [expr {$load * 1e-15}]]
}

# Pool tasks by name, the long energy runs first and busiest first, so that
# the short ones fill the end.
proc flops::tasks {setup} {
    set tasks {}
    set parts [dict get $setup parts]
    foreach percent [lreverse [dict get $setup activities]] {
        dict for {cell prefix} [dict get $setup prefixes] {
            if {"energy" in $parts} {
                if {$percent == 0} {
                    foreach level {0 1} {
                        lappend tasks energy_${prefix}_0_d$level [list flops::energy_run $setup $cell 0 $level]
                    }
                } else {
                    lappend tasks energy_${prefix}_$percent [list flops::energy_run $setup $cell $percent 0]
                }
            }
        }
    }
    dict for {cell prefix} [dict get $setup prefixes] {
        if {"timing" in $parts} {
            lappend tasks clock_$prefix [list flops::clock_to_q $setup $cell]
            foreach kind {setup hold} {
                foreach {edge name} {1 rise 0 fall} {
                    set task ${kind}_${prefix}_$name
                    lappend tasks $task [list flops::constraint $setup $cell $task $kind $edge]
                }
            }
        }
        if {"leakage" in $parts} {
            foreach clock_level {0 1} {
                foreach data_level {0 1} {
                    foreach stored {0 1} {
                        lappend tasks leakage_${prefix}_$clock_level$data_level$stored \
                            [list flops::leakage $setup $cell $clock_level $data_level $stored]
                    }
                }
            }
        }
    }
    return $tasks
}

# The measured values by prefix from the pool's results.
proc flops::collect {setup results} {
    set measured {}
    dict for {cell prefix} [dict get $setup prefixes] {
        foreach percent [dict get $setup activities] {
            if {$percent == 0 && [dict exists $results energy_${prefix}_0_d0]} {
                dict set measured $prefix energy 0 [list [dict get $results energy_${prefix}_0_d0] \
                    [dict get $results energy_${prefix}_0_d1]]
            } elseif {[dict exists $results energy_${prefix}_$percent]} {
                dict set measured $prefix energy $percent [dict get $results energy_${prefix}_$percent]
            }
        }
        if {[dict exists $results clock_$prefix]} {
            dict set measured $prefix clock [dict get $results clock_$prefix]
            foreach kind {setup hold} {
                foreach name {rise fall} {
                    dict set measured $prefix $kind $name [dict get $results ${kind}_${prefix}_$name]
                }
            }
        }
        set leakage [lmap key [lsort [dict keys $results leakage_${prefix}_*]] {dict get $results $key}]
        if {[llength $leakage]} {
            dict set measured $prefix leakage $leakage
        }
    }
    return $measured
}

proc flops::main {arguments} {
    set setup [prepare [options $arguments]]
    set dir [dict get $setup dir]
    file mkdir $dir
    set results [pool::run [tasks $setup] [dict get $setup jobs] $dir]
    set measured [collect $setup $results]

    set prefixes [lmap {cell prefix} [dict get $setup prefixes] {
        if {$prefix eq "kit"} continue
        set prefix
    }]
    if {"energy" in [dict get $setup parts]} {
        set table [energy_table $measured $prefixes]
        set handle [open [file join $dir energy.dat] w]
        puts -nonewline $handle $table
        close $handle
        puts "energy per cycle in fJ, [file join $dir energy.dat]"
        puts -nonewline $table
    }
    puts [format_figures [figures $measured $prefixes]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {flops::main $argv} message options]} {
        if {[dict get $options -errorcode] eq "USAGE"} {
            puts stderr [flops::usage]
        }
        puts stderr "flops: $message"
        exit 1
    }
}
