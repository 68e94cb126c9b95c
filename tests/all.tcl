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

# -file PATTERN runs only the test files whose names match it; a pattern that matches
# no file counts as one failure
set suite::pattern *.test
if {[llength $argv] == 2 && [lindex $argv 0] eq "-file"} {
    set suite::pattern [lindex $argv 1]
} elseif {[llength $argv] != 0} {
    puts "usage: tclsh tests/all.tcl ?-file PATTERN?"
    exit 1
}
set suite::files [lsort [glob -nocomplain -directory $suite::here $suite::pattern]]
if {[llength $suite::files] == 0} {
    puts "no test file matches $suite::pattern"
    incr suite::failed
}

# A test file that can't be read counts as one failure
foreach suite::file $suite::files {
    if {[catch {source $suite::file} suite::problem]} {
        puts "[file tail $suite::file] could not run: $suite::problem"
        incr suite::failed
    }
}
puts "$suite::passed passed, $suite::failed failed"
exit [expr {$suite::failed > 0}]
