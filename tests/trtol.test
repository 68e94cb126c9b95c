package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches ring.tcl]
set cases [file join $root tests cases]

# Edges of a ring with one front and equal stage delays, one period after another
# from periods, each starting at a rising edge of stage 1
proc even_ring {periods} {
    set stages {{} {} {} {}}
    set time 0.0
    foreach period $periods {
        foreach half {0 1} sense {1 -1} {
            for {set stage 0} {$stage < 4} {incr stage} {
                set edge [expr {$time + (4 * $half + $stage) * $period / 8.0}]
                lset stages $stage [concat [lindex $stages $stage] [list [list $edge $sense]]]
            }
        }
        set time [expr {$time + $period}]
    }
    return $stages
}

proc close_to {value expected {share 1e-9}} {
    expr {abs($value / $expected - 1) <= $share}
}

# CHOICE
test choice-inside {a trtol just inside 0.1 % is kept} -body {
    dict get [ring::tolerance_choice {0.01 1.0e6 0.03 1.00099e6 0.1 1.00101e6}] trtol
} -result 0.03

test choice-past {a trtol just past 0.1 % is not} -body {
    dict get [ring::tolerance_choice {0.01 1.0e6 0.03 1.00101e6}] trtol
} -result 0.01

test choice-past-below {a frequency just past 0.1 % below the reference counts the same} -body {
    list [dict get [ring::tolerance_choice {0.01 1.0e6 0.03 0.99901e6}] trtol] \
        [dict get [ring::tolerance_choice {0.01 1.0e6 0.03 0.99899e6}] trtol]
} -result {0.03 0.01}

test choice-all-agree {the largest trtol is kept when every trtol agrees} -body {
    dict get [ring::tolerance_choice {0.01 1.0e6 0.1 1.0002e6 1 1.0005e6 3 0.9995e6}] trtol
} -result 3

test choice-gap-first {a trtol that agrees after one that does not is not kept} -body {
    dict get [ring::tolerance_choice {0.01 1.0e6 0.03 1.002e6 0.1 1.0005e6}] trtol
} -result 0.01

test choice-gap-last {with the two frequencies the other way round the middle trtol is kept} -body {
    dict get [ring::tolerance_choice {0.01 1.0e6 0.03 1.0005e6 0.1 1.002e6}] trtol
} -result 0.03

test choice-key-order {runs given from the largest trtol down give the same choice} -body {
    list [dict get [ring::tolerance_choice {0.1 1.002e6 0.03 1.0005e6 0.01 1.0e6}] trtol] \
        [dict get [ring::tolerance_choice {0.1 1.0005e6 0.03 1.002e6 0.01 1.0e6}] trtol]
} -result {0.03 0.01}

test choice-deviations {the deviations are signed shares of the smallest trtol's frequency} -body {
    set deviations [dict get [ring::tolerance_choice {0.1 0.999e6 0.01 1.0e6 0.3 1.002e6}] deviations]
    list [dict keys $deviations] [expr {[dict get $deviations 0.01] == 0}] \
        [close_to [dict get $deviations 0.1] -0.001] [close_to [dict get $deviations 0.3] 0.002]
} -result {{0.01 0.1 0.3} 1 1 1}

test choice-single {a single run decides nothing} -body {
    ring::tolerance_choice {0.01 1.0e6}
} -returnCodes error -result {the tolerance study needs at least two trtol values}

test choice-garbled-frequency {a frequency that is no number fails} -body {
    ring::tolerance_choice {0.01 1.0e6 0.03 1.0e6x}
} -returnCodes error -result {the frequency at trtol=0.03 is not a positive number: '1.0e6x'}

test choice-nan-frequency {a nan frequency fails} -body {
    ring::tolerance_choice {0.01 nan 0.03 1.0e6}
} -returnCodes error -result {the frequency at trtol=0.01 is not a positive number: 'nan'}

test choice-zero-frequency {a zero frequency fails} -body {
    ring::tolerance_choice {0.01 1.0e6 0.03 0}
} -returnCodes error -result {the frequency at trtol=0.03 is not a positive number: '0'}

test choice-garbled-trtol {a trtol that is no number fails} -body {
    ring::tolerance_choice {0.01 1.0e6 O.1 1.0e6}
} -returnCodes error -result {the trtol 'O.1' is not a positive number}

# TRTOL IN EFFECT
test applied-fewer {fewer time points at the largest trtol pass} -body {
    ring::tolerance_applied {0.01 30026 0.1 16083 3 8149}
} -result {}

test applied-same {as many time points at the largest trtol as at the smallest fail} -body {
    ring::tolerance_applied {0.01 30026 0.1 30026 3 30026}
} -returnCodes error -result {trtol=3 took 30026 time points and trtol=0.01 30026, so the trtol of the runs did not change}

test applied-garbled {a count that is no whole number fails} -body {
    ring::tolerance_applied {0.01 30026 3 81.5}
} -returnCodes error -result {the time point count at trtol=3 is not a positive whole number: '81.5'}

# LOCK CURRENT
test lock-current {the lock current at tt comes from design/pll.tcl} -body {
    set current [ring::lock_current [file join $root design pll.tcl]]
    expr {$current > 400e-9 && $current < 550e-9}
} -result 1

test lock-missing {a missing design/pll.tcl fails} -body {
    ring::lock_current [file join $cases trtol_pll_absent.tcl]
} -returnCodes error -match glob -result {*trtol_pll_absent.tcl can't be read; cedryn pll writes it}

test lock-garbled {a lock current that is no number fails} -body {
    ring::lock_current [file join $cases trtol_pll_garbled.tcl]
} -returnCodes error -match glob -result {the lock current at tt in * is not a current of the control range: '3.66e-7x'}

test lock-no-tt {a file without the tt inputs fails} -body {
    ring::lock_current [file join $cases trtol_pll_no_tt.tcl]
} -returnCodes error -match glob -result {*trtol_pll_no_tt.tcl holds no lock current at tt}

test lock-check-inside {a reference just inside 1 % of the PLL's target passes} -body {
    list [ring::lock_check [expr {1048576.0 * 1.0099}]] [ring::lock_check [expr {1048576.0 * 0.9901}]]
} -result {{} {}}

test lock-check-past {a reference just past 1 % of the PLL's target fails} -body {
    ring::lock_check [expr {1048576.0 * 1.0101}]
} -returnCodes error -match glob -result {the ring runs at * Hz at the lock current, more than 1 % from 1048576 Hz;*}

test lock-check-past-below {and just past 1 % below} -body {
    ring::lock_check [expr {1048576.0 * 0.9899}]
} -returnCodes error -match glob -result {the ring runs at * Hz at the lock current, more than 1 % from*}

# TEN PERIODS
test run-length {a run holds the settling periods, ten periods and one to spare, with the slack} -body {
    set short [cedryn::ring::timing 366e-9]
    set long [cedryn::ring::timing 366e-9 {} 10]
    set delay [cedryn::ring::expected_delay 366e-9]
    list [close_to [expr {[dict get $long stop] - [dict get $long release]}] [expr {(3 + 10 + 1) * 8 * $delay * 1.3}]] \
        [close_to [expr {[dict get $short stop] - [dict get $short release]}] [expr {(3 + 3 + 1) * 8 * $delay * 1.3}]] \
        [expr {[dict get $long step] == [dict get $short step]}]
} -result {1 1 1}

test ten-periods {the period is the mean of exactly the ten periods after the settling ones} -body {
    set periods [concat [lrepeat 3 1.2e-6] [lrepeat 9 1.0e-6] 1.09e-6 [lrepeat 3 0.8e-6]]
    set result [cedryn::ring::measure [even_ring $periods] -1e-9 10]
    list [dict get $result valid] [close_to [dict get $result period] 1.009e-6] \
        [close_to [dict get $result delay] [expr {1.009e-6 / 8}]]
} -result {1 1 1}

test three-periods {without a window the period stays the mean of three} -body {
    set periods [concat [lrepeat 3 1.2e-6] [lrepeat 9 1.0e-6] 1.09e-6 [lrepeat 3 0.8e-6]]
    close_to [dict get [cedryn::ring::measure [even_ring $periods] -1e-9] period] 1.0e-6
} -result 1

test ten-periods-short {a run one rising edge short of ten periods is dead} -body {
    set stages [even_ring [lrepeat 13 1.0e-6]]
    dict get [cedryn::ring::measure $stages -1e-9 10] reason
} -result {dead: 13 rising edges of stage 1 after release, 14 needed}

# BENCH
# A stand-in run: the ring's frequency at each trtol, with fewer time points as trtol grows
proc stand_in {frequencies trtol} {
    set period [expr {1.0 / [dict get $frequencies $trtol]}]
    return [dict create valid 1 fronts 1 period $period delay [expr {$period / 8}] \
        rise [expr {$period / 8}] fall [expr {$period / 8}] cpu [expr {10.0 / (1 + $trtol)}] \
        length [expr {24 * $period}] points [expr {int(30000 / (1 + 3 * $trtol))}] step 3.08e-9]
}

proc stand_in_frequencies {} {
    set frequencies [dict create]
    foreach trtol {0.01 0.03 0.1 0.3 1 3} share {0 0.0002 0.0006 0.0012 0.004 0.006} {
        dict set frequencies $trtol [expr {1.0479e6 * (1 + $share)}]
    }
    return $frequencies
}

test bench-choice {the bench prints the largest trtol inside 0.1 %} -body {
    ring::tolerance_bench [list stand_in [stand_in_frequencies]] 366e-9
} -match glob -output "ictrl_set_na = 366\n*cap_ns = 3.08\n*trtol0p3_deviation_pct = 0.12\ntrtol1_deviation_pct = 0.4\ntrtol3_deviation_pct = 0.6\ntrtol = 0.1\n"

proc stand_in_failing {frequencies failing reason trtol} {
    set result [stand_in $frequencies $trtol]
    if {$trtol == $failing} {dict set result valid 0; dict set result reason $reason}
    return $result
}

test bench-dead {a dead ring at any trtol fails the bench} -body {
    ring::tolerance_bench [list stand_in_failing [stand_in_frequencies] 0.3 \
        {dead: 5 rising edges of stage 1 after release, 14 needed}] 366e-9
} -returnCodes error -match glob -output * -result {no valid ring at trtol=0.3: dead: 5 rising edges*}

test bench-invalid {an invalid ring at any trtol fails the bench} -body {
    ring::tolerance_bench [list stand_in_failing [stand_in_frequencies] 3 \
        {invalid: period 3.1e-07 s against eight delays 9.5e-07 s}] 366e-9
} -returnCodes error -match glob -output * -result {no valid ring at trtol=3: invalid:*}

test bench-stale {a reference off the PLL's target fails the bench} -body {
    set frequencies [dict map {trtol frequency} [stand_in_frequencies] {expr {$frequency * 1.02}}]
    ring::tolerance_bench [list stand_in $frequencies] 366e-9
} -returnCodes error -match glob -output * -result {the ring runs at * Hz at the lock current*}

# RECORDED RUN
# The printed lines of the trtol bench on the extracted ring at tt (signoff sim
# signoff/thyristor_ring.toml trtol --corner tt with the code of 538e488, the stage as
# mended for the supply row). The choice made again from its frequencies must be the
# trtol it printed.
proc printed {path} {
    set handle [open $path]
    set values [dict create]
    foreach line [split [string trim [read $handle]] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {error "$path: not a figure: $line"}
        dict set values $name $value
    }
    close $handle
    return $values
}

test recorded-choice {the recorded run's frequencies give its printed trtol and deviations} -body {
    set values [printed [file join $root tests fixtures trtol_tt.txt]]
    set runs [dict create]
    foreach trtol $ring::tolerances {
        dict set runs $trtol [dict get $values [ring::tolerance_name $trtol]_frequency_mhz]
    }
    set choice [ring::tolerance_choice $runs]
    set agree 1
    dict for {trtol deviation} [dict get $choice deviations] {
        # six printed digits of two frequencies leave up to 1e-5 of the deviation
        if {abs(100 * $deviation - [dict get $values [ring::tolerance_name $trtol]_deviation_pct]) > 1e-3} {set agree 0}
    }
    list [dict get $choice trtol] [dict get $values trtol] $agree
} -result {0.1 0.1 1}

cleanupTests
