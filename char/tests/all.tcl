set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set skipped 0
set broken {}
# A suite that crashes or runs no test fails the whole.
foreach suite [lsort [glob -directory $here *.test]] {
    set status [catch {exec [info nameofexecutable] $suite 2>@1} output]
    puts $output
    if {![regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output - total pass skip fail]} {
        lappend broken "[file tail $suite] printed no totals"
        continue
    }
    if {$total == 0} {
        lappend broken "[file tail $suite] ran no test"
    }
    if {$status && !$fail} {
        lappend broken "[file tail $suite] exited with an error"
    }
    incr passed $pass
    incr failed $fail
    incr skipped $skip
}
foreach line $broken {
    puts "char tests: $line"
}
puts "char: $passed passed, $failed failed, $skipped skipped"
exit [expr {$failed || [llength $broken]}]
