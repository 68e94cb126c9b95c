package require tcltest 2

# Every test file runs in this interpreter, so the counts are exact
set here [file dirname [file normalize [info script]]]
tcltest::configure -testdir $here -singleproc 1 -verbose {body error}
set passed 0
set failed 0
set failures {}
proc tcltest::cleanupTestsHook {} {
    upvar #0 passed passed failed failed failures failures
    incr passed $tcltest::numTests(Passed)
    incr failed $tcltest::numTests(Failed)
    lappend failures {*}$tcltest::failFiles
}
foreach file [lsort [glob -directory $here *.test]] {
    source $file
}
puts "[expr {$passed}] passed, [expr {$failed}] failed"
exit [expr {$failed > 0}]
