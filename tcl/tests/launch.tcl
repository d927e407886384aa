# Magic runs only .tcl scripts from its command line, so the test file
# comes in SCDOZE_TEST_FILE. It ends Magic itself, and an error outside its
# tests exits 2.

if {[catch {source $env(SCDOZE_TEST_FILE)} message]} {
    puts stderr $::errorInfo
    exit 2
}
exit 2
