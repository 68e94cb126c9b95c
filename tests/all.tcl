package require tcltest 2

# Every test file runs in this interpreter, so the counts are exact
set here [file dirname [file normalize [info script]]]
tcltest::configure -testdir $here -singleproc 1 -verbose {body error}
set passed 0
set failed 0
proc tcltest::cleanupTestsHook {} {
    upvar #0 passed passed failed failed
    incr passed $tcltest::numTests(Passed)
    incr failed $tcltest::numTests(Failed)
}

# A test file that can't be read counts as one failure
foreach file [lsort [glob -directory $here *.test]] {
    if {[catch {source $file} problem]} {
        puts "[file tail $file] could not run: $problem"
        incr failed
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
