package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches ring.tcl]

proc near {value expected {share 1e-9}} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

# Delays in ns at -40, 0, 27, 60 and 85 C
proc delays {d1 d2 d3 d4 d5} {
    return [dict create -40 $d1 0 $d2 27 $d3 60 $d4 85 $d5]
}

# SLOPE PICK
test slope-each {each slope runs between neighbours, over the delay at 27 C, with its sign} -body {
    set result [cedryn::tempco [delays 104.0 102.0 100.0 101.0 101.5]]
    set found {}
    foreach slope [dict get $result slopes] {
        lassign $slope from to ppm
        lappend found $from $to [format %.4f $ppm]
    }
    set found
} -result [list -40 0 [format %.4f [expr {-2e6 / 40 / 100}]] 0 27 [format %.4f [expr {-2e6 / 27 / 100}]] \
    27 60 [format %.4f [expr {1e6 / 33 / 100}]] 60 85 [format %.4f [expr {0.5e6 / 25 / 100}]]]

test slope-largest-first {the steepest slope first, falling} -body {
    set result [cedryn::tempco [delays 130.0 110.0 100.0 95.0 90.0]]
    list [near [dict get $result ppm_per_c] [expr {20e6 / 40 / 100}]] [dict get $result between]
} -result {1 {-40 0}}

test slope-largest-last {the steepest slope last, falling} -body {
    set result [cedryn::tempco [delays 104.0 102.0 100.0 98.0 90.0]]
    list [near [dict get $result ppm_per_c] [expr {8e6 / 25 / 100}]] [dict get $result between]
} -result {1 {60 85}}

test slope-sign-rising-wins {a rising slope larger than every falling one wins} -body {
    set result [cedryn::tempco [delays 101.0 100.5 100.0 106.6 107.0]]
    list [near [dict get $result ppm_per_c] [expr {6.6e6 / 33 / 100}]] [dict get $result between]
} -result {1 {27 60}}

test slope-sign-falling-wins {a falling slope larger than a rising one wins, by magnitude} -body {
    set result [cedryn::tempco [delays 99.0 99.5 100.0 93.4 94.0]]
    list [near [dict get $result ppm_per_c] [expr {6.6e6 / 33 / 100}]] [dict get $result between]
} -result {1 {27 60}}

test slope-reference {the slope is over the delay at 27 C, not at either end of the step} -body {
    set result [cedryn::tempco [delays 200.0 120.0 100.0 100.0 100.0]]
    near [dict get $result ppm_per_c] [expr {80e6 / 40 / 100}]
} -result 1

test slope-order {the points may come in any order} -body {
    set result [cedryn::tempco {85 90.0 27 100.0 -40 130.0 60 95.0 0 110.0}]
    near [dict get $result ppm_per_c] [expr {20e6 / 40 / 100}]
} -result 1

# AROUND THE ROW'S 1000 PPM/C
# 25 ns over the 25 C from 60 to 85 C on 1000 ns is exactly 1000 ppm/C
test slope-past-limit {a slope just past 1000 ppm/C reads just past it} -body {
    set result [cedryn::tempco [delays 1000.0 1000.0 1000.0 1000.0 1025.025]]
    list [expr {[dict get $result ppm_per_c] > 1000}] [near [dict get $result ppm_per_c] 1001.0 1e-9]
} -result {1 1}

test slope-inside-limit {a slope just inside 1000 ppm/C reads just inside it} -body {
    set result [cedryn::tempco [delays 1000.0 1000.0 1000.0 1000.0 974.975]]
    list [expr {[dict get $result ppm_per_c] < 1000}] [near [dict get $result ppm_per_c] 1001.0 1e-9]
} -result {0 1}

test slope-inside-limit-falling {and a falling one just inside reads inside} -body {
    set result [cedryn::tempco [delays 1000.0 1000.0 1000.0 1000.0 975.025]]
    list [expr {[dict get $result ppm_per_c] < 1000}] [near [dict get $result ppm_per_c] 999.0 1e-9]
} -result {1 1}

# MISSING AND GARBLED POINTS
test slope-missing {a missing temperature point fails} -body {
    cedryn::tempco {-40 120.0 0 110.0 27 100.0 85 90.0}
} -returnCodes error -result {no delay at 60 C}

test slope-no-reference {a missing 27 C point fails} -body {
    cedryn::tempco {-40 120.0 0 110.0 60 95.0 85 90.0}
} -returnCodes error -result {no delay at 27 C}

test slope-extra {a point outside the row's temperatures fails} -body {
    cedryn::tempco {-40 120.0 0 110.0 27 100.0 60 95.0 85 90.0 125 80.0}
} -returnCodes error -result {delays at -40, 0, 27, 60, 85, 125 C, where the row takes -40, 0, 27, 60, 85 C}

test slope-garbled {a delay that is no number fails} -body {
    cedryn::tempco [delays 120.0 110.0 1x0.0 95.0 90.0]
} -returnCodes error -result {the delay at 27 C is not a positive number: '1x0.0'}

test slope-nan {a nan delay fails} -body {
    cedryn::tempco [delays 120.0 nan 100.0 95.0 90.0]
} -returnCodes error -result {the delay at 0 C is not a positive number: 'nan'}

test slope-zero {a zero delay, as a dead ring might leave, fails} -body {
    cedryn::tempco [delays 120.0 110.0 100.0 0 90.0]
} -returnCodes error -result {the delay at 60 C is not a positive number: '0'}

test slope-temperature-garbled {a temperature that is no number fails} -body {
    cedryn::tempco {-40 120.0 0 110.0 27 100.0 60C 95.0 85 90.0}
} -returnCodes error -result {temperature '60C' is not a number}

# THE BENCH ON STAND-INS
# The stand-in mirror gives its reference times a gain that moves by 0.1 % every
# 10 C, and the stand-in ring's delay is 100 ns at 300 nA and 27 C, falling 0.2 %
# a degree, with 1/ICTRL scaling.
proc gain {temperature} {
    expr {1 + 0.001 * ($temperature - 27) / 10.0}
}

proc stand_in_delay {temperature ictrl} {
    expr {100e-9 * (300e-9 / $ictrl) * (1 - 0.002 * ($temperature - 27))}
}

proc ring_result {delay control} {
    dict create cpu 1.0 valid 1 fronts 1 period [expr {8 * $delay}] delay $delay rise $delay \
        fall $delay length [expr {80 * $delay}] control $control supply 1e-6 current [expr {1e-6 + $control}]
}

proc stand_in_search {} {
    set ictrl 300e-9
    dict create ictrl $ictrl steps 2 spent 2.0 result [ring_result [stand_in_delay 27 $ictrl] $ictrl]
}

proc stand_in_mirror {temperature ictrl name} {
    expr {$ictrl * [gain $temperature]}
}

# moves holds temperature -> a share by which ICTRL of a ring run is off, and dead the
# temperature whose ring hangs
proc stand_in_ring {moves dead temperature ictrl name} {
    if {$temperature == $dead} {
        return {cpu 1.0 valid 0 fronts 0 reason {dead: 0 rising edges of stage 1 after release, 7 needed}}
    }
    set control [expr {$ictrl * [gain $temperature]}]
    if {[dict exists $moves $temperature]} {set control [expr {$control * (1 + [dict get $moves $temperature])}]}
    ring_result [stand_in_delay $temperature $control] $control
}

# Runs the bench and keeps what it prints; an error comes back as the error
proc run_bench {{moves {}} {dead none} {mirror stand_in_mirror}} {
    rename ring::value saved_value
    proc ring::value {name value} {lappend ::printed $name $value}
    set ::printed {}
    set failed [catch {ring::tempco_bench stand_in_search $mirror [list stand_in_ring $moves $dead]} problem]
    rename ring::value {}
    rename saved_value ring::value
    if {$failed} {error $problem}
    return $::printed
}

test bench-figure {the figure is the largest slope at the 1 MHz current, 2000 ppm/C here} -body {
    set figures [run_bench]
    list [near [dict get $figures ppm_per_c] 2000 1e-4] [near [dict get $figures min_ppm_per_c] 2000 1e-4] \
        [near [dict get $figures point_tm40_delay_ns] [expr {100 * (1 + 0.002 * 67)}] 1e-3]
} -result {1 1 1}

test bench-held {the mirror's reference is moved so the current stays at its 27 C value} -body {
    set figures [run_bench]
    list [near [dict get $figures point_t85_reference_na] [expr {300 / [gain 85]}] 3e-4] \
        [near [dict get $figures point_t85_ictrl_na] 300 3e-4] [expr {[dict get $figures point_ictrl_move_pct] < 0.03}]
} -result {1 1 1}

test bench-move-past {ICTRL of a ring run just past 0.2 % from its 27 C value gives no figure} -body {
    run_bench {60 0.00205}
} -returnCodes error -match glob -result {ICTRL moves by 0.2* % at 60 C against 27 C, more than 0.2 %}

test bench-move-inside {just inside 0.2 % it gives the figure} -body {
    set figures [run_bench {60 0.00195}]
    list [expr {[dict get $figures point_ictrl_move_pct] < 0.2}] [dict exists $figures ppm_per_c]
} -result {1 1}

test bench-move-below {and a move below the 27 C value counts the same} -body {
    run_bench {-40 -0.00205}
} -returnCodes error -match glob -result {ICTRL moves by 0.2* % at -40 C against 27 C, more than 0.2 %}

test bench-dead {a dead ring at one temperature gives no figure} -body {
    list [catch {run_bench {} 60} problem] $problem [dict exists $::printed ppm_per_c] [dict get $::printed point_t60_valid]
} -match glob -result {1 {no valid ring at 60 C and *: dead: 0 rising edges*} 0 0}

test bench-dead-cold {and so does a dead ring at -40 C, the first point of a current} -body {
    list [catch {run_bench {} -40} problem] $problem [dict exists $::printed ppm_per_c]
} -match glob -result {1 {no valid ring at -40 C and *} 0}

proc flat_mirror {temperature ictrl name} {
    if {$temperature == 27} {return $ictrl}
    return 250e-9
}

test bench-mirror-stuck {a reference search that can't reach the 27 C current fails} -body {
    run_bench {} none flat_mirror
} -returnCodes error -match glob -result {the mirror's reference found no current within 0.02 % of 3e-07 A after 4 steps}

proc garbled_mirror {temperature ictrl name} {
    if {$temperature == 27} {return $ictrl}
    return nan
}

test bench-mirror-garbled {a mirror current that is no number fails} -body {
    run_bench {} none garbled_mirror
} -returnCodes error -match glob -result {the mirror gives no current at a reference of *: 'nan'}

# HEADER AT ANOTHER TEMPERATURE
test header-temperature {the header's one .temp line is replaced} -body {
    set folder [makeDirectory header_case]
    set header [makeFile "* tt\n.include models.spice\n.temp 27\n.param vdd=1.0" header.spice $folder]
    set context [ring::temperature_context [dict create header $header dir $folder] -40]
    set handle [open [dict get $context header]]
    set text [read $handle]
    close $handle
    removeDirectory header_case
    string trim $text
} -result "* tt\n.include models.spice\n.temp -40\n.param vdd=1.0"

test header-no-temperature {a header without a .temp line fails} -body {
    set folder [makeDirectory header_case]
    set header [makeFile "* tt\n.param vdd=1.0" header.spice $folder]
    set code [catch {ring::temperature_context [dict create header $header dir $folder] 85} problem]
    removeDirectory header_case
    list $code $problem
} -result {1 {the corner's header holds 0 .temp lines, where one was expected}}

test header-two-temperatures {a header with two .temp lines fails} -body {
    set folder [makeDirectory header_case]
    set header [makeFile "* tt\n.temp 27\n.temp 30" header.spice $folder]
    set code [catch {ring::temperature_context [dict create header $header dir $folder] 85} problem]
    removeDirectory header_case
    list $code $problem
} -result {1 {the corner's header holds 2 .temp lines, where one was expected}}

# THE HELD-CURRENT RUN ON A STAND-IN NGSPICE
# A script named ngspice, first on the path, writes the given results.txt and log
proc on_ngspice {results log body} {
    global env
    set folder [makeDirectory stand_in_ngspice]
    set path [makeFile "#!/bin/sh\nprintf '%s\\n' '$log' \nprintf '%s\\n' '$results' > results.txt\n" ngspice $folder]
    file attributes $path -permissions 0755
    set saved $env(PATH)
    set env(PATH) $folder:$env(PATH)
    set header [makeFile "* tt\n.temp 27" header.spice $folder]
    set context [dict create header $header netlist $header dir $folder vdd 1.0 corner tt]
    set failed [catch {uplevel 1 [list apply [list {context} $body] $context]} result]
    set env(PATH) $saved
    removeDirectory stand_in_ngspice
    return -code [expr {$failed ? "error" : "ok"}] $result
}

test control-run-good {the held current is read from results.txt} -body {
    on_ngspice "control = 3.32855E-07" "Note: done" {ring::control_run $context held 333e-9}
} -result 3.32855E-07

test control-run-garbled {a garbled result fails} -body {
    on_ngspice "control = 3.3x" "Note: done" {ring::control_run $context held 333e-9}
} -returnCodes error -match glob -result {*results.txt line 1 is not 'name = number': control = 3.3x}

test control-run-missing {a run that gives no current fails} -body {
    on_ngspice "other = 1" "Note: done" {ring::control_run $context held 333e-9}
} -returnCodes error -match glob -result {ngspice in * gave no control}

test control-run-error {an ngspice error fails} -body {
    on_ngspice "control = 3.3e-7" "Error: no such vector i(vsense)" {ring::control_run $context held 333e-9}
} -returnCodes error -match glob -result {ngspice in *: Error: no such vector i(vsense)}

cleanupTests
