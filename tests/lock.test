package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lock.tcl]
set cases [file join $root tests cases]

proc close_to {value expected {share 1e-9}} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

# A loop whose feedback edges trail the reference by spacings, one a reference period
proc trailing {t0 spacings} {
    set tref [expr {1.0 / 32768.0}]
    set references {}
    set feedbacks {}
    set k 0
    foreach spacing $spacings {
        lappend references [expr {$t0 + $k * $tref}]
        lappend feedbacks [expr {$t0 + $k * $tref + $spacing}]
        incr k
    }
    return [list $references $feedbacks [expr {$t0 + $k * $tref}]]
}

proc result {edges ending} {
    lassign $edges references feedbacks ended
    dict create ref $references fb $feedbacks ended $ended ending $ending cpu 1.0
}

# THE DECK'S LOG
set log_done "Transient analysis time = 812.5
lock early end: done at 2.5e-4
lock edges: ref 2 fb 2 end 2.5e-4
lock edge: ref 1 1e-6
lock edge: ref 2 3.15e-5
lock edge: fb 1 1e-6
lock edge: fb 2 3.2e-5"

test log-done {a run that ended early with its edges} -body {
    set run [lock::read_log $log_done 1.2e-3]
    list [dict get $run ref] [dict get $run fb] [dict get $run ended] [dict get $run ending] [dict get $run cpu]
} -result {{1e-6 3.15e-5} {1e-6 3.2e-5} 2.5e-4 done 812.5}

test log-full {a run that reached its stop time ends full} -body {
    set text [string map {"lock early end: done at 2.5e-4\n" ""} $log_done]
    dict get [lock::read_log $text 2.5e-4] ending
} -result full

test log-short {a run that stopped short of its stop time without saying why fails} -body {
    lock::read_log [string map {"lock early end: done at 2.5e-4\n" ""} $log_done] 1.2e-3
} -returnCodes error -result {the lock run stopped at 2.5e-4 s of 1.2e-3 s}

test log-no-counts {a log without the edge counts fails} -body {
    lock::read_log "Transient analysis time = 1" 1e-3
} -returnCodes error -result {the lock run printed no edge counts}

test log-lost-edge {an edge that was counted but not listed fails} -body {
    lock::read_log [string map {"lock edge: fb 2 3.2e-5" ""} $log_done] 1.2e-3
} -returnCodes error -result {the lock run counted 2 fb edges but listed 1}

test log-garbled-edge {an edge time that is no number fails} -body {
    lock::read_log [string map {"fb 2 3.2e-5" "fb 2 late"} $log_done] 1.2e-3
} -returnCodes error -result {the lock run's fb edge 2 reads 'late'}

test log-no-time {a log without the analysis time fails} -body {
    lock::read_log [string map {"Transient analysis time = 812.5" ""} $log_done] 1.2e-3
} -returnCodes error -result {the lock run gave no transient analysis time}

test log-early-elsewhere {an early end that disagrees with the end of the data fails} -body {
    lock::read_log [string map {"done at 2.5e-4" "done at 2.4e-4"} $log_done] 1.2e-3
} -returnCodes error -result {the lock run ended early at '2.4e-4' s but its data ends at 2.5e-4 s}

# THE LOCK
# The window is 1 % of 30.518 us, 305.18 ns. Spacings fall from 2 us to 100 ns over
# reference edges 0 to 4, so the lock starts at edge 4, 4 x 30.518 = 122.07 us after t0.
set window [expr {0.01 / 32768.0}]
test judge-lock {the lock time from the first edge of the last run under the window} -body {
    set figures [lock::judge [result [trailing 1e-6 {0 2e-6 1e-6 4e-7 1e-7 1e-7 1e-7 1e-7 1e-7 1e-7}] done] 1e-6]
    list [close_to [dict get $figures lock_time] [expr {4.0 / 32768}] 1e-9] \
        [close_to [dict get $figures after] 6.0 1e-9] [close_to [dict get $figures worst] 1e-7 1e-9]
} -result {1 1 1}

test judge-just-inside {a spacing just inside the window counts as locked} -body {
    set spacings [list 2e-6 [expr {0.999 * $window}] 1e-7 1e-7 1e-7 1e-7 1e-7]
    close_to [dict get [lock::judge [result [trailing 0 $spacings] done] 0] lock_time] [expr {1.0 / 32768}]
} -result 1

test judge-just-past {a spacing just past the window starts the lock after it} -body {
    set spacings [list 2e-6 [expr {1.001 * $window}] 1e-7 1e-7 1e-7 1e-7 1e-7 1e-7]
    close_to [dict get [lock::judge [result [trailing 0 $spacings] done] 0] lock_time] [expr {2.0 / 32768}]
} -result 1

test judge-feedback-leads {a feedback edge leading by more than the window is no lock either} -body {
    set spacings [list 2e-6 [expr {-1.001 * $window}] 1e-7 1e-7 1e-7 1e-7 1e-7 1e-7]
    close_to [dict get [lock::judge [result [trailing 0 $spacings] done] 0] lock_time] [expr {2.0 / 32768}]
} -result 1

test judge-short {a run that ends under five periods after lock gives no figure} -body {
    lock::judge [result [trailing 0 {2e-6 1e-7 1e-7 1e-7 1e-7}] done] 0
} -returnCodes error -result {the run ended 4.00 reference periods after lock, 5 needed}

test judge-slipped {a loop that slips at the end of the run gives no figure} -body {
    lock::judge [result [trailing 0 {2e-6 1e-7 1e-7 1e-7 1e-7 1e-7 1e-7 4e-7}] full] 0
} -returnCodes error -match glob -result {no lock within 8.00 reference periods: the last spacing is 400 ns}

test judge-dead {a run that ended on a dead ring gives no figure} -body {
    lock::judge [result [trailing 0 {2e-6 1e-6}] dead] 0
} -returnCodes error -match glob -result {the ring is dead: FB stopped rising after 2 edges*}

test judge-frequency {the first and last divided periods give the start and end frequencies} -body {
    set edges [trailing 0 {0 1.5e-6 1e-7 1e-7 1e-7 1e-7 1e-7 1e-7}]
    set figures [lock::judge [result $edges done] 0]
    list [close_to [dict get $figures start_hz] [expr {32.0 / (1.0 / 32768 + 1.5e-6)}]] \
        [close_to [dict get $figures end_hz] [expr {32.0 * 32768}] 1e-9]
} -result {1 1}

# The definition starts 5 % low; the bench takes 4 % to 6 % low
test start-inside {a start just inside the tolerance on either side} -body {
    list [format %.4f [lock::check_start [expr {0.9401 * 1048576}]]] [format %.4f [lock::check_start [expr {0.9599 * 1048576}]]]
} -result {-0.0599 -0.0401}

test start-low {a start just past the tolerance below fails} -body {
    lock::check_start [expr {0.9399 * 1048576}]
} -returnCodes error -result {the loop starts -6.01 % from the target, not -5 %}

test start-high {a start just past the tolerance above fails} -body {
    lock::check_start [expr {0.9601 * 1048576}]
} -returnCodes error -result {the loop starts -3.99 % from the target, not -5 %}

# THE FILTER
test filter-parts {each capacitor is its units repeated and R one part} -body {
    lock::filter_lines {r {model sky130_fd_pr__res_xhigh_po_0p35 l 76.56 ohm 564492}
        c1 {model sky130_fd_pr__cap_mim_m3_1 side 20 units 2 farad 1.6e-12}
        c2 {model sky130_fd_pr__cap_mim_m3_1 side 20 units 1 farad 8e-13}}
} -result {{XFILTER_R vctrl filter_c1 vss sky130_fd_pr__res_xhigh_po_0p35 l=76.56} {XFILTER_C1_1 filter_c1 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20} {XFILTER_C1_2 filter_c1 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20} {XFILTER_C2_1 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20}}

test filter-no-unit {a capacitor of no units fails} -body {
    lock::filter_lines {r {model sky130_fd_pr__res_xhigh_po_0p35 l 76.56 ohm 564492}
        c1 {model sky130_fd_pr__cap_mim_m3_1 side 20 units 0 farad 0}
        c2 {model sky130_fd_pr__cap_mim_m3_1 side 20 units 1 farad 8e-13}}
} -returnCodes error -result {the filter's c1 has 0 units}

test filter-project {the project's filter has the units cedryn pll gave} -body {
    set design [lock::design $root]
    set lines [lock::filter_lines [dict get $design filter_parts]]
    expr {[llength $lines] == 1 + [dict get $design filter_parts c1 units] + [dict get $design filter_parts c2 units]}
} -result 1

# THE LOOP'S VALUES
test design-missing-key {loop values without the start current fail} -body {
    lock::design [file join $cases lock_no_start]
} -returnCodes error -match glob -result {*holds no start_current_a; run bin/cedryn pll}

test design-missing-file {a project without design/pll.tcl fails} -body {
    lock::design [file join $cases nowhere]
} -returnCodes error -match glob -result {no loop values in *; run bin/cedryn pll}

test design-garbled {a garbled design/pll.tcl fails} -body {
    lock::design [file join $cases lock_garbled]
} -returnCodes error -match glob -result {*does not source cleanly:*}

# THE RUNS ON A FAKE NGSPICE
# A script named ngspice, first on the path, stands in for the simulator. The first run
# (its reference delay is 1 s) finds one FB edge at 1.05 us. The loop run then gives
# reference edges that cross mid-rail 0.5 ns after its t0, and FB edges trailing them
# by 0, 1.5 us, 1 us and then 100 ns, and ends early at half a period after its
# eleventh reference edge. With feedback 'none' the first run finds no FB edge.
proc fake_ngspice {folder feedback} {
    set script {#!/bin/sh
t0=$(grep '^.param t0=' deck.sp | tail -n 1 | cut -d= -f2)
stop=$(grep '^.param stop=' deck.sp | tail -n 1 | cut -d= -f2)
echo 'Transient analysis time = 2.5'
if [ "$t0" = "1" ]; then
    if [ "FEEDBACK" = "none" ]; then echo "lock edges: ref 0 fb 0 end $stop"; exit 0; fi
    echo "lock edges: ref 0 fb 1 end $stop"
    echo "lock edge: fb 1 1.05e-06"
    exit 0
fi
awk -v t0="$t0" 'BEGIN {
    tref = 1 / 32768.0; split("0 1.5e-6 1e-6 1e-7 1e-7 1e-7 1e-7 1e-7 1e-7 1e-7 1e-7", gap, " ")
    end = t0 + 10.5 * tref
    printf "lock early end: done at %.12g\nlock edges: ref 11 fb 11 end %.12g\n", end, end
    for (k = 1; k <= 11; k++) printf "lock edge: ref %d %.12g\n", k, t0 + 0.5e-9 + (k - 1) * tref
    for (k = 1; k <= 11; k++) printf "lock edge: fb %d %.12g\n", k, t0 + 0.5e-9 + (k - 1) * tref + gap[k]
}'
}
    set path [makeFile [string map [list FEEDBACK $feedback] $script] ngspice $folder]
    file attributes $path -permissions 0755
}

# The bench's printed figures, kept in a list instead of printed
proc printed_figures {script} {
    rename ring::value ring::value_printed
    proc ring::value {name value} {lappend ::figures $name $value}
    set ::figures {}
    set status [catch {uplevel 1 $script} problem]
    rename ring::value {}
    rename ring::value_printed ring::value
    if {$status} {error $problem}
    return $::figures
}

test bench-runs {the second run's first reference edge lies on the first FB edge, and the lock is judged} -setup {
    set folder [makeDirectory lock_runs]
    fake_ngspice $folder feedback
    set saved $env(PATH)
    set env(PATH) $folder:$env(PATH)
} -body {
    set figures [printed_figures {lock::bench [dict create corner tt dir $folder vdd 1.0 \
        header [file join $folder header.spice] netlist [file join $folder cells.spice]] $root}]
    set deck [split [read [set handle [open [file join $folder loop deck.sp]]]][close $handle] \n]
    set design [lock::design $root]
    set t0 [lindex [split [lindex [lsearch -all -inline -glob $deck ".param t0=*"] end] =] 1]
    list [close_to $t0 1.0495e-6] [lindex [lsearch -all -inline -glob $deck ".options trtol=*"] end] \
        [expr {[llength [lsearch -all -glob $deck "XFILTER_C1_*"]] == [dict get $design filter_parts c1 units]}] \
        [llength [lsearch -all -glob $deck ".include *cells/*.spice\""]] \
        [close_to [dict get $figures lock_time_us] [expr {3e6 / 32768}] 1e-6] [dict get $figures fb_edges] \
        [close_to [dict get $figures cpu_s] 5.0]
} -cleanup {
    set env(PATH) $saved
} -result {1 {.options trtol=0.1} 1 3 1 11 1}

test bench-no-feedback {a ring whose divider never rises after release fails} -setup {
    set folder [makeDirectory lock_dead]
    fake_ngspice $folder none
    set saved $env(PATH)
    set env(PATH) $folder:$env(PATH)
} -body {
    printed_figures {lock::bench [dict create corner tt dir $folder vdd 1.0 \
        header [file join $folder header.spice] netlist [file join $folder cells.spice]] $root}
} -cleanup {
    set env(PATH) $saved
} -returnCodes error -result {FB did not rise within 4 expected ring periods after release}

# THE DECK'S EARLY END IN NGSPICE
# The deck runs in ngspice with its own PFD, pump, V-to-I and filter around a stand-in
# ring whose OUT is an ideal square wave at the PLL's target until outstop. With OUT
# running, every spacing stays near zero, so the run must end half a period after its
# sixth reference edge. With OUT stopped after two reference periods it must end as dead
# once FB has been still for two periods, and a run of three periods must reach its stop.
proc standin_run {folder outstop {periods 40}} {
    set header [file join $folder header.spice]
    set handle [open $header w]
    puts $handle [cedryn::header [cedryn::corner tt]]
    close $handle
    set context [dict create corner tt dir $folder vdd 1.0 header $header \
        netlist [file join $::cases lock_standin_ring.spice]]
    set tref [expr {1.0 / 32768}]
    set design [lock::design $::root]
    set lines [list ".param outstop=$outstop" ".include \"[file join $::root cells pfd.spice]\"" \
        ".include \"[file join $::root cells charge_pump.spice]\"" ".include \"[file join $::root cells vtoi.spice]\"" \
        {*}[lock::filter_lines [dict get $design filter_parts]]]
    set settings [dict create ramp 300e-9 release 600e-9 step 20e-9 start [dict get $design start_volts] \
        tight [expr {0.01 * $tref - 40e-9}]]
    set first [lock::run $context first [dict merge $settings [dict create t0 1 stop 3e-6]] $lines]
    set t0 [lindex [dict get $first fb] 0]
    set result [lock::run $context loop [dict merge $settings [dict create t0 [expr {$t0 - 0.5e-9}] \
        stop [expr {$t0 + $periods * $tref}]]] $lines]
    return [list $t0 $result]
}

test deck-done {with OUT at the target the deck ends half a period after the sixth locked edge} -setup {
    set folder [makeDirectory lock_deck_done]
} -body {
    lassign [standin_run $folder 1] t0 result
    set figures [lock::judge $result $t0]
    list [dict get $result ending] [llength [dict get $result ref]] [close_to [dict get $figures after] 5.5 0.01] \
        [expr {[dict get $figures lock_time] == 0.0}] [expr {[dict get $figures worst] < 10e-9}]
} -result {done 6 1 1 1}

test deck-dead {with OUT stopped the deck ends as dead and the bench gives no figure} -setup {
    set folder [makeDirectory lock_deck_dead]
} -body {
    lassign [standin_run $folder [expr {1e-6 + 2.2 / 32768}]] t0 result
    list [dict get $result ending] [llength [dict get $result fb]] [catch {lock::judge $result $t0} problem] \
        [string match "the ring is dead*" $problem]
} -result {dead 3 1 1}

test deck-full {a run shorter than the lock's five periods reaches its stop and gives no figure} -setup {
    set folder [makeDirectory lock_deck_full]
} -body {
    lassign [standin_run $folder 1 3] t0 result
    list [dict get $result ending] [catch {lock::judge $result $t0} problem] $problem
} -result {full 1 {the run ended 3.00 reference periods after lock, 5 needed}}

# THE ESTIMATE AGAINST THE BENCH
# The lock bench's run at tt (tests/fixtures/lock_tt.txt) locked 549.3 us after its
# first reference edge, from a start 4.89 % low. cedryn pll's behavioural loop, run
# again here on the loop values of design/pll.tcl, must come within 10 % of it. With
# twice or half the pump current the same loop gives 366 and 641 us, which it must not.
proc fixture_figures {path} {
    set values [dict create]
    foreach line [split [read [set handle [open $path]]][close $handle] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {dict set values $name $value}
    }
    return $values
}

test estimate-bench {the lock estimate of the loop values against the lock bench, within 10 %} -body {
    set bench [dict get [fixture_figures [file join $root tests fixtures lock_tt.txt]] lock_time_us]
    source [file join $root design pll.tcl]
    set filter [cedryn::pll::filter [dict get $pll icp_a] [dict get $pll gain_hz_per_v] [dict get $pll margin_deg]]
    set estimate [cedryn::pll::lock_time $filter 1.0 [dict get $pll leakage_a]]
    set result [list [close_to [expr {$estimate * 1e6}] $bench 0.1]]
    foreach scale {2.0 0.5} {
        set other [cedryn::pll::lock_time [dict replace $filter icp [expr {$scale * [dict get $pll icp_a]}]] 1.0 [dict get $pll leakage_a]]
        lappend result [expr {$other eq "" || ![close_to [expr {$other * 1e6}] $bench 0.1]}]
    }
    set result
} -result {1 1 1}

# THE BENCH'S CORNER
test bench-corner {the bench refuses a corner other than tt} -body {
    lock::bench [dict create corner ss] $root
} -returnCodes error -result {the lock bench runs at tt, where the loop's start is set, not at ss}

cleanupTests
