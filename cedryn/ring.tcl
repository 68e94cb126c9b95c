namespace eval cedryn::ring {
    variable benches [file join $cedryn::root benches]   ;# deck templates of the runs
    variable range {8e-9 1e-6}    ;# Ictrl,min and Ictrl,max, the same at every corner
    variable settle 3             ;# periods after release before the window
    variable window 3             ;# periods measured
    variable tolerance 0.10       ;# period against eight stage delays
    variable slack 1.3            ;# run length for a ring this much slower than expected
    variable low 0.3              ;# an edge must pass from 30 % to 70 % of VDD
    variable high 0.7
    variable target 1e-6          ;# the 1 MHz period of the current row
    variable supplies {0.9 1.0 1.1 1.2}   ;# ring supplies of the supply row, with 1.0 V as reference
    variable yield_cap 40e-9              ;# time-step cap of the yield runs, from the time-step check
    variable yield_settle 1               ;# whole periods after release before the window
    variable yield_window 3               ;# whole periods that must agree
    variable yield_spread 0.10            ;# each period of the window against their mean
    variable yield_slow 1.6               ;# run length for a ring this much slower than expected
    variable yield_quiet 2                ;# expected periods without an OUT edge that end a run
    variable yield_current 5e-6           ;# mean of the VDD pin and ICTRL over the window stays below this
}

# EXPECTED DELAY
# A bound near or above the extracted stage's delay at every corner, which sets every
# length and the time-step cap of a run. It is not a figure. ss is the slowest corner,
# at 6061 ns at 8 nA and 90.8 ns at 1 uA (supply bench, 0.9 V), so the bound clears it
# by 4 % and 5 %. Near the 1 MHz current at ss and 0.9 V it lies 3.6 % under the
# delay, which the slack of a run covers.
proc cedryn::ring::expected_delay {ictrl} {
    return [expr {45e-9 + 50e-15 / $ictrl}]
}

proc cedryn::ring::timing {ictrl {delay ""} {window ""}} {
    variable settle
    variable slack
    if {$window eq ""} {set window $cedryn::ring::window}
    if {$delay eq ""} {set delay [cedryn::ring::expected_delay $ictrl]}
    set ramp [expr {2 * $delay}]
    set release [expr {$ramp + 2 * $delay}]
    set stop [expr {$release + ($settle + $window + 1) * 8 * $delay * $slack}]
    set step [expr {min(40e-9, $delay / 50)}]
    return [dict create ramp $ramp release $release stop $stop step $step]
}

# EDGES
# Each edge is {time sense}, with the time of the last mid-rail crossing before the
# node left the band, so a glitch inside the band is no edge.
proc cedryn::ring::edges {times values vdd} {
    variable low
    variable high
    set below [expr {$low * $vdd}]
    set above [expr {$high * $vdd}]
    set middle [expr {$vdd / 2.0}]
    set edges {}
    set state unknown
    set crossing ""
    set previous_time ""
    foreach time $times value $values {
        if {$previous_time ne "" && ($previous_value < $middle) != ($value < $middle)} {
            set crossing [expr {$previous_time + ($middle - $previous_value) \
                * ($time - $previous_time) / ($value - $previous_value)}]
        }
        if {$value >= $above} {
            if {$state eq "low" && $crossing ne ""} {lappend edges [list $crossing 1]}
            set state high
        } elseif {$value <= $below} {
            if {$state eq "high" && $crossing ne ""} {lappend edges [list $crossing -1]}
            set state low
        }
        set previous_time $time
        set previous_value $value
    }
    return $edges
}

proc cedryn::ring::after {edges time} {
    set kept {}
    foreach edge $edges {
        if {[lindex $edge 0] > $time} {lappend kept $edge}
    }
    return $kept
}

# PERIOD, DELAY AND VALIDITY
# stages holds the edges of OUT of stages 1 to 4. A delay runs from an edge of one
# stage to the next edge of the stage after it, of the same sense, and of the
# opposite sense from stage 4 to stage 1 across the crossing. The period is taken
# over whole periods of stage 1's rising edges after the settling periods, three
# unless window gives another count.
proc cedryn::ring::measure {stages release {window ""}} {
    variable settle
    if {$window eq ""} {set window $cedryn::ring::window}
    if {[llength $stages] != 4} {
        error "the ring has four stages, not [llength $stages]"
    }
    set first [cedryn::ring::after [lindex $stages 0] $release]
    set rising {}
    foreach edge $first {
        if {[lindex $edge 1] == 1} {lappend rising [lindex $edge 0]}
    }
    set result [dict create valid 0 fronts 0 rising [llength $rising]]
    set needed [expr {$settle + $window + 1}]
    if {[llength $rising] < $needed} {
        dict set result reason "dead: [llength $rising] rising edges of stage 1 after release, $needed needed"
        return $result
    }
    set start [lindex $rising $settle]
    set end [lindex $rising [expr {$settle + $window}]]
    set period [expr {($end - $start) / $window}]

    set delays {}
    set rises {}
    set falls {}
    for {set stage 0} {$stage < 4} {incr stage} {
        set next [expr {($stage + 1) % 4}]
        set flip [expr {$next == 0 ? -1 : 1}]
        foreach edge [lindex $stages $stage] {
            lassign $edge time sense
            if {$time < $start || $time >= $end} continue
            set found ""
            foreach later [lindex $stages $next] {
                if {[lindex $later 0] > $time && [lindex $later 1] == $sense * $flip} {
                    set found [lindex $later 0]
                    break
                }
            }
            if {$found eq ""} {
                dict set result reason "dead: stage [expr {$next + 1}] has no edge after [format %.4g $time] s"
                return $result
            }
            set delay [expr {$found - $time}]
            lappend delays $delay
            if {$sense * $flip == 1} {lappend rises $delay} else {lappend falls $delay}
        }
    }
    if {[llength $rises] == 0 || [llength $falls] == 0} {
        dict set result reason "dead: no complete edge pair in the window"
        return $result
    }
    set delay [cedryn::ring::average $delays]
    set fronts [expr {round(8 * $delay / $period)}]
    set valid [cedryn::ring::valid $period $delay]
    dict set result valid $valid
    dict set result fronts $fronts
    dict set result period $period
    dict set result delay $delay
    dict set result rise [cedryn::ring::average $rises]
    dict set result fall [cedryn::ring::average $falls]
    dict set result start $start
    dict set result end $end
    if {!$valid} {
        dict set result reason [format "invalid: period %.4g s against eight delays %.4g s" $period [expr {8 * $delay}]]
    }
    return $result
}

# One front gives a period of exactly eight delays, and three fronts give a third of that
proc cedryn::ring::valid {period delay} {
    variable tolerance
    return [expr {abs($period - 8 * $delay) <= $tolerance * 8 * $delay}]
}

proc cedryn::ring::finite {value} {
    return [expr {[string is double -strict $value] && ![string match -nocase *nan* $value]
        && ![string match -nocase *inf* $value]}]
}

proc cedryn::ring::average {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Mean of a waveform over a window, by the trapezoid rule
proc cedryn::ring::mean {times values from to} {
    if {$to <= $from} {error "empty window from $from to $to"}
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "window $from to $to lies outside the run"
    }
    set area 0.0
    foreach t1 [lrange $times 0 end-1] t2 [lrange $times 1 end] \
            v1 [lrange $values 0 end-1] v2 [lrange $values 1 end] {
        if {$t2 <= $from || $t1 >= $to || $t2 == $t1} continue
        set a [expr {max($t1, $from)}]
        set b [expr {min($t2, $to)}]
        set slope [expr {($v2 - $v1) / ($t2 - $t1)}]
        set va [expr {$v1 + $slope * ($a - $t1)}]
        set vb [expr {$v1 + $slope * ($b - $t1)}]
        set area [expr {$area + ($va + $vb) / 2.0 * ($b - $a)}]
    }
    return [expr {$area / ($to - $from)}]
}

# NGSPICE RUNS
# A run's folder under the context's dir, emptied of any earlier run
proc cedryn::ring::folder {context name} {
    set folder [file join [dict get $context dir] $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# One run in its own folder. settings holds the deck's parameters, lines any more deck
# lines, and template the deck in benches/ that the run starts from.
proc cedryn::ring::simulate {context name settings {lines {}} {template ring.sp}} {
    set folder [cedryn::ring::prepare $context $name $settings $lines $template]
    return [cedryn::ring::finish $folder $settings [cedryn::ngspice $folder]]
}

# A fresh folder holding the deck of one run
proc cedryn::ring::prepare {context name settings lines template} {
    variable benches
    set folder [cedryn::ring::folder $context $name]
    cedryn::ring::write_deck $folder [file join $benches $template] $context $name $settings $lines
    return $folder
}

# The deck is the template with the header and the netlist of context put in after its title
proc cedryn::ring::write_deck {folder template context name settings lines} {
    set handle [open $template]
    set body [split [read $handle] \n]
    close $handle

    set deck [list "[lindex $body 0] ($name)" \
        ".include \"[dict get $context header]\"" \
        ".include \"[dict get $context netlist]\""]
    foreach line [lrange $body 1 end] {
        if {[string trim $line] eq ".end"} continue
        lappend deck $line
    }
    dict for {key value} $settings {lappend deck ".param $key=$value"}
    lappend deck {*}$lines .end
    set handle [open [file join $folder deck.sp] w]
    puts $handle [join $deck \n]
    close $handle
}

proc cedryn::ring::finish {folder settings status {file ring.data}
        {vectors {v(xdut.o1) v(xdut.o2) v(xdut.o3) v(xdut.o4) i(vdd) i(vsense)}}} {
    set text [cedryn::check_log $folder $status]
    set data [cedryn::read_data [file join $folder $file] $vectors]
    set stop [dict get $settings stop]
    if {[lindex [dict get $data time] end] < $stop * 0.999} {
        error "ngspice in $folder stopped at [lindex [dict get $data time] end] s of $stop s"
    }
    if {![regexp {Transient analysis time = (\S+)} $text -> seconds] || ![string is double -strict $seconds]} {
        error "ngspice in $folder gave no transient analysis time"
    }
    dict set data cpu $seconds
    return $data
}

# ONE RING RUN
# case reset releases RST after the ramp, free leaves RST low over a power-up, and
# pattern starts at full supply from the latch pattern (1,0,0,1) with RST low.
proc cedryn::ring::settings {ictrl case {delay ""}} {
    set settings [dict create ictrl $ictrl {*}[cedryn::ring::timing $ictrl $delay]]
    switch -- $case {
        reset {dict set settings preset 1}
        free {dict set settings preset 0}
        pattern {
            dict set settings preset 0
            dict set settings start_level 1
        }
        default {error "no ring start case $case"}
    }
    return $settings
}

proc cedryn::ring::pattern_lines {vdd} {
    set lines {}
    foreach stage {1 2 3 4} level {1 0 0 1} {
        set high [expr {$level * $vdd}]
        set low [expr {(1 - $level) * $vdd}]
        lappend lines ".ic v(xdut.o$stage)=$high v(xdut.o${stage}b)=$low"
    }
    return $lines
}

proc cedryn::ring::analyse {data settings vdd {window ""}} {
    set times [dict get $data time]
    set stages {}
    foreach stage {1 2 3 4} {
        lappend stages [cedryn::ring::edges $times [dict get $data v(xdut.o$stage)] $vdd]
    }
    set release [dict get $settings release]
    if {[dict exists $settings start_level] && [dict get $settings start_level] == 1} {set release 0}
    set result [cedryn::ring::measure $stages $release $window]
    dict set result cpu [dict get $data cpu]
    dict set result length [lindex $times end]
    dict set result stages $stages
    dict set result release $release
    if {[dict exists $result start]} {
        set from [dict get $result start]
        set to [dict get $result end]
        # A source's current is negative where it delivers, and VSENSE carries ICTRL into the port
        set supply [expr {-[cedryn::ring::mean $times [dict get $data i(vdd)] $from $to]}]
        set control [cedryn::ring::mean $times [dict get $data i(vsense)] $from $to]
        dict set result supply $supply
        dict set result control $control
        dict set result current [expr {$supply + $control}]
    }
    return $result
}

proc cedryn::ring::run {context name ictrl {case reset}} {
    set settings [cedryn::ring::settings $ictrl $case]
    set lines [expr {$case eq "pattern" ? [cedryn::ring::pattern_lines [dict get $context vdd]] : {}}]
    set result [cedryn::ring::attempt $context $name $settings $case [dict get $context vdd] $lines]
    cedryn::ring::write_edges [file join [dict get $context dir] $name edges.txt] $result
    return $result
}

# One run, and once more where the ring was still running when it ended
proc cedryn::ring::attempt {context name settings case vdd {lines {}} {template ring.sp}} {
    set data [cedryn::ring::simulate $context $name $settings $lines $template]
    set result [cedryn::ring::analyse $data $settings $vdd]
    set longer [cedryn::ring::longer $settings $result $case]
    if {$longer ne ""} {
        set data [cedryn::ring::simulate $context $name $longer $lines $template]
        set result [cedryn::ring::analyse $data $longer $vdd]
        dict set result rerun 1
    }
    return $result
}

# A stage slower than the delay its run was set for (half the ramp, the expected delay
# unless the run was given another) runs out of time with the ring still running.
# Such a run is made once more, its length taken from the period it showed, so a
# larger stage is measured rather than called dead. A ring with fewer than three
# rising edges after release, or one that ran long enough, keeps its verdict.
proc cedryn::ring::longer {settings result case} {
    variable slack
    if {[dict get $result valid] || ![string match "dead: * rising edges*" [dict get $result reason]]} {return ""}
    set rising {}
    foreach edge [cedryn::ring::after [lindex [dict get $result stages] 0] [dict get $result release]] {
        if {[lindex $edge 1] == 1} {lappend rising [lindex $edge 0]}
    }
    if {[llength $rising] < 3} {return ""}
    set period [expr {[lindex $rising end] - [lindex $rising end-1]}]
    set delay [expr {$slack * $period / 8.0}]
    if {$delay <= [dict get $settings ramp] / 2.0} {return ""}
    set longer [cedryn::ring::settings [dict get $settings ictrl] $case $delay]
    foreach key [dict keys $settings] {
        if {![dict exists $longer $key]} {dict set longer $key [dict get $settings $key]}
    }
    return $longer
}

# Edge lists are short, so a run's edges can be kept where its waveforms can't
proc cedryn::ring::write_edges {path result} {
    set handle [open $path w]
    puts $handle "release [dict get $result release]"
    foreach edges [dict get $result stages] stage {1 2 3 4} {
        foreach edge $edges {puts $handle "$stage [join $edge]"}
    }
    close $handle
}

proc cedryn::ring::read_edges {path} {
    if {![file readable $path]} {error "no edge list in $path"}
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {![regexp {^release (\S+)$} [lindex $lines 0] -> release] || ![string is double -strict $release]} {
        error "$path: the first line does not give the release time"
    }
    set stages {{} {} {} {}}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {![regexp {^([1-4]) (\S+) (-?1)$} $line -> stage time sense] || ![string is double -strict $time]} {
            error "$path line $number: not an edge: $line"
        }
        lset stages [expr {$stage - 1}] [concat [lindex $stages [expr {$stage - 1}]] [list [list $time $sense]]]
    }
    return [list $release $stages]
}

# YIELD RUNS
# yield.works is decided from OUT, OUTB and the currents of VDD and VSENSE alone,
# because under a layout fault only nets labelled in the ring's top cell can be probed.
proc cedryn::ring::yield_timing {ictrl} {
    variable yield_cap
    variable yield_settle
    variable yield_window
    variable yield_slow
    variable yield_quiet
    set delay [cedryn::ring::expected_delay $ictrl]
    set period [expr {8 * $delay}]
    set needed [expr {$yield_settle + $yield_window + 1}]
    set ramp [expr {2 * $delay}]
    set release [expr {$ramp + 2 * $delay}]
    # The first rising edge of OUT may come a whole period after release
    set stop [expr {$release + ($needed + 0.5) * $yield_slow * $period}]
    return [dict create ictrl $ictrl ramp $ramp release $release stop $stop \
        step [expr {min($yield_cap, $delay / 50)}] check [expr {$period / 2}] \
        quiet [expr {$yield_quiet * $period}] needed $needed settle $delay]
}

# A run ends at its stop time, or earlier where the deck says why
proc cedryn::ring::yield_finish {folder settings status} {
    set text [cedryn::check_log $folder $status]
    set data [cedryn::read_data [file join $folder yield.data] {v(out) v(outb) i(vdd) i(vsense)}]
    set last [lindex [dict get $data time] end]
    if {[regexp {yield early end: (done|dead) at (\S+)} $text -> ending when]} {
        if {![string is double -strict $when] || abs($last - $when) > 1e-3 * $when} {
            error "ngspice in $folder ended early at '$when' s, but its data ends at $last s"
        }
    } elseif {$last < [dict get $settings stop] * 0.999} {
        error "ngspice in $folder stopped at $last s of [dict get $settings stop] s"
    } else {
        set ending full
    }
    if {![regexp {Transient analysis time = (\S+)} $text -> seconds] || ![string is double -strict $seconds]} {
        error "ngspice in $folder gave no transient analysis time"
    }
    dict set data cpu $seconds
    dict set data ending $ending
    return $data
}

# The nearest edge of edges to time, or "" when there is none
proc cedryn::ring::nearest {edges time} {
    set found ""
    foreach edge $edges {
        if {$found eq "" || abs([lindex $edge 0] - $time) < abs([lindex $found 0] - $time)} {
            set found $edge
        }
    }
    return $found
}

# Whole periods of OUT after release, from its rising edges. The window follows the
# settling periods. Every OUT edge in the window needs an OUTB edge of the other
# sense within a quarter period.
proc cedryn::ring::yield_periods {out outb release} {
    variable yield_settle
    variable yield_window
    variable yield_spread
    set out [cedryn::ring::after $out $release]
    set outb [cedryn::ring::after $outb $release]
    set rising {}
    foreach edge $out {
        if {[lindex $edge 1] == 1} {lappend rising [lindex $edge 0]}
    }
    set needed [expr {$yield_settle + $yield_window + 1}]
    set result [dict create valid 0 rising [llength $rising]]
    if {[llength $rising] < $needed} {
        dict set result reason "dead: [llength $rising] rising edges of OUT after release, $needed needed"
        return $result
    }
    set window [lrange $rising $yield_settle [expr {$yield_settle + $yield_window}]]
    set periods {}
    foreach first [lrange $window 0 end-1] second [lrange $window 1 end] {
        lappend periods [expr {$second - $first}]
    }
    set period [cedryn::ring::average $periods]
    set worst 0.0
    foreach value $periods {
        set worst [expr {max($worst, abs($value / $period - 1))}]
    }
    set start [lindex $window 0]
    set end [lindex $window end]
    dict set result period $period
    dict set result periods $periods
    dict set result spread $worst
    dict set result start $start
    dict set result end $end
    if {$worst > $yield_spread} {
        dict set result reason [format "invalid: the periods %s s differ from their mean by up to %.4g %%" \
            [join [lmap value $periods {format %.4g $value}] {, }] [expr {100 * $worst}]]
        return $result
    }
    foreach edge $out {
        lassign $edge time sense
        if {$time < $start || $time > $end} continue
        set partner [cedryn::ring::nearest $outb $time]
        if {$partner eq "" || [lindex $partner 1] != -$sense || abs([lindex $partner 0] - $time) > $period / 4} {
            dict set result reason [format "invalid: OUTB has no opposite edge within a quarter period of the OUT edge at %.6g s" $time]
            return $result
        }
    }
    dict set result valid 1
    return $result
}

# An end works when its periods are valid and the current stays below the limit
proc cedryn::ring::yield_end {periods current} {
    variable yield_current
    if {![dict get $periods valid]} {return 0}
    if {![cedryn::ring::finite $current]} {error "the ring's current is not a number: '$current'"}
    return [expr {$current < $yield_current ? 1 : 0}]
}

# The least of the ends' verdicts
proc cedryn::ring::yield_works {verdicts} {
    if {[llength $verdicts] == 0} {error "no end of the range to judge"}
    foreach verdict $verdicts {
        if {$verdict ni {0 1}} {error "a verdict is 0 or 1, not '$verdict'"}
    }
    return [tcl::mathfunc::min {*}$verdicts]
}

# The current is taken over the window, or over the run after release when there is
# no window, which then shows the static current of a ring that hangs.
proc cedryn::ring::yield_judge {data settings vdd} {
    set times [dict get $data time]
    set release [dict get $settings release]
    set result [cedryn::ring::yield_periods [cedryn::ring::edges $times [dict get $data v(out)] $vdd] \
        [cedryn::ring::edges $times [dict get $data v(outb)] $vdd] $release]
    if {[dict exists $result start]} {
        set from [dict get $result start]
        set to [dict get $result end]
    } else {
        set from $release
        set to [lindex $times end]
    }
    # A source's current is negative where it delivers, and VSENSE carries ICTRL into the port
    set supply [expr {-[cedryn::ring::mean $times [dict get $data i(vdd)] $from $to]}]
    set control [cedryn::ring::mean $times [dict get $data i(vsense)] $from $to]
    set current [expr {$supply + $control}]
    dict set result supply $supply
    dict set result control $control
    dict set result current $current
    dict set result works [cedryn::ring::yield_end $result $current]
    dict set result cpu [dict get $data cpu]
    dict set result ending [dict get $data ending]
    dict set result length [lindex $times end]
    return $result
}

proc cedryn::ring::yield_run {context name ictrl} {
    set settings [cedryn::ring::yield_timing $ictrl]
    set folder [cedryn::ring::prepare $context $name $settings {} yield.sp]
    set data [cedryn::ring::yield_finish $folder $settings [cedryn::ngspice $folder]]
    return [cedryn::ring::yield_judge $data $settings [dict get $context vdd]]
}
