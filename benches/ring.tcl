lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] cedryn]
package require cedryn

namespace eval ring {
    namespace import ::cedryn::read_data ::cedryn::ngspice
    variable here [file dirname [file normalize [info script]]]
    variable range {8e-9 1e-6}    ;# Ictrl,min and Ictrl,max, the same at every corner
    variable settle 3             ;# periods after release before the window
    variable window 3             ;# periods measured
    variable tolerance 0.10       ;# period against eight stage delays
    variable slack 1.3            ;# run length for a ring this much slower than expected
    variable low 0.3              ;# an edge must pass from 30 % to 70 % of VDD
    variable high 0.7
    variable target 1e-6          ;# the 1 MHz period of the current row
    variable search_steps 6
    variable search_tolerance 0.005
    variable supplies {0.9 1.0 1.1 1.2}   ;# ring supplies of the supply row, with 1.0 V as reference
    variable control_tolerance 0.002      ;# ICTRL may move this much over the sweep or the temperatures
    variable tempco_steps 4               ;# search steps of the mirror's reference at each temperature
    variable tempco_aim 0.0002            ;# the search stops this close to the 27 C current
    variable model_points 5               ;# control currents of the model row, log spaced over the range
    variable echo_tolerance 0.01          ;# a predicted row's current against its point's, which allows an echo to three digits
    variable caps {40e-9 10e-9 2e-9}      ;# time-step caps of the time-step check
    variable step_tolerance 0.005         ;# delay of a cap against the smallest cap's
    variable yield_cap 40e-9              ;# time-step cap of the yield runs, from the time-step check
    variable yield_settle 1               ;# whole periods after release before the window
    variable yield_window 3               ;# whole periods that must agree
    variable yield_spread 0.10            ;# each period of the window against their mean
    variable yield_slow 1.6               ;# run length for a ring this much slower than expected
    variable yield_quiet 2                ;# expected periods without an OUT edge that end a run
    variable yield_current 5e-6           ;# mean of the VDD pin and ICTRL over the window stays below this
}

# EXPECTED DELAY
# A bound above the extracted stage's delay at every corner, which sets every length
# and the time-step cap of a run. It is not a figure. ss is the slowest corner, at
# 4863 ns at 8 nA and 76.6 ns at 1 uA, so the bound clears it by 4 % and 11 %.
proc ring::expected_delay {ictrl} {
    return [expr {45e-9 + 40e-15 / $ictrl}]
}

proc ring::timing {ictrl} {
    variable settle
    variable window
    variable slack
    set delay [ring::expected_delay $ictrl]
    set ramp [expr {2 * $delay}]
    set release [expr {$ramp + 2 * $delay}]
    set stop [expr {$release + ($settle + $window + 1) * 8 * $delay * $slack}]
    set step [expr {min(40e-9, $delay / 50)}]
    return [dict create ramp $ramp release $release stop $stop step $step]
}

# EDGES
# Each edge is {time sense}, with the time of the last mid-rail crossing before the
# node left the band, so a glitch inside the band is no edge.
proc ring::edges {times values vdd} {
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

proc ring::after {edges time} {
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
# over whole periods of stage 1's rising edges after the settling periods.
proc ring::measure {stages release} {
    variable settle
    variable window
    if {[llength $stages] != 4} {
        error "the ring has four stages, not [llength $stages]"
    }
    set first [ring::after [lindex $stages 0] $release]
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
    set delay [ring::average $delays]
    set fronts [expr {round(8 * $delay / $period)}]
    set valid [ring::valid $period $delay]
    dict set result valid $valid
    dict set result fronts $fronts
    dict set result period $period
    dict set result delay $delay
    dict set result rise [ring::average $rises]
    dict set result fall [ring::average $falls]
    dict set result start $start
    dict set result end $end
    if {!$valid} {
        dict set result reason [format "invalid: period %.4g s against eight delays %.4g s" $period [expr {8 * $delay}]]
    }
    return $result
}

# One front gives a period of exactly eight delays, and three fronts give a third of that
proc ring::valid {period delay} {
    variable tolerance
    return [expr {abs($period - 8 * $delay) <= $tolerance * 8 * $delay}]
}

proc ring::average {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Mean of a waveform over a window, by the trapezoid rule
proc ring::mean {times values from to} {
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
proc ring::environment {} {
    global env
    set settings [dict create]
    foreach {key name} {header SIGNOFF_HEADER netlist SIGNOFF_NETLIST dir SIGNOFF_DIR vdd SIGNOFF_VDD corner SIGNOFF_CORNER} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set; the bench runs under signoff"
        }
        dict set settings $key $env($name)
    }
    return $settings
}

# One run in its own folder. settings holds the deck's parameters, lines any more deck
# lines, and template the deck in benches/ that the run starts from.
proc ring::simulate {context name settings {lines {}} {template ring.sp}} {
    set folder [ring::prepare $context $name $settings $lines $template]
    return [ring::finish $folder $settings [ring::ngspice $folder]]
}

# A fresh folder holding the deck of one run
proc ring::prepare {context name settings lines template} {
    variable here
    set folder [file join [dict get $context dir] $name]
    file delete -force $folder
    file mkdir $folder
    ring::write_deck $folder [file join $here $template] $context $name $settings $lines
    return $folder
}

# The deck is the template with the header and the netlist of context put in after its title
proc ring::write_deck {folder template context name settings lines} {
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

proc ring::finish {folder settings status {file ring.data}
        {vectors {v(xdut.o1) v(xdut.o2) v(xdut.o3) v(xdut.o4) i(vdd) i(vsense)}}} {
    set text [cedryn::check_log $folder $status]
    set data [ring::read_data [file join $folder $file] $vectors]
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
proc ring::settings {ictrl case} {
    set settings [dict create ictrl $ictrl {*}[ring::timing $ictrl]]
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

proc ring::pattern_lines {vdd} {
    set lines {}
    foreach stage {1 2 3 4} level {1 0 0 1} {
        set high [expr {$level * $vdd}]
        set low [expr {(1 - $level) * $vdd}]
        lappend lines ".ic v(xdut.o$stage)=$high v(xdut.o${stage}b)=$low"
    }
    return $lines
}

proc ring::analyse {data settings vdd} {
    set times [dict get $data time]
    set stages {}
    foreach stage {1 2 3 4} {
        lappend stages [ring::edges $times [dict get $data v(xdut.o$stage)] $vdd]
    }
    set release [dict get $settings release]
    if {[dict exists $settings start_level] && [dict get $settings start_level] == 1} {set release 0}
    set result [ring::measure $stages $release]
    dict set result cpu [dict get $data cpu]
    dict set result length [lindex $times end]
    dict set result stages $stages
    dict set result release $release
    if {[dict exists $result start]} {
        set from [dict get $result start]
        set to [dict get $result end]
        # A source's current is negative where it delivers, and VSENSE carries ICTRL into the port
        set supply [expr {-[ring::mean $times [dict get $data i(vdd)] $from $to]}]
        set control [ring::mean $times [dict get $data i(vsense)] $from $to]
        dict set result supply $supply
        dict set result control $control
        dict set result current [expr {$supply + $control}]
    }
    return $result
}

proc ring::run {context name ictrl {case reset}} {
    set settings [ring::settings $ictrl $case]
    set lines [expr {$case eq "pattern" ? [ring::pattern_lines [dict get $context vdd]] : {}}]
    set data [ring::simulate $context $name $settings $lines]
    set result [ring::analyse $data $settings [dict get $context vdd]]
    ring::write_edges [file join [dict get $context dir] $name edges.txt] $result
    return $result
}

# Edge lists are short, so a run's edges can be kept where its waveforms can't
proc ring::write_edges {path result} {
    set handle [open $path w]
    puts $handle "release [dict get $result release]"
    foreach edges [dict get $result stages] stage {1 2 3 4} {
        foreach edge $edges {puts $handle "$stage [join $edge]"}
    }
    close $handle
}

proc ring::read_edges {path} {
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

# REPORT
proc ring::value {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc ring::report {prefix result} {
    if {[dict exists $result reason]} {
        puts "# $prefix: [dict get $result reason]"
    }
    ring::value ${prefix}_cpu_s [dict get $result cpu]
    ring::value ${prefix}_valid [dict get $result valid]
    ring::value ${prefix}_fronts [dict get $result fronts]
    if {![dict exists $result period]} return
    ring::value ${prefix}_period_ns [expr {[dict get $result period] * 1e9}]
    ring::value ${prefix}_delay_ns [expr {[dict get $result delay] * 1e9}]
    ring::value ${prefix}_rise_ns [expr {[dict get $result rise] * 1e9}]
    ring::value ${prefix}_fall_ns [expr {[dict get $result fall] * 1e9}]
    ring::value ${prefix}_cpu_per_period_s [expr {[dict get $result cpu] * [dict get $result period] / [dict get $result length]}]
    if {[dict exists $result current]} {
        ring::value ${prefix}_ictrl_na [expr {[dict get $result control] * 1e9}]
        ring::value ${prefix}_vdd_ua [expr {[dict get $result supply] * 1e6}]
    }
}

# TUNING
# A dead or invalid ring at either end gives a ratio of 0, which fails the min row.
proc ring::ratio {low high} {
    if {![dict get $low valid] || ![dict get $high valid]} {return 0}
    return [expr {[dict get $low delay] / [dict get $high delay]}]
}

proc ring::tuning {context} {
    variable range
    lassign $range minimum maximum
    set low [ring::run $context min $minimum]
    set high [ring::run $context max $maximum]
    ring::report min $low
    ring::report max $high
    ring::value delay_ratio [ring::ratio $low $high]
}

# CURRENT AT 1 MHZ
# The search steps on log current against log period. runner is called with a current
# and returns the run's result. A dead or invalid ring, or no point within the
# tolerance after the last step, is an error, so a max row never sees a figure.
proc ring::search {runner start} {
    variable range
    variable target
    variable search_steps
    variable search_tolerance
    lassign $range minimum maximum
    set ictrl $start
    set previous {}
    for {set step 1} {$step <= $search_steps} {incr step} {
        set result [{*}$runner $ictrl $step]
        if {![dict get $result valid]} {
            error "no valid ring at [format %.4g $ictrl] A: [dict get $result reason]"
        }
        set period [dict get $result period]
        dict set result ictrl $ictrl
        dict set result steps $step
        if {abs($period / $target - 1) <= $search_tolerance} {
            return $result
        }
        set slope -1.0
        if {$previous ne ""} {
            lassign $previous last_ictrl last_period
            set measured [expr {log($period / $last_period) / log($ictrl / $last_ictrl)}]
            if {$measured < -0.2 && $measured > -5} {set slope $measured}
        }
        set previous [list $ictrl $period]
        set next [expr {$ictrl * pow($target / $period, 1.0 / $slope)}]
        if {$next > $maximum} {
            if {$ictrl >= $maximum} {error "the ring is slower than 1 MHz at Ictrl,max"}
            set next $maximum
        } elseif {$next < $minimum} {
            if {$ictrl <= $minimum} {error "the ring is faster than 1 MHz at Ictrl,min"}
            set next $minimum
        }
        set ictrl $next
    }
    error "no control current within [expr {$search_tolerance * 100}] % of 1 MHz after $search_steps steps"
}

proc ring::current {context} {
    set result [ring::search [list ring::search_run $context] 300e-9]
    ring::report point $result
    ring::value steps [dict get $result steps]
    ring::value ictrl_na [expr {[dict get $result control] * 1e9}]
    ring::value frequency_mhz [expr {1e-6 / [dict get $result period]}]
    ring::value idd_ua [expr {[dict get $result current] * 1e6}]
}

proc ring::search_run {context ictrl step} {
    return [ring::run $context step$step $ictrl]
}

# START CASES
# Reported figures only: how many fronts run after each start.
proc ring::startup {context} {
    variable range
    lassign $range minimum maximum
    set ictrl [expr {sqrt($minimum * $maximum)}]
    ring::value ictrl_set_na [expr {$ictrl * 1e9}]
    foreach case {reset free pattern} {
        ring::report $case [ring::run $context $case $ictrl $case]
    }
}

# SUPPLY SENSITIVITY
# The control current is searched at 1.0 V, and the last search run is the 1.0 V
# point. runner is called with a supply, a current and a run name and returns the run.
proc ring::supply_bench {runner} {
    variable supplies
    variable settle
    variable window
    variable spent 0.0
    set search [ring::search [list ring::supply_step $runner] 300e-9]
    set ictrl [dict get $search ictrl]
    set results [dict create]
    foreach supply $supplies {
        if {$supply == 1.0} {
            dict set results $supply $search
        } else {
            set result [{*}$runner $supply $ictrl v[string map {. p} $supply]]
            set spent [expr {$spent + [dict get $result cpu]}]
            dict set results $supply $result
        }
    }

    ring::value ictrl_set_na [expr {$ictrl * 1e9}]
    ring::value steps [dict get $search steps]
    set needed [expr {$settle + $window + 1}]
    foreach supply $supplies {
        set prefix v[string map {. p} $supply]
        set result [dict get $results $supply]
        ring::report $prefix $result
        ring::value ${prefix}_spare_edges [expr {[dict get $result rising] - $needed}]
    }
    ring::value cpu_s $spent

    set figures [ring::supply_figures $results]
    ring::value ictrl_move_pct [dict get $figures move]
    ring::value delay_change_pct [dict get $figures change]
}

proc ring::supply_step {runner ictrl step} {
    variable spent
    set result [{*}$runner 1.0 $ictrl step$step]
    set spent [expr {$spent + [dict get $result cpu]}]
    ring::value step${step}_ictrl_na [expr {$ictrl * 1e9}]
    if {[dict exists $result period]} {
        ring::value step${step}_period_ns [expr {[dict get $result period] * 1e9}]
    }
    return $result
}

# A dead or invalid ring at any supply, or ICTRL moving past its tolerance, is an
# error, so the max row never sees a figure.
proc ring::supply_figures {results} {
    variable supplies
    set delays [dict create]
    set controls [dict create]
    foreach supply $supplies {
        set result [dict get $results $supply]
        if {![dict get $result valid]} {
            error "no valid ring at $supply V: [dict get $result reason]"
        }
        dict set delays $supply [dict get $result delay]
        dict set controls $supply [dict get $result control]
    }
    set move [ring::control_move $controls]
    return [dict create move $move change [ring::spread $delays]]
}

proc ring::finite {value} {
    return [expr {[string is double -strict $value] && ![string match -nocase *nan* $value]
        && ![string match -nocase *inf* $value]}]
}

# Points of supply -> value, one at each supply of the row and each a positive number
proc ring::supply_points {points what} {
    variable supplies
    ring::points $points $supplies V $what
}

proc ring::points {points keys unit what} {
    foreach key $keys {
        if {![dict exists $points $key]} {error "no $what at $key $unit"}
        set value [dict get $points $key]
        if {![ring::finite $value] || $value <= 0} {
            error "the $what at $key $unit is not a positive number: '$value'"
        }
    }
    if {[dict size $points] != [llength $keys]} {
        error "$what at [join [dict keys $points] {, }] $unit, where the row takes [join $keys {, }] $unit"
    }
}

# Percent of the delay at 1.0 V
proc ring::spread {delays} {
    ring::supply_points $delays delay
    set values [dict values $delays]
    set largest [tcl::mathfunc::max {*}$values]
    set smallest [tcl::mathfunc::min {*}$values]
    return [expr {100.0 * ($largest - $smallest) / [dict get $delays 1.0]}]
}

# Largest movement of ICTRL from its value at 1.0 V, in percent
proc ring::control_move {controls} {
    ring::supply_points $controls ICTRL
    ring::current_move $controls 1.0 V
}

proc ring::current_move {controls reference unit} {
    variable control_tolerance
    set held [dict get $controls $reference]
    set worst 0.0
    set where $reference
    dict for {key control} $controls {
        set move [expr {abs($control / $held - 1)}]
        if {$move > $worst} {
            set worst $move
            set where $key
        }
    }
    if {$worst > $control_tolerance} {
        error [format "ICTRL moves by %.4g %% at %s %s against %s %s, more than %.4g %%" \
            [expr {100 * $worst}] $where $unit $reference $unit [expr {100 * $control_tolerance}]]
    }
    return [expr {100 * $worst}]
}

proc ring::supply_run {context supply ictrl name} {
    set settings [ring::settings $ictrl reset]
    dict set settings supply $supply
    set data [ring::simulate $context $name $settings {} supply.sp]
    set result [ring::analyse $data $settings $supply]
    ring::write_edges [file join [dict get $context dir] $name edges.txt] $result
    return $result
}

proc ring::supply {context} {
    ring::supply_bench [list ring::supply_run $context]
}

# TEMPERATURE
# The control current that gives 1 MHz is searched at 27 C. At every other temperature
# the mirror's reference is searched, with the ring held in preset, until the current
# into the bias diode is its 27 C value again, and Ictrl,min and Ictrl,max are held the
# same way. The ring runs then give the delays. A dead or invalid ring, or ICTRL that
# moved past its tolerance in any ring run, is an error, so the max row never sees a figure.
proc ring::tempco_bench {searcher operator runner} {
    variable range
    variable spent 0.0
    set temperatures $cedryn::temperatures
    set reference $cedryn::reference_temperature
    set search [{*}$searcher]
    set spent [expr {$spent + [dict get $search spent]}]
    lassign $range minimum maximum
    set currents [dict create point [dict get $search ictrl] min $minimum max $maximum]
    ring::value ictrl_set_na [expr {[dict get $search ictrl] * 1e9}]
    ring::value steps [dict get $search steps]

    set figures [dict create]
    dict for {prefix ictrl} $currents {
        set target [{*}$operator $reference $ictrl ${prefix}_held]
        ring::value ${prefix}_held_na [expr {$target * 1e9}]
        set delays [dict create]
        set controls [dict create]
        foreach temperature $temperatures {
            set label ${prefix}_t[string map {- m} $temperature]
            if {$temperature == $reference} {
                set setting $ictrl
            } else {
                set setting [ring::reference_search [list {*}$operator $temperature] $target $ictrl $label]
            }
            if {$prefix eq "point" && $temperature == $reference} {
                set result [dict get $search result]
            } else {
                set result [{*}$runner $temperature $setting $label]
                set spent [expr {$spent + [dict get $result cpu]}]
            }
            ring::value ${label}_reference_na [expr {$setting * 1e9}]
            ring::report $label $result
            if {![dict get $result valid]} {
                error "no valid ring at $temperature C and [format %.4g $setting] A: [dict get $result reason]"
            }
            dict set delays $temperature [dict get $result delay]
            dict set controls $temperature [dict get $result control]
        }
        ring::points $controls $temperatures C ICTRL
        ring::value ${prefix}_ictrl_move_pct [ring::current_move $controls $reference C]
        set tempco [cedryn::tempco $delays]
        foreach slope [dict get $tempco slopes] {
            lassign $slope from to ppm
            ring::value ${prefix}_slope_t[string map {- m} $from]_t[string map {- m} $to]_ppm_per_c $ppm
        }
        dict set figures $prefix [dict get $tempco ppm_per_c]
    }
    ring::value cpu_s $spent
    ring::value min_ppm_per_c [dict get $figures min]
    ring::value max_ppm_per_c [dict get $figures max]
    ring::value ppm_per_c [dict get $figures point]
}

# The reference is scaled by the share the current missed by, a step at a time, as
# the mirror's output is close to proportional to its reference
proc ring::reference_search {operator target start label} {
    variable tempco_steps
    variable tempco_aim
    set setting $start
    for {set step 1} {$step <= $tempco_steps} {incr step} {
        set control [{*}$operator $setting ${label}_step$step]
        if {![ring::finite $control] || $control <= 0} {
            error "the mirror gives no current at a reference of [format %.4g $setting] A: '$control'"
        }
        if {abs($control / $target - 1) <= $tempco_aim} {return $setting}
        set setting [expr {$setting * $target / $control}]
    }
    error [format "the mirror's reference found no current within %.4g %% of %.4g A after %d steps" \
        [expr {100 * $tempco_aim}] $target $tempco_steps]
}

# The header of a run at another temperature is the corner's own with its one .temp line changed
proc ring::temperature_context {context temperature} {
    set handle [open [dict get $context header]]
    set lines [split [read $handle] \n]
    close $handle
    set found [lsearch -all -regexp $lines {^\s*\.temp\s}]
    if {[llength $found] != 1} {
        error "the corner's header holds [llength $found] .temp lines, where one was expected"
    }
    lset lines [lindex $found 0] ".temp $temperature"
    set path [file join [dict get $context dir] header_t[string map {- m} $temperature].spice]
    set handle [open $path w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    return [dict replace $context header $path]
}

proc ring::control_run {context name ictrl} {
    set folder [ring::prepare $context $name [dict create ictrl $ictrl] {} control.sp]
    cedryn::check_log $folder [ring::ngspice $folder]
    return [dict get [cedryn::read_results $folder control] control]
}

proc ring::tempco {context} {
    set contexts [dict create]
    foreach temperature $cedryn::temperatures {
        dict set contexts $temperature [ring::temperature_context $context $temperature]
    }
    set reference [dict get $contexts $cedryn::reference_temperature]
    ring::tempco_bench [list ring::tempco_search $reference] \
        [list ring::tempco_operate $contexts] [list ring::tempco_run $contexts]
}

proc ring::tempco_search {context} {
    variable search_spent 0.0
    set result [ring::search [list ring::tempco_step $context] 300e-9]
    return [dict create ictrl [dict get $result ictrl] steps [dict get $result steps] \
        result $result spent $search_spent]
}

proc ring::tempco_step {context ictrl step} {
    variable search_spent
    set result [ring::run $context search$step $ictrl]
    set search_spent [expr {$search_spent + [dict get $result cpu]}]
    return $result
}

proc ring::tempco_operate {contexts temperature ictrl name} {
    return [ring::control_run [dict get $contexts $temperature] $name $ictrl]
}

proc ring::tempco_run {contexts temperature ictrl name} {
    return [ring::run [dict get $contexts $temperature] $name $ictrl]
}

# MODEL ERROR
# The prediction comes from bin/cedryn of the project that holds this script, so a
# fault patched into a copy of the project moves the figure. It is made once, at the
# currents the mirror delivered, after every run has given a valid ring.
proc ring::model_currents {} {
    variable range
    variable model_points
    lassign $range minimum maximum
    set currents {}
    for {set k 0} {$k < $model_points} {incr k} {
        lappend currents [expr {$minimum * pow($maximum / $minimum, double($k) / ($model_points - 1))}]
    }
    return $currents
}

# cedryn predict runs from the project's root, and its error output is kept apart so
# that a warning can't be read as a row
proc ring::predict {entry corner currents} {
    if {![file readable $entry]} {error "no cedryn entry at $entry"}
    set root [file dirname [file dirname $entry]]
    set arguments {}
    foreach current $currents {lappend arguments [format %.6e $current]}
    set errors [file tempfile error_path]
    set previous [pwd]
    cd $root
    set status [catch {exec [info nameofexecutable] $entry predict $corner {*}$arguments 2>@ $errors} output options]
    cd $previous
    seek $errors 0
    set complaint [string trim [read $errors]]
    close $errors
    file delete $error_path
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "cedryn predict $corner exited with status [lindex $code 2]: $complaint"
        }
        error "cedryn predict $corner failed: $output $complaint"
    }
    if {$complaint ne ""} {
        foreach line [split $complaint \n] {puts "# cedryn predict: $line"}
    }
    return $output
}

# Comment lines start with #, then come the header and one row a current
proc ring::read_predictions {text} {
    set columns {ictrl_a t_lin_s t_sat_s tail_s delay_s}
    set header 0
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        if {!$header} {
            if {$fields ne $columns} {
                error "cedryn predict line $number: '$line' where the header '[join $columns]' belongs"
            }
            set header 1
            continue
        }
        if {[llength $fields] != [llength $columns]} {
            error "cedryn predict line $number: [llength $fields] fields, the header has [llength $columns]"
        }
        foreach field $fields column $columns {
            if {![ring::finite $field]} {
                error "cedryn predict line $number: $column '$field' is not a number"
            }
        }
        lassign $fields ictrl t_lin t_sat tail delay
        if {$ictrl <= 0 || $delay <= 0} {
            error "cedryn predict line $number: the current and the delay must be positive"
        }
        lappend rows [dict create ictrl $ictrl t_lin $t_lin t_sat $t_sat tail $tail delay $delay]
    }
    if {!$header} {error "cedryn predict printed no header"}
    return $rows
}

# points holds the measured ictrl and delay of each run. Every row must repeat the
# current of one point, and every point must have one row.
proc ring::match_predictions {points rows} {
    variable echo_tolerance
    set k -1
    foreach point $points {
        incr k
        set ictrl [dict get $point ictrl]
        if {![ring::finite $ictrl] || $ictrl <= 0} {
            error "the control current of point $k is not a positive number: '$ictrl'"
        }
    }

    set owners [lrepeat [llength $points] {}]
    foreach row $rows {
        set ictrl [dict get $row ictrl]
        set owner -1
        for {set k 0} {$k < [llength $points]} {incr k} {
            if {abs($ictrl / [dict get [lindex $points $k] ictrl] - 1) <= $echo_tolerance} {
                set owner $k
                break
            }
        }
        if {$owner < 0} {
            error "cedryn predict gave a row for [format %.6g $ictrl] A, which is the current of no point"
        }
        if {[lindex $owners $owner] ne ""} {
            error "cedryn predict gave two rows for point $owner at [format %.6g $ictrl] A"
        }
        lset owners $owner $row
    }

    set matched {}
    set k -1
    foreach point $points row $owners {
        incr k
        set ictrl [dict get $point ictrl]
        if {$row eq ""} {
            error "cedryn predict gave no row for point $k at [format %.6g $ictrl] A"
        }
        set simulated [dict get $point delay]
        if {![ring::finite $simulated] || $simulated <= 0} {
            error "the simulated delay of point $k is not a positive number: '$simulated'"
        }
        set predicted [dict get $row delay]
        lappend matched [dict create ictrl $ictrl simulated $simulated predicted $predicted \
            error [expr {100.0 * ($predicted - $simulated) / $simulated}] \
            t_lin [dict get $row t_lin] t_sat [dict get $row t_sat] tail [dict get $row tail]]
    }
    return $matched
}

# Largest size of the signed errors, in percent
proc ring::worst_error {errors} {
    if {[llength $errors] == 0} {error "no model errors to pick from"}
    set worst 0.0
    foreach value $errors {
        if {![ring::finite $value]} {error "the model error '$value' is not a number"}
        set worst [expr {max($worst, abs($value))}]
    }
    return $worst
}

# runner is called with a run name and a current and returns the run. predictor is
# called with the measured currents and returns the text of cedryn predict.
proc ring::model_bench {runner predictor} {
    set points {}
    set k -1
    foreach ictrl [ring::model_currents] {
        incr k
        set result [{*}$runner point$k $ictrl]
        if {[dict exists $result reason]} {
            puts "# point$k: [dict get $result reason]"
        }
        ring::value point${k}_ictrl_set_na [expr {$ictrl * 1e9}]
        ring::value point${k}_cpu_s [dict get $result cpu]
        ring::value point${k}_valid [dict get $result valid]
        ring::value point${k}_fronts [dict get $result fronts]
        if {![dict get $result valid]} {
            error "no valid ring at [format %.4g $ictrl] A: [dict get $result reason]"
        }
        ring::value point${k}_ictrl_na [expr {[dict get $result control] * 1e9}]
        ring::value point${k}_simulated_ns [expr {[dict get $result delay] * 1e9}]
        lappend points [dict create ictrl [dict get $result control] delay [dict get $result delay]]
    }

    set currents {}
    foreach point $points {lappend currents [dict get $point ictrl]}
    set matched [ring::match_predictions $points [ring::read_predictions [{*}$predictor $currents]]]

    set errors {}
    set k -1
    foreach point $matched {
        incr k
        ring::value point${k}_predicted_ns [expr {[dict get $point predicted] * 1e9}]
        ring::value point${k}_error_pct [dict get $point error]
        ring::value point${k}_t_lin_ns [expr {[dict get $point t_lin] * 1e9}]
        ring::value point${k}_t_sat_ns [expr {[dict get $point t_sat] * 1e9}]
        ring::value point${k}_tail_ns [expr {[dict get $point tail] * 1e9}]
        lappend errors [dict get $point error]
    }
    ring::value error_pct [ring::worst_error $errors]
}

# The prediction's text is kept in the bench's folder beside the runs
proc ring::model_predict {context currents} {
    variable here
    set entry [file join [file dirname $here] bin cedryn]
    set text [ring::predict $entry [dict get $context corner] $currents]
    set handle [open [file join [dict get $context dir] predict.txt] w]
    puts -nonewline $handle $text
    close $handle
    return $text
}

proc ring::model {context} {
    ring::model_bench [list ring::run $context] [list ring::model_predict $context]
}

# YIELD
# yield.works is decided from OUT, OUTB and the currents of VDD and VSENSE alone,
# because under a layout fault only nets labelled in the ring's top cell can be probed.
proc ring::yield_timing {ictrl} {
    variable yield_cap
    variable yield_settle
    variable yield_window
    variable yield_slow
    variable yield_quiet
    set delay [ring::expected_delay $ictrl]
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
proc ring::yield_finish {folder settings status} {
    set text [cedryn::check_log $folder $status]
    set data [ring::read_data [file join $folder yield.data] {v(out) v(outb) i(vdd) i(vsense)}]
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
proc ring::nearest {edges time} {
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
proc ring::yield_periods {out outb release} {
    variable yield_settle
    variable yield_window
    variable yield_spread
    set out [ring::after $out $release]
    set outb [ring::after $outb $release]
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
    set period [ring::average $periods]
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
        set partner [ring::nearest $outb $time]
        if {$partner eq "" || [lindex $partner 1] != -$sense || abs([lindex $partner 0] - $time) > $period / 4} {
            dict set result reason [format "invalid: OUTB has no opposite edge within a quarter period of the OUT edge at %.6g s" $time]
            return $result
        }
    }
    dict set result valid 1
    return $result
}

# An end works when its periods are valid and the current stays below the limit
proc ring::yield_end {periods current} {
    variable yield_current
    if {![dict get $periods valid]} {return 0}
    if {![ring::finite $current]} {error "the ring's current is not a number: '$current'"}
    return [expr {$current < $yield_current ? 1 : 0}]
}

# The least of the ends' verdicts
proc ring::yield_works {verdicts} {
    if {[llength $verdicts] == 0} {error "no end of the range to judge"}
    foreach verdict $verdicts {
        if {$verdict ni {0 1}} {error "a verdict is 0 or 1, not '$verdict'"}
    }
    return [tcl::mathfunc::min {*}$verdicts]
}

# The current is taken over the window, or over the run after release when there is
# no window, which then shows the static current of a ring that hangs.
proc ring::yield_judge {data settings vdd} {
    set times [dict get $data time]
    set release [dict get $settings release]
    set result [ring::yield_periods [ring::edges $times [dict get $data v(out)] $vdd] \
        [ring::edges $times [dict get $data v(outb)] $vdd] $release]
    if {[dict exists $result start]} {
        set from [dict get $result start]
        set to [dict get $result end]
    } else {
        set from $release
        set to [lindex $times end]
    }
    # A source's current is negative where it delivers, and VSENSE carries ICTRL into the port
    set supply [expr {-[ring::mean $times [dict get $data i(vdd)] $from $to]}]
    set control [ring::mean $times [dict get $data i(vsense)] $from $to]
    set current [expr {$supply + $control}]
    dict set result supply $supply
    dict set result control $control
    dict set result current $current
    dict set result works [ring::yield_end $result $current]
    dict set result cpu [dict get $data cpu]
    dict set result ending [dict get $data ending]
    dict set result length [lindex $times end]
    return $result
}

proc ring::yield_run {context name ictrl} {
    variable here
    set settings [ring::yield_timing $ictrl]
    set folder [file join [dict get $context dir] $name]
    file delete -force $folder
    file mkdir $folder
    ring::write_deck $folder [file join $here yield.sp] $context $name $settings {}
    set data [ring::yield_finish $folder $settings [ring::ngspice $folder]]
    return [ring::yield_judge $data $settings [dict get $context vdd]]
}

proc ring::yield_report {prefix result} {
    if {[dict exists $result reason]} {
        puts "# $prefix: [dict get $result reason]"
    }
    if {![dict exists $result start]} {
        puts "# $prefix: current over the run after release"
    }
    puts "# $prefix: the run ended [dict get {done {early, with its periods seen} dead {early, with no OUT edge for two expected periods} full {at its stop time}} [dict get $result ending]]"
    ring::value ${prefix}_cpu_s [dict get $result cpu]
    ring::value ${prefix}_length_us [expr {[dict get $result length] * 1e6}]
    ring::value ${prefix}_rising_edges [dict get $result rising]
    ring::value ${prefix}_valid [dict get $result valid]
    if {[dict exists $result period]} {
        ring::value ${prefix}_period_ns [expr {[dict get $result period] * 1e9}]
        ring::value ${prefix}_spread_pct [expr {100 * [dict get $result spread]}]
    }
    ring::value ${prefix}_ictrl_na [expr {[dict get $result control] * 1e9}]
    ring::value ${prefix}_vdd_ua [expr {[dict get $result supply] * 1e6}]
    ring::value ${prefix}_current_ua [expr {[dict get $result current] * 1e6}]
    ring::value ${prefix}_works [dict get $result works]
}

proc ring::yield {context} {
    variable range
    set verdicts {}
    foreach prefix {min max} ictrl $range {
        set result [ring::yield_run $context $prefix $ictrl]
        ring::yield_report $prefix $result
        lappend verdicts [dict get $result works]
    }
    ring::value works [ring::yield_works $verdicts]
}

# TIME STEP
# runs holds cap -> {delay D edges N}. The smallest cap is the reference. The kept cap
# is the largest that agrees with it in delay and edge count, with every smaller cap
# agreeing too.
proc ring::step_choice {runs} {
    variable step_tolerance
    if {[dict size $runs] < 2} {error "the time-step check needs at least two caps"}
    foreach cap [dict keys $runs] {
        if {![ring::finite $cap] || $cap <= 0} {error "the cap '$cap' is not a positive number"}
        set delay [dict get $runs $cap delay]
        set edges [dict get $runs $cap edges]
        if {![ring::finite $delay] || $delay <= 0} {
            error "the delay at a cap of $cap s is not a positive number: '$delay'"
        }
        if {![string is entier -strict $edges] || $edges <= 0} {
            error "the edge count at a cap of $cap s is not a positive whole number: '$edges'"
        }
    }
    set caps [lsort -real [dict keys $runs]]
    set reference [dict get $runs [lindex $caps 0]]
    set kept [lindex $caps 0]
    set deviations [dict create]
    set agreeing 1
    foreach cap $caps {
        set run [dict get $runs $cap]
        set deviation [expr {[dict get $run delay] / [dict get $reference delay] - 1}]
        dict set deviations $cap $deviation
        set agrees [expr {abs($deviation) <= $step_tolerance
            && [dict get $run edges] == [dict get $reference edges]}]
        if {!$agrees} {set agreeing 0}
        if {$agreeing} {set kept $cap}
    }
    return [dict create cap $kept deviations $deviations]
}

proc ring::step_run {context cap} {
    variable range
    set settings [ring::settings [lindex $range 0] reset]
    dict set settings step $cap
    set name cap[format %g [expr {$cap * 1e9}]]ns
    set data [ring::simulate $context $name $settings]
    set result [ring::analyse $data $settings [dict get $context vdd]]
    ring::write_edges [file join [dict get $context dir] $name edges.txt] $result
    set edges 0
    foreach stage [dict get $result stages] {incr edges [llength $stage]}
    dict set result edges $edges
    return $result
}

# A dead or invalid ring at any cap is an error, since no cap can be judged on it
proc ring::timestep {context} {
    variable caps
    set runs [dict create]
    foreach cap $caps {
        set prefix cap[format %g [expr {$cap * 1e9}]]
        set result [ring::step_run $context $cap]
        ring::report $prefix $result
        ring::value ${prefix}_edges [dict get $result edges]
        if {![dict get $result valid]} {
            error "no valid ring at a cap of [format %g $cap] s: [dict get $result reason]"
        }
        dict set runs $cap [dict create delay [dict get $result delay] edges [dict get $result edges]]
    }
    set choice [ring::step_choice $runs]
    dict for {cap deviation} [dict get $choice deviations] {
        ring::value cap[format %g [expr {$cap * 1e9}]]_deviation_pct [expr {100 * $deviation}]
    }
    ring::value cap_ns [expr {[dict get $choice cap] * 1e9}]
}

# ENTRY
proc ring::main {arguments} {
    set benches {tuning current startup supply model timestep yield tempco}
    set bench [lindex $arguments 0]
    if {[llength $arguments] != 1 || $bench ni $benches} {
        error "usage: tclsh benches/ring.tcl [join $benches |]"
    }
    ring::$bench [ring::environment]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ring::main $argv} problem]} {
        puts stderr "ring bench: $problem"
        exit 1
    }
}
