package require tcltest 2

# Every test file runs in this interpreter, so the counts are exact. Test bodies run
# at the global level, so the counts live in a namespace of their own.
namespace eval suite {
    variable here [file dirname [file normalize [info script]]]
    variable passed 0
    variable failed 0
}
tcltest::configure -testdir $suite::here -singleproc 1 -verbose {body error}
proc tcltest::cleanupTestsHook {} {
    incr ::suite::passed $tcltest::numTests(Passed)
    incr ::suite::failed $tcltest::numTests(Failed)
}

# A test file that can't be read counts as one failure
foreach suite::file [lsort [glob -directory $suite::here *.test]] {
    if {[catch {source $suite::file} suite::problem]} {
        puts "[file tail $suite::file] could not run: $suite::problem"
        incr suite::failed
    }
}
puts "$suite::passed passed, $suite::failed failed"
exit [expr {$suite::failed > 0}]
