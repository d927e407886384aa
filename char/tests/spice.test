source [file join [file dirname [info script]] setup.tcl]

# RAMP

test ramp-1 {the full ramp is the 20-80% slew over 0.6} {
    format %.6g [spice::ramp 60e-12]
} 1e-10

test ramp-2 {a slew of zero fails} {
    fails {spice::ramp 0} "slew 0 is not a positive time"
} ok

test ramp-3 {a negative slew fails} {
    fails {spice::ramp -1e-12} "slew -1e-12 is not a positive time"
} ok

test ramp-4 {a slew that is no number fails} {
    fails {spice::ramp fast} "slew fast is not a positive time"
} ok

# PWL

test pwl-1 {one rising edge is centred on its time} {
    spice::pwl 0 {{1e-9 60e-12}} 0 1.2
} {0.000000e+00 0 9.500000e-10 0 1.050000e-09 1.2}

test pwl-2 {a falling start turns the first edge down} {
    spice::pwl 1 {{1e-9 60e-12}} 0 1.2
} {0.000000e+00 1.2 9.500000e-10 1.2 1.050000e-09 0}

test pwl-3 {edges given out of order are sorted and alternate} {
    lindex [spice::pwl 0 {{3e-9 60e-12} {1e-9 60e-12}} 0 1] end
} 0

test pwl-4 {a pulse shorter than its ramps stops short of the far rail} {
    set points [spice::pwl 0 {{1e-9 600e-12} {1.2e-9 600e-12}} 0 1]
    set peak 0
    foreach {time volts} $points {
        set peak [expr {max($peak, $volts)}]
    }
    format %.3g $peak
} 0.2

test pwl-5 {an edge whose ramp starts before time 0 fails} {
    fails {spice::pwl 0 {{10e-12 60e-12}} 0 1} "edge at 10e-12 s * starts before time 0"
} ok

test pwl-6 {a start level other than 0 or 1 fails} {
    fails {spice::pwl 2 {} 0 1} "start level 2 is not 0 or 1"
} ok

# LOGS

test errors-1 {an ngspice error is found} {
    spice::errors "x = 1\nError: unknown subckt: foo\n"
} {{Error: unknown subckt: foo}}

test errors-2 {a failed measure is no error of the run} {
    spice::errors "Error: measure  tq  when(WHEN) : out of interval\n meas tran tq when v(q)=0.6 rise=1 failed!\n"
} {}

test errors-3 {a time step too small is found} {
    llength [spice::errors "doAnalyses: TRAN:  Timestep too small; time = 1e-9"]
} 1

test results-1 {values are read by name, the last one winning} {
    spice::results "a = 1.5e-09\nb = 2\n a = 3e-9 at= 4\n" {a b}
} {a 3e-9 b 2}

test results-2 {a value that was not printed fails} {
    fails {spice::results "a = 1\n" {a b}} "ngspice printed no value of b"
} ok

test results-3 {a failed measure fails} {
    fails {spice::results " meas tran b when v(q)=0.6 rise=1 failed!\na = 1\n" {a b}} "ngspice: measure b failed"
} ok

test results-4 {a failed optional measure gives an empty value} {
    spice::results " meas tran b when v(q)=0.6 rise=1 failed!\na = 1\n" {a b} {b}
} {a 1 b {}}

test results-5 {an empty log fails} {
    fails {spice::results "  \n" {a}} "ngspice printed nothing"
} ok

test results-6 {a garbled log with no values fails} {
    fails {spice::results "%%%%\n\x01\x02 a : 1\n" {a}} "ngspice printed no value of a"
} ok

test results-7 {a log with an error fails even with its values} {
    fails {spice::results "a = 1\nsimulation(s) aborted\n" {a}} "ngspice: simulation(s) aborted"
} ok

test results-8 {a value that is not a number is not read} {
    fails {spice::results "a = nan\n" {a}} "ngspice printed no value of a"
} ok

# DECKS

test deck-1 {a deck has the corner's models, temperature, ports and one thread} -setup {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) $cases/kit
} -body {
    set corner [dict create name ss process ss vdd 1.08 temp 125]
    set deck [spice::deck title $corner x.spice cell {Q CLK VDD} {CLK {0 0 1e-9 1} VDD 1.08} {Q 1e-15} {op}]
    list [regexp {\.lib \S+cornerMOSlv\.lib mos_ss} $deck] [regexp {\n\.temp 125\n} $deck] \
        [regexp {\nxdut q clk vdd cell\n} $deck] [regexp {\nvclk clk 0 pwl\(0 0 1e-9 1\)\n} $deck] \
        [regexp {\nset num_threads=1\n} $deck] [regexp {\ncload_q q 0 1e-15\n} $deck]
} -cleanup {
    set env(PDK_ROOT) $saved
} -result {1 1 1 1 1 1}

test deck-2 {a kit with no device models fails} -setup {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) $cases/nokit
} -body {
    fails {spice::models {name tt process tt vdd 1.2 temp 25}} "no IHP SG13G2 device models at *"
} -cleanup {
    set env(PDK_ROOT) $saved
} -result ok

cleanupTests
