package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches ring.tcl]
set cases [file join $root tests cases]

proc near {value expected {share 1e-9}} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

# SPREAD OVER THE SUPPLY
test spread-largest-low {the slowest point at 0.9 V} -body {
    near [ring::spread {0.9 130.0 1.0 125.0 1.1 123.0 1.2 122.0}] [expr {100.0 * 8 / 125}]
} -result 1

test spread-largest-high {the slowest point at 1.2 V} -body {
    near [ring::spread {0.9 120.0 1.0 125.0 1.1 128.0 1.2 135.0}] [expr {100.0 * 15 / 125}]
} -result 1

test spread-inner {the extremes need not be the ends of the sweep} -body {
    near [ring::spread {0.9 124.0 1.0 125.0 1.1 131.0 1.2 126.0}] [expr {100.0 * 7 / 125}]
} -result 1

test spread-reference {the spread is over the delay at 1.0 V, not the smallest or the largest} -body {
    near [ring::spread {0.9 100.0 1.0 110.0 1.1 115.0 1.2 120.0}] [expr {100.0 * 20 / 110}]
} -result 1

test spread-missing {a missing supply point fails} -body {
    ring::spread {0.9 130.0 1.0 125.0 1.2 122.0}
} -returnCodes error -result {no delay at 1.1 V}

test spread-no-reference {a missing 1.0 V reference fails} -body {
    ring::spread {0.9 130.0 1.1 123.0 1.2 122.0}
} -returnCodes error -result {no delay at 1.0 V}

test spread-garbled {a delay that is no number fails} -body {
    ring::spread {0.9 130.0 1.0 125.0 1.1 12x3.0 1.2 122.0}
} -returnCodes error -result {the delay at 1.1 V is not a positive number: '12x3.0'}

test spread-nan {a nan delay fails} -body {
    ring::spread {0.9 nan 1.0 125.0 1.1 123.0 1.2 122.0}
} -returnCodes error -result {the delay at 0.9 V is not a positive number: 'nan'}

test spread-zero {a zero delay fails} -body {
    ring::spread {0.9 130.0 1.0 0 1.1 123.0 1.2 122.0}
} -returnCodes error -result {the delay at 1.0 V is not a positive number: '0'}

test spread-extra {a point outside the four supplies fails} -body {
    ring::spread {0.9 130.0 1.0 125.0 1.1 123.0 1.2 122.0 1.3 121.0}
} -returnCodes error -result {delay at 0.9, 1.0, 1.1, 1.2, 1.3 V, where the row takes 0.9, 1.0, 1.1, 1.2 V}

# ICTRL OVER THE SUPPLY
# The limit is 0.2 % of ICTRL at 1.0 V, here 300 nA.
test control-past-high {ICTRL just past 0.2 % above} -body {
    ring::control_move {0.9 300e-9 1.0 300e-9 1.1 300e-9 1.2 300.603e-9}
} -returnCodes error -result {ICTRL moves by 0.201 % at 1.2 V against 1.0 V, more than 0.2 %}

test control-inside-high {ICTRL just inside 0.2 % above} -body {
    near [ring::control_move {0.9 300e-9 1.0 300e-9 1.1 300e-9 1.2 300.597e-9}] 0.199 1e-6
} -result 1

test control-past-low {ICTRL just past 0.2 % below} -body {
    ring::control_move {0.9 299.397e-9 1.0 300e-9 1.1 300e-9 1.2 300e-9}
} -returnCodes error -result {ICTRL moves by 0.201 % at 0.9 V against 1.0 V, more than 0.2 %}

test control-inside-low {ICTRL just inside 0.2 % below} -body {
    near [ring::control_move {0.9 299.403e-9 1.0 300e-9 1.1 300e-9 1.2 300e-9}] 0.199 1e-6
} -result 1

test control-worst-low {the larger move is found at 0.9 V} -body {
    near [ring::control_move {0.9 299.7e-9 1.0 300e-9 1.1 300e-9 1.2 300.15e-9}] 0.1 1e-6
} -result 1

test control-worst-high {and at 1.2 V} -body {
    near [ring::control_move {0.9 299.85e-9 1.0 300e-9 1.1 300e-9 1.2 300.3e-9}] 0.1 1e-6
} -result 1

test control-missing {a missing ICTRL point fails} -body {
    ring::control_move {0.9 300e-9 1.1 300e-9 1.2 300e-9}
} -returnCodes error -result {no ICTRL at 1.0 V}

test control-zero {an ICTRL of zero at 1.0 V fails} -body {
    ring::control_move {0.9 300e-9 1.0 0.0 1.1 300e-9 1.2 300e-9}
} -returnCodes error -result {the ICTRL at 1.0 V is not a positive number: '0.0'}

# ONE SUPPLY RUN ON A FAKE NGSPICE
# A script named ngspice, first on the path, stands in for the simulator. It leaves
# a log that passes and, with a data case, that case as the run's data.
proc fake_ngspice {folder case} {
    set script "#!/bin/sh\necho 'Transient analysis time = 1.0'\n"
    if {$case ne ""} {append script "cp '$case' ring.data\n"}
    set path [makeFile $script ngspice $folder]
    file attributes $path -permissions 0755
}

proc fake_context {folder} {
    return [dict create header [file join $folder header.spice] netlist [file join $folder cells.spice] \
        dir $folder vdd 0.9 corner ss]
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

test run-garbled {a garbled data file fails the run} -setup {
    set folder [makeDirectory supply_garbled]
    fake_ngspice $folder [file join $cases ring_garbled.data]
    set saved $env(PATH)
    set env(PATH) $folder:$env(PATH)
} -body {
    ring::supply_run [fake_context $folder] 0.9 300e-9 v0p9
} -cleanup {
    set env(PATH) $saved
    removeDirectory supply_garbled
} -returnCodes error -match glob -result {*ring.data line 3: '0.5x' is not a number}

test run-no-data {a run that leaves no data file fails} -setup {
    set folder [makeDirectory supply_no_data]
    fake_ngspice $folder ""
    set saved $env(PATH)
    set env(PATH) $folder:$env(PATH)
} -body {
    ring::supply_run [fake_context $folder] 0.9 300e-9 v0p9
} -cleanup {
    set env(PATH) $saved
    removeDirectory supply_no_data
} -returnCodes error -match glob -result {no ngspice data in *v0p9/ring.data}

test run-short {a data file with a field missing fails} -setup {
    set folder [makeDirectory supply_short]
    fake_ngspice $folder [file join $cases ring_short.data]
    set saved $env(PATH)
    set env(PATH) $folder:$env(PATH)
} -body {
    ring::supply_run [fake_context $folder] 1.2 300e-9 v1p2
} -cleanup {
    set env(PATH) $saved
    removeDirectory supply_short
} -returnCodes error -match glob -result {*ring.data line 3: 6 fields, the header has 7}

test run-deck {the run's deck sweeps the ring's supply and leaves the mirror at 1.0 V} -setup {
    set folder [makeDirectory supply_deck]
    fake_ngspice $folder ""
    set saved $env(PATH)
    set env(PATH) $folder:$env(PATH)
} -body {
    catch {ring::supply_run [fake_context $folder] 1.1 300e-9 v1p1}
    set deck [split [read_text [file join $folder v1p1 deck.sp]] \n]
    list [string match "thyristor ring at one ring supply*(v1p1)" [lindex $deck 0]] \
        [lindex [lsearch -all -inline -glob $deck ".param supply=*"] end] \
        [lsearch -all -inline -glob $deck ".param mirror_vdd=*"] \
        [llength [lsearch -all -glob $deck "VDD vdd 0 pwl(*{supply})"]] \
        [llength [lsearch -all -glob $deck "VMIRROR vmirror 0 pwl(*{mirror_vdd})"]]
} -cleanup {
    set env(PATH) $saved
    removeDirectory supply_deck
} -result {1 {.param supply=1.1} {{.param mirror_vdd=1.0}} 1 1}

# THE BENCH ON A MODEL RING
# A ring whose stage delay is 15 ns plus 30 fC over the current, scaled by the
# supply. broken names a supply where the ring is dead or invalid, and shift moves
# ICTRL at 1.2 V by that share.
proc model_ring {broken shift supply ictrl name} {
    set scale [dict get {0.9 1.04 1.0 1.0 1.1 0.98 1.2 0.97} $supply]
    set delay [expr {(15e-9 + 30e-15 / $ictrl) * $scale}]
    set result [dict create valid 1 fronts 1 rising 12 cpu 1.0 length 20e-6 period [expr {8 * $delay}] \
        delay $delay rise $delay fall $delay control $ictrl supply 1e-6]
    if {$supply == 1.2} {dict set result control [expr {$ictrl * (1 + $shift)}]}
    if {$supply == [lindex $broken 0]} {
        switch -- [lindex $broken 1] {
            dead {set result {valid 0 fronts 0 rising 2 cpu 1.0 reason {dead: 2 rising edges of stage 1 after release, 7 needed}}}
            invalid {
                dict set result valid 0
                dict set result fronts 3
                dict set result period [expr {8 * $delay / 3}]
                dict set result reason "invalid: period against eight delays"
            }
        }
    }
    return $result
}

# Runs the bench and keeps what it prints, so a test can tell whether the figure came out
proc printed {runner} {
    rename ring::value saved_value
    proc ring::value {name value} {lappend ::printed $name $value}
    set ::printed {}
    set code [catch {ring::supply_bench $runner} problem]
    rename ring::value {}
    rename saved_value ring::value
    return [list $code $problem $::printed]
}

test bench-model {the bench prints the spread of the model ring} -body {
    lassign [printed {model_ring {} 0}] code problem values
    list $code [near [dict get $values delay_change_pct] [expr {100.0 * (1.04 - 0.97) / 1.0}] 1e-6] \
        [dict get $values v0p9_spare_edges]
} -result {0 1 5}

test bench-dead {a dead ring at 1.2 V gives an error and no figure} -body {
    lassign [printed {model_ring {1.2 dead} 0}] code problem values
    list $code $problem [dict exists $values delay_change_pct] [dict get $values v1p2_valid]
} -result {1 {no valid ring at 1.2 V: dead: 2 rising edges of stage 1 after release, 7 needed} 0 0}

test bench-invalid {an invalid ring at 0.9 V gives an error and no figure} -body {
    lassign [printed {model_ring {0.9 invalid} 0}] code problem values
    list $code $problem [dict exists $values delay_change_pct] [dict get $values v0p9_fronts]
} -result {1 {no valid ring at 0.9 V: invalid: period against eight delays} 0 3}

test bench-control {ICTRL moving past 0.2 % gives an error and no figure} -body {
    lassign [printed {model_ring {} 0.0025}] code problem values
    list $code $problem [dict exists $values delay_change_pct]
} -result {1 {ICTRL moves by 0.25 % at 1.2 V against 1.0 V, more than 0.2 %} 0}

# THE BENCH AT SS AGAINST A HAND CALCULATION
# The fixture is what the bench printed at ss on the extracted ring in a sign-off
# run (its first line names the run). There the
# slowest point is 0.9 V and the fastest 1.2 V, and the figure is taken over the
# delay at 1.0 V. Printed values carry six digits, hence the tolerance.
test fixture-ss {the bench's figure at ss is (d 0.9 V - d 1.2 V) / d 1.0 V of its printed delays} -body {
    set text [read_text [file join $root tests fixtures supply_ss.txt]]
    foreach name {v0p9_delay_ns v1p0_delay_ns v1p1_delay_ns v1p2_delay_ns delay_change_pct} {
        if {![regexp -line "^$name = (\\S+)$" $text -> value($name)]} {error "no $name in the fixture"}
    }
    set d09 $value(v0p9_delay_ns)
    set d10 $value(v1p0_delay_ns)
    set d11 $value(v1p1_delay_ns)
    set d12 $value(v1p2_delay_ns)
    set hand [expr {100.0 * ($d09 - $d12) / $d10}]
    list [expr {$d09 > $d10 && $d10 > $d11 && $d11 > $d12}] [near $value(delay_change_pct) $hand 1e-3]
} -result {1 1}

cleanupTests
