namespace eval measure {
    variable quick 50e-12
    variable light 1e-15
    variable pushout 0.10
    variable glitch 0.10
    variable steps 10
    variable longest 50e-12
}

# CONTEXT

proc measure::context {name cell ports netlist corner} {
    return [dict create name $name cell $cell ports $ports netlist $netlist corner $corner \
        vdd [dict get $corner vdd]]
}

proc measure::outputs {context} {
    return [dict get $context cell outputs]
}

# Time for an output to settle after its clock edge has ended, from the load
# it drives. The slow corner takes half as long again.
proc measure::settle {context load} {
    set time [expr {2e-9 + 30e3 * $load}]
    if {[dict get $context corner process] eq "ss"} {
        set time [expr {$time * 1.5}]
    }
    return $time
}

# The input pins that a deck drives. A retention flop's save and restore pins
# are driven only where a run gives them a wave, and are held at 0 otherwise.
proc measure::inputs {context} {
    set cell [dict get $context cell]
    if {[cells::clocked $cell]} {
        return [list [dict get $cell clock] [dict get $cell data]]
    }
    return [dict get $cell inputs]
}

# The DC supplies of a deck and their levels (0 or 1): the power pin, a
# retention flop's backup supply, the rails and a switch's switched supply,
# with held overriding.
#
# The switched supply (VDD of the header) is held by a source at vdd, or at
# 0 V where held says so. A source settles at once, where a large capacitor
# or a resistor to VSS would put the switched domain's charge or a standing
# current into the cell's figures, and those belong to the switch bench. At
# vdd the header has no drain-source voltage, so in delay and capacitance
# runs the source takes only the coupling of the header's gate. signoff's
# arcs check holds VDD at vdd too.
proc measure::supplies {context held} {
    set cell [dict get $context cell]
    set levels [dict create [dict get $cell power] 1]
    if {[dict exists $cell backup]} {
        dict set levels [dict get $cell backup] 1
    }
    if {[dict exists $cell rails]} {
        foreach pin [dict get $cell rails] {
            dict set levels $pin 1
        }
    }
    if {[dict exists $cell switched]} {
        dict set levels [lindex [dict get $cell switched] 0] 1
    }
    dict for {pin level} $held {
        if {![dict exists $levels $pin]} {
            error "$pin is no supply of [dict get $context name]"
        }
        dict set levels $pin $level
    }
    return $levels
}

# A deck of the cell driven by the edges given. waves maps each input to
# {start_level {{time slew} ...}}. Ties and supplies are held by DC sources.
proc measure::deck {context title waves loads control {held {}}} {
    set cell [dict get $context cell]
    set vdd [dict get $context vdd]
    set sources {}
    dict for {pin level} [supplies $context $held] {
        dict set sources $pin [expr {$level ? $vdd : 0}]
    }
    dict set sources [dict get $cell ground] 0
    if {[dict exists $cell ties]} {
        dict for {pin level} [dict get $cell ties] {
            dict set sources $pin [expr {$level ? $vdd : 0}]
        }
    }
    foreach pin [inputs $context] {
        if {![dict exists $waves $pin]} {
            error "deck $title has no wave for $pin"
        }
        lassign [dict get $waves $pin] level edges
        dict set sources $pin [spice::pwl $level $edges 0 $vdd]
    }
    foreach pin [cells::controls $cell] {
        if {[dict exists $waves $pin]} {
            lassign [dict get $waves $pin] level edges
            dict set sources $pin [spice::pwl $level $edges 0 $vdd]
        } else {
            dict set sources $pin 0
        }
    }
    set loading {}
    foreach pin [dict keys [outputs $context]] {
        dict set loading $pin [dict get $loads $pin]
    }
    return [spice::deck "[dict get $context name] $title" [dict get $context corner] \
        [dict get $context netlist] [dict get $context name] [dict get $context ports] \
        $sources $loading $control]
}

# ngspice's own step control sets the accuracy of these edges. In a trial on
# the schematic of scdoze_dcsff_1 at tt, caps on the step from 1 ps to 200 ps
# moved no delay by more than 0.2% and no slew by more than 0.6%, and 1 ps
# took six times as long as 50 ps.
proc measure::tran {stop} {
    variable longest
    return [format "tran %.4g %.9g 0 %.4g" [expr {$longest / 10}] $stop $longest]
}

# The level an output shows for a stored value.
proc measure::shows {context pin stored} {
    expr {[dict get $context cell outputs $pin] eq "IQ" ? $stored : !$stored}
}

proc measure::all_loads {context load} {
    set loads {}
    foreach pin [dict keys [outputs $context]] {
        dict set loads $pin $load
    }
    return $loads
}

# The measures of one output node over two input edges at first and second,
# each a ramp of length ramp: its 50, 20 and 80% crossings after each edge,
# rising after the first if rises_first and falling after it if not, and its
# level before each edge and at the stop. Returns the control lines and the
# names that they measure.
proc measure::output_measures {node rises_first vdd first second stop ramp} {
    set control {}
    set names {}
    foreach {mark share} {50 0.5 20 0.2 80 0.8} {
        set volts [expr {$share * $vdd}]
        foreach {tag time} [list a $first b $second] {
            set direction [expr {($tag eq "a") == $rises_first ? "rise" : "fall"}]
            lappend control [format "meas tran %s_%s%s when v(%s)=%.6g %s=1 td=%.6g" \
                $node $tag $mark $node $volts $direction [expr {$time - $ramp / 2}]]
            lappend names ${node}_$tag$mark
        }
    }
    foreach {tag time} [list s0 [expr {$first - $ramp / 2}] s1 [expr {$second - $ramp / 2}] s2 [expr {$stop - 1e-12}]] {
        lappend control [format "meas tran %s_%s find v(%s) at=%.6g" $node $tag $node $time]
        lappend names ${node}_$tag
    }
    return [list $control $names]
}

# CLOCK TO OUTPUT

# Delay, slew and internal energy of every output at one input slew and load.
# The flop stores 0, D rises, the measured clock edge stores 1, D falls and
# the next measured edge stores 0.
proc measure::delays {context slew load} {
    variable quick
    set cell [dict get $context cell]
    set vdd [dict get $context vdd]
    set ramp [spice::ramp $slew]
    set wait [settle $context $load]
    set first [expr {max(2.5e-9, 1e-9 + $wait) + $ramp / 2}]
    set second [expr {$first + $ramp / 2 + $wait + 1.5e-9 + $ramp / 2}]
    set stop [expr {$second + $ramp / 2 + $wait}]
    set release [expr {$first + $ramp / 2 + $wait}]
    set clock [list 0 [list [list 0.5e-9 $quick] [list 1.5e-9 $quick] [list $first $slew] \
        [list $release $quick] [list $second $slew]]]
    set data [list 0 [list [list 2.0e-9 $quick] [list [expr {$release + 0.75e-9}] $quick]]]
    set control [list [tran $stop]]
    set names {}
    foreach {pin state} [outputs $context] {
        set node [spice::node $pin]
        lassign [output_measures $node [shows $context $pin 1] $vdd $first $second $stop $ramp] lines measured
        lappend control {*}$lines
        lappend names {*}$measured
    }
    set windows [list a [expr {$first - $ramp / 2 - 10e-12}] [expr {$release - [spice::ramp $quick] / 2 - 50e-12}] \
        b [expr {$second - $ramp / 2 - 10e-12}] [expr {$stop - 1e-12}]]
    foreach {tag from to} $windows {
        lappend control {*}[supply_measures $context $tag $from $to {}]
        lappend names {*}[supply_names $context $tag {}]
    }
    set waves [dict create [dict get $cell clock] $clock [dict get $cell data] $data]
    set text [pool::simulate [deck $context "delay at slew $slew load $load" $waves [all_loads $context $load] $control]]
    set values [spice::results $text $names]
    set energies {}
    foreach {tag from to} $windows {
        dict set energies $tag [supply_energy $context $values $tag [expr {$to - $from}] {}]
    }
    return [edge_figures $context $values $first $second $energies $load]
}

# {pin {rise {delay transition energy} fall {...}}} from a delay run's
# measures. Each output must stand within 10% of its rail before each measured
# edge and at the end. The energy of an edge is what the supplies gave, less
# the load's CV2 of each output that rose, shared among the outputs.
proc measure::edge_figures {context values first second energies load} {
    set vdd [dict get $context vdd]
    set count [llength [dict keys [outputs $context]]]
    set internal {}
    foreach tag {a b} {
        set rising 0
        foreach pin [dict keys [outputs $context]] {
            incr rising [shows $context $pin [expr {$tag eq "a"}]]
        }
        dict set internal $tag [expr {([dict get $energies $tag] - $rising * $load * $vdd * $vdd) / $count}]
    }
    set result {}
    foreach {pin state} [outputs $context] {
        set node [spice::node $pin]
        foreach {tag stored} {s0 0 s1 1 s2 0} {
            set level [dict get $values ${node}_$tag]
            set want [expr {[shows $context $pin $stored] * $vdd}]
            if {abs($level - $want) > 0.1 * $vdd} {
                error "$pin is at $level V where it should stand at $want V ($tag): it did not settle or store"
            }
        }
        foreach {tag time} [list a $first b $second] {
            set edge [expr {[shows $context $pin [expr {$tag eq "a"}]] ? "rise" : "fall"}]
            set delay [expr {[dict get $values ${node}_${tag}50] - $time}]
            set transition [expr {abs([dict get $values ${node}_${tag}80] - [dict get $values ${node}_${tag}20])}]
            if {$delay <= 0 || $transition <= 0} {
                error "$pin $edge: delay $delay s and transition $transition s, where both must be above 0"
            }
            dict set result $pin $edge [list $delay $transition [dict get $internal $tag]]
        }
    }
    return $result
}

# INPUT CAPACITANCE

# Charge over swing of one input pin, rising and falling, with the other input
# and the stored value as given. The window runs from the start of the edge
# until the cell has settled, less the standing current over it.
proc measure::capacitance {context pin other stored} {
    variable quick
    set cell [dict get $context cell]
    set clock [dict get $cell clock]
    set data [dict get $cell data]
    if {$pin eq $clock} {
        # Store the value, set D, then move the clock with D as given.
        set waves [dict create $clock [list 0 [list [list 0.5e-9 $quick] [list 1.5e-9 $quick] \
            [list 3e-9 $quick] [list 7e-9 $quick]]] $data [list $stored [expr {$other == $stored ? {} : [list [list 2e-9 $quick]]}]]]
    } else {
        # Store the value, set the clock, then move D away from it and back.
        set clock_edges [list [list 0.5e-9 $quick]]
        if {!$other} {
            lappend clock_edges [list 1.5e-9 $quick]
        }
        set waves [dict create $clock [list 0 $clock_edges] $data [list $stored [list [list 3e-9 $quick] [list 7e-9 $quick]]]]
    }
    set start [expr {$pin eq $clock ? 0 : $stored}]
    set title "capacitance of $pin, other input $other, stored $stored"
    return [pin_charge $context $title $pin $start $waves]
}

# Charge over swing and supply energy of a pin's edges at 3 and 7 ns, the
# first leaving start, in a deck driven by waves: {rise {farads joules} fall
# {...}}. Each window runs from the start of the edge until the cell has
# settled, less the standing currents over it.
proc measure::pin_charge {context title pin start waves} {
    variable quick
    variable light
    set vdd [dict get $context vdd]
    set ramp [spice::ramp $quick]
    set window [expr {$ramp + 3e-9}]
    set stop [expr {7e-9 + $window}]
    set node [spice::node $pin]
    set control [list [tran $stop]]
    set names {}
    foreach {tag time} {a 3e-9 b 7e-9} {
        set from [expr {$time - $ramp / 2 - 10e-12}]
        set to [expr {$from + $window}]
        lappend control [format "meas tran q%s integ i(v%s) from=%.6g to=%.6g" $tag $node $from $to]
        lappend control [format "meas tran i%s find i(v%s) at=%.6g" $tag $node $to]
        # The supplies' windows are written to the same six digits as the pin's.
        lappend control {*}[supply_measures $context $tag [format %.6g $from] [format %.6g $to] {}]
        lappend names q$tag i$tag {*}[supply_names $context $tag {}]
    }
    set text [pool::simulate [deck $context $title $waves [all_loads $context $light] $control]]
    set values [spice::results $text $names]
    set result {}
    dict for {edge farads} [charges $values $start $window $vdd] {
        set tag [expr {($edge eq "rise") != $start ? "a" : "b"}]
        dict set result $edge [list $farads [supply_energy $context $values $tag $window {}]]
    }
    return $result
}

# Charge over swing and supply energy of a retention flop's save or restore
# pin, as for pin_charge, with the clock low, D at other and the value stored
# and saved. The value is saved by a first pulse on the save pin, so neither
# measured edge moves the balloon or the slave.
proc measure::control_capacitance {context pin other stored} {
    variable quick
    set cell [dict get $context cell]
    set clock [dict get $cell clock]
    set data [dict get $cell data]
    set save [dict get $cell save]
    if {$pin ni [cells::controls $cell]} {
        error "$pin is no save or restore pin of [dict get $context name]"
    }
    set waves [dict create $clock [list 0 [list [list 0.5e-9 $quick] [list 1.5e-9 $quick]]] \
        $data [list $stored [expr {$other == $stored ? {} : [list [list 1.75e-9 $quick]]}]]]
    set saving [list [list 2e-9 $quick] [list 2.5e-9 $quick]]
    if {$pin eq $save} {
        dict set waves $save [list 0 [list {*}$saving [list 3e-9 $quick] [list 7e-9 $quick]]]
    } else {
        dict set waves $save [list 0 $saving]
        dict set waves $pin [list 0 [list [list 3e-9 $quick] [list 7e-9 $quick]]]
    }
    set title "capacitance of $pin, $data $other, stored and saved $stored"
    return [pin_charge $context $title $pin 0 $waves]
}

# {rise farads fall farads} from the charge that the pin's source gave over
# each window, less its standing current, over the swing. The first edge
# leaves start.
proc measure::charges {values start window swing} {
    set result {}
    foreach tag {a b} {
        set charge [expr {[dict get $values q$tag] - [dict get $values i$tag] * $window}]
        set farads [expr {abs($charge) / $swing}]
        if {$farads <= 0} {
            error "the pin took no charge over its [expr {($tag eq "a") != $start ? "rise" : "fall"}]"
        }
        dict set result [expr {($tag eq "a") != $start ? "rise" : "fall"}] $farads
    }
    return $result
}

# LEAKAGE

# Static power from every source with the clock, D and the stored value given.
# A transient brings the cell there, and an operating point from its node
# voltages gives the power at gmin 1e-12 and 1e-15. A state that the operating
# point loses, or whose power hangs on gmin, fails.
proc measure::leakage {context clock_level data_level stored} {
    variable quick
    set cell [dict get $context cell]
    set clock [dict get $cell clock]
    set data [dict get $cell data]
    set clock_edges [list [list 0.5e-9 $quick]]
    if {!$clock_level} {
        lappend clock_edges [list 1.5e-9 $quick]
    }
    set data_edges [expr {$data_level == $stored ? {} : [list [list 2.5e-9 $quick]]}]
    set waves [dict create $clock [list 0 $clock_edges] $data [list $stored $data_edges]]
    set title "leakage, $clock=$clock_level $data=$data_level stored $stored"
    return [held_power $context $title $waves [dict create $clock $clock_level $data $data_level] $stored]
}

# Static power of a retention flop with the clock, D, save and restore pins
# and the stored value given. The balloon holds the stored value in every
# state: the transient stores it with the clock, saves it with the clock low,
# raises the clock again if the state has it high, and only then moves D and
# raises the save or restore pin that the state holds high. Save and restore
# high together, or either with the clock high, is no state of the cell.
proc measure::retention_leakage {context clock_level data_level save_level restore_level stored} {
    variable quick
    set cell [dict get $context cell]
    set clock [dict get $cell clock]
    set data [dict get $cell data]
    set save [dict get $cell save]
    set restore [dict get $cell restore]
    if {($save_level && $restore_level) || ($clock_level && ($save_level || $restore_level))} {
        error "$save=$save_level $restore=$restore_level with $clock=$clock_level is no state of the cell"
    }
    set clock_edges [list [list 0.5e-9 $quick] [list 1.5e-9 $quick]]
    if {$clock_level} {
        lappend clock_edges [list 3.5e-9 $quick]
    }
    set save_edges [list [list 2e-9 $quick]]
    if {!$save_level} {
        lappend save_edges [list 3e-9 $quick]
    }
    set waves [dict create $clock [list 0 $clock_edges] \
        $data [list $stored [expr {$data_level == $stored ? {} : [list [list 4.5e-9 $quick]]}]] \
        $save [list 0 $save_edges] \
        $restore [list 0 [expr {$restore_level ? [list [list 4e-9 $quick]] : {}}]]]
    set levels [dict create $clock $clock_level $data $data_level $save $save_level $restore $restore_level]
    set title "leakage, [join [lmap {pin level} $levels {string cat $pin = $level}]] stored $stored"
    return [held_power $context $title $waves $levels $stored]
}

# The power from every source, at gmin 1e-15, with the inputs held at levels
# after a transient driven by waves has brought the cell to the stored value.
proc measure::held_power {context title waves levels stored} {
    variable light
    set cell [dict get $context cell]
    set vdd [dict get $context vdd]
    set loads [all_loads $context $light]
    set text [pool::simulate [deck $context $title $waves $loads [list [tran 10e-9] "wrnodev nodes.txt"]]]
    spice::check $text
    set nodes [nodesets [file join [pool::folder] nodes.txt]]

    set watch {}
    dict for {pin level} [supplies $context {}] {
        lappend watch [format "(%.6g) * i(v%s)" [expr {$level * $vdd}] [spice::node $pin]]
    }
    foreach pin [list [dict get $cell data] [dict get $cell clock] {*}[cells::controls $cell]] {
        lappend watch [format "(%.6g) * i(v%s)" [expr {[dict get $levels $pin] * $vdd}] [spice::node $pin]]
    }
    dict for {pin level} [dict get $cell ties] {
        lappend watch [format "(%.6g) * i(v%s)" [expr {$level * $vdd}] [spice::node $pin]]
    }
    set prints [list "let watts = -([join $watch { + }])" "print watts"]
    foreach pin [dict keys [outputs $context]] {
        lappend prints "let level_[spice::node $pin] = v([spice::node $pin])" "print level_[spice::node $pin]"
    }
    set statics {}
    dict for {pin level} $levels {
        dict set statics $pin [list $level {}]
    }
    set control [list op {*}$prints "option gmin=1e-15" op {*}$prints]
    set deck [deck $context "$title, operating point" $statics $loads $control]
    set deck [string map [list "\n.control\n" "\n[join $nodes \n]\n.control\n"] $deck]
    set text [pool::simulate $deck]
    spice::check $text
    return [static_power $context $title [figures $text] $stored]
}

# The power at gmin 1e-15 from the two operating points' figures, with every
# output at the level of the stored value.
proc measure::static_power {context title figures stored} {
    set levels {}
    foreach pin [dict keys [outputs $context]] {
        dict set levels $pin [shows $context $pin $stored]
    }
    return [settled_power $context $title $figures $levels]
}

# The power at gmin 1e-15 from the two operating points' figures, with each
# output at its level (0 or 1) in both.
proc measure::settled_power {context title figures levels} {
    set vdd [dict get $context vdd]
    if {![dict exists $figures watts] || [llength [dict get $figures watts]] != 2} {
        error "$title: ngspice did not give the power of two operating points"
    }
    dict for {pin level} $levels {
        set want [expr {$level * $vdd}]
        set name level_[spice::node $pin]
        if {![dict exists $figures $name] || [llength [dict get $figures $name]] != 2} {
            error "$title: ngspice did not give the level of $pin at two operating points"
        }
        foreach found [dict get $figures $name] {
            if {abs($found - $want) > 0.1 * $vdd} {
                error "$title: the operating point has $pin at $found V, not $want V"
            }
        }
    }
    lassign [dict get $figures watts] coarse fine
    if {$fine <= 0 || abs($coarse - $fine) > 1e-12 + 0.5 * $fine} {
        error "$title: power is $coarse W at gmin 1e-12 and $fine W at 1e-15"
    }
    return $fine
}

# Every value printed under each name, in order.
proc measure::figures {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp "^\\s*(\[A-Za-z_\]\\w*)\\s*=\\s*($spice::number)\\s*\$" $line - name value]} {
            dict lappend found [string tolower $name] $value
        }
    }
    return $found
}

# .nodeset lines from the .ic lines that ngspice's wrnodev writes.
proc measure::nodesets {path} {
    if {![file exists $path]} {
        error "ngspice wrote no node voltages to $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\*} $line] || [string trim $line] eq ""} {
            continue
        }
        if {![regexp "^\\.ic\\s+v\\((\[^)\]+)\\)\\s*=\\s*($spice::number)\\s*\$" $line - node volts]} {
            error "$path: cannot read $line"
        }
        lappend lines ".nodeset v($node)=$volts"
    }
    if {![llength $lines]} {
        error "$path holds no node voltage"
    }
    return $lines
}

# SETUP, HOLD AND PULSE WIDTH

# One capture of the flop. It first stores stored with the clock left at
# clock_level, then D moves to before, and then takes the data edge {time
# slew}, if one is given, and the clock its edges. The outcome is, for each
# output, {works delay glitch}: whether it ends at the level of expected, its
# last 50% crossing after from (for one that switches), and its largest move
# toward the other rail (for one that stands).
proc measure::race {context title stored before data_edge clock_edges clock_level expected from} {
    variable quick
    variable light
    set cell [dict get $context cell]
    set vdd [dict get $context vdd]
    set clock [dict get $cell clock]
    set data [dict get $cell data]
    set clock_wave [list [list 0.5e-9 $quick]]
    if {!$clock_level} {
        lappend clock_wave [list 1.5e-9 $quick]
    }
    set data_wave {}
    if {$before != $stored} {
        lappend data_wave [list 2e-9 $quick]
    }
    set starts {}
    set ends {}
    foreach edge [list {*}$clock_edges {*}[expr {[llength $data_edge] ? [list $data_edge] : {}}]] {
        lassign $edge time slew
        lappend starts [expr {$time - [spice::ramp $slew] / 2}]
        lappend ends [expr {$time + [spice::ramp $slew] / 2}]
    }
    lappend clock_wave {*}$clock_edges
    if {[llength $data_edge]} {
        lappend data_wave $data_edge
    }
    set begin [tcl::mathfunc::min {*}$starts]
    if {$begin < 3.5e-9 - 1e-15} {
        error "$title: the race starts at $begin s, before the preset has settled"
    }
    set stop [expr {[tcl::mathfunc::max {*}$ends] + [settle $context $light] + 0.5e-9}]
    set waves [dict create $clock [list 0 $clock_wave] $data [list $stored $data_wave]]
    set control [list [tran $stop]]
    set names {}
    set optional {}
    foreach pin [dict keys [outputs $context]] {
        set node [spice::node $pin]
        set high [shows $context $pin $expected]
        lappend control [format "meas tran %s_end find v(%s) at=%.9g" $node $node [expr {$stop - 1e-12}]]
        lappend names ${node}_end
        if {[shows $context $pin $stored] != $high} {
            lappend control [format "meas tran %s_cross when v(%s)=%.6g %s=last td=%.6g" \
                $node $node [expr {$vdd / 2}] [expr {$high ? "rise" : "fall"}] $begin]
            lappend names ${node}_cross
            lappend optional ${node}_cross
        } else {
            lappend control [format "meas tran %s_far %s v(%s) from=%.6g to=%.6g" \
                $node [expr {$high ? "min" : "max"}] $node $begin [expr {$stop - 1e-12}]]
            lappend names ${node}_far
        }
    }
    set text [session_run $context $title $waves [all_loads $context $light] $control]
    return [outcome $context [spice::results $text $names $optional] $expected $from]
}

# One run in the task's interactive ngspice. The first loads the circuit, and
# each later one sets the clock and data sources anew. Both are always PWL
# sources, so that later runs can alter them.
proc measure::session_run {context title waves loads control} {
    set cell [dict get $context cell]
    set vdd [dict get $context vdd]
    if {![pool::has_session]} {
        spice::clean [pool::session [deck $context $title $waves $loads {}]]
        return [pool::send [join [list "set num_threads=1" {*}$control] \n]]
    }
    set commands {}
    foreach role {clock data} {
        set pin [dict get $cell $role]
        lassign [dict get $waves $pin] level edges
        lappend commands "alter @v[spice::node $pin]\[pwl\] = \[ [join [spice::pwl $level $edges 0 $vdd]] \]"
    }
    return [pool::send [join [list {*}$commands "destroy all" {*}$control] \n]]
}

# {pin {works delay glitch}} from a race's measures: whether the output ends
# within 10% of the rail of expected, its delay after from where it switched
# (none where its crossing failed, which fails the output), and its largest
# move as a share of the swing where it stood.
proc measure::outcome {context values expected from} {
    set vdd [dict get $context vdd]
    set result {}
    foreach pin [dict keys [outputs $context]] {
        set node [spice::node $pin]
        set want [expr {[shows $context $pin $expected] * $vdd}]
        set works [expr {abs([dict get $values ${node}_end] - $want) <= 0.1 * $vdd}]
        set delay {}
        set glitch 0.0
        if {[dict exists $values ${node}_cross]} {
            set cross [dict get $values ${node}_cross]
            if {$cross eq ""} {
                set works 0
            } else {
                set delay [expr {$cross - $from}]
            }
        } elseif {[dict exists $values ${node}_far]} {
            set glitch [expr {abs([dict get $values ${node}_far] - $want) / $vdd}]
        } else {
            error "$pin has neither a crossing nor a far level"
        }
        dict set result $pin [list $works $delay $glitch]
    }
    return $result
}

# Whether an outcome passes: every output works, no switching output is later
# than its reference by more than pushout, and no standing output moves by
# more than glitch of the swing.
proc measure::passes {outcome reference} {
    variable pushout
    variable glitch
    dict for {pin figures} $outcome {
        lassign $figures works delay moved
        if {!$works || $moved > $glitch} {
            return 0
        }
        if {$delay ne ""} {
            if {![dict exists $reference $pin] || [lindex [dict get $reference $pin] 1] eq ""} {
                error "output $pin switched where the reference has no delay"
            }
            if {$delay > (1 + $pushout) * [lindex [dict get $reference $pin] 1]} {
                return 0
            }
        }
    }
    return 1
}

# The reference of a trial: its outcome far from the limit, where it must work.
proc measure::reference {outcome what} {
    dict for {pin figures} $outcome {
        lassign $figures works delay moved
        if {!$works} {
            error "$what: $pin fails even far from the limit"
        }
    }
    return $outcome
}

# The least passing value of a trial's parameter between low, which must
# fail, and high, which must pass, after steps halvings.
proc measure::bisect {trial low high steps what} {
    if {![{*}$trial $high]} {
        error "$what: fails even at [format %.4g $high] s"
    }
    if {[{*}$trial $low]} {
        error "$what: passes even at [format %.4g $low] s, so the search range is too narrow"
    }
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[{*}$trial $middle]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return $high
}

# The setup or hold trial at one gap, for the switching or the standing race.
# Setup's gap runs from the data edge to the clock edge, hold's from the
# clock edge to the data edge. With no reference it returns the outcome.
proc measure::capture {context kind edge race data_slew clock_slew reference gap} {
    set data_ramp [spice::ramp $data_slew]
    set clock_ramp [spice::ramp $clock_slew]
    set before [expr {!$edge}]
    if {$kind eq "setup"} {
        set expected $edge
        set data_time [expr {3.5e-9 + max($data_ramp / 2, $clock_ramp / 2 - $gap)}]
        set clock_time [expr {$data_time + $gap}]
    } else {
        set expected $before
        set clock_time [expr {3.5e-9 + max($clock_ramp / 2, $data_ramp / 2 - $gap)}]
        set data_time [expr {$clock_time + $gap}]
    }
    set stored [expr {$race eq "switching" ? !$expected : $expected}]
    set title "$kind [expr {$edge ? "rise" : "fall"}] $race, gap $gap"
    set outcome [race $context $title $stored $before [list $data_time $data_slew] \
        [list [list $clock_time $clock_slew]] 0 $expected $clock_time]
    if {$reference eq ""} {
        return $outcome
    }
    return [passes $outcome $reference]
}

# The greatest limit of several trials, each passing above its own limit and
# failing below it. The first is searched in full, and each other only where
# it fails at the limit found so far. trials holds a name and a trial each.
proc measure::greatest {trials low high steps what} {
    set limit ""
    foreach {name trial} $trials {
        if {$limit eq ""} {
            set limit [bisect $trial $low $high $steps "$what, $name"]
        } elseif {![{*}$trial $limit]} {
            set limit [bisect $trial $limit $high $steps "$what, $name"]
        }
    }
    if {$limit eq ""} {
        error "$what: no trial to search"
    }
    return $limit
}

# Setup or hold time of D rising (edge 1) or falling (edge 0) at the clock's
# rising edge: the greater of the switching and the standing race's limit,
# each the least gap at which the flop stores with no more than pushout of
# delay and no more than glitch of disturbance.
proc measure::constraint {context kind edge data_slew clock_slew} {
    variable steps
    if {$kind ni {setup hold}} {
        error "constraint kind $kind is not setup or hold"
    }
    set span [expr {([spice::ramp $data_slew] + [spice::ramp $clock_slew]) / 2}]
    set low [expr {-$span - 0.4e-9}]
    set high [expr {$span + 1.0e-9}]
    set far [expr {$span + 3e-9}]
    set what "$kind of D [expr {$edge ? "rising" : "falling"}] at slews $data_slew and $clock_slew"
    set trials {}
    foreach race {switching standing} {
        set reference [reference [capture $context $kind $edge $race $data_slew $clock_slew "" $far] $what]
        lappend trials "$race race" [list measure::capture $context $kind $edge $race $data_slew $clock_slew $reference]
    }
    return [greatest $trials $low $high $steps $what]
}

# A high pulse stores 1 over a stored 0, with D high before it. A low pulse
# follows an edge that stored 0 while D was low; D rises while the clock is
# high, and the edge that ends the pulse stores 1.
proc measure::pulse_trial {context level slew reference width} {
    set start [expr {3.5e-9 + [spice::ramp $slew] / 2}]
    set end [expr {$start + $width}]
    set edges [list [list $start $slew] [list $end $slew]]
    set title "[expr {$level ? "high" : "low"}] pulse of $width"
    set outcome [race $context $title 0 1 {} $edges [expr {!$level}] 1 [expr {$level ? $start : $end}]]
    if {$reference eq ""} {
        return $outcome
    }
    return [passes $outcome $reference]
}

# The least width of a high (level 1) or low (level 0) clock pulse, 50% to
# 50%, after which the flop stores with no more than pushout of delay.
proc measure::pulse {context level slew} {
    variable steps
    set ramp [spice::ramp $slew]
    set what "[expr {$level ? "high" : "low"}] pulse at slew $slew"
    set reference [reference [pulse_trial $context $level $slew "" [expr {$ramp + 4e-9}]] $what]
    set trial [list measure::pulse_trial $context $level $slew $reference]
    return [bisect $trial 1e-12 [expr {$ramp + 2e-9}] $steps $what]
}

# COMBINATIONAL CELLS

# The arc from an input to an output: {input output sense side}.
proc measure::arc {context input output} {
    foreach arc [cells::arcs [dict get $context cell]] {
        if {[lindex $arc 0] eq $input && [lindex $arc 1] eq $output} {
            return $arc
        }
    }
    error "[dict get $context name] has no arc from $input to $output"
}

# Measures of the energy that each supply gives over a window, and of its
# current at the window's end.
proc measure::supply_measures {context tag from to held} {
    set control {}
    dict for {pin level} [supplies $context $held] {
        if {$level} {
            set node [spice::node $pin]
            lappend control [format "meas tran w%s_%s integ i(v%s) from=%.9g to=%.9g" $tag $node $node $from $to]
            lappend control [format "meas tran c%s_%s find i(v%s) at=%.9g" $tag $node $node $to]
        }
    }
    return $control
}

proc measure::supply_names {context tag held} {
    set names {}
    dict for {pin level} [supplies $context $held] {
        if {$level} {
            lappend names w${tag}_[spice::node $pin] c${tag}_[spice::node $pin]
        }
    }
    return $names
}

# Energy that the supplies gave over a window, less their standing current.
proc measure::supply_energy {context values tag window held} {
    set vdd [dict get $context vdd]
    set joules 0.0
    dict for {pin level} [supplies $context $held] {
        if {$level} {
            set node [spice::node $pin]
            set joules [expr {$joules - $vdd * ([dict get $values w${tag}_$node] - [dict get $values c${tag}_$node] * $window)}]
        }
    }
    return $joules
}

# Delay, slew and internal energy of an arc at one input slew and load. The
# input rises and then falls, with the other inputs at the state that lets it
# through.
proc measure::arc_delays {context input output slew load} {
    lassign [arc $context $input $output] - - sense side
    set vdd [dict get $context vdd]
    set ramp [spice::ramp $slew]
    set wait [settle $context $load]
    set first [expr {1e-9 + $ramp / 2}]
    set second [expr {$first + $ramp + $wait}]
    set stop [expr {$second + $ramp / 2 + $wait}]
    set waves [dict create $input [list 0 [list [list $first $slew] [list $second $slew]]]]
    dict for {pin level} $side {
        dict set waves $pin [list $level {}]
    }
    set positive [expr {$sense eq "positive_unate"}]
    set node [spice::node $output]
    set control [list [tran $stop]]
    set names {}
    lassign [output_measures $node $positive $vdd $first $second $stop $ramp] lines measured
    lappend control {*}$lines
    lappend names {*}$measured
    set windows [list a [expr {$first - $ramp / 2 - 10e-12}] [expr {$second - $ramp / 2 - 10e-12}] \
        b [expr {$second - $ramp / 2 - 10e-12}] [expr {$stop - 1e-12}]]
    foreach {tag from to} $windows {
        lappend control {*}[supply_measures $context $tag $from $to {}]
        lappend names {*}[supply_names $context $tag {}]
    }
    set title "$input to $output at slew $slew load $load"
    set text [pool::simulate [deck $context $title $waves [all_loads $context $load] $control]]
    set values [spice::results $text $names]
    set energies {}
    foreach {tag from to} $windows {
        dict set energies $tag [supply_energy $context $values $tag [expr {$to - $from}] {}]
    }
    return [arc_figures $context $output $sense $values $first $second $energies $load]
}

# {rise {delay transition energy} fall {...}} of an output from an arc's
# measures. The output must stand within 10% of its rail before each input
# edge and at the end. The energy of an edge is what the supplies gave, less
# the load's CV2 where the output rose.
proc measure::arc_figures {context output sense values first second energies load} {
    set vdd [dict get $context vdd]
    set positive [expr {$sense eq "positive_unate"}]
    set node [spice::node $output]
    foreach {tag high} [list s0 [expr {!$positive}] s1 $positive s2 [expr {!$positive}]] {
        set level [dict get $values ${node}_$tag]
        set want [expr {$high * $vdd}]
        if {abs($level - $want) > 0.1 * $vdd} {
            error "$output is at $level V where it should stand at $want V ($tag): it did not settle"
        }
    }
    set result {}
    foreach {tag time} [list a $first b $second] {
        set rising [expr {($tag eq "a") == $positive}]
        set edge [expr {$rising ? "rise" : "fall"}]
        set delay [expr {[dict get $values ${node}_${tag}50] - $time}]
        set transition [expr {abs([dict get $values ${node}_${tag}80] - [dict get $values ${node}_${tag}20])}]
        if {$delay <= 0 || $transition <= 0} {
            error "$output $edge: delay $delay s and transition $transition s, where both must be above 0"
        }
        set internal [expr {[dict get $energies $tag] - $rising * $load * $vdd * $vdd}]
        dict set result $edge [list $delay $transition $internal]
    }
    return $result
}

# Charge over swing and supply energy of an input's rise and fall, with the
# other inputs at the levels of side: {rise {farads joules} fall {...}}.
proc measure::input_charge {context pin side} {
    variable quick
    set waves [dict create $pin [list 0 [list [list 3e-9 $quick] [list 7e-9 $quick]]]]
    dict for {other level} $side {
        dict set waves $other [list $level {}]
    }
    return [pin_charge $context "capacitance of $pin at [liberty::when $side]" $pin 0 $waves]
}

# Static power from every source with the inputs at levels, from two
# operating points as for the flop.
proc measure::logic_leakage {context levels} {
    variable light
    set cell [dict get $context cell]
    set vdd [dict get $context vdd]
    set held {}
    # An off switch leaks into its switched supply held at 0 V, as in deep
    # standby.
    if {[dict exists $cell switched]} {
        lassign [dict get $cell switched] pin function
        if {[cells::evaluate $function $levels]} {
            dict set held $pin 0
        }
    }
    set watch {}
    set statics {}
    dict for {pin level} [dict merge [supplies $context $held] $levels] {
        if {$level} {
            lappend watch [format "(%.6g) * i(v%s)" $vdd [spice::node $pin]]
        }
    }
    dict for {pin level} $levels {
        dict set statics $pin [list $level {}]
    }
    set prints [list "let watts = -([join $watch { + }])" "print watts"]
    foreach pin [dict keys [outputs $context]] {
        lappend prints "let level_[spice::node $pin] = v([spice::node $pin])" "print level_[spice::node $pin]"
    }
    set title "leakage at [liberty::when $levels]"
    set control [list op {*}$prints "option gmin=1e-15" op {*}$prints]
    set text [pool::simulate [deck $context $title $statics [all_loads $context $light] $control $held]]
    spice::check $text
    return [settled_power $context $title [figures $text] [cells::levels $cell $levels]]
}
