package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches ring.tcl]
set cases [file join $root tests cases]

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# THE BENCH ON A MODEL RING
# A ring whose stage delay is 15 ns plus 30 fC over the current; case dead or invalid
# breaks it
proc offset_ring {case ictrl} {
    set delay [expr {15e-9 + 30e-15 / $ictrl}]
    set result [dict create valid 1 fronts 1 rising 12 cpu 1.0 length 100e-6 period [expr {8 * $delay}] \
        delay $delay rise $delay fall $delay control $ictrl supply 1e-6 current [expr {1e-6 + $ictrl}]]
    switch -- $case {
        dead {set result {valid 0 fronts 0 rising 2 cpu 1.0 reason {dead: 2 rising edges of stage 1 after release, 7 needed}}}
        invalid {
            dict set result valid 0
            dict set result fronts 3
            dict set result period [expr {8 * $delay / 3}]
            dict set result reason "invalid: period against eight delays"
        }
    }
    return $result
}

# Runs the bench and keeps what it prints, so a test can tell whether the figure came out
proc offset_printed {operator runner} {
    rename ring::value saved_value
    proc ring::value {name value} {lappend ::printed $name $value}
    set ::printed {}
    set code [catch {ring::offset_bench $operator $runner 1.2} problem]
    rename ring::value {}
    rename saved_value ring::value
    return [list $code $problem $::printed]
}

# At 27 nA the stage delay is 15 + 1111.1 ns, so the period is 9.0089 us, 0.111 MHz
test bench-model {the bench prints the frequency, the current and the supply of a valid ring} -body {
    lassign [offset_printed {list 27e-9} {offset_ring {}}] code problem values
    list $code [format %.4f [dict get $values offset_frequency_mhz]] [format %.4g [dict get $values offset_held_na]] \
        [format %.4g [dict get $values offset_ictrl_na]] [dict get $values offset_supply_v] [dict get $values offset_valid]
} -result {0 0.1110 27 27 1.2 1}

test bench-dead {a dead ring gives an error and no frequency} -body {
    lassign [offset_printed {list 27e-9} {offset_ring dead}] code problem values
    list $code $problem [dict exists $values offset_frequency_mhz] [dict get $values offset_valid]
} -result {1 {no valid ring at the offset point: dead: 2 rising edges of stage 1 after release, 7 needed} 0 0}

test bench-invalid {a ring with three fronts gives an error and no frequency} -body {
    lassign [offset_printed {list 27e-9} {offset_ring invalid}] code problem values
    list $code $problem [dict exists $values offset_frequency_mhz] [dict get $values offset_fronts]
} -result {1 {no valid ring at the offset point: invalid: period against eight delays} 0 3}

test bench-no-current {a V-to-I that gives no current fails before the ring runs} -body {
    lassign [offset_printed {list 0.0} {error "the ring ran"}] code problem values
    list $code $problem
} -result {1 {the V-to-I gives no current into the ring held in reset: '0.0'}}

test bench-garbled-current {a current that is no number fails} -body {
    lassign [offset_printed {list nan} {offset_ring {}}] code problem values
    list $code $problem
} -result {1 {the V-to-I gives no current into the ring held in reset: 'nan'}}

# THE DECKS ON A FAKE NGSPICE
# A script named ngspice, first on the path, stands in for the simulator. It writes
# the current of the operating point, or copies the data case of a ring run.
proc fake_ngspice {folder case} {
    set script "#!/bin/sh\necho 'Transient analysis time = 1.0'\n"
    append script "if grep -q '^.param operating=1' deck.sp; then echo 'control = 2.7e-08' > results.txt; exit 0; fi\n"
    if {$case ne ""} {append script "cp '$case' ring.data\n"}
    set path [makeFile $script ngspice $folder]
    file attributes $path -permissions 0755
}

proc fake_context {folder} {
    return [dict create header [file join $folder header.spice] netlist [file join $folder cells.spice] \
        dir $folder vdd 1.2 corner ff]
}

test operate-deck {the operating point holds the ring in reset at full supply and reads ICTRL} -setup {
    set folder [makeDirectory offset_operate]
    fake_ngspice $folder ""
    set saved $env(PATH)
    set env(PATH) $folder:$env(PATH)
} -body {
    set current [ring::offset_operate [fake_context $folder]]
    set deck [split [read_text [file join $folder operating deck.sp]] \n]
    list $current [string match "thyristor ring fed by the V-to-I*(operating)" [lindex $deck 0]] \
        [lsearch -all -inline -glob $deck ".param start_level=1"] [lsearch -all -inline -glob $deck ".param operating=1"] \
        [llength [lsearch -all -glob $deck ".include *cells/vtoi.spice\""]]
} -cleanup {
    set env(PATH) $saved
    removeDirectory offset_operate
} -result {2.7e-08 1 {{.param start_level=1}} {{.param operating=1}} 1}

test run-deck {the ring run feeds the ring from the V-to-I, with the length of the V-to-I's current} -setup {
    set folder [makeDirectory offset_deck]
    fake_ngspice $folder ""
    set saved $env(PATH)
    set env(PATH) $folder:$env(PATH)
} -body {
    catch {ring::offset_run [fake_context $folder] 27e-9}
    set deck [split [read_text [file join $folder offset deck.sp]] \n]
    set stop [dict get [cedryn::ring::timing 27e-9] stop]
    list [llength [lsearch -all -glob $deck "XVTOI vctrl iout ibias vtoi_vdd vss vtoi"]] \
        [llength [lsearch -all -glob $deck "IREF *"]] \
        [expr {[lindex [lsearch -all -inline -glob $deck ".param stop=*"] end] eq ".param stop=$stop"}] \
        [llength [lsearch -all -glob $deck ".param operating=1*"]]
} -cleanup {
    set env(PATH) $saved
    removeDirectory offset_deck
} -result {1 0 1 0}

test run-garbled {a garbled data file fails the run} -setup {
    set folder [makeDirectory offset_garbled]
    fake_ngspice $folder [file join $cases ring_garbled.data]
    set saved $env(PATH)
    set env(PATH) $folder:$env(PATH)
} -body {
    ring::offset_run [fake_context $folder] 27e-9
} -cleanup {
    set env(PATH) $saved
    removeDirectory offset_garbled
} -returnCodes error -match glob -result {*ring.data line 3: '0.5x' is not a number}

test operate-no-result {an operating point that writes no current fails} -setup {
    set folder [makeDirectory offset_no_result]
    set path [makeFile "#!/bin/sh\necho 'no results'\n" ngspice $folder]
    file attributes $path -permissions 0755
    set saved $env(PATH)
    set env(PATH) $folder:$env(PATH)
} -body {
    ring::offset_operate [fake_context $folder]
} -cleanup {
    set env(PATH) $saved
    removeDirectory offset_no_result
} -returnCodes error -match glob -result {ngspice in *operating wrote no results.txt}

cleanupTests
