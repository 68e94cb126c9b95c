namespace eval cedryn::rows {
    variable reset_map design/reset_map.tcl
    variable binding {tt ss ff}
    variable leakage_corner ff
    variable reset_corners {ss sf fs}
    variable tempco_corner tt
    variable search_steps 60          ;# bisection steps on log current for the 1 MHz point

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
    variable not_predicted {ring_current}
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
    set diode [dict get $fit bias]
    dict set fit sink ratio [lmap current [dict get $fit sink current] ratio [dict get $fit sink ratio] {
        expr {$ratio * [cedryn::rows::copy $table $diode [dict get $new mcs] $current]
            / [cedryn::rows::copy $table $diode [dict get $old mcs] $current]}
    }]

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
# bisection on log current against the device's own gate-voltage table
proc cedryn::rows::copy {table diode device current} {
    set vgs [cedryn::devices::vgs $table nfet [dict get $diode w] [dict get $diode l] $current]
    set w [dict get $device w]
    set l [dict get $device l]
    if {abs($w - [dict get $diode w]) < 1e-9 && abs($l - [dict get $diode l]) < 1e-9} {return $current}
    set low [expr {log($current) - log(100.0)}]
    set high [expr {log($current) + log(100.0)}]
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

proc cedryn::rows::scale_tail {corner fit reference candidate} {
    set own [cedryn::model::load $corner]
    set tail [dict get $own tail]
    set vdd [dict get $own vdd]
    set latch [expr {([dict get $own latch rise] + [dict get $own latch fall]) / 2.0}]
    set gates [cedryn::rows::latch_scale $reference $candidate]
    # Below Ictrl,min a leaky candidate may have no t_sat, and takes the scale of the
    # nearest current that has one
    set scales {}
    foreach current [dict get $tail current] {
        if {[catch {
            set before [dict get [cedryn::model::terms $own $current] t_sat]
            set after [dict get [cedryn::model::terms [dict replace $fit tail $tail] $current] t_sat]
        } problem]} {
            lappend scales ""
            continue
        }
        set whole [cedryn::model::tail $own $vdd $current]
        set feedback [expr {max(0.0, ($whole - $latch) / $whole)}]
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
    set low [expr {log($low)}]
    set high [expr {log($high)}]
    for {set step 0} {$step < $search_steps} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[cedryn::rows::delay $fit [expr {exp($middle)}] $supply] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {exp(($low + $high) / 2.0)}]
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
# A boundary of the reset map, interpolated in M2 W between the map's main sizes, for
# a candidate whose other main sizes are the map's own
proc cedryn::rows::boundary {map stage corner role} {
    set roles [dict get $stage roles]
    set drawn [dict get $map stage]
    foreach {device key} {m2 l m1 w m1 l} {
        if {abs([dict get $roles $device $key] - [dict get $drawn $device $key]) > 1e-9} {
            error "the reset map covers main sizes with M2 L = [dict get $drawn m2 l] um and M1\
                [dict get $drawn m1 w]/[dict get $drawn m1 l] um, not [string toupper $device] $key =\
                [dict get $roles $device $key] um; map this main size first"
        }
    }
    set points {}
    dict for {name point} [dict get $map points $corner] {
        if {![string match main_* $name]} continue
        set entry [dict get $point $role]
        if {[dict get $entry kind] ne "found"} {
            error "the reset map's [string toupper $role] boundary at $corner, $name is [dict get $entry kind], not found"
        }
        lappend points [list [dict get $entry m2_w] [dict get $entry w_over_l]]
    }
    set points [lsort -real -index 0 $points]
    set widths [lmap point $points {lindex $point 0}]
    set bounds [lmap point $points {lindex $point 1}]
    set width [dict get $roles m2 w]
    if {[llength $points] < 2 || $width < [lindex $widths 0] - 1e-9 || $width > [lindex $widths end] + 1e-9} {
        error "M2 W = $width um lies outside the reset map's main sizes at $corner\
            ([lindex $widths 0] to [lindex $widths end] um); map this main size first"
    }
    return [cedryn::model::interpolate "[string toupper $role] boundary" {width bound} um linear $widths $bounds \
        [expr {min(max($width, [lindex $widths 0]), [lindex $widths end])}]]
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
# Returns row -> corner -> figure, with the figures that are not predicted yet left out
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
    variable not_predicted
    variable binding
    variable reset_corners
    set limits [dict merge [cedryn::rows::limits] $own_limits]
    set lines [list "row corner figure unit limit limit_margin target target_margin"]
    set least [list "row corner limit_margin target_margin"]
    dict for {row unit} $units {
        set limit [dict get $limits $row]
        set target [dict get $targets $row]
        set bound_text [lmap bound [list $limit $target] {
            expr {[llength $bound] ? "[dict get {min >= max <=} [lindex $bound 0]][lindex $bound 1]" : "-"}
        }]
        if {$row in $not_predicted} {
            set corners [expr {$row eq "ring_current" ? $binding : $reset_corners}]
            foreach corner $corners {
                lappend lines "$row $corner - $unit [lindex $bound_text 0] not predicted yet"
            }
            lappend least "$row - not predicted yet"
            continue
        }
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
}
