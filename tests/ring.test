package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches ring.tcl]
set cases [file join $root tests cases]

# Edges of a ring with one front. delays holds the eight stage delays in the order
# the front meets them: stages 1 to 2, 2 to 3, 3 to 4 and 4 to 1 from the rising
# edge of stage 1, then the same four from its falling edge. A delay counts as a
# rise or a fall by the edge it ends on, so the fourth and eighth cross over.
proc one_front {delays periods {start 0.0}} {
    set stages {{} {} {} {}}
    set time $start
    set sense 1
    for {set period 0} {$period < $periods} {incr period} {
        foreach half {0 1} {
            lset stages 0 [concat [lindex $stages 0] [list [list $time $sense]]]
            foreach stage {1 2 3} {
                set time [expr {$time + [lindex $delays [expr {4 * $half + $stage - 1}]]}]
                lset stages $stage [concat [lindex $stages $stage] [list [list $time $sense]]]
            }
            set time [expr {$time + [lindex $delays [expr {4 * $half + 3}]]}]
            set sense [expr {-$sense}]
        }
    }
    return $stages
}

proc close_to {value expected {share 1e-9}} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

# EDGES
test edges-interpolated {an edge takes the mid-rail crossing, found between samples} -body {
    cedryn::ring::edges {0 1 2 3 4 5} {0 0 0.4 1.0 1.0 0.0} 1.0
} -result {{2.1666666666666665 1} {4.5 -1}}

test edges-glitch {a pulse that stays inside the band is no edge} -body {
    cedryn::ring::edges {0 1 2 3 4} {0 0.45 0.65 0.45 0} 1.0
} -result {}

test edges-start-high {a node that starts high gives no edge until it has been low} -body {
    cedryn::ring::edges {0 1 2 3} {1.0 1.0 0.0 1.0} 1.0
} -result {{1.5 -1} {2.5 1}}

# PERIOD AND DELAY
test measure-equal {equal delays give the period and the delay} -body {
    set result [cedryn::ring::measure [one_front [lrepeat 8 100e-9] 8] 0]
    list [dict get $result valid] [dict get $result fronts] \
        [close_to [dict get $result period] 800e-9] [close_to [dict get $result delay] 100e-9]
} -result {1 1 1 1}

test measure-stages-one-order {unequal stage delays, the slow stage first} -body {
    set delays {200e-9 100e-9 100e-9 100e-9 200e-9 100e-9 100e-9 100e-9}
    set result [cedryn::ring::measure [one_front $delays 8] 0]
    list [close_to [dict get $result period] 1000e-9] [close_to [dict get $result delay] 125e-9]
} -result {1 1}

test measure-stages-other-order {unequal stage delays, the slow stage last} -body {
    set delays {100e-9 100e-9 100e-9 200e-9 100e-9 100e-9 100e-9 200e-9}
    set result [cedryn::ring::measure [one_front $delays 8] 0]
    list [close_to [dict get $result period] 1000e-9] [close_to [dict get $result delay] 125e-9]
} -result {1 1}

test measure-rise-slower {rise and fall are told apart when the rise is slower} -body {
    set delays {140e-9 140e-9 140e-9 100e-9 100e-9 100e-9 100e-9 140e-9}
    set result [cedryn::ring::measure [one_front $delays 8] 0]
    list [close_to [dict get $result rise] 140e-9] [close_to [dict get $result fall] 100e-9]
} -result {1 1}

test measure-fall-slower {and when the fall is slower} -body {
    set delays {100e-9 100e-9 100e-9 140e-9 140e-9 140e-9 140e-9 100e-9}
    set result [cedryn::ring::measure [one_front $delays 8] 0]
    list [close_to [dict get $result rise] 100e-9] [close_to [dict get $result fall] 140e-9]
} -result {1 1}

test measure-three-fronts {three fronts give a third of the period and are no valid ring} -body {
    set stages {{} {} {} {}}
    foreach offset {0 1100e-9 2200e-9} {
        set front [one_front [lrepeat 8 100e-9] 10 $offset]
        for {set k 0} {$k < 4} {incr k} {
            lset stages $k [concat [lindex $stages $k] [lindex $front $k]]
        }
    }
    # Fronts alternate in sense, so the second front starts with a falling edge
    for {set k 0} {$k < 4} {incr k} {
        set merged {}
        foreach edge [lsort -real -index 0 [lindex $stages $k]] {lappend merged $edge}
        set sense 1
        set rebuilt {}
        foreach edge $merged {
            lappend rebuilt [list [lindex $edge 0] $sense]
            set sense [expr {-$sense}]
        }
        lset stages $k $rebuilt
    }
    set result [cedryn::ring::measure $stages 0]
    list [dict get $result valid] [dict get $result fronts]
} -result {0 3}

test measure-dead {a ring that never starts gives no figure} -body {
    set result [cedryn::ring::measure {{} {} {} {}} 0]
    list [dict get $result valid] [dict get $result fronts] [dict exists $result period] \
        [string match dead:* [dict get $result reason]]
} -result {0 0 0 1}

test measure-stops {a ring that stops inside the window gives no figure} -body {
    set stages [one_front [lrepeat 8 100e-9] 8]
    lset stages 2 [lrange [lindex $stages 2] 0 8]
    set result [cedryn::ring::measure $stages 0]
    list [dict get $result valid] [dict exists $result period] [string match dead:* [dict get $result reason]]
} -result {0 0 1}

test measure-release {edges before release are not counted} -body {
    set result [cedryn::ring::measure [one_front [lrepeat 8 100e-9] 8] 1e-6]
    dict get $result reason
} -result {dead: 6 rising edges of stage 1 after release, 7 needed}

test measure-stages {a list of other than four stages fails} -body {
    cedryn::ring::measure {{} {} {}} 0
} -returnCodes error -result {the ring has four stages, not 3}

# VALIDITY LIMIT
test valid-inside-high {a period just inside 8 delays plus 10 %} -body {
    cedryn::ring::valid [expr {880e-9 * 0.9999}] 100e-9
} -result 1

test valid-past-high {a period just past 8 delays plus 10 %} -body {
    cedryn::ring::valid [expr {880e-9 * 1.0001}] 100e-9
} -result 0

test valid-inside-low {a period just inside 8 delays less 10 %} -body {
    cedryn::ring::valid [expr {720e-9 * 1.0001}] 100e-9
} -result 1

test valid-past-low {a period just past 8 delays less 10 %} -body {
    cedryn::ring::valid [expr {720e-9 * 0.9999}] 100e-9
} -result 0

# TUNING RATIO
test ratio-valid {the ratio is the low-current delay over the high-current delay} -body {
    ring::ratio {valid 1 delay 2e-6} {valid 1 delay 80e-9}
} -result 25.0

test ratio-dead-low {a dead ring at Ictrl,min gives 0} -body {
    ring::ratio {valid 0 fronts 0} {valid 1 delay 80e-9}
} -result 0

test ratio-dead-high {a dead ring at Ictrl,max gives 0} -body {
    ring::ratio {valid 1 delay 2e-6} {valid 0 fronts 0}
} -result 0

# MEAN CURRENT
test mean-ramp {the mean of a ramp over part of the run} -body {
    close_to [cedryn::ring::mean {0 1 2} {0 1 2} 0.5 1.5] 1.0
} -result 1

test mean-step {a window that starts between samples} -body {
    close_to [cedryn::ring::mean {0 1 1 3} {1 1 3 3} 0.5 3] [expr {(0.5 * 1 + 2 * 3) / 2.5}]
} -result 1

test mean-outside {a window past the run fails} -body {
    cedryn::ring::mean {0 1 2} {0 1 2} 1 3
} -returnCodes error -result {window 1 to 3 lies outside the run}

# RUN FOLDER
test folder-fresh {a run's folder comes back empty where an earlier run left files} -setup {
    set parent [makeDirectory ring_folder]
    file mkdir [file join $parent step1 inner]
    makeFile "earlier run" run.log [file join $parent step1]
} -body {
    set folder [cedryn::ring::folder [dict create dir $parent] step1]
    list [expr {$folder eq [file join $parent step1]}] [file isdirectory $folder] \
        [glob -nocomplain -directory $folder *]
} -cleanup {
    removeDirectory ring_folder
} -result {1 1 {}}

test folder-bad-parent {a folder under a plain file fails} -setup {
    set parent [makeFile "not a folder" ring_parent]
} -body {
    cedryn::ring::folder [dict create dir $parent] step1
} -cleanup {
    removeFile ring_parent
} -returnCodes error -match glob -result {*not a directory*}

# NGSPICE OUTPUT
set vectors {v(xdut.o1) v(xdut.o2) v(xdut.o3) v(xdut.o4) i(vdd) i(vsense)}

test data-read {a wrdata file is read by vector name} -body {
    set data [cedryn::read_data [file join $cases ring_good.data] $vectors]
    list [dict get $data time] [dict get $data i(vsense)]
} -result {{0.0 1e-9 2e-9} {1e-7 1e-7 1.01e-7}}

test data-missing {a missing data file fails} -body {
    cedryn::read_data [file join $cases no_such.data] $vectors
} -returnCodes error -match glob -result {no ngspice data in *no_such.data}

test data-garbled {a field that is no number fails} -body {
    cedryn::read_data [file join $cases ring_garbled.data] $vectors
} -returnCodes error -match glob -result {*line 3: '0.5x' is not a number}

test data-short {a row with a field missing fails} -body {
    cedryn::read_data [file join $cases ring_short.data] $vectors
} -returnCodes error -match glob -result {*line 3: 6 fields, the header has 7}

test data-no-vector {a file without a probed node fails} -body {
    cedryn::read_data [file join $cases ring_good.data] {v(xdut.o5)}
} -returnCodes error -match glob -result {*no vector v(xdut.o5)}

test data-nan {a nan from ngspice fails} -body {
    cedryn::read_data [file join $cases ring_nan.data] $vectors
} -returnCodes error -match glob -result {*line 2: 'nan' is not a number}

test data-no-header {a file with no header fails} -body {
    cedryn::read_data [file join $cases ring_no_header.data] $vectors
} -returnCodes error -match glob -result {*first line is not a header of vector names}

test log-error {an error in the ngspice log fails the run} -setup {
    set folder [makeDirectory ring_error]
    file copy -force [file join $cases ring_error_log.txt] [file join $folder run.log]
    file copy -force [file join $cases ring_good.data] [file join $folder ring.data]
} -body {
    cedryn::ring::finish $folder {stop 2e-9} 0
} -cleanup {
    removeDirectory ring_error
} -returnCodes error -match glob -result {ngspice in *: Error: no such vector v(xdut.o1)}

test log-cut {a run that ends before its stop time fails} -setup {
    set folder [makeDirectory ring_cut]
    makeFile "Transient analysis time = 1.5" run.log $folder
    file copy -force [file join $cases ring_good.data] [file join $folder ring.data]
} -body {
    cedryn::ring::finish $folder {stop 3e-9} 0
} -cleanup {
    removeDirectory ring_cut
} -returnCodes error -match glob -result {ngspice in * stopped at 2e-9 s of 3e-9 s}

test log-exit {ngspice's own error exit fails the run} -setup {
    set folder [makeDirectory ring_exit]
    makeFile "Transient analysis time = 1.5" run.log $folder
    file copy -force [file join $cases ring_good.data] [file join $folder ring.data]
} -body {
    cedryn::ring::finish $folder {stop 2e-9} 1
} -cleanup {
    removeDirectory ring_exit
} -returnCodes error -match glob -result {ngspice in * exited with an error*}

test log-no-time {a log without the transient analysis time fails} -setup {
    set folder [makeDirectory ring_time]
    makeFile "Note: Simulation executed from .control section" run.log $folder
    file copy -force [file join $cases ring_good.data] [file join $folder ring.data]
} -body {
    cedryn::ring::finish $folder {stop 2e-9} 0
} -cleanup {
    removeDirectory ring_time
} -returnCodes error -match glob -result {ngspice in * gave no transient analysis time}

test environment-missing {a bench run outside signoff fails} -setup {
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] {unset env($name)}
} -body {
    ring::environment
} -cleanup {
    array set env $saved
} -returnCodes error -result {SIGNOFF_HEADER is not set; the bench runs under signoff}

test edges-garbled {an edge list with a broken line fails} -body {
    cedryn::ring::read_edges [file join $cases ring_garbled.edges]
} -returnCodes error -match glob -result {*line 3: not an edge: 2 1.5e-7 0}

# SEARCH FOR 1 MHZ
# A ring whose stage delay is 15 ns plus 30 fC over the current
proc model_ring {ictrl step} {
    set delay [expr {15e-9 + 30e-15 / $ictrl}]
    return [dict create valid 1 period [expr {8 * $delay}] delay $delay]
}

proc dead_ring {ictrl step} {
    return {valid 0 fronts 0 reason {dead: 0 rising edges of stage 1 after release, 7 needed}}
}

test search-converges {the search lands within its tolerance of 1 MHz} -body {
    set result [ring::search model_ring 300e-9]
    set expected [expr {30e-15 / (125e-9 - 15e-9)}]
    list [expr {abs([dict get $result period] / 1e-6 - 1) <= 0.005}] \
        [expr {abs([dict get $result ictrl] / $expected - 1) < 0.01}] [expr {[dict get $result steps] <= 6}]
} -result {1 1 1}

test search-from-below {the search also lands from a start far below} -body {
    set result [ring::search model_ring 10e-9]
    expr {abs([dict get $result period] / 1e-6 - 1) <= 0.005}
} -result 1

test search-dead {a dead ring gives no current figure} -body {
    ring::search dead_ring 300e-9
} -returnCodes error -match glob -result {no valid ring at 3e-07 A: dead:*}

proc slow_ring {ictrl step} {
    set delay [expr {200e-9 + 30e-15 / $ictrl}]
    return [dict create valid 1 period [expr {8 * $delay}] delay $delay]
}

test search-out-of-range {a ring slower than 1 MHz at Ictrl,max fails} -body {
    ring::search slow_ring 300e-9
} -returnCodes error -result {the ring is slower than 1 MHz at Ictrl,max}

# THE VCO BENCH
# The same stand-in ring, found at the PLL's 1.048576 MHz (a stage delay of 119.21 ns,
# 30 fC / 104.21 ns = 287.9 nA), and run 5 % of current either side of it
proc model_vco {name ictrl step} {
    model_ring $ictrl $step
}

test vco-points {the search's point at 1.048576 MHz and one run either side} -body {
    set points [ring::vco_points model_vco]
    set middle [dict get $points mid]
    list [expr {abs(1.0 / [dict get $middle period] / 1048576.0 - 1) <= 0.005}] \
        [expr {abs([dict get $middle ictrl] / 287.88e-9 - 1) < 0.01}] \
        [format %.4f [expr {[dict get $points low ictrl] / [dict get $middle ictrl]}]] \
        [format %.4f [expr {[dict get $points high ictrl] / [dict get $middle ictrl]}]] \
        [expr {[dict get $points low period] > [dict get $middle period] && [dict get $points high period] < [dict get $middle period]}]
} -result {1 1 0.9500 1.0500 1}

proc dead_side {name ictrl step} {
    if {$name eq "high"} {return {valid 0 fronts 0 reason {dead: 2 rising edges of stage 1 after release, 7 needed}}}
    model_ring $ictrl $step
}

test vco-dead-side {a dead ring at a side point fails the bench} -body {
    ring::vco_points dead_side
} -returnCodes error -match glob -result {no valid ring at * A: dead: 2 rising edges*}

test vco-search-aim {a search that can't reach the PLL's target names it} -body {
    ring::search slow_ring 300e-9 [expr {1.0 / 1048576.0}]
} -returnCodes error -result {the ring is slower than 1.04858 MHz at Ictrl,max}

# RING AGAINST THE STAGE BENCH
# The fixtures are the edges of the extracted ring at tt and 89 nA (startup bench,
# reset case) and the figures of the stage bench on the extracted stage at tt, both
# of the stage found by hand. One front passes eight stage delays a period.
test ring-against-stage {the ring's period is eight delays of the stage bench} -body {
    lassign [cedryn::ring::read_edges [file join $root tests fixtures ring_tt_89n.edges]] release stages
    set result [cedryn::ring::measure $stages $release]
    set handle [open [file join $root tests fixtures stage_delay_tt.txt]]
    set text [read $handle]
    close $handle
    if {![regexp {delay_ns_89n=([0-9.]+)} $text -> stage_ns]} {error "no 89 nA delay in the stage figures"}
    set ratio [expr {[dict get $result period] / (8 * $stage_ns * 1e-9)}]
    list [dict get $result valid] [expr {$ratio > 0.95 && $ratio < 1.05}]
} -result {1 1}

# A SLOW RING RUN ONCE MORE
proc slow_result {rising period} {
    set edges {}
    for {set k 0} {$k < $rising} {incr k} {
        lappend edges [list [expr {1e-6 + $k * $period}] 1] [list [expr {1e-6 + ($k + 0.5) * $period}] -1]
    }
    dict create valid 0 reason "dead: $rising rising edges of stage 1 after release, 7 needed" \
        release 0.5e-6 stages [list $edges {} {} {}]
}

test longer-slow {a ring still running when the run ends is run once more, long enough for its period} -body {
    set settings [cedryn::ring::settings 3e-7 reset]
    set longer [cedryn::ring::longer $settings [slow_result 6 2.4e-6] reset]
    set delay [expr {1.3 * 2.4e-6 / 8}]
    list [expr {[dict get $longer stop] > [dict get $settings stop]}] \
        [expr {abs([dict get $longer stop] - [dict get [cedryn::ring::timing 3e-7 $delay] stop]) < 1e-15}] \
        [dict get $longer preset]
} -result {1 1 1}

test longer-dead {a ring with fewer than three rising edges keeps its verdict} -body {
    cedryn::ring::longer [cedryn::ring::settings 3e-7 reset] [slow_result 2 2.4e-6] reset
} -result {}

test longer-fast {a ring that showed a period inside the expected one keeps its verdict} -body {
    cedryn::ring::longer [cedryn::ring::settings 3e-7 reset] [slow_result 6 1.0e-6] reset
} -result {}

test longer-valid {a valid ring is never run again} -body {
    cedryn::ring::longer [cedryn::ring::settings 3e-7 reset] [dict create valid 1 reason ""] reset
} -result {}

cleanupTests
