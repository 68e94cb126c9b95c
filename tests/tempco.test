package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root cedryn]
package require cedryn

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

cleanupTests
