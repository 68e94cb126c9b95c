namespace eval cedryn::rows {
    variable reset_map design/reset_map.tcl
    variable binding {tt ss ff}
    variable leakage_corner ff
    variable reset_corners {ss sf fs}
    variable tempco_corner tt
    variable search_steps 60          ;# steps of the search on log current for the 1 MHz point

    # Design targets of the Sizing table, and the limits of rows that the
    # specification holds apart from its own table
    variable targets {
        tuning_ratio {min 22}
        supply_sensitivity {max 7}
        ring_current {max 4}
        leakage_qb {max 10}
        leakage_q {max 10}
        mrn_margin {min 1.5}
        mrp_margin {min 1.5}
        stage_area {max 540}
        delay_tempco {}
    }
    variable own_limits {
        leakage_qb {max 10}
        leakage_q {max 10}
        mrn_margin {min 1}
        mrp_margin {min 1}
    }
    variable units {
        tuning_ratio x supply_sensitivity % ring_current uA leakage_qb % leakage_q %
        mrn_margin x mrp_margin x stage_area um2 delay_tempco ppm/C
    }
}

# SPECIFICATION LIMITS
# The min and max of each [[spec]] block of the locked table, by the row's name
proc cedryn::rows::limits {{path ""}} {
    if {$path eq ""} {set path [file join $cedryn::root $cedryn::limits]}
    if {![file readable $path]} {error "specification table $path can't be read"}
    set blocks {}
    foreach {number line} [cedryn::table_lines $path spec] {
        if {$line eq ""} {
            lappend blocks [dict create line $number]
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.*?)\s*$} $line -> key value]} {
            error "$path line $number: not a key of a spec block: $line"
        }
        if {$key ni {name min max}} continue
        if {$key eq "name"} {
            if {![regexp {^"([^"]+)"$} $value -> value]} {error "$path line $number: name is not a quoted string"}
        } elseif {![string is double -strict $value]} {
            error "$path line $number: $key is not a number: $value"
        }
        lset blocks end [dict replace [lindex $blocks end] $key $value]
    }
    set limits [dict create]
    foreach block $blocks {
        if {![dict exists $block name]} {error "$path line [dict get $block line]: a spec block without a name"}
        set bound {}
        foreach key {min max} {
            if {[dict exists $block $key]} {lappend bound $key [dict get $block $key]}
        }
        dict set limits [dict get $block name] $bound
    }
    return $limits
}

# SIZES
# A sizes file sets sizes to a dict of instance name to {w W l L}, in um, for every
# device of the stage netlist. The halves must stay equal, device by device.
proc cedryn::rows::read_sizes {path stage} {
    if {![file readable $path]} {error "sizes file $path can't be read"}
    set sizes [cedryn::source_dict $path sizes "sizes file $path"]

    set netlist [dict get $stage sizes]
    dict for {name size} $netlist {
        if {![dict exists $sizes $name]} {error "sizes file $path has no size for $name"}
    }
    set kinds [cedryn::rows::kinds $stage]
    dict for {name size} $sizes {
        if {![dict exists $netlist $name]} {error "sizes file $path sizes $name, which the stage netlist does not hold"}
        if {[catch {dict size $size}] || [lsort [dict keys $size]] ne {l w}} {
            error "sizes file $path gives $name '$size', where {w W l L} belongs"
        }
        foreach key {w l} {
            set value [dict get $size $key]
            if {![string is double -strict $value] || $value <= 0 || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value]} {
                error "sizes file $path: $key of $name is not a positive number of microns: $value"
            }
        }
        if {[dict get $kinds $name] eq "mos" && [dict get $size l] < $netlist::min_length - 1e-9} {
            error "sizes file $path: $name has l = [dict get $size l] um, below $netlist::min_length um"
        }
    }
    dict for {name size} $sizes {
        if {![regexp {^(.*)A$} $name -> base] || ![dict exists $sizes ${base}B]} continue
        set other [dict get $sizes ${base}B]
        foreach key {w l} {
            if {abs([dict get $size $key] - [dict get $other $key]) > 1e-9} {
                error "sizes file $path: $name and ${base}B differ in $key; the halves must stay equal"
            }
        }
    }
    return $sizes
}

proc cedryn::rows::kinds {stage} {
    set cells [netlist::read [dict get $stage path]]
    set kinds [dict create]
    foreach device [dict get $cells thyristor_stage devices] {
        dict set kinds [dict get $device name] [dict get $device kind]
    }
    return $kinds
}

# The stage of cedryn::stage with every device resized
proc cedryn::rows::resize {stage sizes} {
    set resize {{device sizes} {
        set size [dict get $sizes [dict get $device name]]
        foreach key {w l} {
            dict set device $key [expr {double([dict get $size $key])}]
            if {[dict exists $device params]} {dict set device params $key [dict get $size $key]}
        }
        return $device
    }}
    set result $stage
    dict set result sizes $sizes
    dict for {role device} [dict get $stage roles] {
        dict set result roles $role [apply $resize $device $sizes]
    }
    dict set result load [apply $resize [dict get $stage load] $sizes]
    foreach key {latch nor_q} {
        dict set result $key [lmap device [dict get $stage $key] {apply $resize $device $sizes}]
    }
    return $result
}

# CANDIDATE FIT
# A candidate is judged as the netlist's own fit moved by what the device tables give
# between the candidate's devices and the netlist's, so the netlist's sizes give the
# fit back unchanged and only the differences rest on the tables.
proc cedryn::rows::candidate_fit {corner reference candidate} {
    set fit [cedryn::model::load $corner]
    set table [cedryn::devices::load $corner]
    set vdd [dict get $fit vdd]
    set old [dict get $reference roles]
    set new [dict get $candidate roles]

    # Thresholds and kp of M2 and M1
    # A small or long device reaches only part of the fit's currents, and its table ends there
    foreach {key role type} {vth_p m2 pfet vth_n m1 nfet} {
        set currents {}
        set shifted {}
        foreach current [dict get $fit $key current] vgs [dict get $fit $key vgs] {
            if {[catch {
                expr {$vgs + [cedryn::devices::vgs $table $type {*}[cedryn::rows::size $new $role] $current]
                    - [cedryn::devices::vgs $table $type {*}[cedryn::rows::size $old $role] $current]}
            } value]} break
            lappend currents $current
            lappend shifted $value
        }
        if {[llength $currents] < 2} {
            error "the device tables of $corner hold [string toupper $role] at [join [cedryn::rows::size $new $role] /] um at no current of its fit: $value"
        }
        dict set fit $key [dict create current $currents vgs $shifted]
    }
    dict set fit kp_p [expr {[dict get $fit kp_p] * [cedryn::devices::kp $table pfet {*}[cedryn::rows::size $new m2]]
        / [cedryn::devices::kp $table pfet {*}[cedryn::rows::size $old m2]]}]

    # Node capacitances
    set before [cedryn::devices::nodes $table $reference]
    set after [cedryn::devices::nodes $table $candidate]
    foreach key {cg2 cg1} {
        dict set fit $key total [expr {[dict get $fit $key total] + [dict get $after $key total]
            - [dict get $before $key total]}]
    }
    if {[dict get $before qb_charge drop] ne [dict get $fit qb_charge drop]} {
        error "the device tables of $corner take QB's drop at other points than its fit"
    }
    dict set fit qb_charge charge [lmap charge [dict get $fit qb_charge charge] \
        was [dict get $before qb_charge charge] now [dict get $after qb_charge charge] {
            expr {$charge + $now - $was}
        }]

    # Leakage onto QB and into Q, held as in the fit's own leakage runs
    foreach key {ileak_qb ileak_q} {
        dict set fit $key [expr {[dict get $fit $key] + [cedryn::rows::leakage $table $candidate $key]
            - [cedryn::rows::leakage $table $reference $key]}]
    }

    # The input edge couples through the gates of MRP and MEN
    set widths [lmap stage [list $reference $candidate] {
        expr {[dict get $stage roles mrp w] + [dict get $stage roles men w]}
    }]
    set share [expr {[lindex $widths 1] / [lindex $widths 0]}]
    dict for {supply charge} [dict get $fit qin] {dict set fit qin $supply [expr {$charge * $share}]}

    # Sink copy of the bias diode's current
    # A sink that leaves its table at the top currents has the fit's sink table cut there
    set diode [dict get $fit bias]
    set currents {}
    set ratios {}
    foreach current [dict get $fit sink current] ratio [dict get $fit sink ratio] {
        if {[catch {
            expr {$ratio * [cedryn::rows::copy $table $diode [dict get $new mcs] $current]
                / [cedryn::rows::copy $table $diode [dict get $old mcs] $current]}
        } value]} break
        lappend currents $current
        lappend ratios $value
    }
    if {[llength $currents] < 2} {
        error "the device tables of $corner hold MCS at [join [cedryn::rows::size $new mcs] /] um at no current of its fit: $value"
    }
    dict set fit sink [dict create current $currents ratio $ratios]

    dict set fit tail [cedryn::rows::scale_tail $corner $fit $reference $candidate]
    dict set fit latch [dict map {edge delay} [dict get $fit latch] {
        expr {$delay * [cedryn::rows::latch_scale $reference $candidate]}
    }]
    dict set fit sizes [dict get $candidate sizes]
    return $fit
}

proc cedryn::rows::size {roles role} {
    return [list [dict get $roles $role w] [dict get $roles $role l]]
}

# Net leakage onto QB with QB held VDD - 0.45 V below, IN high and Q low (MRP in,
# M1 out, MEN carrying nothing), and into Q held at 0 with QB high (M2 in, MRN with
# nothing across it)
proc cedryn::rows::leakage {table stage key} {
    set vdd [dict get $table vdd]
    set roles [dict get $stage roles]
    if {$key eq "ileak_qb"} {
        set drop $cedryn::qb_leak_drop
        return [expr {[cedryn::devices::off $table pfet {*}[cedryn::rows::size $roles mrp] $drop]
            - [cedryn::devices::off $table nfet {*}[cedryn::rows::size $roles m1] [expr {$vdd - $drop}]]}]
    }
    return [cedryn::devices::off $table pfet {*}[cedryn::rows::size $roles m2] $vdd]
}

# Current of a sink device at the gate voltage the bias diode takes at current, by
# bisection on log current against the device's own gate-voltage table, within a
# decade either side
proc cedryn::rows::copy {table diode device current} {
    set vgs [cedryn::devices::vgs $table nfet [dict get $diode w] [dict get $diode l] $current]
    set w [dict get $device w]
    set l [dict get $device l]
    if {abs($w - [dict get $diode w]) < 1e-9 && abs($l - [dict get $diode l]) < 1e-9} {return $current}
    set low [expr {log($current) - log(10.0)}]
    set high [expr {log($current) + log(10.0)}]
    for {set step 0} {$step < 50} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[cedryn::devices::vgs $table nfet $w $l [expr {exp($middle)}]] < $vgs} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {exp(($low + $high) / 2.0)}]
}

# TAIL OF A CANDIDATE
# The tail holds Q's last rise through the feedback and the latch's own gates. The
# first part scales as t_sat does and the second as the latch devices' L over W,
# shared as the fit's latch alone is to the tail at the corner's supply.
proc cedryn::rows::latch_scale {reference candidate} {
    set sums [dict create nfet {0 0} pfet {0 0}]
    foreach old [dict get $reference latch] new [dict get $candidate latch] {
        set type [dict get $old type]
        lassign [dict get $sums $type] ratio count
        set ratio [expr {$ratio + ([dict get $new l] / [dict get $new w]) / ([dict get $old l] / [dict get $old w])}]
        dict set sums $type [list $ratio [expr {$count + 1}]]
    }
    set scale 0.0
    dict for {type sum} $sums {
        lassign $sum ratio count
        set scale [expr {$scale + $ratio / $count / 2.0}]
    }
    return $scale
}

# The netlist's own t_sat and the share of the tail that follows Q's rise, at each
# current of the corner's tail table, or "" where the fit has no t_sat
proc cedryn::rows::tail_feedback {corner} {
    set own [cedryn::model::load $corner]
    set vdd [dict get $own vdd]
    set latch [expr {([dict get $own latch rise] + [dict get $own latch fall]) / 2.0}]
    return [lmap current [dict get $own tail current] {
        if {[catch {dict get [cedryn::model::terms $own $current] t_sat} before]} {
            set entry ""
        } else {
            set whole [cedryn::model::tail $own $vdd $current]
            set entry [list $before [expr {max(0.0, ($whole - $latch) / $whole)}]]
        }
        set entry
    }]
}

proc cedryn::rows::scale_tail {corner fit reference candidate} {
    set tail [dict get [cedryn::model::load $corner] tail]
    set gates [cedryn::rows::latch_scale $reference $candidate]
    # Below Ictrl,min a leaky candidate may have no t_sat, and takes the scale of the
    # nearest current that has one
    set scales {}
    set problem "the netlist's own fit has none"
    foreach current [dict get $tail current] own [cedryn::rows::tail_feedback $corner] {
        if {$own eq "" || [catch {
            dict get [cedryn::model::terms [dict replace $fit tail $tail] $current] t_sat
        } after]} {
            if {$own ne ""} {set problem $after}
            lappend scales ""
            continue
        }
        lassign $own before feedback
        lappend scales [expr {$feedback * $after / $before + (1.0 - $feedback) * $gates}]
    }
    set known [lsearch -all -not -exact $scales ""]
    if {[llength $known] == 0} {error "no t_sat of the candidate at any current of the tail at $corner: $problem"}
    set scales [lmap scale $scales index [lsearch -all $scales *] {
        if {$scale ne ""} {set scale}
        set nearest [lindex $known 0]
        foreach other $known {if {abs($other - $index) < abs($nearest - $index)} {set nearest $other}}
        lindex $scales $nearest
    }]
    foreach key {rise fall} {
        dict set tail $key [lmap row [dict get $tail $key] {
            lmap value $row scale $scales {expr {$value * $scale}}
        }]
    }
    return $tail
}

# FIGURES
proc cedryn::rows::delay {fit current {supply ""}} {
    return [dict get [cedryn::model::terms $fit $current $supply] delay]
}

# The control current whose stage delay gives the 1 MHz period, at a supply
proc cedryn::rows::one_megahertz {fit supply} {
    variable search_steps
    set target [expr {$cedryn::ring::target / 8.0}]
    lassign $cedryn::ring::range low high
    set fast [cedryn::rows::delay $fit $high $supply]
    set slow [cedryn::rows::delay $fit $low $supply]
    if {$target < $fast || $target > $slow} {
        error [format "the 1 MHz stage delay of %.4g ns lies outside the predicted %.4g to %.4g ns of the control range at %s V" \
            [expr {$target * 1e9}] [expr {$fast * 1e9}] [expr {$slow * 1e9}] $supply]
    }
    # False position on log delay against log current, with the Illinois halving so
    # one end can't stall; the delay falls steadily with the current
    set low [expr {log($low)}]
    set high [expr {log($high)}]
    set f_low [expr {log($slow / $target)}]
    set f_high [expr {log($fast / $target)}]
    set side 0
    for {set step 0} {$step < $search_steps} {incr step} {
        if {$f_low == $f_high} break
        set middle [expr {$high - $f_high * ($high - $low) / ($f_high - $f_low)}]
        set value [expr {log([cedryn::rows::delay $fit [expr {exp($middle)}] $supply] / $target)}]
        if {abs($value) < 1e-12 || $high - $low < 1e-10} {return [expr {exp($middle)}]}
        if {$value > 0} {
            set low $middle
            set f_low $value
            if {$side == -1} {set f_high [expr {$f_high / 2.0}]}
            set side -1
        } else {
            set high $middle
            set f_high $value
            if {$side == 1} {set f_low [expr {$f_low / 2.0}]}
            set side 1
        }
    }
    error [format "the 1 MHz current at %s V did not settle in %d steps (between %.6g and %.6g A)" \
        $supply $search_steps [expr {exp($low)}] [expr {exp($high)}]]
}

proc cedryn::rows::tuning {fit} {
    lassign $cedryn::ring::range low high
    set slow [cedryn::rows::delay $fit $low]
    set fast [cedryn::rows::delay $fit $high]
    return [dict create figure [expr {$slow / $fast}] slow $slow fast $fast]
}

# At the current of 1 MHz at 1.0 V, as the supply bench holds it
proc cedryn::rows::supply {fit} {
    set supplies $cedryn::ring::supplies
    set current [cedryn::rows::one_megahertz $fit 1.0]
    set delays [lmap supply $supplies {cedryn::rows::delay $fit $current $supply}]
    set reference [lindex $delays [lsearch -real $supplies 1.0]]
    set spread [expr {[tcl::mathfunc::max {*}$delays] - [tcl::mathfunc::min {*}$delays]}]
    return [dict create figure [expr {100.0 * $spread / $reference}] current $current delays $delays]
}

# RESET MARGINS
# A boundary of the reset map at the candidate's main size. The map's points of the
# candidate's M2 L and M1 are interpolated in M2 W, and a single point must match M2 W.
proc cedryn::rows::boundary {map stage corner role} {
    set roles [dict get $stage roles]
    set own [lmap {device key} {m2 l m1 w m1 l} {cedryn::number [dict get $roles $device $key]}]
    set points {}
    set covered [dict create]
    dict for {name point} [dict get $map points $corner] {
        if {![string match main_* $name]} continue
        set entry [dict get $point $role]
        lassign [lmap key {m2_w m2_l m1_w m1_l} {dict get $entry $key}] m2_w m2_l m1_w m1_l
        dict lappend covered "[cedryn::number $m1_w]/[cedryn::number $m1_l]" [cedryn::number $m2_l]
        set same 1
        foreach {device key} {m2 l m1 w m1 l} value [list $m2_l $m1_w $m1_l] {
            if {abs([dict get $roles $device $key] - $value) > 1e-9} {set same 0}
        }
        if {$same} {lappend points [list $m2_w $name $entry]}
    }
    if {[llength $points] == 0} {
        set groups [lmap {m1 lengths} $covered {
            format "M1 %s um with M2 L of %s um" $m1 [join [lsort -real -unique $lengths] ", "]
        }]
        error [format "the reset map covers main sizes at %s of %s, not M2 L = %s um with M1 %s/%s um;\
            map this main size first" $corner [join $groups " and "] {*}$own]
    }

    # The point at the candidate's width, or the two either side of it
    set width [dict get $roles m2 w]
    set points [lsort -real -index 0 $points]
    set widths [lmap point $points {lindex $point 0}]
    set used {}
    foreach point $points {
        if {abs([lindex $point 0] - $width) <= 1e-9} {set used [list $point]}
    }
    if {[llength $used] == 0} {
        foreach lower [lrange $points 0 end-1] upper [lrange $points 1 end] {
            if {[lindex $lower 0] < $width && [lindex $upper 0] > $width} {set used [list $lower $upper]}
        }
    }
    if {[llength $used] == 0} {
        error [format "M2 W = %s um lies outside the reset map's main sizes at %s (%s to %s um at M2 L = %s um\
            with M1 %s/%s um); map this main size first" [cedryn::number $width] $corner \
            [cedryn::number [lindex $widths 0]] [cedryn::number [lindex $widths end]] {*}$own]
    }
    foreach point $used {
        lassign [lrange $point 1 2] name entry
        if {[dict get $entry kind] ne "found"} {
            error "the reset map's [string toupper $role] boundary at $corner, $name is [dict get $entry kind], not found"
        }
    }
    if {[llength $used] == 1} {return [dict get [lindex $used 0 2] w_over_l]}
    return [cedryn::model::interpolate "[string toupper $role] boundary" {width bound} um linear \
        [lmap point $used {lindex $point 0}] [lmap point $used {dict get [lindex $point 2] w_over_l}] $width]
}

# MRN over its hang boundary
proc cedryn::rows::mrn_margin {map stage corner} {
    set roles [dict get $stage roles]
    return [expr {[dict get $roles mrn w] / [dict get $roles mrn l] / [cedryn::rows::boundary $map $stage $corner mrn]}]
}

# MRP over the least W/L that keeps the ring's period within the band of the reference
# ring's. The map searches in L at the grid's least W and in W at L = 2 um, and an MRP
# of another W or L is judged by its W/L alone.
proc cedryn::rows::mrp_margin {map stage corner} {
    set roles [dict get $stage roles]
    return [expr {[dict get $roles mrp w] / [dict get $roles mrp l] / [cedryn::rows::boundary $map $stage $corner mrp]}]
}

# MARGINS
# A margin is the distance from the figure to the bound in the figure's unit, positive
# when the bound is met
proc cedryn::rows::margin {figure bound} {
    if {[llength $bound] == 0} {return ""}
    lassign $bound sense value
    switch -- $sense {
        min {return [expr {$figure - $value}]}
        max {return [expr {$value - $figure}]}
    }
    error "bound '$bound' is neither min nor max"
}

# The corner of the least margin, and that margin; the first of equal ones
proc cedryn::rows::least {margins} {
    if {[dict size $margins] == 0} {error "no margins to pick from"}
    set worst ""
    dict for {corner margin} $margins {
        if {![string is double -strict $margin]} {error "margin '$margin' at $corner is not a number"}
        if {$worst eq "" || $margin < [lindex $worst 1]} {set worst [list $corner $margin]}
    }
    return $worst
}

# PREDICTION OF EVERY ROW
# Returns row -> corner -> figure.
# fight_share holds the fight's share of the ring current at each corner beside the rows.
proc cedryn::rows::predict {reference candidate} {
    variable binding
    variable leakage_corner
    variable reset_corners
    variable tempco_corner
    variable reset_map
    set figures [dict create]

    # A candidate the reset map does not cover is refused before anything is predicted
    set map [cedryn::reset::read_map [file join $cedryn::root $reset_map]]
    foreach corner $reset_corners {
        dict set figures mrn_margin $corner [cedryn::rows::mrn_margin $map $candidate $corner]
        dict set figures mrp_margin $corner [cedryn::rows::mrp_margin $map $candidate $corner]
    }

    foreach corner $binding {
        set fit [cedryn::rows::candidate_fit $corner $reference $candidate]
        dict set figures tuning_ratio $corner [dict get [cedryn::rows::tuning $fit] figure]
        dict set figures supply_sensitivity $corner [dict get [cedryn::rows::supply $fit] figure]
        set current [cedryn::rows::ring_current $reference $candidate $corner $fit]
        dict set figures ring_current $corner [dict get $current figure]
        dict set figures fight_share $corner [dict get $current fight_share]
    }

    set fit [cedryn::rows::candidate_fit $leakage_corner $reference $candidate]
    lassign $cedryn::ring::range lowest
    foreach key {qb q} {
        dict set figures leakage_$key $leakage_corner [expr {100.0 * max(0.0, [dict get $fit ileak_$key]) / $lowest}]
    }

    set cells [netlist::read [dict get $reference path]]
    set sizes [dict map {name size} [dict get $candidate sizes] {list [dict get $size w] [dict get $size l]}]
    dict set figures stage_area - [dict get [cedryn::area::stage [cedryn::area::resize $cells $sizes]] area]

    dict set figures delay_tempco $tempco_corner [cedryn::rows::tempco $reference $candidate $tempco_corner]
    return $figures
}

# At the 1 MHz current of the corner's own temperature, from the fits at the five
# temperatures of the row
proc cedryn::rows::tempco {reference candidate name} {
    set corner [cedryn::corner $name]
    set fits [cedryn::model::temperature_fits $corner]
    set own [cedryn::rows::candidate_fit $name $reference $candidate]
    set current [cedryn::rows::one_megahertz $own [dict get $corner vdd]]
    set delays [dict create]
    dict for {temperature fit_name} $fits {
        set fit [expr {$fit_name eq $name ? $own : [cedryn::rows::candidate_fit $fit_name $reference $candidate]}]
        dict set delays $temperature [cedryn::rows::delay $fit $current]
    }
    return [dict get [cedryn::tempco $delays] ppm_per_c]
}

# REPORT
proc cedryn::rows::report {figures} {
    variable targets
    variable own_limits
    variable units
    set limits [dict merge [cedryn::rows::limits] $own_limits]
    set lines [list "row corner figure unit limit limit_margin target target_margin"]
    set least [list "row corner limit_margin target_margin"]
    dict for {row unit} $units {
        set limit [dict get $limits $row]
        set target [dict get $targets $row]
        set bound_text [lmap bound [list $limit $target] {
            expr {[llength $bound] ? "[dict get {min >= max <=} [lindex $bound 0]][lindex $bound 1]" : "-"}
        }]
        set to_limit [dict create]
        set to_target [dict create]
        dict for {corner figure} [dict get $figures $row] {
            set margin [cedryn::rows::margin $figure $limit]
            set aim [cedryn::rows::margin $figure $target]
            dict set to_limit $corner $margin
            if {$aim ne ""} {dict set to_target $corner $aim}
            set aim_text -
            if {$aim ne ""} {set aim_text [format %+.4g $aim]}
            lappend lines [format "%s %s %.6g %s %s %+.4g %s %s" $row $corner $figure $unit \
                [lindex $bound_text 0] $margin [lindex $bound_text 1] $aim_text]
        }
        lassign [cedryn::rows::least $to_limit] corner margin
        set aim -
        if {[dict size $to_target]} {set aim [format %+.4g [lindex [cedryn::rows::least $to_target] 1]]}
        lappend least [format "%s %s %+.4g %s" $row $corner $margin $aim]
    }
    return [list $lines $least]
}

# sizes is a sizes file, or empty for the netlist's own sizes
proc cedryn::rows {args} {
    set path ""
    if {[llength $args] == 2 && [lindex $args 0] eq "--sizes"} {
        set path [lindex $args 1]
    } elseif {[llength $args] != 0} {
        error "usage: cedryn rows \[--sizes FILE\]"
    }
    set netlist [file join $cedryn::root $cedryn::stage_netlist]
    set reference [cedryn::stage $netlist]
    if {$path eq ""} {
        set candidate $reference
        set what [cedryn::relative $netlist]
    } else {
        set candidate [cedryn::rows::resize $reference [cedryn::rows::read_sizes $path $reference]]
        set what "the sizes of $path"
    }
    set figures [cedryn::rows::predict $reference $candidate]
    lassign [cedryn::rows::report $figures] lines least
    puts "# cedryn rows for $what, from design/fit, design/fit/devices and $cedryn::rows::reset_map"
    puts "# a margin is the figure's distance from the bound in the row's unit, negative when missed"
    puts [join $lines \n]
    puts "# least margin of each row over its corners"
    puts [join $least \n]
    puts "# share of the ring current that flows while two devices fight:\
        [join [lmap {corner share} [dict get $figures fight_share] {format "%s %.1f %%" $corner [expr {100 * $share}]}] {, }]"
}

# RING CURRENT
# At the candidate's 1 MHz current: the control current, the charge that every stage
# takes from VDD once a period, the buffer's, and the static current of both. A
# stage's charge is the C V of its switching nodes, the fight between its devices, its
# static current over the period and the latch's extra leakage while the stage waits
# to fire. The fit's charge run measured the whole for the netlist's stage, so the
# fight is that charge less the C V and the leakage at the netlist's sizes. Its parts
# move with the candidate's sizes, and the netlist's sizes give the measured charge
# back unchanged.
# The bias diode carries the control current alone, its leakage included, so it adds
# nothing past ICTRL.
proc cedryn::rows::cycle {fit} {
    set corner [dict get $fit corner]
    set name "the fit of $corner"
    if {![dict exists $fit cycle]} {error "$name holds no cycle table; run cedryn fit $corner again"}
    set cycle [dict get $fit cycle]
    if {[catch {dict size $cycle}]} {error "the cycle table of $name is not a dict"}
    set keys {period current stage reset recharge pull_up quiet}
    foreach key $keys {
        if {![dict exists $cycle $key]} {error "the cycle table of $name has no $key"}
    }
    set period [dict get $cycle period]
    set target $cedryn::cycle_period
    if {![cedryn::devices::is_number $period] || abs($period - $target) > 1e-9 * $target} {
        error "the cycle table of $name holds a period of '$period' s, where the ring's 1 MHz period is $target s"
    }
    set count [llength [dict get $cycle current]]
    if {$count < 2} {error "the cycle table of $name holds fewer than two currents"}
    foreach key [lrange $keys 1 end] {
        cedryn::devices::numbers "the cycle table of $name" $key [dict get $cycle $key] $count
        foreach value [dict get $cycle $key] {
            if {$value < 0 || ($key in {current stage} && $value == 0)} {
                error "the cycle table of $name holds $key '$value', which is not a positive number"
            }
        }
    }
    return $cycle
}

proc cedryn::rows::cycle_at {cycle current} {
    set result [dict create]
    foreach key {stage reset recharge pull_up quiet} {
        dict set result $key [cedryn::model::interpolate "cycle $key" [list current $key] A log \
            [dict get $cycle current] [dict get $cycle $key] $current]
    }
    return $result
}

# C V of every switching node of a stage over one period (C). QB takes its charge over
# the whole drop from the fit, the rest come from the device tables.
proc cedryn::rows::node_charges {table fit stage} {
    set vdd [dict get $fit vdd]
    set drops [dict get $fit qb_charge drop]
    if {abs([lindex $drops end] - $vdd) > 1e-6} {
        error "the QB charge of the fit of [dict get $fit corner] ends at a drop of [lindex $drops end] V, not at VDD"
    }
    set nodes [cedryn::devices::switching $table $stage [dict get $fit kvt_p]]
    set result [dict create qb [expr {[lindex [dict get $fit qb_charge charge] end] + [cedryn::wiring qb] * $vdd
        + [dict get $nodes qb_junction] + [dict get $nodes sink_junction]}]]
    foreach key {q rn out outb inner} {dict set result $key [dict get $nodes $key]}
    dict set result qin [cedryn::model::qin $fit $vdd]
    dict set result total [expr {2 * ([dict get $result qb] + [dict get $result q] + [dict get $result rn]
        + [dict get $result qin]) + [dict get $result out] + [dict get $result outb] + [dict get $result inner]}]
    return $result
}

# STATIC CURRENT
# Off current (A) of each device at |Vds|, from the tables
proc cedryn::rows::off_curve {table device} {
    lassign [cedryn::devices::size $device] w l
    return [lmap value [cedryn::devices::blend $table [dict get $device type] $w $l off] {expr {$value * $w}}]
}

proc cedryn::rows::across {drains curve current} {
    for {set index 1} {$index < [llength $drains]} {incr index} {
        set i1 [lindex $curve $index-1]
        set i2 [lindex $curve $index]
        if {$i2 >= $current} {
            if {$i2 == $i1} {return [lindex $drains $index]}
            return [expr {[lindex $drains $index-1] + ([lindex $drains $index] - [lindex $drains $index-1])
                * ($current - $i1) / ($i2 - $i1)}]
        }
    }
    return [lindex $drains end]
}

# Off devices in series with vdd across them, listed from the rail. Each has its gate
# at the rail, so a device above the first sees its gate beyond its source by the
# voltage below it, which cuts its current by a decade for each subthreshold swing.
# The swing is the tables' gate voltage over the lowest decade of current.
proc cedryn::rows::swing {table device} {
    lassign [cedryn::devices::size $device] w l
    set type [dict get $device type]
    set lowest [lindex [dict get $table $type [lindex [dict get $table widths] 0] [lindex [dict get $table lengths] 0] density] 0]
    set current [expr {$lowest * $w / $l * 1.0001}]
    return [expr {[cedryn::devices::vgs $table $type $w $l [expr {10 * $current}]]
        - [cedryn::devices::vgs $table $type $w $l $current]}]
}

proc cedryn::rows::stack {table devices vdd} {
    set drains [dict get $table vds]
    set curves [lmap device $devices {cedryn::rows::off_curve $table $device}]
    set alone [lmap curve $curves {cedryn::devices::at $drains $curve $vdd "|Vds| (V)"}]
    if {[llength $curves] == 1} {return [lindex $alone 0]}
    set swings [lmap device $devices {cedryn::rows::swing $table $device}]
    set low 0.0
    set high [tcl::mathfunc::min {*}$alone]
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        set below 0.0
        foreach curve $curves swing $swings {
            set below [expr {$below + [cedryn::rows::across $drains $curve [expr {$middle * pow(10.0, $below / $swing)}]]}]
        }
        if {$below > $vdd} {set high $middle} else {set low $middle}
    }
    return [expr {($low + $high) / 2.0}]
}

# Channel paths of one device type from a net to a rail, through the latch's inner nets
proc cedryn::rows::paths {devices type from to {used {}}} {
    set found {}
    foreach device $devices {
        if {[dict get $device type] ne $type || [dict get $device name] in $used} continue
        lassign [string tolower [dict get $device nodes]] drain gate source
        if {$drain eq $from} {
            set next $source
        } elseif {$source eq $from} {
            set next $drain
        } else {
            continue
        }
        if {$next eq $to} {
            lappend found [list $device]
        } elseif {$next ni {vdd vss out outb}} {
            foreach path [cedryn::rows::paths $devices $type $next $to [concat $used [dict get $device name]]] {
                lappend found [concat [list $device] $path]
            }
        }
    }
    return $found
}

# levels gives each gate net of the latch 0 or 1
proc cedryn::rows::latch_leakage {table stage levels vdd} {
    set total 0.0
    foreach output {out outb} {
        set high [dict get $levels $output]
        set type [expr {$high ? "nfet" : "pfet"}]
        set rail [expr {$high ? "vss" : "vdd"}]
        foreach path [cedryn::rows::paths [dict get $stage latch] $type $output $rail] {
            set off {}
            foreach device $path {
                set gate [string tolower [lindex [dict get $device nodes] 1]]
                if {![dict exists $levels $gate]} {
                    error "latch device [dict get $device name] takes its gate from $gate, whose level is not known"
                }
                if {($type eq "nfet") != [dict get $levels $gate]} {lappend off $device}
            }
            set off [lreverse $off]
            if {[llength $off] == 0} {
                error "the latch pulls [string toupper $output] against its own level through\
                    [join [lmap device $path {dict get $device name}] {, }]"
            }
            set total [expr {$total + [cedryn::rows::stack $table $off $vdd]}]
        }
    }
    return $total
}

# Mean over the stage's two states. In each, one half has fired (MRP, MRN and the
# inverter PMOS off) and the other is reset (M1, MEN, M2 and the inverter NMOS off).
proc cedryn::rows::stage_leakage {table stage vdd} {
    set roles [dict get $stage roles]
    set halves 0.0
    foreach {role type} {mrp pfet mrn nfet invp pfet m1 nfet men nfet invn nfet m2 pfet} {
        set halves [expr {$halves + [cedryn::devices::off $table $type {*}[cedryn::rows::size $roles $role] $vdd]}]
    }
    set q_b [dict get $stage q_b]
    set latch 0.0
    foreach levels [list [dict create q_a 1 $q_b 0 out 1 outb 0 rst 0] [dict create q_a 0 $q_b 1 out 0 outb 1 rst 0]] {
        set latch [expr {$latch + [cedryn::rows::latch_leakage $table $stage $levels $vdd] / 2.0}]
    }
    return [expr {$halves + $latch}]
}

# From each input edge until the stage fires, its latch holds the old outputs with both
# Q low, and a single device of the NOR whose output is still high or low then holds
# the whole supply, where a stable state holds a stack on that side. Returns the extra
# current of the two waiting states over the two stable ones, summed. At ff it is
# 330 nA with today's latch.
proc cedryn::rows::waiting_leakage {table stage vdd} {
    set q_b [dict get $stage q_b]
    set extra 0.0
    foreach waiting {{0 1} {1 0}} stable {{1 1} {0 0}} {
        lassign $waiting out outb
        set extra [expr {$extra + [cedryn::rows::latch_leakage $table $stage \
            [dict create q_a 0 $q_b 0 out $out outb $outb rst 0] $vdd]}]
        lassign $stable q_a out
        set extra [expr {$extra - [cedryn::rows::latch_leakage $table $stage \
            [dict create q_a $q_a $q_b [expr {1 - $q_a}] out $out outb [expr {1 - $out}] rst 0] $vdd]}]
    }
    return $extra
}

# BUFFER
# Every MOS of the ring cell other than the bias diode. Its gates are charged once a
# period from the last stage, and each output once with its own diffusions and the
# divider's input. Each output leaks through its off side, half the time each way.
variable cedryn::rows::divider_input 5e-15     ;# on each buffer output in benches/ring.sp

proc cedryn::rows::buffer {table ring stage_path} {
    variable divider_input
    set vdd [dict get $table vdd]
    set diode [dict get [cedryn::bias_diode $ring $stage_path] device name]
    set devices [lmap device [cedryn::devices $ring thyristor_ring] {
        if {[dict get $device name] eq $diode} continue
        set device
    }]
    if {[llength $devices] == 0} {error "the ring netlist $ring holds no output buffer"}
    set charge 0.0
    set outputs {}
    foreach device $devices {
        set charge [expr {$charge + [cedryn::devices::terminal_charge $table $device 1 $vdd]}]
        foreach net [string tolower [lrange [dict get $device nodes] 0 2]] position {0 1 2} {
            if {$position != 1 && $net ni {vdd vss} && $net ni $outputs} {lappend outputs $net}
        }
    }
    set leakage 0.0
    foreach net $outputs {
        set charge [expr {$charge + [cedryn::devices::net_charge $table $devices $net $vdd {0 2}] + $divider_input * $vdd}]
        foreach device $devices {
            if {$net in [string tolower [lrange [dict get $device nodes] 0 2]]} {
                set leakage [expr {$leakage + [cedryn::devices::off $table [dict get $device type] \
                    {*}[cedryn::devices::size $device] $vdd] / 2.0}]
            }
        }
    }
    return [dict create charge $charge leakage $leakage outputs $outputs]
}

proc cedryn::rows::stage_count {ring stage_path} {
    set cells [netlist::read $ring [netlist::read $stage_path]]
    set count 0
    foreach device [dict get $cells thyristor_ring devices] {
        if {[dict get $device kind] eq "cell" && [dict get $device model] eq "thyristor_stage"} {incr count}
    }
    if {$count == 0} {error "thyristor_ring in $ring places no thyristor_stage"}
    return $count
}

# FIGHT
# Each part measured on the netlist's stage moves with the candidate's drive and load,
# with the drive as the tables' kp of each device against the netlist's:
#   reset     M2 against MRN until Q falls, which lasts Q's charge over MRN's drive
#   recharge  M2 while MRP recharges QB, for QB's charge over MRP's drive
#   pull_up   MRP against M1 while Q is above mid-rail, for Q's charge over MRN's drive
# The rest, the latch pull-ups against a rising input and the inverter among it, is held.
proc cedryn::rows::fight_scales {table reference candidate before after} {
    set drive [dict create]
    foreach {role type} {m2 pfet mrn nfet mrp pfet} {
        dict set drive $role [expr {[cedryn::devices::kp $table $type {*}[cedryn::rows::size [dict get $candidate roles] $role]]
            / [cedryn::devices::kp $table $type {*}[cedryn::rows::size [dict get $reference roles] $role]]}]
    }
    set q [expr {[dict get $after q] / [dict get $before q]}]
    set qb [expr {[dict get $after qb] / [dict get $before qb]}]
    return [dict create \
        reset [expr {$q * [dict get $drive m2] / [dict get $drive mrn]}] \
        recharge [expr {[dict get $drive m2] * $qb / [dict get $drive mrp]}] \
        pull_up [expr {$q * [dict get $drive mrp] / [dict get $drive mrn]}]]
}

# The charge run is read at the current that gives the netlist's stage the candidate's
# slope of QB, because the latch pull-ups fight a rising input for as long as Q takes
# through the latch's threshold, which that slope sets. At ff that fight is the largest
# part of the charge run's rest, and it grows as the current falls.
# fit is the candidate's fit at the corner, made here when not given. Returns the
# figure in uA and its parts in A and C.
proc cedryn::rows::ring_current {reference candidate corner {fit ""}} {
    set own [cedryn::model::load $corner]
    set cycle [cedryn::rows::cycle $own]
    if {$fit eq ""} {set fit [cedryn::rows::candidate_fit $corner $reference $candidate]}
    set table [cedryn::devices::load $corner]
    set vdd [dict get $fit vdd]
    set period [dict get $cycle period]
    set ictrl [cedryn::rows::one_megahertz $fit $vdd]
    set before [cedryn::rows::node_charges $table $own $reference]
    set after [cedryn::rows::node_charges $table $fit $candidate]
    set slope [expr {$ictrl * [dict get $before qb] / [dict get $after qb]}]
    set measured [cedryn::rows::cycle_at $cycle $slope]

    # A ring period is eight stage delays, and each half waits one delay to fire
    set quiet [dict get $measured quiet]
    set wait [expr {$period / 8.0}]
    set waiting_before [expr {$wait * [cedryn::rows::waiting_leakage $table $reference $vdd]}]
    set waiting [expr {$wait * [cedryn::rows::waiting_leakage $table $candidate $vdd]}]
    set rest [expr {[dict get $measured stage] - [dict get $before total] - $quiet * $period - $waiting_before}]
    foreach part {reset recharge pull_up} {set rest [expr {$rest - [dict get $measured $part]}]}
    set scales [cedryn::rows::fight_scales $table $reference $candidate $before $after]
    set parts [dict create rest $rest]
    dict for {part scale} $scales {dict set parts $part [expr {[dict get $measured $part] * $scale}]}
    set fight [tcl::mathop::+ {*}[dict values $parts]]
    set static [expr {$quiet + [cedryn::rows::stage_leakage $table $candidate $vdd]
        - [cedryn::rows::stage_leakage $table $reference $vdd]}]
    set charge [expr {[dict get $after total] + $fight + $static * $period + $waiting}]

    set ring [file join $cedryn::root $cedryn::ring_netlist]
    set stage_path [dict get $reference path]
    set count [cedryn::rows::stage_count $ring $stage_path]
    set buffer [cedryn::rows::buffer $table $ring $stage_path]
    set current [expr {$ictrl + $count * $charge / $period + [dict get $buffer charge] / $period
        + [dict get $buffer leakage]}]
    return [dict create figure [expr {$current * 1e6}] current $current ictrl $ictrl read_at $slope stages $count \
        stage_charge $charge nodes [dict get $after total] fight $fight fight_parts $parts static $static \
        waiting $waiting \
        buffer_charge [dict get $buffer charge] buffer_leakage [dict get $buffer leakage] \
        switching [expr {($count * [dict get $after total] + [dict get $buffer charge]) / $period}] \
        leakage [expr {$count * ($static + $waiting / $period) + [dict get $buffer leakage]}] \
        fight_share [expr {$count * $fight / $period / $current}]]
}
