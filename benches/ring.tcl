lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] cedryn]
package require cedryn::ring

namespace eval ring {
    variable here [file dirname [file normalize [info script]]]
    variable search_steps 6
    variable search_tolerance 0.005
    variable control_tolerance 0.002      ;# ICTRL may move this much over the sweep or the temperatures
    variable tempco_steps 4               ;# search steps of the mirror's reference at each temperature
    variable tempco_aim 0.0002            ;# the search stops this close to the 27 C current
    variable model_points 5               ;# control currents of the model row, log spaced over the range
    variable echo_tolerance 0.01          ;# a predicted row's current against its point's, which allows an echo to three digits
    variable caps {40e-9 10e-9 2e-9}      ;# time-step caps of the time-step check
    variable step_tolerance 0.005         ;# delay of a cap against the smallest cap's
    variable pll_hz 1048576.0             ;# the PLL's target, 32 times 32.768 kHz
    variable vco_spread 0.05              ;# the VCO bench's points either side of the target's current
    variable tolerances {0.01 0.03 0.1 0.3 1 3}   ;# trtol of the tolerance study, the first its reference
    variable tolerance_periods 10         ;# ring periods of each frequency
    variable tolerance_limit 0.001        ;# frequency of a trtol against the reference's
    variable lock_aim 0.01                ;# the reference run against the PLL's target
}

# SIGNOFF CONTEXT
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
    namespace upvar ::cedryn::ring range range
    lassign $range minimum maximum
    set low [cedryn::ring::run $context min $minimum]
    set high [cedryn::ring::run $context max $maximum]
    ring::report min $low
    ring::report max $high
    ring::value delay_ratio [ring::ratio $low $high]
}

# CURRENT AT 1 MHZ
# The search steps on log current against log period. runner is called with a current
# and returns the run's result. A dead or invalid ring, or no point within the
# tolerance after the last step, is an error, so a max row never sees a figure.
proc ring::search {runner start {target ""}} {
    namespace upvar ::cedryn::ring range range
    variable search_steps
    variable search_tolerance
    if {$target eq ""} {set target $::cedryn::ring::target}
    set aim [format "%.6g MHz" [expr {1e-6 / $target}]]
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
            if {$ictrl >= $maximum} {error "the ring is slower than $aim at Ictrl,max"}
            set next $maximum
        } elseif {$next < $minimum} {
            if {$ictrl <= $minimum} {error "the ring is faster than $aim at Ictrl,min"}
            set next $minimum
        }
        set ictrl $next
    }
    error "no control current within [expr {$search_tolerance * 100}] % of $aim after $search_steps steps"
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
    return [cedryn::ring::run $context step$step $ictrl]
}

# VCO GAIN
# The ring's frequency against the control current around the PLL's target: the
# search's point near 1.048576 MHz and one run either side, 5 % of current away. A
# dead or invalid ring at any point is an error, since the gain can't be read without it.
proc ring::vco_points {runner} {
    variable pll_hz
    variable vco_spread
    set middle [ring::search [list {*}$runner search] 300e-9 [expr {1.0 / $pll_hz}]]
    set ictrl [dict get $middle ictrl]
    set points [dict create mid $middle]
    foreach name {low high} scale [list [expr {1 - $vco_spread}] [expr {1 + $vco_spread}]] {
        set current [expr {$ictrl * $scale}]
        set result [{*}$runner $name $current 1]
        if {![dict get $result valid]} {
            error "no valid ring at [format %.4g $current] A: [dict get $result reason]"
        }
        dict set result ictrl $current
        dict set points $name $result
    }
    return $points
}

proc ring::vco {context} {
    set points [ring::vco_points [list ring::vco_run $context]]
    foreach name {low mid high} {
        set result [dict get $points $name]
        ring::report vco_$name $result
        ring::value vco_${name}_set_na [expr {[dict get $result ictrl] * 1e9}]
        ring::value vco_${name}_frequency_mhz [expr {1e-6 / [dict get $result period]}]
    }
}

proc ring::vco_run {context name ictrl step} {
    return [cedryn::ring::run $context $name$step $ictrl]
}

# START CASES
# Reported figures only: how many fronts run after each start.
proc ring::startup {context} {
    namespace upvar ::cedryn::ring range range
    lassign $range minimum maximum
    set ictrl [expr {sqrt($minimum * $maximum)}]
    ring::value ictrl_set_na [expr {$ictrl * 1e9}]
    foreach case {reset free pattern} {
        ring::report $case [cedryn::ring::run $context $case $ictrl $case]
    }
}

# SUPPLY SENSITIVITY
# The sweep runs at three fixed control currents: Ictrl,min, the current searched for
# 1 MHz at 1.0 V and Ictrl,max. The tail after Q crosses mid-rail is the part of the
# delay that moves with the supply, and it is the largest share at Ictrl,max, so the
# row takes the worst of the three. runner is called with a supply, a current, a run
# name and the stage delay to set the run for, and returns the run. The last search
# run is the 1 MHz point at 1.0 V.
proc ring::supply_bench {runner} {
    namespace upvar ::cedryn::ring supplies supplies settle settle window window range range
    variable spent 0.0
    lassign $range minimum maximum
    set search [ring::search [list ring::supply_step $runner] 300e-9]
    set currents [dict create min $minimum mid [dict get $search ictrl] max $maximum]
    set sweeps [dict create]
    dict for {point ictrl} $currents {
        if {$point eq "mid"} {
            set reference $search
        } else {
            set reference [{*}$runner 1.0 $ictrl [ring::supply_name $point 1.0]]
            set spent [expr {$spent + [dict get $reference cpu]}]
        }
        set results [dict create 1.0 $reference]
        set delay [ring::supply_delay $reference]
        foreach supply $supplies {
            if {$supply == 1.0} continue
            set result [{*}$runner $supply $ictrl [ring::supply_name $point $supply] $delay]
            set spent [expr {$spent + [dict get $result cpu]}]
            dict set results $supply $result
        }
        dict set sweeps $point $results
    }

    ring::value ictrl_set_na [expr {[dict get $currents mid] * 1e9}]
    ring::value steps [dict get $search steps]
    set needed [expr {$settle + $window + 1}]
    dict for {point results} $sweeps {
        foreach supply $supplies {
            set prefix [ring::supply_name $point $supply]
            set result [dict get $results $supply]
            ring::report $prefix $result
            ring::value ${prefix}_spare_edges [expr {[dict get $result rising] - $needed}]
        }
    }
    ring::value cpu_s $spent

    set changes [dict create]
    set moves {}
    dict for {point results} $sweeps {
        set figures [ring::supply_figures $results]
        lappend moves [dict get $figures move]
        dict set changes $point [dict get $figures change]
    }
    ring::value ictrl_move_pct [tcl::mathfunc::max {*}$moves]
    dict for {point change} $changes {
        ring::value ${point}_delay_change_pct $change
    }
    ring::value delay_change_pct [ring::worst_change $changes]
}

# The other supplies of a sweep run for the 1.0 V run's stage delay rather than the
# expected delay, which at ff and Ictrl,min is four times the real one. A 1.0 V run
# that is no valid ring leaves the expected delay, and its error comes with the figures.
proc ring::supply_delay {result} {
    if {![dict get $result valid]} {return ""}
    return [dict get $result delay]
}

# The 1 MHz point keeps the bare names of the earlier single sweep
proc ring::supply_name {point supply} {
    set name v[string map {. p} $supply]
    if {$point eq "mid"} {return $name}
    return ${point}_$name
}

# Largest change of the three sweeps, each a positive number
proc ring::worst_change {changes} {
    ring::points $changes {min mid max} sweep "supply change"
    return [tcl::mathfunc::max {*}[dict values $changes]]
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
    namespace upvar ::cedryn::ring supplies supplies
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

# Points of supply -> value, one at each supply of the row and each a positive number
proc ring::supply_points {points what} {
    namespace upvar ::cedryn::ring supplies supplies
    ring::points $points $supplies V $what
}

proc ring::points {points keys unit what} {
    foreach key $keys {
        if {![dict exists $points $key]} {error "no $what at $key $unit"}
        set value [dict get $points $key]
        if {![cedryn::ring::finite $value] || $value <= 0} {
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

proc ring::supply_run {context supply ictrl name {delay ""}} {
    set settings [cedryn::ring::settings $ictrl reset $delay]
    dict set settings supply $supply
    set result [cedryn::ring::attempt $context $name $settings reset $supply {} supply.sp]
    cedryn::ring::write_edges [file join [dict get $context dir] $name edges.txt] $result
    return $result
}

proc ring::supply {context} {
    ring::supply_bench [list ring::supply_run $context]
}

# OFFSET POINT
# The ring fed by the V-to-I at the offset point of benches/offset.sp, for case R2-2.
# operator gives the V-to-I's current into the ring held in reset, which sets the
# run's length, and runner the ring's run for that current. A dead or invalid ring
# is an error, so cedryn pll never reads a frequency from it.
proc ring::offset_bench {operator runner supply} {
    set held [{*}$operator]
    if {![cedryn::ring::finite $held] || $held <= 0} {
        error "the V-to-I gives no current into the ring held in reset: '$held'"
    }
    ring::value offset_supply_v $supply
    ring::value offset_held_na [expr {$held * 1e9}]
    set result [{*}$runner $held]
    ring::report offset $result
    if {![dict get $result valid]} {
        error "no valid ring at the offset point: [dict get $result reason]"
    }
    ring::value offset_frequency_mhz [expr {1e-6 / [dict get $result period]}]
}

# The V-to-I is not in the library, so its netlist comes from cells/
proc ring::vtoi_lines {} {
    return [list ".include \"[file join $cedryn::root cells vtoi.spice]\""]
}

proc ring::offset_operate {context} {
    set settings [dict create start_level 1 preset 1 operating 1]
    set folder [cedryn::ring::prepare $context operating $settings [ring::vtoi_lines] offset.sp]
    cedryn::check_log $folder [cedryn::ngspice $folder]
    return [dict get [cedryn::read_results $folder control] control]
}

proc ring::offset_run {context ictrl} {
    set settings [cedryn::ring::settings $ictrl reset]
    set result [cedryn::ring::attempt $context offset $settings reset [dict get $context vdd] [ring::vtoi_lines] offset.sp]
    cedryn::ring::write_edges [file join [dict get $context dir] offset edges.txt] $result
    return $result
}

proc ring::offset {context} {
    ring::offset_bench [list ring::offset_operate $context] [list ring::offset_run $context] [dict get $context vdd]
}

# TEMPERATURE
# The control current that gives 1 MHz is searched at 27 C. At every other temperature
# the mirror's reference is searched, with the ring held in preset, until the current
# into the bias diode is its 27 C value again, and Ictrl,min and Ictrl,max are held the
# same way. The ring runs then give the delays. A dead or invalid ring, or ICTRL that
# moved past its tolerance in any ring run, is an error, so the max row never sees a figure.
proc ring::tempco_bench {searcher operator runner} {
    namespace upvar ::cedryn::ring range range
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
        if {![cedryn::ring::finite $control] || $control <= 0} {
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
    set folder [cedryn::ring::prepare $context $name [dict create ictrl $ictrl] {} control.sp]
    cedryn::check_log $folder [cedryn::ngspice $folder]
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
    set result [cedryn::ring::run $context search$step $ictrl]
    set search_spent [expr {$search_spent + [dict get $result cpu]}]
    return $result
}

proc ring::tempco_operate {contexts temperature ictrl name} {
    return [ring::control_run [dict get $contexts $temperature] $name $ictrl]
}

proc ring::tempco_run {contexts temperature ictrl name} {
    return [cedryn::ring::run [dict get $contexts $temperature] $name $ictrl]
}

# MODEL ERROR
# The prediction comes from bin/cedryn of the project that holds this script, so a
# fault patched into a copy of the project moves the figure. It is made once, at the
# currents the mirror delivered, after every run has given a valid ring.
proc ring::model_currents {} {
    namespace upvar ::cedryn::ring range range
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
            if {![cedryn::ring::finite $field]} {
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
        if {![cedryn::ring::finite $ictrl] || $ictrl <= 0} {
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
        if {![cedryn::ring::finite $simulated] || $simulated <= 0} {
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
        if {![cedryn::ring::finite $value]} {error "the model error '$value' is not a number"}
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
    ring::model_bench [list cedryn::ring::run $context] [list ring::model_predict $context]
}

# YIELD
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
    namespace upvar ::cedryn::ring range range
    set verdicts {}
    foreach prefix {min max} ictrl $range {
        set result [cedryn::ring::yield_run $context $prefix $ictrl]
        ring::yield_report $prefix $result
        lappend verdicts [dict get $result works]
    }
    ring::value works [cedryn::ring::yield_works $verdicts]
}

# TIME STEP
# runs holds cap -> {delay D edges N}. The smallest cap is the reference. The kept cap
# is the largest that agrees with it in delay and edge count, with every smaller cap
# agreeing too.
proc ring::step_choice {runs} {
    if {[dict size $runs] < 2} {error "the time-step check needs at least two caps"}
    foreach cap [dict keys $runs] {
        if {![cedryn::ring::finite $cap] || $cap <= 0} {error "the cap '$cap' is not a positive number"}
        set delay [dict get $runs $cap delay]
        set edges [dict get $runs $cap edges]
        if {![cedryn::ring::finite $delay] || $delay <= 0} {
            error "the delay at a cap of $cap s is not a positive number: '$delay'"
        }
        if {![string is entier -strict $edges] || $edges <= 0} {
            error "the edge count at a cap of $cap s is not a positive whole number: '$edges'"
        }
    }
    set choice [ring::largest_agreeing $runs ring::step_agrees]
    return [dict create cap [dict get $choice kept] deviations [dict get $choice deviations]]
}

proc ring::step_agrees {run reference} {
    variable step_tolerance
    set deviation [expr {[dict get $run delay] / [dict get $reference delay] - 1}]
    return [list $deviation [expr {abs($deviation) <= $step_tolerance
        && [dict get $run edges] == [dict get $reference edges]}]]
}

# runs holds setting -> run. The smallest setting is the reference, and compare, called
# with a run and the reference, gives the run's deviation and whether it agrees. The kept
# setting is the largest that agrees, with every smaller setting agreeing too.
proc ring::largest_agreeing {runs compare} {
    set settings [lsort -real [dict keys $runs]]
    set reference [dict get $runs [lindex $settings 0]]
    set kept [lindex $settings 0]
    set deviations [dict create]
    set agreeing 1
    foreach setting $settings {
        lassign [{*}$compare [dict get $runs $setting] $reference] deviation agrees
        dict set deviations $setting $deviation
        if {!$agrees} {set agreeing 0}
        if {$agreeing} {set kept $setting}
    }
    return [dict create kept $kept deviations $deviations]
}

proc ring::step_run {context cap} {
    namespace upvar ::cedryn::ring range range
    set settings [cedryn::ring::settings [lindex $range 0] reset]
    dict set settings step $cap
    set name cap[format %g [expr {$cap * 1e9}]]ns
    set data [cedryn::ring::simulate $context $name $settings]
    set result [cedryn::ring::analyse $data $settings [dict get $context vdd]]
    cedryn::ring::write_edges [file join [dict get $context dir] $name edges.txt] $result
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

# TIME-STEP TOLERANCE
# runs holds trtol -> frequency. The smallest trtol is the reference. The kept trtol is
# the largest whose frequency agrees with it, with every smaller trtol agreeing too.
proc ring::tolerance_choice {runs} {
    if {[dict size $runs] < 2} {error "the tolerance study needs at least two trtol values"}
    dict for {trtol frequency} $runs {
        if {![cedryn::ring::finite $trtol] || $trtol <= 0} {error "the trtol '$trtol' is not a positive number"}
        if {![cedryn::ring::finite $frequency] || $frequency <= 0} {
            error "the frequency at trtol=$trtol is not a positive number: '$frequency'"
        }
    }
    set choice [ring::largest_agreeing $runs ring::tolerance_agrees]
    return [dict create trtol [dict get $choice kept] deviations [dict get $choice deviations]]
}

proc ring::tolerance_agrees {frequency reference} {
    variable tolerance_limit
    set deviation [expr {$frequency / $reference - 1}]
    return [list $deviation [expr {abs($deviation) <= $tolerance_limit}]]
}

# A later .options line overrides the deck's trtol=0.01 in ngspice, and a run at the
# largest trtol with no fewer time points than the reference means it did not.
proc ring::tolerance_applied {points} {
    set tolerances [lsort -real [dict keys $points]]
    set first [lindex $tolerances 0]
    set last [lindex $tolerances end]
    foreach trtol [list $first $last] {
        set count [dict get $points $trtol]
        if {![string is entier -strict $count] || $count <= 0} {
            error "the time point count at trtol=$trtol is not a positive whole number: '$count'"
        }
    }
    if {[dict get $points $last] >= [dict get $points $first]} {
        error "trtol=$last took [dict get $points $last] time points and trtol=$first [dict get $points $first], so the trtol of the runs did not change"
    }
}

# The lock current at tt, as cedryn pll wrote it
proc ring::lock_current {path} {
    namespace upvar ::cedryn::ring range range
    if {![file readable $path]} {error "$path can't be read; cedryn pll writes it"}
    set pll [cedryn::source_dict $path pll $path]
    if {![dict exists $pll inputs tt lock_current_a]} {error "$path holds no lock current at tt"}
    set current [dict get $pll inputs tt lock_current_a]
    lassign $range minimum maximum
    if {![cedryn::ring::finite $current] || $current < $minimum || $current > $maximum} {
        error "the lock current at tt in $path is not a current of the control range: '$current'"
    }
    return $current
}

# A frequency off the PLL's target means design/pll.tcl is older than the ring
proc ring::lock_check {frequency} {
    variable pll_hz
    variable lock_aim
    if {![cedryn::ring::finite $frequency] || abs($frequency / $pll_hz - 1) > $lock_aim} {
        error [format "the ring runs at %s Hz at the lock current, more than %g %% from %.7g Hz; run the vco bench and cedryn pll again" \
            $frequency [expr {100 * $lock_aim}] $pll_hz]
    }
}

proc ring::tolerance_name {trtol} {
    return trtol[string map {. p} [format %g $trtol]]
}

# Each run holds the settling periods and ten whole periods after them, with the same
# slack and time-step cap as every ring run
proc ring::tolerance_run {context ictrl trtol} {
    variable tolerance_periods
    set settings [cedryn::ring::settings $ictrl reset]
    dict set settings stop [dict get [cedryn::ring::timing $ictrl {} $tolerance_periods] stop]
    set name [ring::tolerance_name $trtol]
    set data [cedryn::ring::simulate $context $name $settings [list ".options trtol=$trtol"]]
    set result [cedryn::ring::analyse $data $settings [dict get $context vdd] $tolerance_periods]
    cedryn::ring::write_edges [file join [dict get $context dir] $name edges.txt] $result
    dict set result points [llength [dict get $data time]]
    dict set result step [dict get $settings step]
    return $result
}

# runner is called with a trtol and returns its run. A dead or invalid ring at any
# trtol is an error, since no trtol can be judged on it.
proc ring::tolerance_bench {runner ictrl} {
    variable tolerances
    ring::value ictrl_set_na [expr {$ictrl * 1e9}]
    set runs [dict create]
    set points [dict create]
    foreach trtol $tolerances {
        set prefix [ring::tolerance_name $trtol]
        set result [{*}$runner $trtol]
        ring::report $prefix $result
        if {![dict get $result valid]} {
            error "no valid ring at trtol=$trtol: [dict get $result reason]"
        }
        set frequency [expr {1.0 / [dict get $result period]}]
        if {$trtol == [lindex $tolerances 0]} {
            ring::value cap_ns [expr {[dict get $result step] * 1e9}]
            ring::lock_check $frequency
        }
        ring::value ${prefix}_frequency_mhz [expr {$frequency * 1e-6}]
        ring::value ${prefix}_points [dict get $result points]
        dict set runs $trtol $frequency
        dict set points $trtol [dict get $result points]
    }
    ring::tolerance_applied $points
    set choice [ring::tolerance_choice $runs]
    dict for {trtol deviation} [dict get $choice deviations] {
        ring::value [ring::tolerance_name $trtol]_deviation_pct [expr {100 * $deviation}]
    }
    ring::value trtol [dict get $choice trtol]
}

# The current is the lock point that cedryn pll found on the vco bench's runs, where
# the lock bench settles, rather than a search of its own: that saves the search's
# runs, and the search would only land within half a percent of the target.
proc ring::trtol {context} {
    variable here
    set ictrl [ring::lock_current [file join [file dirname $here] design pll.tcl]]
    ring::tolerance_bench [list ring::tolerance_run $context $ictrl] $ictrl
}

# ENTRY
proc ring::main {arguments} {
    set benches {tuning current startup supply model timestep trtol yield tempco vco offset}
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
