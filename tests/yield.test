package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches ring.tcl]
set cases [file join $root tests cases]

# Edges of OUT from its first rising edge, one rising edge a period and a falling
# edge half way, and OUTB's edges of the other sense a little later
proc out_edges {first periods} {
    set edges {}
    set time $first
    foreach period $periods {
        lappend edges [list $time 1] [list [expr {$time + $period / 2.0}] -1]
        set time [expr {$time + $period}]
    }
    lappend edges [list $time 1]
    return $edges
}

proc outb_edges {edges lag} {
    set partners {}
    foreach edge $edges {
        lappend partners [list [expr {[lindex $edge 0] + $lag}] [expr {-[lindex $edge 1]}]]
    }
    return $partners
}

# A port waveform through edges, each a 2 ns ramp centred on its time
proc wave {edges start vdd stop} {
    set level $start
    set times {0.0}
    set values [list [expr {$level * $vdd}]]
    foreach edge $edges {
        lassign $edge time sense
        lappend times [expr {$time - 1e-9}] [expr {$time + 1e-9}]
        lappend values [expr {$level * $vdd}]
        set level [expr {$sense == 1 ? 1 : 0}]
        lappend values [expr {$level * $vdd}]
    }
    lappend times $stop
    lappend values [expr {$level * $vdd}]
    return [list $times $values]
}

# Run data of OUT and OUTB on one time scale with constant currents
proc port_data {out outb supply control stop {vdd 1.0}} {
    lassign [wave $out 0 $vdd $stop] out_times out_values
    lassign [wave $outb 1 $vdd $stop] outb_times outb_values
    set times [lsort -real -unique [concat $out_times $outb_times]]
    set out_wave {}
    set outb_wave {}
    foreach time $times {
        lappend out_wave [wave_value $out_times $out_values $time]
        lappend outb_wave [wave_value $outb_times $outb_values $time]
    }
    set count [llength $times]
    return [dict create time $times v(out) $out_wave v(outb) $outb_wave \
        i(vdd) [lrepeat $count [expr {-$supply}]] i(vsense) [lrepeat $count $control] cpu 1.0 ending done]
}

proc wave_value {times values time} {
    set index 0
    while {$index < [llength $times] - 2 && [lindex $times [expr {$index + 1}]] < $time} {incr index}
    set t1 [lindex $times $index]
    set t2 [lindex $times [expr {$index + 1}]]
    set v1 [lindex $values $index]
    set v2 [lindex $values [expr {$index + 1}]]
    if {$time <= $t1} {return $v1}
    if {$time >= $t2} {return $v2}
    return [expr {$v1 + ($v2 - $v1) * ($time - $t1) / ($t2 - $t1)}]
}

# Periods {P P x} whose worst deviation from their mean is share
proc outlier {period share} {
    return [expr {2 * $period * (1 + $share) / (2 - $share)}]
}

set settings [dict create release 1e-6]

# WHOLE PERIODS
test yield-healthy {a healthy ring scores 1 and gives its period and current} -body {
    set out [out_edges 2e-6 [lrepeat 5 1e-6]]
    set data [port_data $out [outb_edges $out 20e-9] 1.5e-6 1e-6 9e-6]
    set result [cedryn::ring::yield_judge $data $settings 1.0]
    list [dict get $result works] [dict get $result valid] [format %.6g [dict get $result period]] \
        [format %.6g [dict get $result current]]
} -result {1 1 1e-06 2.5e-06}

test yield-slow {a ring 1.5 times slower than expected at Ictrl,min scores 1 within the run length} -body {
    set slow [dict create ictrl 8e-9 {*}[cedryn::ring::yield_timing 8e-9]]
    set data [cedryn::read_data [file join $cases yield_slow.data] {v(out) v(outb) i(vdd) i(vsense)}]
    dict set data cpu 1.0
    dict set data ending done
    set result [cedryn::ring::yield_judge $data $slow 0.9]
    set expected [expr {8 * [cedryn::ring::expected_delay 8e-9]}]
    list [dict get $result works] [format %.3f [expr {[dict get $result period] / $expected}]] \
        [expr {[dict get $result end] < [dict get $slow stop]}]
} -result {1 1.500 1}

test yield-dead {a ring whose OUT stops after one edge scores 0 and does not fail} -body {
    set out {{2e-6 1}}
    set data [port_data $out [outb_edges $out 20e-9] 20e-6 1e-6 9e-6]
    set result [cedryn::ring::yield_judge $data $settings 1.0]
    list [dict get $result works] [dict get $result valid] [dict get $result reason] \
        [format %.4g [dict get $result current]]
} -result {0 0 {dead: 1 rising edges of OUT after release, 5 needed} 2.1e-05}

test yield-three-periods-met {a settling period and three whole periods are just enough} -body {
    set result [cedryn::ring::yield_periods [out_edges 2e-6 [lrepeat 4 1e-6]] \
        [outb_edges [out_edges 2e-6 [lrepeat 4 1e-6]] 20e-9] 1e-6]
    list [dict get $result valid] [dict get $result rising]
} -result {1 5}

test yield-three-periods-not-met {one rising edge fewer is a dead ring} -body {
    set out [lrange [out_edges 2e-6 [lrepeat 4 1e-6]] 0 end-1]
    set result [cedryn::ring::yield_periods $out [outb_edges $out 20e-9] 1e-6]
    list [dict get $result valid] [dict get $result reason]
} -result {0 {dead: 4 rising edges of OUT after release, 5 needed}}

test yield-before-release {edges before release are not counted} -body {
    set out [out_edges 0.5e-6 [lrepeat 4 1e-6]]
    set result [cedryn::ring::yield_periods $out [outb_edges $out 20e-9] 1e-6]
    dict get $result reason
} -result {dead: 4 rising edges of OUT after release, 5 needed}

# AGREEMENT OF THE PERIODS
test yield-spread-inside-last {periods just inside 10 % of their mean, the long one last} -body {
    set periods [list 1e-6 1e-6 1e-6 [outlier 1e-6 0.0999]]
    set out [out_edges 2e-6 $periods]
    set result [cedryn::ring::yield_periods $out [outb_edges $out 20e-9] 1e-6]
    list [dict get $result valid] [format %.4f [dict get $result spread]]
} -result {1 0.0999}

test yield-spread-past-last {periods just past 10 % of their mean, the long one last} -body {
    set periods [list 1e-6 1e-6 1e-6 [outlier 1e-6 0.1001]]
    set out [out_edges 2e-6 $periods]
    set result [cedryn::ring::yield_periods $out [outb_edges $out 20e-9] 1e-6]
    list [dict get $result valid] [format %.4f [dict get $result spread]]
} -result {0 0.1001}

test yield-spread-inside-first {periods just inside, the long one first in the window} -body {
    set periods [list 1e-6 [outlier 1e-6 0.0999] 1e-6 1e-6]
    set out [out_edges 2e-6 $periods]
    set result [cedryn::ring::yield_periods $out [outb_edges $out 20e-9] 1e-6]
    dict get $result valid
} -result 1

test yield-spread-past-first {periods just past, the long one first in the window} -body {
    set periods [list 1e-6 [outlier 1e-6 0.1001] 1e-6 1e-6]
    set out [out_edges 2e-6 $periods]
    set result [cedryn::ring::yield_periods $out [outb_edges $out 20e-9] 1e-6]
    list [dict get $result valid] [string match invalid:* [dict get $result reason]]
} -result {0 1}

test yield-spread-settling {a slow settling period is not judged} -body {
    set periods [list 2e-6 1e-6 1e-6 1e-6]
    set out [out_edges 2e-6 $periods]
    set result [cedryn::ring::yield_periods $out [outb_edges $out 20e-9] 1e-6]
    list [dict get $result valid] [format %.6g [dict get $result period]]
} -result {1 1e-06}

# OUTB
test yield-outb-same-sense {an OUTB that moves with OUT is no complementary pair} -body {
    set out [out_edges 2e-6 [lrepeat 4 1e-6]]
    set outb {}
    foreach edge $out {lappend outb [list [expr {[lindex $edge 0] + 20e-9}] [lindex $edge 1]]}
    set result [cedryn::ring::yield_periods $out $outb 1e-6]
    list [dict get $result valid] [string match invalid:*OUTB* [dict get $result reason]]
} -result {0 1}

test yield-outb-still {an OUTB without edges is no complementary pair} -body {
    set result [cedryn::ring::yield_periods [out_edges 2e-6 [lrepeat 4 1e-6]] {} 1e-6]
    dict get $result valid
} -result 0

test yield-outb-late {an OUTB edge just past a quarter period away is too late} -body {
    set out [out_edges 2e-6 [lrepeat 4 1e-6]]
    set result [cedryn::ring::yield_periods $out [outb_edges $out 250.1e-9] 1e-6]
    dict get $result valid
} -result 0

test yield-outb-in-time {an OUTB edge just inside a quarter period counts} -body {
    set out [out_edges 2e-6 [lrepeat 4 1e-6]]
    set result [cedryn::ring::yield_periods $out [outb_edges $out 249.9e-9] 1e-6]
    dict get $result valid
} -result 1

# CURRENT
test yield-current-inside {a current just below 5 uA works} -body {
    set out [out_edges 2e-6 [lrepeat 5 1e-6]]
    set data [port_data $out [outb_edges $out 20e-9] 3.9999e-6 1e-6 9e-6]
    dict get [cedryn::ring::yield_judge $data $settings 1.0] works
} -result 1

test yield-current-past {a current just above 5 uA does not} -body {
    set out [out_edges 2e-6 [lrepeat 5 1e-6]]
    set data [port_data $out [outb_edges $out 20e-9] 4.0001e-6 1e-6 9e-6]
    set result [cedryn::ring::yield_judge $data $settings 1.0]
    list [dict get $result works] [dict get $result valid]
} -result {0 1}

test yield-current-limit {a current of exactly 5 uA is not below it} -body {
    cedryn::ring::yield_end {valid 1} 5e-6
} -result 0

test yield-current-garbled {a current that is not a number fails} -body {
    cedryn::ring::yield_end {valid 1} nan
} -returnCodes error -result {the ring's current is not a number: 'nan'}

# BOTH ENDS
test yield-ends-min-fails {a dead Ictrl,min end gives 0} -body {
    cedryn::ring::yield_works {0 1}
} -result 0

test yield-ends-max-fails {a dead Ictrl,max end gives 0} -body {
    cedryn::ring::yield_works {1 0}
} -result 0

test yield-ends-both {both ends working give 1} -body {
    cedryn::ring::yield_works {1 1}
} -result 1

test yield-ends-garbled {a verdict other than 0 or 1 fails} -body {
    cedryn::ring::yield_works {1 0.5}
} -returnCodes error -result {a verdict is 0 or 1, not '0.5'}

# NGSPICE OUTPUT
proc run_folder {log data} {
    set folder [makeDirectory yield_run]
    set handle [open [file join $folder run.log] w]
    puts $handle $log
    close $handle
    if {$data ne ""} {file copy -force $data [file join $folder yield.data]}
    return $folder
}

set slow_settings [dict create ictrl 8e-9 {*}[cedryn::ring::yield_timing 8e-9]]
set slow_data [file join $cases yield_slow.data]

test yield-read-early {a run that the deck ended early is read with its reason} -body {
    set folder [run_folder "yield early end: done at 4.46945E-04\nTransient analysis time = 9.5" $slow_data]
    set data [cedryn::ring::yield_finish $folder $slow_settings 0]
    list [dict get $data ending] [dict get $data cpu]
} -cleanup {removeDirectory yield_run} -result {done 9.5}

test yield-read-missing {a run without data fails} -body {
    set folder [run_folder "yield early end: done at 4.46945E-04\nTransient analysis time = 9.5" ""]
    cedryn::ring::yield_finish $folder $slow_settings 0
} -cleanup {removeDirectory yield_run} -returnCodes error -match glob -result {no ngspice data in *}

test yield-read-garbled {garbled data fails} -body {
    set folder [run_folder "yield early end: done at 4.46945E-04\nTransient analysis time = 9.5" \
        [file join $cases ring_garbled.data]]
    cedryn::ring::yield_finish $folder $slow_settings 0
} -cleanup {removeDirectory yield_run} -returnCodes error -match glob -result *

test yield-read-short {data that ends before the stop time without an early end fails} -body {
    set folder [run_folder "Transient analysis time = 9.5" $slow_data]
    cedryn::ring::yield_finish $folder $slow_settings 0
} -cleanup {removeDirectory yield_run} -returnCodes error -match glob -result {ngspice in * stopped at *}

test yield-read-early-mismatch {an early end that the data does not reach fails} -body {
    set folder [run_folder "yield early end: dead at 4.6E-04\nTransient analysis time = 9.5" $slow_data]
    cedryn::ring::yield_finish $folder $slow_settings 0
} -cleanup {removeDirectory yield_run} -returnCodes error -match glob -result {ngspice in * ended early at *}

test yield-read-error {an ngspice error fails the run rather than scoring 0} -body {
    set handle [open [file join $cases ring_error_log.txt]]
    set folder [run_folder [read $handle] $slow_data]
    close $handle
    cedryn::ring::yield_finish $folder $slow_settings 0
} -cleanup {removeDirectory yield_run} -returnCodes error -match glob -result {ngspice in *: Error: *}

test yield-read-status {an ngspice exit status fails the run} -body {
    set folder [run_folder "yield early end: done at 4.46945E-04\nTransient analysis time = 9.5" $slow_data]
    cedryn::ring::yield_finish $folder $slow_settings 1
} -cleanup {removeDirectory yield_run} -returnCodes error -match glob -result {ngspice in * exited with an error*}

test yield-read-no-time {a log without the transient analysis time fails} -body {
    set folder [run_folder "yield early end: done at 4.46945E-04" $slow_data]
    cedryn::ring::yield_finish $folder $slow_settings 0
} -cleanup {removeDirectory yield_run} -returnCodes error -match glob -result {ngspice in * gave no transient analysis time}

# RUN LENGTH
test yield-length-slow {the Ictrl,min run holds a ring 1.6 times slower than expected} -body {
    set timing [cedryn::ring::yield_timing 8e-9]
    set period [expr {8 * [cedryn::ring::expected_delay 8e-9]}]
    # The first rising edge may come a whole period after release
    set last [expr {[dict get $timing release] + 1.6 * $period * [dict get $timing needed]}]
    expr {$last < [dict get $timing stop]}
} -result 1

test yield-length-quiet {a run ends after two expected periods without an edge} -body {
    set timing [cedryn::ring::yield_timing 8e-9]
    format %.6g [expr {[dict get $timing quiet] / (8 * [cedryn::ring::expected_delay 8e-9])}]
} -result 2

# TIME STEP
proc step_runs {deviation40 edges40 {deviation10 0.0}} {
    return [dict create 40e-9 [dict create delay [expr {5e-6 * (1 + $deviation40)}] edges $edges40] \
        10e-9 [dict create delay [expr {5e-6 * (1 + $deviation10)}] edges 60] \
        2e-9 [dict create delay 5e-6 edges 60]]
}

test step-inside {a 40 ns cap just inside 0.5 % of the 2 ns delay is kept} -body {
    dict get [ring::step_choice [step_runs 0.004999 60]] cap
} -result 40e-9

test step-past {a 40 ns cap just past 0.5 % is not, and 10 ns is kept} -body {
    dict get [ring::step_choice [step_runs 0.005001 60]] cap
} -result 10e-9

test step-past-low {a delay just past 0.5 % below the reference also fails} -body {
    dict get [ring::step_choice [step_runs -0.005001 60]] cap
} -result 10e-9

test step-edges {a different edge count fails the cap even with the same delay} -body {
    dict get [ring::step_choice [step_runs 0.0 61]] cap
} -result 10e-9

test step-order {the choice does not depend on the order of the runs} -body {
    set runs [step_runs 0.004999 60]
    set reversed [dict create]
    foreach cap [lreverse [dict keys $runs]] {dict set reversed $cap [dict get $runs $cap]}
    list [dict get [ring::step_choice $runs] cap] [dict get [ring::step_choice $reversed] cap]
} -result {40e-9 40e-9}

test step-middle-fails {a 10 ns cap that disagrees leaves only 2 ns, whatever 40 ns gives} -body {
    dict get [ring::step_choice [step_runs 0.0 60 0.006]] cap
} -result 2e-9

test step-garbled {a delay that is not a number fails} -body {
    ring::step_choice [dict create 40e-9 {delay nan edges 60} 2e-9 {delay 5e-6 edges 60}]
} -returnCodes error -result {the delay at a cap of 40e-9 s is not a positive number: 'nan'}

test step-one-cap {one cap alone can't be checked} -body {
    ring::step_choice [dict create 2e-9 {delay 5e-6 edges 60}]
} -returnCodes error -result {the time-step check needs at least two caps}

cleanupTests
