source [file join [file dirname [file normalize [info script]]] ring.tcl]
package require cedryn::pll

namespace eval lock {
    variable trtol 0.1                ;# from the trtol bench at tt (doc/budget.md, Time-step tolerance)
    variable corner tt                ;# the loop is run at the typical corner alone
    variable start_tolerance 0.01     ;# the first divided period against 5 % below the target
    variable start_edges 4            ;# expected ring periods after release in the run that finds the first FB edge
}

# THE LOOP'S VALUES
# design/pll.tcl as cedryn pll wrote it
proc lock::design {root} {
    set path [file join $root design pll.tcl]
    if {![file readable $path]} {error "no loop values in $path; run bin/cedryn pll"}
    set design [cedryn::source_dict $path pll $path]
    foreach key {start_volts start_current_a filter_parts} {
        if {![dict exists $design $key]} {error "$path holds no $key; run bin/cedryn pll"}
    }
    foreach part {r c1 c2} {
        if {![dict exists $design filter_parts $part]} {error "$path names no part $part of the filter"}
    }
    return $design
}

# The filter as repeated kit parts: R from VCTRL to the node of C1, C2 on VCTRL
proc lock::filter_lines {parts} {
    set r [dict get $parts r]
    set lines [list "XFILTER_R vctrl filter_c1 vss [dict get $r model] l=[dict get $r l]"]
    foreach {part node} {c1 filter_c1 c2 vctrl} {
        set entry [dict get $parts $part]
        set units [dict get $entry units]
        if {![string is entier -strict $units] || $units < 1} {error "the filter's $part has $units units"}
        for {set unit 1} {$unit <= $units} {incr unit} {
            lappend lines [format "XFILTER_%s_%d %s vss %s w=%s l=%s" [string toupper $part] $unit $node \
                [dict get $entry model] [dict get $entry side] [dict get $entry side]]
        }
    }
    return $lines
}

# ONE RUN
# settings holds the deck's parameters. The lines add the PLL's parts and the filter.
proc lock::run {context name settings lines} {
    variable trtol
    lappend lines ".options trtol=$trtol"
    set folder [cedryn::ring::prepare $context $name $settings $lines lock.sp]
    set text [cedryn::check_log $folder [cedryn::ngspice $folder]]
    return [lock::read_log $text [dict get $settings stop]]
}

# The edges and the ending that the deck printed. A run that neither ended early nor
# reached its stop time, or whose edge counts differ from the edges it listed, fails.
proc lock::read_log {text stop} {
    if {![regexp {lock edges: ref (\S+) fb (\S+) end (\S+)} $text -> references feedbacks ended]} {
        error "the lock run printed no edge counts"
    }
    foreach value [list $references $feedbacks $ended] {
        if {![string is double -strict $value]} {error "the lock run's edge counts read '$value'"}
    }
    set ending full
    if {[regexp {lock early end: (done|dead) at (\S+)} $text -> ending when]} {
        if {![string is double -strict $when] || abs($when - $ended) > 1e-6 * $ended} {
            error "the lock run ended early at '$when' s but its data ends at $ended s"
        }
    } elseif {$ended < $stop * 0.999} {
        error "the lock run stopped at $ended s of $stop s"
    }
    set edges [dict create ref {} fb {}]
    foreach {- kind number time} [regexp -all -inline -line {^lock edge: (ref|fb) (\S+) (\S+)\s*$} $text] {
        if {![string is double -strict $time]} {error "the lock run's $kind edge $number reads '$time'"}
        dict lappend edges $kind $time
    }
    foreach {kind count} [list ref $references fb $feedbacks] {
        if {[llength [dict get $edges $kind]] != round($count)} {
            error "the lock run counted [expr {round($count)}] $kind edges but listed [llength [dict get $edges $kind]]"
        }
    }
    if {![regexp {Transient analysis time = (\S+)} $text -> cpu] || ![string is double -strict $cpu]} {
        error "the lock run gave no transient analysis time"
    }
    return [dict create ref [dict get $edges ref] fb [dict get $edges fb] ended $ended ending $ending cpu $cpu]
}

# THE LOCK
# t0 is the first reference edge. The loop is locked from the first edge of the last run
# of spacings under the window, which must last the settling periods; otherwise, or on a
# dead ring, there is no figure.
proc lock::judge {result t0} {
    namespace upvar ::cedryn::pll reference_hz reference_hz window_share window_share \
        settle_periods settle_periods divide divide
    set tref [expr {1.0 / $reference_hz}]
    set feedbacks [dict get $result fb]
    if {[dict get $result ending] eq "dead"} {
        error [format "the ring is dead: FB stopped rising after %d edges, at %.6g s" [llength $feedbacks] [dict get $result ended]]
    }
    if {[llength $feedbacks] < 2} {error "FB rose [llength $feedbacks] times, too few to judge"}
    set spacings [cedryn::pll::spacings [dict get $result ref] $feedbacks [dict get $result ended]]
    set locked [cedryn::pll::lock_start $spacings [expr {$window_share * $tref}]]
    set ended [dict get $result ended]
    set periods [expr {($ended - $t0) / $tref}]
    if {$locked eq ""} {
        error [format "no lock within %.2f reference periods: the last spacing is %.4g ns" \
            $periods [expr {[lindex $spacings end 1] * 1e9}]]
    }
    set after [expr {($ended - $locked) / $tref}]
    if {$after < $settle_periods} {
        error [format "the run ended %.2f reference periods after lock, %d needed" $after $settle_periods]
    }
    set worst 0.0
    foreach pair $spacings {
        if {[lindex $pair 0] >= $locked} {set worst [expr {max($worst, abs([lindex $pair 1]))}]}
    }
    set first [lrange $feedbacks 0 1]
    set last [lrange $feedbacks end-1 end]
    return [dict create lock_time [expr {$locked - $t0}] periods $periods after $after worst $worst \
        spacings [llength $spacings] \
        start_hz [expr {$divide / ([lindex $first 1] - [lindex $first 0])}] \
        end_hz [expr {$divide / ([lindex $last 1] - [lindex $last 0])}]]
}

# The first divided period must run 5 % below the target, as the definition starts
proc lock::check_start {start_hz} {
    namespace upvar ::cedryn::pll reference_hz reference_hz divide divide start_share start_share
    variable start_tolerance
    set offset [expr {$start_hz / ($reference_hz * $divide) - 1}]
    if {abs($offset - $start_share) > $start_tolerance} {
        error [format "the loop starts %.3g %% from the target, not %.3g %%" [expr {100 * $offset}] [expr {100 * $start_share}]]
    }
    return $offset
}

# THE BENCH
# A first run without reference edges finds the first FB edge, and the second puts the
# first reference edge on it, so the loop starts with no phase error.
proc lock::bench {context root} {
    variable corner
    variable start_edges
    namespace upvar ::cedryn::pll reference_hz reference_hz most_periods most_periods
    if {[dict get $context corner] ne $corner} {
        error "the lock bench runs at $corner, where the loop's start is set, not at [dict get $context corner]"
    }
    set design [lock::design $root]
    set tref [expr {1.0 / $reference_hz}]
    set timing [cedryn::ring::timing [dict get $design start_current_a]]
    set delay [cedryn::ring::expected_delay [dict get $design start_current_a]]
    set lines [list ".include \"[file join $root cells pfd.spice]\"" \
        ".include \"[file join $root cells charge_pump.spice]\"" \
        ".include \"[file join $root cells vtoi.spice]\"" {*}[lock::filter_lines [dict get $design filter_parts]]]
    set settings [dict create ramp [dict get $timing ramp] release [dict get $timing release] \
        step [dict get $timing step] start [dict get $design start_volts] \
        tight [expr {$::cedryn::pll::window_share * $tref - 2 * [dict get $timing step]}]]

    set first [dict merge $settings [dict create t0 1 \
        stop [expr {[dict get $timing release] + $start_edges * 8 * $delay}]]]
    set found [lock::run $context first $first $lines]
    if {[llength [dict get $found fb]] == 0} {
        error [format "FB did not rise within %d expected ring periods after release" $start_edges]
    }
    # the reference source crosses mid-rail half its 1 ns rise after its delay
    set t0 [lindex [dict get $found fb] 0]
    set main [dict merge $settings [dict create t0 [expr {$t0 - 0.5e-9}] \
        stop [expr {$t0 + $most_periods * $tref}]]]
    set result [lock::run $context loop $main $lines]
    set cpu [expr {[dict get $found cpu] + [dict get $result cpu]}]
    ring::value cpu_s $cpu
    ring::value first_fb_us [expr {$t0 * 1e6}]
    ring::value run_periods [expr {([dict get $result ended] - $t0) / $tref}]
    ring::value fb_edges [llength [dict get $result fb]]
    set figures [lock::judge $result $t0]
    ring::value cpu_per_ring_period_s [expr {$cpu / ([dict get $figures periods] * $::cedryn::pll::divide)}]
    ring::value start_frequency_mhz [expr {[dict get $figures start_hz] * 1e-6}]
    ring::value end_frequency_mhz [expr {[dict get $figures end_hz] * 1e-6}]
    ring::value start_offset_pct [expr {100 * [lock::check_start [dict get $figures start_hz]]}]
    ring::value periods_after_lock [dict get $figures after]
    ring::value worst_spacing_after_lock_ns [expr {[dict get $figures worst] * 1e9}]
    ring::value estimate_us [expr {[dict get $design lock_estimate_s] * 1e6}]
    ring::value lock_time_us [expr {[dict get $figures lock_time] * 1e6}]
}

proc lock::main {arguments} {
    if {[llength $arguments] != 0} {error "usage: tclsh benches/lock.tcl"}
    lock::bench [ring::environment] [file dirname [file dirname [file normalize [info script]]]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {lock::main $argv} problem]} {
        puts stderr "lock bench: $problem"
        exit 1
    }
}
