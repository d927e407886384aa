set failed 0
foreach file [lsort [glob -directory [file dirname [info script]] *.test]] {
    if {[catch {exec [info nameofexecutable] $file {*}$argv >@ stdout 2>@ stderr}]} {
        set failed 1
    }
}
exit $failed
