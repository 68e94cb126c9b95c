namespace eval cedryn::pll {
    variable reference_hz 32768.0
    variable divide 32
    variable bandwidth_share 0.1       ;# crossover at a tenth of the reference
    variable gain_spread {0.7 1.0 1.3} ;# the VCO gain over which the margin is chosen
    variable least_margin_deg 45.0     ;# after the sampling delay, at the highest gain
    variable margins_deg {45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 64 65 66 67 68 69 70}
    variable start_share -0.05         ;# the loop starts 5 % below the target frequency
    variable window_share 0.01         ;# lock: every edge spacing under 1 % of the reference period
    variable settle_periods 5          ;# the bench runs on this many periods after lock
    variable most_periods 40           ;# and stops after this many at most
    variable steps_per_period 2000     ;# time steps of the behavioural loop in a reference period
    variable leakage_ratio 1000.0      ;# Icp at least this many times the worst leakage (R2-3)
}

# LOOP FILTER
# The second-order passive filter: R in series with C1, both across C2, driven by the
# pump's current. With b = 1 + C1/C2 the zero lies at wc/sqrt(b) and the pole at
# wc*sqrt(b), where the filter's phase is greatest, tan(phase) = (b - 1) / (2 sqrt(b)).
# The PFD samples once a reference period, which lags the loop by wc * Tref / 2 at the
# crossover (18 degrees at a tenth of the reference). The open loop
#   G(s) = Icp/(2 pi) * Z(s) * 2 pi K / s / N
# with K the VCO gain in Hz/V has |G(j wc)| = 1 where
#   C1 + C2 = Icp K sqrt(b) / (N wc^2)
proc cedryn::pll::filter {icp gain_hz_per_v margin_deg} {
    variable reference_hz
    variable divide
    variable bandwidth_share
    foreach {name value} [list Icp $icp K $gain_hz_per_v margin $margin_deg] {
        if {![string is double -strict $value] || $value <= 0} {error "$name $value is not a positive number"}
    }
    set pi [expr {acos(-1)}]
    set wc [expr {2 * $pi * $bandwidth_share * $reference_hz}]
    set delay [expr {$wc / (2.0 * $reference_hz)}]
    set phase [expr {$margin_deg * $pi / 180.0 + $delay}]
    if {$phase >= $pi / 2} {
        error [format "a margin of %g degrees after the sampling delay of %.1f degrees needs more than 90 degrees of the filter" \
            $margin_deg [expr {$delay * 180.0 / $pi}]]
    }
    set t [expr {tan($phase)}]
    set root_b [expr {$t + sqrt($t * $t + 1.0)}]
    set b [expr {$root_b * $root_b}]
    set total [expr {$icp * $gain_hz_per_v * $root_b / ($divide * $wc * $wc)}]
    set c2 [expr {$total / $b}]
    set c1 [expr {$total - $c2}]
    set wz [expr {$wc / $root_b}]
    set r [expr {1.0 / ($wz * $c1)}]
    return [dict create icp $icp gain_hz_per_v $gain_hz_per_v margin_deg $margin_deg r $r c1 $c1 c2 $c2 \
        zero_hz [expr {$wz / (2 * $pi)}] pole_hz [expr {$wc * $root_b / (2 * $pi)}] \
        crossover_hz [expr {$wc / (2 * $pi)}] delay_deg [expr {$delay * 180.0 / $pi}]]
}

# |G(jw)| and the phase margin after the sampling delay for a loop whose VCO gain is
# scale times the design's
proc cedryn::pll::open_loop {design scale w} {
    variable divide
    dict with design {}
    set gain [expr {$icp * $gain_hz_per_v * $scale}]
    set z [expr {1.0 / ($r * $c1)}]
    set p [expr {($c1 + $c2) / ($r * $c1 * $c2)}]
    expr {$gain / ($divide * $w * $w * ($c1 + $c2)) * sqrt(1 + ($w / $z) ** 2) / sqrt(1 + ($w / $p) ** 2)}
}

proc cedryn::pll::margin {design scale} {
    variable reference_hz
    set pi [expr {acos(-1)}]
    # |G| falls with w through the crossover, so bisect on log w
    set low [expr {2 * $pi * 1.0}]
    set high [expr {2 * $pi * $reference_hz * 10}]
    if {[cedryn::pll::open_loop $design $scale $low] < 1 || [cedryn::pll::open_loop $design $scale $high] > 1} {
        error "the loop's crossover lies outside 1 Hz to ten times the reference"
    }
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[cedryn::pll::open_loop $design $scale $middle] > 1} {set low $middle} else {set high $middle}
    }
    set w [expr {sqrt($low * $high)}]
    set z [expr {1.0 / ([dict get $design r] * [dict get $design c1])}]
    set p [expr {([dict get $design c1] + [dict get $design c2]) / ([dict get $design r] * [dict get $design c1] * [dict get $design c2])}]
    set phase [expr {atan($w / $z) - atan($w / $p) - $w / (2.0 * $reference_hz)}]
    return [dict create crossover_hz [expr {$w / (2 * $pi)}] margin_deg [expr {$phase * 180.0 / $pi}]]
}

# LOCK TIME
# A behavioural loop, stepped in time: reference edges every Tref, the feedback edge
# when the VCO's phase over N passes a whole cycle, a PFD of three states, the pump's
# current (plus the leakage, which flows all the time) into the filter, and the VCO
# at f = f_target + K (V - V_target). It starts 5 % low with both dividers' edges at
# t = 0. Each PFD pulse is an edge spacing; the loop is locked from the first edge of
# the run of spacings that all stay under 1 % of Tref to the end. It returns the lock
# time in s, or "" when the loop does not lock within the most periods.
proc cedryn::pll::lock_time {design scale {leakage 0.0}} {
    variable reference_hz
    variable divide
    variable start_share
    variable window_share
    variable settle_periods
    variable most_periods
    variable steps_per_period
    dict with design {}
    set tref [expr {1.0 / $reference_hz}]
    set target [expr {$reference_hz * $divide}]
    set gain [expr {$gain_hz_per_v * $scale}]
    set dt [expr {$tref / $steps_per_period}]
    # Voltages from the target's control voltage
    set v [expr {$start_share * $target / $gain}]
    set v1 $v
    set cycles 0.0
    set state 0
    set opened ""
    set spacings {}
    set window [expr {$window_share * $tref}]
    set locked_from ""
    for {set period 0} {$period < $most_periods} {incr period} {
        for {set step 0} {$step < $steps_per_period} {incr step} {
            set now [expr {($period * $steps_per_period + $step) * $dt}]
            if {$step == 0} {
                # the reference edge
                if {$state == -1} {lappend spacings [list $opened [expr {$now - $opened}]]; set state 0} \
                elseif {$state == 0} {set state 1; set opened $now}
            }
            set current [expr {$state * $icp + $leakage}]
            set dv1 [expr {($v - $v1) / ($r * $c1) * $dt}]
            set v [expr {$v + ($current - ($v - $v1) / $r) / $c2 * $dt}]
            set v1 [expr {$v1 + $dv1}]
            set frequency [expr {$target + $gain * $v}]
            set before $cycles
            set cycles [expr {$cycles + $frequency * $dt / $divide}]
            if {floor($cycles) > floor($before) || ($period == 0 && $step == 0)} {
                # the feedback edge, placed within the step
                set at [expr {$period == 0 && $step == 0 ? $now
                    : $now + $dt * (floor($cycles) - $before) / ($cycles - $before)}]
                if {$state == 1} {lappend spacings [list $opened [expr {$at - $opened}]]; set state 0} \
                elseif {$state == 0} {set state -1; set opened $at}
            }
        }
        set locked_from [cedryn::pll::lock_start $spacings $window]
        if {$locked_from ne ""} {
            set after [expr {($period + 1) * $tref - $locked_from}]
            if {$after >= $settle_periods * $tref} break
        }
    }
    set ended [expr {min($period + 1, $most_periods) * $tref}]
    if {$locked_from eq "" || $ended - $locked_from < $settle_periods * $tref} {return ""}
    return $locked_from
}

# The start of the last run of edge spacings that all lie under the window, or "" when
# the last spacing does not. spacings holds pairs of the first edge's time and the
# spacing, in time order.
proc cedryn::pll::lock_start {spacings window} {
    set start ""
    foreach pair $spacings {
        if {[llength $pair] != 2} {error "an edge spacing is not a time and a width: $pair"}
        lassign $pair time width
        foreach value [list $time $width] {
            if {![string is double -strict $value]} {error "an edge spacing holds $value, not a number"}
        }
        if {abs($width) >= $window} {set start ""} elseif {$start eq ""} {set start $time}
    }
    return $start
}

# The edge spacings of a simulated loop, paired as the tri-state detector pairs them:
# the leading edge opens a spacing and the first edge of the other input closes it,
# with the width positive where the reference leads. references and feedbacks are the
# rising edges' times. A spacing still open at ended counts with its width so far, so a
# feedback edge that never comes can't leave the loop looking locked.
proc cedryn::pll::spacings {references feedbacks ended} {
    set events {}
    foreach {label times} [list 0 $references 1 $feedbacks] {
        foreach time $times {
            if {![string is double -strict $time]} {error "an edge time is $time, not a number"}
            if {$time > $ended} {error "an edge at $time s lies after the end of the run at $ended s"}
            lappend events [list $time $label]
        }
    }
    # a tie is taken reference first, which gives a spacing of zero
    set events [lsort -real -index 0 [lsort -integer -index 1 $events]]
    set spacings {}
    set state 0
    set opened ""
    foreach event $events {
        lassign $event time label
        set sense [expr {$label == 0 ? 1 : -1}]
        if {$state == 0} {
            set state $sense
            set opened $time
        } elseif {$state == -$sense} {
            lappend spacings [list $opened [expr {-$sense * ($time - $opened)}]]
            set state 0
        }
    }
    if {$state != 0} {lappend spacings [list $opened [expr {$state * ($ended - $opened)}]]}
    return $spacings
}

# THE MARGIN
# Each margin of the list gives a filter for the nominal gain. A margin is kept when
# the loop at the highest gain of the spread still has the least margin after the
# sampling delay, and locks at every gain of the spread. Of those the one whose worst
# lock time over the spread is least is chosen, the larger margin between equal ones.
# Every margin's figures come back, so a refusal can be read.
proc cedryn::pll::choose {icp gain_hz_per_v {leakage 0.0}} {
    variable margins_deg
    variable gain_spread
    variable least_margin_deg
    set table {}
    set best ""
    foreach margin $margins_deg {
        set design [cedryn::pll::filter $icp $gain_hz_per_v $margin]
        set row [dict create margin_deg $margin design $design gains {} worst_s "" refused ""]
        set worst 0.0
        foreach scale $gain_spread {
            set loop [cedryn::pll::margin $design $scale]
            set lock [cedryn::pll::lock_time $design $scale $leakage]
            dict set row gains $scale [dict merge $loop [dict create lock_s $lock]]
            if {$lock eq ""} {
                dict set row refused [format "no lock within the periods at %g times the gain" $scale]
            } else {
                set worst [expr {max($worst, $lock)}]
            }
        }
        set top [dict get $row gains [lindex $gain_spread end] margin_deg]
        if {[dict get $row refused] eq "" && $top < $least_margin_deg} {
            dict set row refused [format "%.1f degrees after the delay at %g times the gain, under %g" \
                $top [lindex $gain_spread end] $least_margin_deg]
        }
        if {[dict get $row refused] eq ""} {
            dict set row worst_s $worst
            if {$best eq "" || $worst <= [dict get $best worst_s]} {set best $row}
        }
        lappend table $row
    }
    if {$best eq ""} {
        error "no margin of [lindex $margins_deg 0] to [lindex $margins_deg end] degrees meets the least margin and locks over the gain spread"
    }
    return [dict create chosen $best margins $table]
}

# The static phase offset as a share of the reference period, from the net leakage
# that the pump must make up each period
proc cedryn::pll::static_offset {icp leakage} {
    variable leakage_ratio
    if {![string is double -strict $icp] || $icp <= 0} {error "Icp $icp is not a positive number"}
    if {![string is double -strict $leakage]} {error "leakage $leakage is not a number"}
    if {$icp < $leakage_ratio * abs($leakage)} {
        error [format "Icp %.4g A is %.0f times the worst leakage of %.4g A, under the %g times of R2-3" \
            $icp [expr {$icp / abs($leakage)}] $leakage $leakage_ratio]
    }
    expr {abs($leakage) / $icp}
}

# The worst leakage: the largest magnitude of the pump's and the V-to-I's leakage
# currents at ff, 85 C and 1.2 V, whatever their order
proc cedryn::pll::worst_leakage {currents} {
    if {[llength $currents] == 0} {error "no leakage current given"}
    set worst ""
    foreach current $currents {
        if {![string is double -strict $current]} {error "leakage $current is not a number"}
        if {$worst eq "" || abs($current) > abs($worst)} {set worst $current}
    }
    return $worst
}

# The VCO's gain in Hz/A at the target from a table of control current (A) and
# frequency (Hz), by the two points either side of the target
proc cedryn::pll::vco_gain {points target} {
    if {[llength $points] < 4 || [llength $points] % 2} {error "the frequency table needs two or more current and frequency pairs"}
    set sorted [lsort -real -stride 2 -index 0 $points]
    foreach value $sorted {
        if {![string is double -strict $value] || $value <= 0} {error "the frequency table holds $value, not a positive number"}
    }
    set segment [cedryn::pll::segment $sorted $target]
    if {$segment eq ""} {
        error [format "the frequency table runs from %.6g to %.6g Hz and does not reach %.6g Hz on both sides" \
            [lindex $sorted 1] [lindex $sorted end] $target]
    }
    lassign $segment i1 f1 i2 f2
    if {$i2 == $i1} {error "the table's points either side of the target share one current"}
    set slope [expr {($f2 - $f1) / ($i2 - $i1)}]
    if {$slope <= 0} {error "the frequency falls as the control current rises between $i1 and $i2 A"}
    return [dict create gain_hz_per_a $slope current_a [expr {$i1 + ($target - $f1) / $slope}]]
}

# The two neighbouring points of a list of x y pairs, in x order, between whose y the
# value lies, as {x1 y1 x2 y2}, or "" when no two neighbours hold it
proc cedryn::pll::segment {pairs value} {
    foreach {x1 y1} [lrange $pairs 0 end-2] {x2 y2} [lrange $pairs 2 end] {
        if {min($y1, $y2) <= $value && $value <= max($y1, $y2)} {return [list $x1 $y1 $x2 $y2]}
    }
    return ""
}

# INPUTS
# cedryn pll reads what the benches printed in their last `signoff sim` runs: the vco
# bench on the extracted ring, and the pump and vtoi decks, each at tt, ss and ff.
namespace eval cedryn::pll {
    variable sim_folder build/signoff/thyristor_ring.sim.%s/spec/%s/%s
    variable logs {vco command.log pump run.log vtoi run.log}
    variable corners {tt ss ff}
    variable leakage_corner ff
    variable design_file design/pll.tcl
    # VCTRL of the V-to-I bench's printed points read here, mV: 0.2 to 0.8 V in 10 mV steps
    variable vtoi_millivolts {200 800 10}
}

# The name = number lines of a bench's log; other lines are the simulator's own
proc cedryn::pll::printed {path} {
    if {![file readable $path]} {error "$path can't be read; run the bench with signoff sim first"}
    set handle [open $path]
    set text [read $handle]
    close $handle
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {error "$path: $name is $value, not a number"}
            dict set values $name $value
        }
    }
    return $values
}

proc cedryn::pll::figure {values name path} {
    if {![dict exists $values $name]} {error "$path holds no $name"}
    return [dict get $values $name]
}

proc cedryn::pll::log_path {root bench corner} {
    variable sim_folder
    variable logs
    file join $root [format $sim_folder $bench $bench $corner] [dict get $logs $bench]
}

# The V-to-I's control voltage and slope (A/V) where it gives current (A), between
# the two printed points either side
proc cedryn::pll::vtoi_at {table current} {
    set segment [cedryn::pll::segment $table $current]
    if {$segment eq ""} {
        error [format "the V-to-I gives %.4g to %.4g A over its points and does not reach %.4g A" \
            [lindex $table 1] [lindex $table end] $current]
    }
    lassign $segment v1 i1 v2 i2
    set slope [expr {($i2 - $i1) / ($v2 - $v1)}]
    if {$slope <= 0} {error "the V-to-I's current falls as VCTRL rises between $v1 and $v2 V"}
    return [dict create volts [expr {$v1 + ($current - $i1) / $slope}] slope_a_per_v $slope]
}

# VCTRL (V) and IOUT (A) at each printed point of the V-to-I's sweep over the range read
proc cedryn::pll::vtoi_table {values path} {
    variable vtoi_millivolts
    lassign $vtoi_millivolts first last step
    set table {}
    for {set millivolts $first} {$millivolts <= $last} {incr millivolts $step} {
        lappend table [expr {$millivolts / 1000.0}] \
            [expr {[cedryn::pll::figure $values iout_na_at_${millivolts}mv $path] * 1e-9}]
    }
    return $table
}

proc cedryn::pll::inputs {root} {
    variable corners
    variable leakage_corner
    variable reference_hz
    variable divide
    set target [expr {$reference_hz * $divide}]
    set inputs [dict create]
    foreach corner $corners {
        set path [cedryn::pll::log_path $root vco $corner]
        set values [cedryn::pll::printed $path]
        set points {}
        foreach name {low mid high} {
            lappend points [expr {[cedryn::pll::figure $values vco_${name}_ictrl_na $path] * 1e-9}] \
                [expr {[cedryn::pll::figure $values vco_${name}_frequency_mhz $path] * 1e6}]
        }
        set vco [cedryn::pll::vco_gain $points $target]
        set path [cedryn::pll::log_path $root vtoi $corner]
        set values [cedryn::pll::printed $path]
        set table [cedryn::pll::vtoi_table $values $path]
        set at [cedryn::pll::vtoi_at $table [dict get $vco current_a]]
        set path [cedryn::pll::log_path $root pump $corner]
        set pump [cedryn::pll::printed $path]
        set icp [expr {([cedryn::pll::figure $pump up_na_at_500mv $path] + [cedryn::pll::figure $pump dn_na_at_500mv $path]) / 2 * 1e-9}]
        dict set inputs $corner [dict create vco_points $points vco_gain_hz_per_a [dict get $vco gain_hz_per_a] \
            lock_current_a [dict get $vco current_a] vtoi_table $table lock_volts [dict get $at volts] \
            vtoi_slope_a_per_v [dict get $at slope_a_per_v] \
            gain_hz_per_v [expr {[dict get $vco gain_hz_per_a] * [dict get $at slope_a_per_v]}] \
            offset_a [expr {[dict get $table 0.2]}] icp_a $icp \
            pump_leak_a [expr {[cedryn::pll::figure $pump leak_max_pa $path] * 1e-12}] \
            vtoi_input_a [expr {[cedryn::pll::figure $values input_pa [cedryn::pll::log_path $root vtoi $corner]] * 1e-12}]]
    }
    return $inputs
}

# FILTER PARTS
# C1 and C2 as repeated squares of one MIM unit, which a bench places as instances of
# their own, and R as one high-sheet poly resistor, all read from the tt device table.
# A 20 um unit lies inside the 2 to 30 um that the kit's generator draws, keeps C2
# within 3 % of its value after rounding, and holds C1 to a few hundred instances.
namespace eval cedryn::pll {
    variable mim_side 20               ;# um
    variable length_step 0.01          ;# drawn length of R, um
}

proc cedryn::pll::capacitor_part {table name farad} {
    variable mim_side
    if {![string is double -strict $farad] || $farad <= 0} {error "$name $farad F is not a positive number"}
    set unit [cedryn::devices::mim $table $mim_side $mim_side]
    set units [expr {int(round($farad / $unit))}]
    if {$units < 1} {
        error [format "%s of %.4g pF is under half a %g um MIM unit of %.4g pF, so it takes no unit" \
            $name [expr {$farad * 1e12}] $mim_side [expr {$unit * 1e12}]]
    }
    return [dict create model $cedryn::devices::mim_model side $mim_side units $units \
        farad [format %.6g [expr {$units * $unit}]]]
}

proc cedryn::pll::resistor_part {table ohm} {
    variable length_step
    set model $cedryn::devices::poly_model
    set least $cedryn::devices::poly_least
    if {![string is double -strict $ohm] || $ohm <= 0} {error "R $ohm Ohm is not a positive number"}
    set length [expr {round(($ohm - [dict get $table poly fixed]) / [dict get $table poly length] / $length_step)
        * $length_step}]
    if {$length < $least} {
        error [format "R of %.4g Ohm takes L = %.2f um of %s, under the kit's least drawn length of %g um" \
            $ohm $length $model $least]
    }
    set length [format %.2f $length]
    return [dict create model $model l $length ohm [format %.6g [cedryn::devices::poly $table $length]]]
}

# The parts and the drawn area (um2) of the MIM units of C1 and C2
proc cedryn::pll::parts {table r c1 c2} {
    variable mim_side
    set parts [dict create r [cedryn::pll::resistor_part $table $r] \
        c1 [cedryn::pll::capacitor_part $table C1 $c1] c2 [cedryn::pll::capacitor_part $table C2 $c2]]
    set units [expr {[dict get $parts c1 units] + [dict get $parts c2 units]}]
    return [dict create parts $parts area_um2 [expr {$units * $mim_side * $mim_side}]]
}

# OFFSET AT FF (R2-2)
# The offset bench runs the ring from the V-to-I itself at its offset point, once a
# mismatch sample and supply (signoff sim ... offset --corner ff --at vdd=0.9,1.2
# --samples N), which leaves one folder a run, ff_vdd_0.9_sample_1 and so on. Each
# sample draws the offset mirror, the V-to-I and the ring's bias mirror together.
namespace eval cedryn::pll {
    variable offset_folder build/signoff/thyristor_ring.sim.offset/spec/offset
    variable offset_log command.log
    variable offset_corner ff
    variable offset_supplies {0.9 1.2}
    variable offset_least_samples 30
}

# supply -> the sample runs' {frequency_hz ictrl_a}, in sample order. Folders of other
# corners or of runs without samples are passed over.
proc cedryn::pll::offset_runs {root} {
    variable offset_folder
    variable offset_log
    variable offset_corner
    set folder [file join $root $offset_folder]
    if {![file isdirectory $folder]} {
        error "$folder does not exist; run the offset bench with signoff sim and --samples first"
    }
    set found {}
    foreach path [glob -nocomplain -type d -directory $folder *] {
        if {[regexp "^${offset_corner}_vdd_(\\S+)_sample_(\\d+)\$" [file tail $path] -> supply sample]} {
            lappend found [list $sample $supply $path]
        }
    }
    set runs [dict create]
    foreach run [lsort -integer -index 0 $found] {
        lassign $run sample supply path
        set log [file join $path $offset_log]
        set values [cedryn::pll::printed $log]
        set printed [cedryn::pll::figure $values offset_supply_v $log]
        if {![string is double -strict $supply] || $printed != $supply} {
            error "$log: the run at $supply V printed offset_supply_v = $printed"
        }
        if {[cedryn::pll::figure $values offset_valid $log] != 1} {error "$log: the ring is not valid"}
        dict lappend runs [format %g $supply] [list [expr {[cedryn::pll::figure $values offset_frequency_mhz $log] * 1e6}] \
            [expr {[cedryn::pll::figure $values offset_ictrl_na $log] * 1e-9}]]
    }
    return $runs
}

# Mean, sigma (n - 1, as signoff's samples) and mean + 3 sigma of a list of values
proc cedryn::pll::statistics {values what} {
    if {[llength $values] < 2} {error "sigma needs two or more values of the $what, not [llength $values]"}
    foreach value $values {
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "a $what of $value is not a number"
        }
    }
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set squares 0.0
    foreach value $values {set squares [expr {$squares + ($value - $mean) ** 2}]}
    set sigma [expr {sqrt($squares / ($count - 1))}]
    return [dict create count $count mean $mean sigma $sigma high [expr {$mean + 3 * $sigma}]]
}

# At each supply of R2-2, mean + 3 sigma of the ring's frequency over the samples
# must stay below the PLL's target
proc cedryn::pll::offset_check {runs} {
    variable offset_supplies
    variable offset_least_samples
    variable offset_corner
    variable reference_hz
    variable divide
    set target [expr {$reference_hz * $divide}]
    set figures [dict create]
    foreach supply $offset_supplies {
        set key [format %g $supply]
        if {![dict exists $runs $key]} {error "no offset run at $offset_corner and $supply V"}
        set samples [dict get $runs $key]
        if {[llength $samples] < $offset_least_samples} {
            error "[llength $samples] offset samples at $offset_corner and $supply V, where R2-2 takes $offset_least_samples or more"
        }
        set frequency [cedryn::pll::statistics [lmap sample $samples {lindex $sample 0}] frequency]
        set current [cedryn::pll::statistics [lmap sample $samples {lindex $sample 1}] current]
        dict with frequency {}
        if {$high >= $target} {
            error [format "at %s and %g V the ring at the offset current runs at %.6g MHz at mean + 3 sigma (mean %.6g MHz, sigma %.4g kHz, %d samples), not below the target of %.6g MHz" \
                $offset_corner $supply [expr {$high * 1e-6}] [expr {$mean * 1e-6}] [expr {$sigma * 1e-3}] $count [expr {$target * 1e-6}]]
        }
        dict set figures $key [dict create samples $count mean_hz $mean sigma_hz $sigma high_hz $high \
            margin_share [expr {1 - $high / $target}] \
            ictrl_mean_a [dict get $current mean] ictrl_sigma_a [dict get $current sigma]]
    }
    return [dict create corner $offset_corner target_hz $target supplies $figures]
}

proc cedryn::pll::offset_lines {check} {
    set lines {}
    dict for {supply figures} [dict get $check supplies] {
        dict with figures {}
        lappend lines [format "# cedryn pll: R2-2 at %s and %s V: %.4g MHz at mean + 3 sigma (mean %.4g MHz, sigma %.3g kHz, %d samples, offset %.3g nA)" \
            [dict get $check corner] $supply [expr {$high_hz * 1e-6}] [expr {$mean_hz * 1e-6}] [expr {$sigma_hz * 1e-3}] \
            $samples [expr {$ictrl_mean_a * 1e9}]]
    }
    return $lines
}

# THE COMMAND
# The loop for the tt gain, checked at the loop gain of each corner (its pump current
# times its VCO and V-to-I gains, against tt's). The filter starts at the
# control voltage that runs the ring 5 % below the target at tt. The MIM area is the
# drawn area of the units of C1 and C2, from the parts of the tt device table.
proc cedryn::pll::design {inputs devices} {
    variable corners
    variable leakage_corner
    variable least_margin_deg
    variable reference_hz
    variable divide
    variable start_share
    set tt [dict get $inputs tt]
    set leak [dict get $inputs $leakage_corner]
    set leakage [cedryn::pll::worst_leakage [list [dict get $leak pump_leak_a] [dict get $leak vtoi_input_a]]]
    set icp [dict get $tt icp_a]
    set offset_share [cedryn::pll::static_offset $icp $leakage]
    set choice [cedryn::pll::choose $icp [dict get $tt gain_hz_per_v] $leakage]
    set chosen [dict get $choice chosen]
    set filter [dict get $chosen design]
    set at_corners [dict create]
    foreach corner $corners {
        # the loop gain moves with the pump's current as well as with the VCO and the V-to-I
        set scale [expr {[dict get $inputs $corner icp_a] * [dict get $inputs $corner gain_hz_per_v]
            / ($icp * [dict get $tt gain_hz_per_v])}]
        set loop [cedryn::pll::margin $filter $scale]
        if {[dict get $loop margin_deg] < $least_margin_deg} {
            error [format "at %s the loop gain is %.3g times tt's and leaves %.1f degrees after the delay, under %g" \
                $corner $scale [dict get $loop margin_deg] $least_margin_deg]
        }
        set lock [cedryn::pll::lock_time $filter $scale $leakage]
        dict set at_corners $corner [dict create gain_scale $scale crossover_hz [dict get $loop crossover_hz] \
            margin_deg [dict get $loop margin_deg] lock_s $lock]
    }
    set target [expr {$reference_hz * $divide}]
    set start_current [expr {[dict get $tt lock_current_a] + $start_share * $target / [dict get $tt vco_gain_hz_per_a]}]
    set start [cedryn::pll::vtoi_at [dict get $tt vtoi_table] $start_current]
    set parts [cedryn::pll::parts $devices [dict get $filter r] [dict get $filter c1] [dict get $filter c2]]
    return [dict create icp_a $icp r_ohm [dict get $filter r] c1_f [dict get $filter c1] c2_f [dict get $filter c2] \
        margin_deg [dict get $chosen margin_deg] zero_hz [dict get $filter zero_hz] pole_hz [dict get $filter pole_hz] \
        crossover_hz [dict get $filter crossover_hz] delay_deg [dict get $filter delay_deg] \
        lock_estimate_s [dict get $chosen gains 1.0 lock_s] worst_lock_estimate_s [dict get $chosen worst_s] \
        gain_hz_per_v [dict get $tt gain_hz_per_v] corners $at_corners \
        offset_a [lmap corner $corners {list $corner [dict get $inputs $corner offset_a]}] \
        leakage_a $leakage static_offset_share $offset_share \
        static_offset_s [expr {$offset_share / $reference_hz}] \
        mim_area_um2 [dict get $parts area_um2] filter_parts [dict get $parts parts] start_current_a $start_current \
        start_volts [dict get $start volts]]
}

proc cedryn::pll::write_design {root design inputs} {
    variable design_file
    set lines [list "# Written by cedryn pll from the vco, pump and vtoi benches' last signoff sim runs at tt, ss and ff, the offset bench's sample runs at ff, 0.9 and 1.2 V, and design/fit/devices/tt.tcl; run it again after any of them changes." "# mim_area_um2 is the drawn area of the MIM units of C1 and C2." "set pll \{"]
    dict for {key value} $design {lappend lines "    $key [list $value]"}
    lappend lines "    inputs \{"
    dict for {corner entry} $inputs {lappend lines "        $corner [list $entry]"}
    lappend lines "    \}" "\}"
    set path [file join $root $design_file]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

proc cedryn::pll::command {root arguments} {
    if {[llength $arguments] != 0} {error "usage: cedryn pll"}
    set inputs [cedryn::pll::inputs $root]
    set offset [cedryn::pll::offset_check [cedryn::pll::offset_runs $root]]
    set devices [cedryn::devices::load tt]
    if {![dict exists $devices mim area]} {error "the tt device table holds no MIM capacitance per area"}
    set design [cedryn::pll::design $inputs $devices]
    dict set design r2_2 $offset
    foreach {label key scale unit} {Icp icp_a 1e9 nA R r_ohm 1e-6 MOhm C1 c1_f 1e12 pF C2 c2_f 1e12 pF \
            "margin after the delay" margin_deg 1 deg "lock estimate at tt" lock_estimate_s 1e6 us \
            "worst over the gain spread" worst_lock_estimate_s 1e6 us "MIM area drawn" mim_area_um2 1 um2 \
            "static offset" static_offset_s 1e9 ns "filter start" start_volts 1 V} {
        puts [format "# cedryn pll: %s %.4g %s" $label [expr {[dict get $design $key] * $scale}] $unit]
    }
    set parts [dict get $design filter_parts]
    puts [format "# cedryn pll: R part %s, L = %s um, %.4g MOhm" [dict get $parts r model] [dict get $parts r l] \
        [expr {[dict get $parts r ohm] * 1e-6}]]
    foreach name {c1 c2} {
        set part [dict get $parts $name]
        puts [format "# cedryn pll: %s part %d units of %s, %s um square, %.4g pF" [string toupper $name] \
            [dict get $part units] [dict get $part model] [dict get $part side] [expr {[dict get $part farad] * 1e12}]]
    }
    foreach line [cedryn::pll::offset_lines $offset] {puts $line}
    return [cedryn::pll::write_design $root $design $inputs]
}
