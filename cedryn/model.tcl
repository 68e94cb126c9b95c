namespace eval cedryn::model {
    variable criterion 1.0        ;# Vth is read where the main device carries this many times Ictrl
    # Past a 0.5 V drop M2 is inverted and Q is already rising, so its steep gate charge
    # there belongs to the feedback phase. Cg2 is read over the swing up to that drop.
    variable feedback_drop 0.5
}

# FIT FILE
# folder holds the fit files, design/fit unless a test names another
proc cedryn::model::load {corner {folder ""}} {
    if {$folder eq ""} {set folder [file join $cedryn::root design fit]}
    set path [file join $folder $corner.tcl]
    set name [cedryn::relative $path]
    if {![file readable $path]} {
        error "no fit for corner $corner: $name is missing; run cedryn fit $corner"
    }
    set fit [cedryn::read_fit $path]
    foreach key {corner vdd vth_p vth_n kp_p cg2 cg1 sink qb_charge ileak_qb qin tail} {
        if {![dict exists $fit $key]} {error "$name has no $key"}
    }
    if {[dict get $fit corner] ne $corner} {
        error "$name holds the fit of corner [dict get $fit corner], not $corner"
    }
    return $fit
}

# TABLES
# Between its points a table is read linear in its own variable, or in its log with
# scale log. The threshold and the sink ratio are read in log current, which is exact
# for the threshold in weak inversion.
proc cedryn::model::interpolate {what names unit scale xs ys x} {
    lassign $names across along
    if {[llength $xs] < 2 || [llength $xs] != [llength $ys]} {
        error "$what table needs two or more points of $across and $along"
    }
    foreach value [concat $xs $ys] {
        if {![string is double -strict $value]} {error "$what table holds '$value', which is not a number"}
    }
    foreach x1 [lrange $xs 0 end-1] x2 [lrange $xs 1 end] {
        if {$x2 <= $x1} {error "$what table is not in rising order of $across"}
    }
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error [format "%s %.4g %s lies outside the fitted %.4g to %.4g %s" \
            $across $x $unit [lindex $xs 0] [lindex $xs end] $unit]
    }
    foreach x1 [lrange $xs 0 end-1] x2 [lrange $xs 1 end] \
            y1 [lrange $ys 0 end-1] y2 [lrange $ys 1 end] {
        if {$x >= $x1 && $x <= $x2} {
            if {$scale eq "log"} {
                set share [expr {log($x / $x1) / log($x2 / $x1)}]
            } else {
                set share [expr {($x - $x1) / double($x2 - $x1)}]
            }
            return [expr {$y1 + $share * ($y2 - $y1)}]
        }
    }
}

proc cedryn::model::threshold {table current} {
    cedryn::model::interpolate threshold {current voltage} A log \
        [dict get $table current] [dict get $table vgs] $current
}

# SINK CURRENT
# The sink of a firing half draws ratio times the bias diode's current, from a table
# fitted per corner at the middle of QB's swing.
proc cedryn::model::ratio {fit current} {
    cedryn::model::interpolate "sink ratio" {current ratio} A log \
        [dict get $fit sink current] [dict get $fit sink ratio] $current
}

# NODE CAPACITANCES
proc cedryn::model::wiring {node} {
    return [cedryn::wiring $node]
}

# QB falls from VDD by the swing before the feedback takes over. Cg2 is the charge
# over that swing divided by it, so every use of the QB charge passes through here.
proc cedryn::model::cg2 {fit swing} {
    set charge [cedryn::model::interpolate "QB charge" {drop charge} V linear \
        [dict get $fit qb_charge drop] [dict get $fit qb_charge charge] $swing]
    return [expr {$charge / $swing + [cedryn::model::wiring qb]}]
}

proc cedryn::model::cg1 {fit} {
    return [expr {[dict get $fit cg1 total] + [cedryn::model::wiring q]}]
}

# INPUT CHARGE AT THE CORNER'S SUPPLY
# Fitted at 0.9 V and 1.2 V and taken linear in VDD between and beyond.
proc cedryn::model::qin {fit vdd} {
    set low [dict get $fit qin 0.9]
    set high [dict get $fit qin 1.2]
    return [expr {$low + ($high - $low) * ($vdd - 0.9) / 0.3}]
}

# TAIL AND TIME TO Q
# Both fitted on the drawn stage at four supplies. The tail runs from Q's mid-rail
# crossing to OUT, the mean of both edges, and to_q from the input edge to Q's
# mid-rail crossing. Each is read in log current along each supply, then linear in
# the supply.
proc cedryn::model::drawn {fit key supply ictrl} {
    set table [dict get $fit tail]
    set supplies [dict get $table supply]
    set currents [dict get $table current]
    if {$key eq "tail"} {
        set rows {}
        foreach rise [dict get $table rise] fall [dict get $table fall] {
            if {[llength $rise] != [llength $currents] || [llength $fall] != [llength $currents]} {
                error "tail table holds a row of [llength $rise] or [llength $fall] points for [llength $currents] currents"
            }
            lappend rows [lmap up $rise down $fall {
                foreach value [list $up $down] {
                    if {![string is double -strict $value] || $value <= 0} {
                        error "tail table holds '$value', which is not a positive number"
                    }
                }
                expr {($up + $down) / 2.0}
            }]
        }
    } else {
        set rows [dict get $table $key]
    }
    set readings [lmap row $rows {
        cedryn::model::interpolate $key [list current $key] A log $currents $row $ictrl
    }]
    return [cedryn::model::interpolate $key [list supply $key] V linear $supplies $readings $supply]
}

proc cedryn::model::tail {fit supply ictrl} {
    return [cedryn::model::drawn $fit tail $supply $ictrl]
}

# DELAY TERMS
# t_lin is eq. (1) of Properties and Design of CMOS Thyristor Delay Elements with the
# input charge and the leakage against the sink added, and the sink's own current in
# place of Ictrl. QB can't fall below VSS, so where Vth,p passes VDD (ss and sf near
# 1 uA) the swing stops at VDD.
# t_sat is its eq. (2) started where t_lin ends. There M2 already carries the criterion
# current, so its overdrive is v0 = sqrt(2 I / kp) and not zero. With QB falling at
# a = I / Cg2, M2 charges Cg1 with kp/2 (v0 + a t)^2, and Q reaches Vth,n when
# (v0 + a t)^3 = v0^3 + 6 a Cg1 Vth,n / kp. With v0 = 0 this is eq. (2) itself, which
# counted the rise of M2's current from zero a second time and ran 2 to 5 times long
# against the drawn stage's own time to Q.
# The tail replaces a fixed latch delay. At a supply other than the fit's own, t_lin
# and t_sat are scaled as the drawn stage's time to Q moves between the two supplies,
# and the tail is read at that supply. Qin alone gave the wrong sense at ss, where the
# sink's headroom shortens the time to Q from 0.9 to 1.0 V while Qin lengthens it.
proc cedryn::model::terms {fit ictrl {supply ""}} {
    variable criterion
    variable feedback_drop
    if {![string is double -strict $ictrl] || $ictrl <= 0} {
        error "control current $ictrl is not a positive number"
    }
    set own [dict get $fit vdd]
    if {$supply eq ""} {set supply $own}
    set vth_p [cedryn::model::threshold [dict get $fit vth_p] [expr {$criterion * $ictrl}]]
    set vth_n [cedryn::model::threshold [dict get $fit vth_n] [expr {$criterion * $ictrl}]]
    set swing [expr {min($vth_p, $own)}]
    set cg2 [cedryn::model::cg2 $fit [expr {min($swing, $feedback_drop)}]]
    set cg1 [cedryn::model::cg1 $fit]
    set ratio [cedryn::model::ratio $fit $ictrl]
    set net [expr {$ratio * $ictrl - [dict get $fit ileak_qb]}]
    if {$net <= 0} {
        error [format "leakage %.4g A onto QB outruns the sink's %.4g A" \
            [dict get $fit ileak_qb] [expr {$ratio * $ictrl}]]
    }
    set qin [cedryn::model::qin $fit $own]
    set t_lin [expr {($cg2 * $swing + $qin) / $net}]

    set kp [dict get $fit kp_p]
    set overdrive [expr {sqrt(2.0 * $criterion * $ictrl / $kp)}]
    set slope [expr {$net / $cg2}]
    set reach [expr {pow(pow($overdrive, 3) + 6.0 * $slope * $cg1 * $vth_n / $kp, 1.0 / 3)}]
    set t_sat [expr {($reach - $overdrive) / $slope}]
    set shift 1.0
    if {$supply != $own} {
        set shift [expr {[cedryn::model::drawn $fit to_q $supply $ictrl] / [cedryn::model::drawn $fit to_q $own $ictrl]}]
        set t_lin [expr {$t_lin * $shift}]
        set t_sat [expr {$t_sat * $shift}]
    }
    set tail [cedryn::model::tail $fit $supply $ictrl]
    return [dict create ictrl $ictrl supply $supply t_lin $t_lin t_sat $t_sat tail $tail \
        delay [expr {$t_lin + $t_sat + $tail}] cg2 $cg2 cg1 $cg1 vth_p $vth_p vth_n $vth_n qin $qin \
        swing $swing ratio $ratio overdrive $overdrive shift $shift]
}

# PREDICT
proc cedryn::predict {corner args} {
    set currents $args
    if {[llength $currents] == 0} {error "usage: cedryn predict CORNER ICTRL..."}
    # A moved corner is checked against the table first, so tt@27 says to use tt
    if {[string first @ $corner] >= 0} {cedryn::corner $corner}
    set fit [cedryn::model::load $corner]
    set rows {}
    foreach ictrl $currents {lappend rows [cedryn::model::terms $fit $ictrl]}
    set first [lindex $rows 0]
    puts [format "# cedryn predict %s from design/fit/%s.tcl at %s V" $corner $corner [dict get $fit vdd]]
    puts [format "# Cg2 %.4g fF over the %.4g V swing at the first current, against %.4g fF over the fit's fixed %.4g V" \
        [expr {[dict get $first cg2] * 1e15}] [dict get $first swing] \
        [expr {([dict get $fit cg2 total] + [cedryn::model::wiring qb]) * 1e15}] $cedryn::qb_swing]
    puts [format "# Cg1 %.4g fF, with %.4g fF on QB and %.4g fF on Q of wiring estimate" \
        [expr {[dict get $first cg1] * 1e15}] \
        [expr {[cedryn::model::wiring qb] * 1e15}] [expr {[cedryn::model::wiring q] * 1e15}]]
    puts "ictrl_a t_lin_s t_sat_s tail_s delay_s"
    foreach row $rows {
        puts [format "%.6g %.6g %.6g %.6g %.6g" [dict get $row ictrl] [dict get $row t_lin] \
            [dict get $row t_sat] [dict get $row tail] [dict get $row delay]]
    }
}

# OVER TEMPERATURE
# The fit of each point of the tempco row: the corner's own fit at its own
# temperature and CORNER@T at the others
proc cedryn::model::temperature_fits {corner} {
    set name [dict get $corner name]
    set own [dict get $corner temp]
    if {[string first @ $name] >= 0} {
        error "the tempco takes a corner of the table, not $name, whose temperature is moved already"
    }
    set fits {}
    set found 0
    foreach temperature $cedryn::temperatures {
        if {$temperature == $own} {
            lappend fits $temperature $name
            set found 1
        } else {
            lappend fits $temperature $name@$temperature
        }
    }
    if {!$found} {
        error "corner $name is at $own C, and the tempco takes its points at\
            [join $cedryn::temperatures {, }] C, so it needs a corner at one of them"
    }
    return $fits
}

# Every fit is loaded before any current is taken, so a missing one fails first
proc cedryn::model::over_temperature {name currents {folder ""}} {
    if {[llength $currents] == 0} {error "usage: cedryn predict --tempco CORNER ICTRL..."}
    set corner [cedryn::corner $name]
    set fits [cedryn::model::temperature_fits $corner]
    set loaded [dict create]
    dict for {temperature fit_name} $fits {
        dict set loaded $temperature [cedryn::model::load $fit_name $folder]
    }

    set rows {}
    foreach ictrl $currents {
        set terms [dict create]
        set delays [dict create]
        dict for {temperature fit} $loaded {
            set row [cedryn::model::terms $fit $ictrl]
            dict set terms $temperature $row
            dict set delays $temperature [dict get $row delay]
        }
        lappend rows [dict create ictrl $ictrl terms $terms tempco [cedryn::tempco $delays]]
    }
    return [dict create corner $name vdd [dict get $corner vdd] own [dict get $corner temp] \
        fits $fits rows $rows]
}

# The slope is printed with its sign beside the row's figure, its magnitude
proc cedryn::predict_tempco {name currents {folder ""}} {
    set result [cedryn::model::over_temperature $name $currents $folder]
    if {$folder eq ""} {set folder [file join $cedryn::root design fit]}
    set where [cedryn::relative $folder]
    set own [dict get $result own]
    set others [lmap temperature $cedryn::temperatures {
        if {$temperature == $own} continue
        set temperature
    }]
    puts [format "# cedryn predict --tempco %s from %s/%s.tcl at %s C and %s/%s@T.tcl at %s C, at %s V" \
        $name $where $name $own $where $name [join $others {, }] [dict get $result vdd]]
    puts "ictrl_a temp_c t_lin_s t_sat_s tail_s delay_s"
    foreach row [dict get $result rows] {
        dict for {temperature terms} [dict get $row terms] {
            puts [format "%.6g %s %.6g %.6g %.6g %.6g" [dict get $row ictrl] $temperature \
                [dict get $terms t_lin] [dict get $terms t_sat] [dict get $terms tail] [dict get $terms delay]]
        }
    }
    puts [format "# largest slope of the delay between neighbouring temperatures, over the delay at %s C" \
        $cedryn::reference_temperature]
    puts "ictrl_a tempco_ppm_per_c slope_ppm_per_c from_c to_c"
    foreach row [dict get $result rows] {
        set tempco [dict get $row tempco]
        lassign [dict get $tempco between] from to
        foreach slope [dict get $tempco slopes] {
            if {[lrange $slope 0 1] eq [list $from $to]} {set signed [lindex $slope 2]}
        }
        puts [format "%.6g %.6g %.6g %s %s" [dict get $row ictrl] [dict get $tempco ppm_per_c] $signed $from $to]
    }
}
