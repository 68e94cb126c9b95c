namespace eval cedryn::devices {
    variable table_folder design/fit/devices
    variable run_folder build/cedryn/devices
    variable models {nfet sky130_fd_pr__nfet_01v8_lvt pfet sky130_fd_pr__pfet_01v8_lvt}
    variable mim_model sky130_fd_pr__cap_mim_m3_1
    # The kit refuses pfet_01v8_lvt at W = 0.55 um in the ff corner, so the grid keeps off it.
    # 0.63 and 1 um are the widths of the sizing grid's MRP, read without a blend in W
    variable widths {0.42 0.63 1 2}
    variable lengths {0.35 0.5 1 2 4 8}
    variable widest 4                ;# lookups reach past the widest point in 1/W up to here, um
    variable off_step 0.05           ;# |Vds| of the off tables, V
    variable off_top 1.2             ;# the highest supply of the corner table
    variable diffusion 0.29          ;# drawn length of every source and drain of the layout, um
    variable reference_sink {2 4}    ;# W and L of the sink below each enable device, um
    variable mim_sides {2 5}         ;# squares of the MIM table, um
    variable poly_model sky130_fd_pr__res_xhigh_po_0p35
    variable poly_lengths {10 100}   ;# lengths of the poly table, um
    variable poly_bias 0.01          ;# across each resistor, V
    variable poly_least 0.5          ;# the kit's device generator draws no shorter, um
    variable parts {
        nfet {density vgs kp off gate_m1 gate_nor drain_off drain_enable source_enable drain_sink junction}
        pfet {density vgs kp off gate_m2 gate_nor drain_off junction}
    }
}

# GRID
proc cedryn::devices::grid {} {
    variable models
    variable widths
    variable lengths
    set points {}
    foreach type [dict keys $models] {
        foreach width $widths {
            foreach length $lengths {
                lappend points $type $width $length [cedryn::devices::tag $type $width $length]
            }
        }
    }
    return $points
}

proc cedryn::devices::tag {type width length} {
    return [string map {. P} [format "%s_W%s_L%s" [string toupper [string index $type 0]] $width $length]]
}

proc cedryn::devices::describe {type width length} {
    variable models
    return "[dict get $models $type] at W = $width um, L = $length um"
}

proc cedryn::devices::model {type} {
    variable models
    if {![dict exists $models $type]} {error "device type $type is neither nfet nor pfet"}
    return [dict get $models $type]
}

# Current densities per square, |Id| L / W, five a decade, from the least that a
# device of the grid or a wider one up to widest sees at lowest_current to the most
# that the narrowest and longest sees at highest_current
proc cedryn::devices::densities {} {
    variable widths
    variable lengths
    variable widest
    set per_decade $cedryn::per_decade
    set low [expr {$cedryn::lowest_current * [lindex $lengths 0] / $widest}]
    set high [expr {$cedryn::highest_current * [lindex $lengths end] / [lindex $widths 0]}]
    set first [expr {int(floor($per_decade * log10($low) + 1e-9))}]
    set last [expr {int(ceil($per_decade * log10($high) - 1e-9))}]
    set densities {}
    for {set k $first} {$k <= $last} {incr k} {
        lappend densities [format %.6g [expr {pow(10.0, double($k) / $per_decade)}]]
    }
    return $densities
}

proc cedryn::devices::swing {vdd} {
    set count [expr {max(1, int(round($vdd / $cedryn::charge_step)))}]
    set step [expr {$vdd / double($count)}]
    set levels {}
    for {set point 0} {$point <= $count} {incr point} {
        lappend levels [format %.6g [expr {$step * $point}]]
    }
    return $levels
}

proc cedryn::devices::drains {} {
    variable off_step
    variable off_top
    set count [expr {int(round($off_top / $off_step))}]
    set levels {}
    for {set point 0} {$point <= $count} {incr point} {
        lappend levels [format %.6g [expr {$off_step * $point}]]
    }
    return $levels
}

# NGSPICE RUNS
# A deck that fails names the device of the grid that its error lines mention, so a
# size the kit refuses is named with its W and L. ngspice names the instance on the
# line after a fatal error of the model check.
proc cedryn::devices::run {folder title header circuit control names} {
    if {![catch {cedryn::run $folder $title $header $circuit $control $names} result options]} {
        return $result
    }
    set log [file join $folder run.log]
    if {[file readable $log]} {
        set handle [open $log]
        set lines [split [string tolower [read $handle]] \n]
        close $handle
        set text {}
        for {set index 0} {$index < [llength $lines]} {incr index} {
            if {[regexp {error|fatal} [lindex $lines $index]]} {
                append text [join [lrange $lines $index $index+2] \n]
            }
        }
        foreach {type width length tag} [cedryn::devices::grid] {
            if {[string first [string tolower x${tag}_] $text] >= 0} {
                error "[cedryn::devices::describe $type $width $length]: $result"
            }
        }
    }
    return -options $options $result
}

proc cedryn::devices::line {tag part type width length nodes {extra ""}} {
    return [join [list X${tag}_$part {*}$nodes [cedryn::devices::model $type] w=$width l=$length {*}$extra]]
}

# GATE VOLTAGE AND KP
# The sweeps of cedryn::mos_run, with every device of a type on the same gate and
# drain through an ammeter of its own
proc cedryn::devices::vgs_run {folder header vdd} {
    set half [expr {$vdd / 2.0}]
    set circuit [list "* NFET, DRAIN AT VDD/2, THEN VDD" "VGN gn 0 0" "VDN dn 0 $half" \
        "* PFET, DRAIN AT VDD/2 BELOW ITS SOURCE, THEN AT 0" "VSP sp 0 $vdd" "VSGP sp gp 0" \
        "VDP dp 0 [expr {$vdd - $half}]"]
    set vectors [dict create nfet {} pfet {}]
    foreach {type width length tag} [cedryn::devices::grid] {
        if {$type eq "nfet"} {
            lappend circuit "VA$tag dn d$tag 0" [cedryn::devices::line $tag VGS $type $width $length [list d$tag gn 0 0]]
        } else {
            lappend circuit "VA$tag d$tag dp 0" [cedryn::devices::line $tag VGS $type $width $length [list d$tag gp sp sp]]
        }
        dict lappend vectors $type [string tolower i(va$tag)]
    }
    lappend circuit ".options gmin=1e-15"
    set sweep "$cedryn::gate_from $cedryn::gate_to $cedryn::gate_step"
    set control [list "set wr_singlescale" "set wr_vecnames" \
        "dc vgn $sweep" "wrdata n_half.txt [dict get $vectors nfet]" \
        "alter vdn dc = $vdd" "dc vgn $sweep" "wrdata n_full.txt [dict get $vectors nfet]" \
        "dc vsgp $sweep" "wrdata p_half.txt [dict get $vectors pfet]" \
        "alter vdp dc = 0" "dc vsgp $sweep" "wrdata p_full.txt [dict get $vectors pfet]"]
    cedryn::devices::run $folder "gate voltage and kp of the device grid" $header $circuit $control {}

    set data [dict create]
    foreach type {nfet pfet} {
        set letter [string index $type 0]
        foreach bias {half full} {
            dict set data $type $bias \
                [cedryn::read_data [file join $folder ${letter}_$bias.txt] [dict get $vectors $type] v-sweep]
        }
    }
    # A device that can't reach a density by the top of the sweep keeps the densities
    # below it, and a lookup past them fails. At tt the pfets of W/L = 1/4 and below
    # stop short of 10 uA.
    set densities [cedryn::devices::densities]
    set points [dict create]
    foreach {type width length tag} [cedryn::devices::grid] {
        set what [cedryn::devices::describe $type $width $length]
        set vector [string tolower i(va$tag)]
        set half_data [dict get $data $type half]
        set volts [dict get $half_data v-sweep]
        set currents [dict get $half_data $vector]
        set reach [expr {abs([lindex $currents end])}]
        set kept {}
        set vgs {}
        foreach density $densities {
            set target [expr {$density * $width / $length}]
            if {$reach < $target} break
            lappend kept $density
            lappend vgs [format %.6g [cedryn::at_current $volts $currents $target "$what at |Vds| = VDD/2"]]
        }
        if {[llength $kept] < 2} {
            error [format "%s reaches only %.4g A at |Vgs| = %s V, below two points of the density grid" \
                $what $reach $cedryn::gate_to]
        }
        set full_data [dict get $data $type full]
        lassign [cedryn::square_law [dict get $full_data v-sweep] [dict get $full_data $vector] $vdd \
            "$what at |Vds| = VDD"] k
        dict set points $type $width $length [dict create density $kept vgs $vgs \
            kp [cedryn::number [expr {$k * $length / $width}]]]
    }
    return $points
}

# OFF CURRENT
# Gate and bulk at the source rail, |Vds| swept to off_top at every corner so that the
# leakage at 1.2 V can be read from any corner's table. The pfet's source sits at
# off_top and its drain falls from there.
proc cedryn::devices::off_run {folder header} {
    variable off_step
    variable off_top
    set circuit [list "* NFET OFF, GATE, SOURCE AND BULK AT 0" "VDN dn 0 0" \
        "* PFET OFF, GATE, SOURCE AND BULK AT THE TOP OF THE SWEEP" "VSP sp 0 $off_top" "VDP sp dp 0"]
    set vectors [dict create nfet {} pfet {}]
    foreach {type width length tag} [cedryn::devices::grid] {
        if {$type eq "nfet"} {
            lappend circuit "VA$tag dn d$tag 0" [cedryn::devices::line $tag OFF $type $width $length [list d$tag 0 0 0]]
        } else {
            lappend circuit "VA$tag d$tag dp 0" [cedryn::devices::line $tag OFF $type $width $length [list d$tag sp sp sp]]
        }
        dict lappend vectors $type [string tolower i(va$tag)]
    }
    lappend circuit ".options gmin=1e-15"
    set sweep "0 $off_top $off_step"
    set control [list "set wr_singlescale" "set wr_vecnames" \
        "dc vdn $sweep" "wrdata n_off.txt [dict get $vectors nfet]" \
        "dc vdp $sweep" "wrdata p_off.txt [dict get $vectors pfet]"]
    cedryn::devices::run $folder "off current of the device grid" $header $circuit $control {}

    set drains [cedryn::devices::drains]
    set points [dict create]
    foreach type {nfet pfet} {
        set path [file join $folder [string index $type 0]_off.txt]
        set data [cedryn::read_data $path [dict get $vectors $type] v-sweep]
        set swept [dict get $data v-sweep]
        if {[llength $swept] != [llength $drains]} {
            error "$path holds [llength $swept] points of |Vds|, where the off table takes [llength $drains]"
        }
        foreach volt $swept drain $drains {
            if {abs($volt - $drain) > 1e-6} {error "$path has |Vds| $volt V where the off table takes $drain V"}
        }
        foreach {grid_type width length tag} [cedryn::devices::grid] {
            if {$grid_type ne $type} continue
            set currents [dict get $data [string tolower i(va$tag)]]
            dict set points $type $width $length off [lmap current $currents {
                format %.6g [expr {$current / $width}]
            }]
        }
    }
    return $points
}

# GATE AND DRAIN CHARGE
# Every part sits on a source of its own at the swept level, as in cedryn::cap_run,
# and its charge is the running trapezoid integral of the AC capacitance. Nodes that
# two parts share are rails, so no part reads another's current.
#   gate_m2   pfet as M2: source and bulk at VDD, drain at 0, gate falling from VDD
#   gate_m1   nfet as M1: source and bulk at 0, drain at VDD, gate rising from 0
#   gate_nor  each type as a latch input on Q, biased as cedryn::q_circuit biases it
#   drain_off gate and bulk at the source rail, |Vds| rising from 0
#   junction  the same with the drawn diffusion of the layout, less drain_off
#   drain_sink   nfet held at sink_current by a diode of its own size, as MCS
#   drain_enable nfet with its gate at VDD and its source on a sink, as MEN. Only MEN's
#                own charge is kept, and source_enable holds the DC level of its
#                source, so that the sink's drain charge can be added at any sink size.
# Gate charge is kept per um2 of gate and drain charge per um of width, except that of
# the two devices that are on. Their drain takes the channel's charge once they leave
# saturation, so it is kept per um2 as well. Kept per um of width, the sink's charge
# at 3/5 um read 17 % above a direct run at tt, and kept per um2 6 % above.
proc cedryn::devices::charge_parts {} {
    return {
        nfet {gate_m1 gate_nor drain_off junction drain_sink drain_enable}
        pfet {gate_m2 gate_nor drain_off junction}
    }
}

proc cedryn::devices::charge_circuit {tag type width length} {
    variable diffusion
    variable reference_sink
    set area [format %.6g [expr {$diffusion * $width}]]
    set perimeter [format %.6g [expr {2 * ($width + $diffusion)}]]
    set drawn [list ad=$area as=$area pd=$perimeter ps=$perimeter]
    set current $cedryn::sink_current
    set lines [list "* [string toupper [cedryn::devices::describe $type $width $length]]"]
    if {$type eq "nfet"} {
        lappend lines [cedryn::devices::line $tag GM1 $type $width $length [list vdd g$tag 0 0]] \
            "V${tag}_GATE_M1 g$tag 0 dc {level} ac 1" \
            [cedryn::devices::line $tag GNOR $type $width $length [list vdd n$tag 0 0]] \
            "V${tag}_GATE_NOR n$tag 0 dc {level} ac 1" \
            [cedryn::devices::line $tag OFF $type $width $length [list o$tag 0 0 0]] \
            "V${tag}_DRAIN_OFF o$tag 0 dc {level} ac 1" \
            [cedryn::devices::line $tag JUNCTION $type $width $length [list j$tag 0 0 0] $drawn] \
            "V${tag}_JUNCTION j$tag 0 dc {level} ac 1" \
            [cedryn::devices::line $tag SINK $type $width $length [list k$tag b$tag 0 0]] \
            [cedryn::devices::line $tag DIODE $type $width $length [list b$tag b$tag 0 0]] \
            "I${tag}_DIODE vdd b$tag $current" \
            "V${tag}_DRAIN_SINK k$tag 0 dc {level} ac 1" \
            [cedryn::devices::line $tag ENABLE $type $width $length [list e$tag vdd s$tag 0]] \
            "V${tag}_DRAIN_ENABLE e$tag 0 dc {level} ac 1" \
            "V${tag}_BELOW s$tag r$tag 0" \
            [cedryn::devices::line $tag REF $type {*}$reference_sink [list r$tag c$tag 0 0]] \
            [cedryn::devices::line $tag REFDIODE $type {*}$reference_sink [list c$tag c$tag 0 0]] \
            "I${tag}_REF vdd c$tag $current"
    } else {
        lappend lines [cedryn::devices::line $tag GM2 $type $width $length [list 0 g$tag vdd vdd]] \
            "V${tag}_GATE_M2 g$tag 0 dc {vdd-level} ac 1" \
            [cedryn::devices::line $tag GNOR $type $width $length [list vdd n$tag vdd vdd]] \
            "V${tag}_GATE_NOR n$tag 0 dc {level} ac 1" \
            [cedryn::devices::line $tag OFF $type $width $length [list o$tag vdd vdd vdd]] \
            "V${tag}_DRAIN_OFF o$tag 0 dc {vdd-level} ac 1" \
            [cedryn::devices::line $tag JUNCTION $type $width $length [list j$tag vdd vdd vdd] $drawn] \
            "V${tag}_JUNCTION j$tag 0 dc {vdd-level} ac 1"
    }
    return $lines
}

proc cedryn::devices::charge_run {folder header vdd} {
    set probe $cedryn::probe
    set levels [cedryn::devices::swing $vdd]
    set circuit [list "VDD vdd 0 $vdd" ".param level=0"]
    foreach {type width length tag} [cedryn::devices::grid] {
        lappend circuit {*}[cedryn::devices::charge_circuit $tag $type $width $length]
    }

    set control {}
    set names {}
    for {set point 0} {$point < [llength $levels]} {incr point} {
        lappend control "alterparam level = [lindex $levels $point]" reset op
        foreach {type width length tag} [cedryn::devices::grid] {
            if {$type ne "nfet"} continue
            set name [string tolower source_${tag}_$point]
            lappend control "let $name = v([string tolower s$tag])" [cedryn::figure $name $name]
            lappend names $name
        }
        lappend control "ac lin 1 $probe $probe"
        foreach {type width length tag} [cedryn::devices::grid] {
            set sources [string toupper [dict get [cedryn::devices::charge_parts] $type]]
            if {$type eq "nfet"} {lappend sources BELOW}
            foreach source $sources {
                set name [string tolower c_${tag}_${source}_$point]
                set sign [expr {$source eq "BELOW" ? "" : "-"}]
                lappend control "let $name = ${sign}imag(i([string tolower v${tag}_$source]))/(2*pi*$probe)" \
                    [cedryn::figure $name $name]
                lappend names $name
            }
        }
    }
    set results [cedryn::devices::run $folder "gate and drain charge of the device grid" $header \
        $circuit $control $names]

    set points [dict create]
    set last [expr {[llength $levels] - 1}]
    foreach {type width length tag} [cedryn::devices::grid] {
        set charges [dict create]
        foreach part [dict get [cedryn::devices::charge_parts] $type] {
            set source [string toupper $part]
            set values {}
            for {set point 0} {$point <= $last} {incr point} {
                set value [dict get $results [string tolower c_${tag}_${source}_$point]]
                if {$part eq "drain_enable"} {
                    set value [expr {$value - [dict get $results [string tolower c_${tag}_below_$point]]}]
                }
                lappend values $value
            }
            dict set charges $part [cedryn::devices::integral $levels $values]
        }
        set unit [expr {double($width)}]
        set area [expr {$width * $length}]
        set entry [dict create]
        foreach part [dict get [cedryn::devices::charge_parts] $type] {
            set scale [expr {[cedryn::devices::per_area $part] ? $area : $unit}]
            set charge [dict get $charges $part]
            if {$part eq "junction"} {
                set charge [lmap with $charge without [dict get $charges drain_off] {expr {$with - $without}}]
            }
            dict set entry $part [lmap value $charge {format %.6g [expr {$value / $scale}]}]
        }
        if {$type eq "nfet"} {
            set sources {}
            for {set point 0} {$point <= $last} {incr point} {
                lappend sources [format %.6g [dict get $results [string tolower source_${tag}_$point]]]
            }
            dict set entry source_enable $sources
        }
        dict set points $type $width $length $entry
    }
    return $points
}

proc cedryn::devices::per_area {part} {
    return [expr {[string match gate_* $part] || $part in {drain_enable drain_sink}}]
}

proc cedryn::devices::integral {levels values} {
    set charge 0.0
    set charges [list 0.0]
    for {set point 1} {$point < [llength $levels]} {incr point} {
        set step [expr {[lindex $levels $point] - [lindex $levels $point-1]}]
        set charge [expr {$charge + ([lindex $values $point-1] + [lindex $values $point]) / 2.0 * $step}]
        lappend charges $charge
    }
    return $charges
}

# MIM LOAD
# Capacitance per um2 and per um of perimeter from two squares. The kit widens each
# side by a fixed amount, so the fit leaves only the small constant term out.
proc cedryn::devices::mim_run {folder header} {
    variable mim_model
    variable mim_sides
    set probe $cedryn::probe
    set circuit {}
    set control [list "ac lin 1 $probe $probe"]
    set names {}
    foreach side $mim_sides {
        set tag [string map {. P} $side]
        lappend circuit "XMIM$tag m$tag 0 $mim_model w=$side l=$side" "VMIM$tag m$tag 0 dc 0 ac 1"
        lappend control "let mim_$tag = -imag(i(vmim$tag))/(2*pi*$probe)" [cedryn::figure mim_$tag mim_$tag]
        lappend names mim_$tag
    }
    set results [cedryn::devices::run $folder "MIM load at two sizes" $header $circuit $control $names]

    lassign $mim_sides small large
    set c1 [dict get $results mim_[string map {. P} $small]]
    set c2 [dict get $results mim_[string map {. P} $large]]
    set a1 [expr {$small * $small}]
    set p1 [expr {4.0 * $small}]
    set a2 [expr {$large * $large}]
    set p2 [expr {4.0 * $large}]
    set determinant [expr {$a1 * $p2 - $a2 * $p1}]
    return [dict create area [cedryn::number [expr {($c1 * $p2 - $c2 * $p1) / $determinant}]] \
        perimeter [cedryn::number [expr {($a1 * $c2 - $a2 * $c1) / $determinant}]]]
}

# POLY RESISTOR
# Resistance at two lengths with 10 mV across and the far end and the substrate at 0,
# kept as a fixed part (two heads less the body's length offset, so it is negative)
# and a part per um of length. The body's expression holds v(), and ngspice drops the
# temperature coefficients of such a resistor, so only the heads move with the corner's
# temperature. The voltage coefficients move a resistor of 80 um by 5 ppm at 1 V across
# and by 0.03 % with both ends 0.5 V above the substrate, and are left out.
proc cedryn::devices::poly_run {folder header} {
    variable poly_model
    variable poly_lengths
    variable poly_bias
    set circuit {}
    set control [list op]
    set names {}
    foreach length $poly_lengths {
        set tag [string map {. P} $length]
        lappend circuit "XPOLY$tag p$tag 0 0 $poly_model l=$length" "VPOLY$tag p$tag 0 dc $poly_bias"
        lappend control "let poly_$tag = -$poly_bias/i(vpoly$tag)" [cedryn::figure poly_$tag poly_$tag]
        lappend names poly_$tag
    }
    set results [cedryn::devices::run $folder "poly resistor at two lengths" $header $circuit $control $names]

    lassign $poly_lengths short long
    set r1 [dict get $results poly_[string map {. P} $short]]
    set r2 [dict get $results poly_[string map {. P} $long]]
    set per_length [expr {($r2 - $r1) / double($long - $short)}]
    return [dict create fixed [cedryn::number [expr {$r1 - $per_length * $short}]] \
        length [cedryn::number $per_length]]
}

# TABLE FILE
proc cedryn::devices::write {path corner table} {
    set name [dict get $corner name]
    set lines [list "# Written by cedryn fit --devices $name from the kit's models alone; run it again\
        after a change of kit or of the device grid." "set devices \{"]
    foreach key {corner process vdd temp res cap widths lengths vds swing sink_current reference_sink} {
        lappend lines "    $key [list [dict get $table $key]]"
    }
    foreach type {nfet pfet} {
        lappend lines "    $type \{"
        dict for {width points} [dict get $table $type] {
            lappend lines "        $width \{"
            dict for {length point} $points {
                lappend lines "            $length \{"
                dict for {key value} $point {lappend lines "                $key [list $value]"}
                lappend lines "            \}"
            }
            lappend lines "        \}"
        }
        lappend lines "    \}"
    }
    lappend lines "    mim [list [dict get $table mim]]" "    poly [list [dict get $table poly]]" \
        "    runs [list [dict get $table runs]]" "\}"
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

proc cedryn::devices::is_number {value} {
    return [expr {[string is double -strict $value] && ![string match -nocase *nan* $value]
        && ![string match -nocase *inf* $value]}]
}

proc cedryn::devices::numbers {name what values {count ""}} {
    if {[catch {llength $values}]} {error "$name: $what is not a list"}
    foreach value $values {
        if {![cedryn::devices::is_number $value]} {error "$name: $what holds '$value', which is not a number"}
    }
    if {$count ne "" && [llength $values] != $count} {
        error "$name: $what holds [llength $values] values, where it takes $count"
    }
}

proc cedryn::devices::rising {name what values} {
    cedryn::devices::numbers $name $what $values
    if {[llength $values] < 2} {error "$name: $what holds fewer than two values"}
    foreach first [lrange $values 0 end-1] second [lrange $values 1 end] {
        if {$second <= $first} {error "$name: $what is not in rising order"}
    }
}

# A table file is sourced in an interpreter of its own and must set devices to a dict
# that holds every key, a point at each W and L of its grid, and numbers throughout
proc cedryn::devices::load {corner {folder ""}} {
    variable table_folder
    variable parts
    if {$folder eq ""} {set folder [file join $cedryn::root $table_folder]}
    set path [file join $folder $corner.tcl]
    set name [cedryn::relative $path]
    if {![file readable $path]} {
        error "no device tables for corner $corner: $name is missing; run cedryn fit --devices $corner"
    }
    set table [cedryn::source_dict $path devices $name]

    foreach key {corner process vdd temp res cap widths lengths vds swing nfet pfet mim poly} {
        if {![dict exists $table $key]} {error "$name has no $key"}
    }
    if {[dict get $table corner] ne $corner} {
        error "$name holds the tables of corner [dict get $table corner], not $corner"
    }
    foreach key {vdd temp} {cedryn::devices::numbers $name $key [list [dict get $table $key]]}
    foreach key {widths lengths vds swing} {cedryn::devices::rising $name $key [dict get $table $key]}
    set vdd [dict get $table vdd]
    set swing [dict get $table swing]
    if {[lindex $swing 0] != 0 || abs([lindex $swing end] - $vdd) > 1e-9} {
        error "$name: swing runs from [lindex $swing 0] to [lindex $swing end] V, not from 0 to VDD"
    }
    if {[lindex [dict get $table vds] 0] != 0} {error "$name: vds does not start at 0"}
    set swings [llength $swing]
    set drains [llength [dict get $table vds]]

    foreach type {nfet pfet} {
        set entries [dict get $table $type]
        if {[catch {dict size $entries}]} {error "$name: $type is not a dict"}
        foreach width [dict get $table widths] {
            foreach length [dict get $table lengths] {
                set where "$type at W = $width um, L = $length um"
                if {[catch {dict get $entries $width $length} point] || [catch {dict size $point}]} {
                    error "$name has no $where"
                }
                foreach key [dict get $parts $type] {
                    if {![dict exists $point $key]} {error "$name: $where has no $key"}
                }
                cedryn::devices::rising $name "density of $where" [dict get $point density]
                cedryn::devices::numbers $name "vgs of $where" [dict get $point vgs] \
                    [llength [dict get $point density]]
                cedryn::devices::numbers $name "kp of $where" [list [dict get $point kp]]
                if {[dict get $point kp] <= 0} {error "$name: kp of $where is not positive"}
                cedryn::devices::numbers $name "off of $where" [dict get $point off] $drains
                foreach key [dict get $parts $type] {
                    if {[string match gate_* $key] || [string match drain_* $key]
                            || $key in {junction source_enable}} {
                        cedryn::devices::numbers $name "$key of $where" [dict get $point $key] $swings
                    }
                }
            }
        }
    }
    foreach key {area perimeter} {
        if {[catch {dict get $table mim $key} value]} {error "$name: mim has no $key"}
        cedryn::devices::numbers $name "mim $key" [list $value]
    }
    foreach key {fixed length} {
        if {[catch {dict get $table poly $key} value]} {error "$name: poly has no $key"}
        cedryn::devices::numbers $name "poly $key" [list $value]
    }
    if {[dict get $table poly length] <= 0} {
        error "$name: poly length [dict get $table poly length] Ohm per um is not positive"
    }
    return $table
}

# LOOKUPS
# A per-unit quantity is read bilinear in 1/W and 1/L, which is exact for
# a + b/L + c/W + d/(WL), and the gate voltage bilinear in 1/W and log L. Widths past
# the widest point of the grid, up to widest, are a short extrapolation in 1/W.
proc cedryn::devices::neighbours {table width length scale} {
    variable widest
    foreach {what value} [list W $width L $length] {
        if {![cedryn::devices::is_number $value] || $value <= 0} {error "$what = $value um is not a positive number"}
    }
    set widths [dict get $table widths]
    set lengths [dict get $table lengths]
    set shortest [lindex $lengths 0]
    set longest [lindex $lengths end]
    if {$length < $shortest * (1 - 1e-9) || $length > $longest * (1 + 1e-9)} {
        error "L = $length um lies outside the device tables, which run from $shortest to $longest um"
    }
    set narrowest [lindex $widths 0]
    if {$width < $narrowest * (1 - 1e-9) || $width > $widest * (1 + 1e-9)} {
        error "W = $width um lies outside the device tables, which run from $narrowest to $widest um\
            (past [lindex $widths end] um in 1/W)"
    }
    set width [expr {min(max(double($width), $narrowest), $widest)}]
    set length [expr {min(max(double($length), $shortest), $longest)}]

    set w_index [expr {[llength $widths] - 2}]
    for {set index 0} {$index < [llength $widths] - 1} {incr index} {
        if {$width <= [lindex $widths $index+1]} {
            set w_index $index
            break
        }
    }
    lassign [lrange $widths $w_index $w_index+1] w1 w2
    set w_share [expr {(1.0 / $width - 1.0 / $w1) / (1.0 / $w2 - 1.0 / $w1)}]

    for {set index 0} {$index < [llength $lengths] - 1} {incr index} {
        if {$length <= [lindex $lengths $index+1]} break
    }
    lassign [lrange $lengths $index $index+1] l1 l2
    if {$scale eq "log"} {
        set l_share [expr {log($length / $l1) / log(double($l2) / $l1)}]
    } else {
        set l_share [expr {(1.0 / $length - 1.0 / $l1) / (1.0 / $l2 - 1.0 / $l1)}]
    }

    set result {}
    foreach {w w_weight} [list $w1 [expr {1 - $w_share}] $w2 $w_share] {
        foreach {l l_weight} [list $l1 [expr {1 - $l_share}] $l2 $l_share] {
            set weight [expr {$w_weight * $l_weight}]
            if {$weight != 0} {lappend result $w $l $weight}
        }
    }
    return $result
}

proc cedryn::devices::blend {table type width length key} {
    cedryn::devices::model $type
    set sum {}
    foreach {w l weight} [cedryn::devices::neighbours $table $width $length inverse] {
        set values [dict get $table $type $w $l $key]
        if {$sum eq ""} {
            set sum [lmap value $values {expr {$weight * $value}}]
        } else {
            set sum [lmap total $sum value $values {expr {$total + $weight * $value}}]
        }
    }
    return $sum
}

# Linear between the points of a rising list; a point just past either end, by a
# rounding, is read at the end
proc cedryn::devices::at {xs ys x what} {
    set first [lindex $xs 0]
    set last [lindex $xs end]
    set slack [expr {1e-6 * max(abs($last - $first), 1e-12)}]
    if {$x < $first - $slack || $x > $last + $slack} {
        error [format "%s %.4g lies outside the table's %.4g to %.4g" $what $x $first $last]
    }
    set x [expr {min(max($x, $first), $last)}]
    set index 0
    while {$index < [llength $xs] - 2 && [lindex $xs $index+1] < $x} {incr index}
    set x1 [lindex $xs $index]
    set x2 [lindex $xs $index+1]
    set y1 [lindex $ys $index]
    set y2 [lindex $ys $index+1]
    return [expr {$y1 + ($y2 - $y1) * ($x - $x1) / double($x2 - $x1)}]
}

# |Vgs| at |Vds| = VDD/2 where a device of W/L carries current (A)
proc cedryn::devices::vgs {table type width length current} {
    cedryn::devices::model $type
    if {![cedryn::devices::is_number $current] || $current <= 0} {
        error "current $current A is not a positive number"
    }
    set density [expr {$current * double($length) / $width}]
    set result 0.0
    foreach {w l weight} [cedryn::devices::neighbours $table $width $length log] {
        set point [dict get $table $type $w $l]
        set densities [dict get $point density]
        if {$density < [lindex $densities 0] || $density > [lindex $densities end]} {
            error [format "%s at %.4g A needs %.4g A per square, outside the %.4g to %.4g of %s in the table" \
                "$type W/L = $width/$length um" $current $density [lindex $densities 0] \
                [lindex $densities end] [cedryn::devices::describe $type $w $l]]
        }
        set value [cedryn::devices::log_between $densities [dict get $point vgs] $density]
        set result [expr {$result + $weight * $value}]
    }
    return $result
}

proc cedryn::devices::log_between {xs ys x} {
    set index 0
    while {$index < [llength $xs] - 2 && [lindex $xs $index+1] < $x} {incr index}
    set x1 [lindex $xs $index]
    set x2 [lindex $xs $index+1]
    set y1 [lindex $ys $index]
    set y2 [lindex $ys $index+1]
    return [expr {$y1 + ($y2 - $y1) * log($x / $x1) / log(double($x2) / $x1)}]
}

# Square-law k of the device, A/V2
proc cedryn::devices::kp {table type width length} {
    set per_square [cedryn::devices::blend $table $type $width $length kp]
    return [expr {$per_square * double($width) / $length}]
}

# Off current (A) at |Vds|, gate and bulk at the source rail
proc cedryn::devices::off {table type width length vds} {
    set per_width [cedryn::devices::blend $table $type $width $length off]
    return [expr {$width * [cedryn::devices::at [dict get $table vds] $per_width $vds "|Vds| (V)"]}]
}

# Gate charge of the device (C) over its swing from the role's starting level: the
# drop from VDD for m2, the rise from 0 for m1 and nor
proc cedryn::devices::gate {table type role width length} {
    cedryn::devices::model $type
    set key gate_$role
    if {$key ni [dict get $cedryn::devices::parts $type]} {error "the $type tables hold no gate charge as $role"}
    set per_unit [cedryn::devices::blend $table $type $width $length $key]
    set area [expr {double($width) * $length}]
    return [dict create swing [dict get $table swing] charge [lmap value $per_unit {expr {$value * $area}}]]
}

# Drain charge of the device (C) against |Vds| for off, junction and sink, and against
# the drain's level for enable, whose source levels come along under source
proc cedryn::devices::drain {table type case width length} {
    cedryn::devices::model $type
    set key [expr {$case eq "junction" ? "junction" : "drain_$case"}]
    if {$key ni [dict get $cedryn::devices::parts $type]} {error "the $type tables hold no drain charge for $case"}
    set unit [expr {[cedryn::devices::per_area $key] ? $width * double($length) : double($width)}]
    set per_unit [cedryn::devices::blend $table $type $width $length $key]
    set result [dict create drain [dict get $table swing] \
        charge [lmap value $per_unit {expr {$value * $unit}}]]
    if {$case eq "enable"} {
        dict set result source [cedryn::devices::blend $table $type $width $length source_enable]
    }
    return $result
}

proc cedryn::devices::mim {table width length} {
    foreach {what value} [list W $width L $length] {
        if {![cedryn::devices::is_number $value] || $value <= 0} {error "MIM $what = $value um is not a positive number"}
    }
    return [expr {[dict get $table mim area] * $width * $length
        + [dict get $table mim perimeter] * 2 * ($width + $length)}]
}

# Resistance (Ohm) of the poly resistor at a drawn length (um)
proc cedryn::devices::poly {table length} {
    variable poly_model
    variable poly_least
    if {![cedryn::devices::is_number $length]} {error "$poly_model L = $length um is not a number"}
    if {$length < $poly_least} {
        error "$poly_model L = $length um is under the kit's least drawn length of $poly_least um"
    }
    return [expr {[dict get $table poly fixed] + [dict get $table poly length] * $length}]
}

# NODE CAPACITANCES
# The structures of cedryn::cap_run and cedryn::charge_run, from the tables. Each
# part is the charge its device takes over the node's swing, read from a running
# integral, so a swing is the difference of two readings.
proc cedryn::devices::size {device} {
    if {[dict exists $device params]} {
        foreach key [dict keys [dict get $device params]] {
            if {$key ni {w l}} {
                error "[dict get $device name] has $key=[dict get $device params $key]; the device tables\
                    hold single devices of W and L alone"
            }
        }
    }
    return [list [dict get $device w] [dict get $device l]]
}

proc cedryn::devices::reading {curve level what} {
    set levels [expr {[dict exists $curve swing] ? [dict get $curve swing] : [dict get $curve drain]}]
    cedryn::devices::at $levels [dict get $curve charge] $level $what
}

# The sink node follows QB through MEN, so MEN's share of the QB charge adds the
# charge that the sink's drain takes between the source levels at either end
proc cedryn::devices::qb_parts {table stage} {
    set roles [dict get $stage roles]
    set vdd [dict get $table vdd]
    set swing [dict get $table swing]
    set result [dict create]
    dict set result gate_m2 [cedryn::devices::gate $table pfet m2 {*}[cedryn::devices::size [dict get $roles m2]]]
    dict set result drain_m1 [cedryn::devices::drain $table nfet off {*}[cedryn::devices::size [dict get $roles m1]]]
    dict set result drain_mrp [cedryn::devices::drain $table pfet off {*}[cedryn::devices::size [dict get $roles mrp]]]
    set enable [cedryn::devices::drain $table nfet enable {*}[cedryn::devices::size [dict get $roles men]]]
    set sink [cedryn::devices::drain $table nfet sink {*}[cedryn::devices::size [dict get $roles mcs]]]
    set charges {}
    foreach level $swing charge [dict get $enable charge] source [dict get $enable source] {
        if {$source < -0.01 || $source > $vdd + 0.01} {
            error [format "the sink node sits at %.4g V with QB at %s V, outside 0 to VDD" $source $level]
        }
        set source [expr {min(max($source, 0.0), $vdd)}]
        lappend charges [expr {$charge + [cedryn::devices::reading $sink $source "sink node (V)"]}]
    }
    dict set result drain_men [dict create drain $swing charge $charges]
    return $result
}

# One QB part's charge per volt over the fixed swing, and its charge at each drop
proc cedryn::devices::qb_column {part curve swing drops vdd load} {
    set parts [dict create $part $curve]
    set value [expr {[cedryn::devices::qb_share $parts $part $swing $vdd $load] / $swing}]
    return [list $value [lmap drop $drops {cedryn::devices::qb_share $parts $part $drop $vdd $load}]]
}

# Charge of each QB part between QB at VDD and at VDD - drop
proc cedryn::devices::qb_share {parts part drop vdd load} {
    if {$part eq "load"} {return [expr {$load * $drop}]}
    set charges [dict get $parts $part]
    switch -- $part {
        gate_m2 - drain_mrp {
            return [cedryn::devices::reading $charges $drop "drop of QB (V)"]
        }
        default {
            return [expr {[cedryn::devices::reading $charges $vdd "QB (V)"]
                - [cedryn::devices::reading $charges [expr {$vdd - $drop}] "QB (V)"]}]
        }
    }
}

# Latch inputs on Q as cedryn::q_circuit biases them, which the gate_nor tables assume
proc cedryn::devices::latch_inputs {table stage} {
    set map [dict create q_a gate vdd vdd vss 0 out 0 outb vdd]
    set rise [expr {[dict get $table vdd] / 2.0}]
    set charge 0.0
    foreach device [dict get $stage nor_q] {
        set nets {}
        foreach net [dict get $device nodes] {
            set key [string tolower $net]
            lappend nets [expr {[dict exists $map $key] ? [dict get $map $key] : "vdd"}]
        }
        lassign $nets drain gate source bulk
        set type [dict get $device type]
        if {$type eq "pfet"} {
            set fits [expr {$drain eq "vdd" && $source eq "vdd" && $bulk eq "vdd"}]
        } else {
            set fits [expr {$bulk eq 0 && [lsort [list $drain $source]] eq {0 vdd}}]
        }
        if {$gate ne "gate" || !$fits} {
            error "latch input [dict get $device name] is biased otherwise than the gate_nor table of its type"
        }
        set gate_charge [cedryn::devices::gate $table $type nor {*}[cedryn::devices::size $device]]
        set charge [expr {$charge + [cedryn::devices::reading $gate_charge $rise "rise of Q (V)"]}]
    }
    return $charge
}

proc cedryn::devices::nodes {table stage} {
    set vdd [dict get $table vdd]
    set roles [dict get $stage roles]
    set load [cedryn::devices::mim $table [dict get $stage load w] [dict get $stage load l]]
    set parts [cedryn::devices::qb_parts $table $stage]
    set qb_names [lindex [dict get [cedryn::cap_parts] cg2] 1]

    set swing $cedryn::qb_swing
    set drops [dict get $table swing]
    set columns [dict create]
    foreach part $qb_names {
        set curve [expr {$part eq "load" ? "" : [dict get $parts $part]}]
        dict set columns $part [cedryn::devices::qb_column $part $curve $swing $drops $vdd $load]
    }
    set split [dict create]
    set total 0.0
    foreach part $qb_names {
        set value [lindex [dict get $columns $part] 0]
        dict set split $part $value
        set total [expr {$total + $value}]
    }
    set result [dict create cg2 [dict create total $total parts $split]]

    set rise [expr {$vdd / 2.0}]
    set m1 [cedryn::devices::gate $table nfet m1 {*}[cedryn::devices::size [dict get $roles m1]]]
    set m2 [cedryn::devices::drain $table pfet off {*}[cedryn::devices::size [dict get $roles m2]]]
    set mrn [cedryn::devices::drain $table nfet off {*}[cedryn::devices::size [dict get $roles mrn]]]
    set split [dict create \
        gate_m1 [cedryn::devices::reading $m1 $rise "rise of Q (V)"] \
        drain_m2 [expr {[cedryn::devices::reading $m2 $vdd "|Vds| (V)"] - [cedryn::devices::reading $m2 $rise "|Vds| (V)"]}] \
        drain_mrn [cedryn::devices::reading $mrn $rise "Q (V)"] \
        gate_nor [cedryn::devices::latch_inputs $table $stage]]
    set total 0.0
    dict for {part charge} $split {
        dict set split $part [expr {$charge / $rise}]
        set total [expr {$total + $charge / $rise}]
    }
    dict set result cg1 [dict create total $total parts $split]

    set totals [lrepeat [llength $drops] 0.0]
    set split [dict create]
    foreach part $qb_names {
        set charges {}
        set index 0
        foreach charge [lindex [dict get $columns $part] 1] {
            lappend charges [format %.6g $charge]
            lset totals $index [expr {[lindex $totals $index] + $charge}]
            incr index
        }
        dict set split $part $charges
    }
    dict set result qb_charge [dict create drop $drops charge [lmap total $totals {format %.6g $total}] \
        parts $split]
    return $result
}

# CHARGE OF EVERY SWITCHING NODE
# Each node of a ring stage that VDD charges once a period, over its whole swing, as
# charge (C) from the tables: a gate by its type's latch-input table, a drain or source
# by the off table and the drawn junction, and a node of the wiring estimate by its
# wire. devices are dicts with nodes, type, w and l, as cedryn::devices gives them.
proc cedryn::devices::terminal_charge {table device position level} {
    set type [dict get $device type]
    set size [cedryn::devices::size $device]
    if {$position == 1} {
        return [cedryn::devices::reading [cedryn::devices::gate $table $type nor {*}$size] $level "gate swing (V)"]
    }
    return [expr {[cedryn::devices::reading [cedryn::devices::drain $table $type off {*}$size] $level "|Vds| (V)"]
        + [cedryn::devices::reading [cedryn::devices::drain $table $type junction {*}$size] $level "|Vds| (V)"]}]
}

# positions picks the terminals counted: 0 drain, 1 gate, 2 source
proc cedryn::devices::net_charge {table devices net level {positions {0 1 2}}} {
    set charge 0.0
    foreach device $devices {
        foreach position $positions {
            if {[string equal -nocase [lindex [dict get $device nodes] $position] $net]} {
                set charge [expr {$charge + [cedryn::devices::terminal_charge $table $device $position $level]}]
            }
        }
    }
    return $charge
}

# Half A's nodes stand for both halves, which must stay equal. OUT and OUTB each carry
# the next stage's input gates, the gates of half A's devices on IN. The inner nodes of
# the NOR stacks switch, except one that a PMOS gated by RST ties to VDD. QB's own
# charge comes from the stage fit, so only the drawn junctions on QB and on the sink
# node are given here, the sink node's at its level with QB at VDD. threshold is M2's
# |Vth| (V).
proc cedryn::devices::switching {table stage threshold} {
    set vdd [dict get $table vdd]
    set roles [dict get $stage roles]
    set half [dict values $roles]
    set latch [dict get $stage latch]
    set devices [concat $half $latch]
    set inputs [lmap device $half {
        if {![string equal -nocase [lindex [dict get $device nodes] 1] in]} continue
        set device
    }]

    # Once Q is high M2 runs in triode, and the drain's half of its channel comes
    # through Q. The channel is M2's gate charge from full drive down to threshold.
    set m2 [dict get $roles m2]
    set channel [cedryn::devices::reading [cedryn::devices::gate $table pfet nor {*}[cedryn::devices::size $m2]] \
        [expr {max(0.0, $vdd - $threshold)}] "gate swing (V)"]

    set result [dict create]
    dict set result q [expr {[cedryn::devices::net_charge $table $devices q_a $vdd] + [cedryn::wiring q] * $vdd
        + $channel / 2.0}]
    dict set result rn [cedryn::devices::net_charge $table $devices [lindex [dict get $roles mrn nodes] 1] $vdd]
    foreach net {out outb} {
        dict set result $net [expr {[cedryn::devices::net_charge $table $latch $net $vdd]
            + [cedryn::devices::net_charge $table $inputs in $vdd 1] + [cedryn::wiring $net] * $vdd}]
    }

    set held {}
    set inner {}
    foreach device $latch {
        lassign [string tolower [dict get $device nodes]] drain gate source
        foreach net [list $drain $source] {
            if {$net ni {vdd vss out outb} && $net ni $inner} {lappend inner $net}
        }
        if {[dict get $device type] eq "pfet" && $gate eq "rst"} {
            if {$drain eq "vdd"} {lappend held $source}
            if {$source eq "vdd"} {lappend held $drain}
        }
    }
    set charge 0.0
    set switched {}
    foreach net $inner {
        if {$net in $held} continue
        lappend switched $net
        set charge [expr {$charge + [cedryn::devices::net_charge $table $latch $net $vdd {0 2}]}]
    }
    dict set result inner $charge
    dict set result inner_nets $switched

    set parts [cedryn::devices::qb_parts $table $stage]
    dict set result qb_junction 0.0
    foreach role {m1 mrp men} {
        set device [dict get $roles $role]
        set size [cedryn::devices::size $device]
        dict set result qb_junction [expr {[dict get $result qb_junction] + [cedryn::devices::reading \
            [cedryn::devices::drain $table [dict get $device type] junction {*}$size] $vdd "|Vds| (V)"]}]
    }
    set level [lindex [dict get [cedryn::devices::drain $table nfet enable {*}[cedryn::devices::size [dict get $roles men]]] source] end]
    set level [expr {min(max($level, 0.0), $vdd)}]
    set sink 0.0
    foreach role {men mcs} {
        set size [cedryn::devices::size [dict get $roles $role]]
        set sink [expr {$sink + [cedryn::devices::reading [cedryn::devices::drain $table nfet junction {*}$size] $level "sink node (V)"]}]
    }
    dict set result sink_junction $sink
    return $result
}

# FIT
# Options -target and -runs replace the table file and the folder of the ngspice runs
proc cedryn::fit_devices {name args} {
    set root $cedryn::root
    set options [dict create -target [file join $root $cedryn::devices::table_folder $name.tcl] \
        -runs [file join $root $cedryn::devices::run_folder $name]]
    foreach {option value} $args {
        if {![dict exists $options $option]} {error "cedryn fit --devices has no option $option"}
        dict set options $option $value
    }
    set folder [dict get $options -runs]
    set corner [cedryn::corner $name]
    set header [cedryn::header $corner]
    set vdd [dict get $corner vdd]

    set table [dict create corner $name]
    foreach key {process vdd temp res cap} {dict set table $key [dict get $corner $key]}
    dict set table widths $cedryn::devices::widths
    dict set table lengths $cedryn::devices::lengths
    dict set table vds [cedryn::devices::drains]
    dict set table swing [cedryn::devices::swing $vdd]
    dict set table sink_current $cedryn::sink_current
    lassign $cedryn::devices::reference_sink w l
    dict set table reference_sink [dict create w $w l $l]

    set points [cedryn::devices::vgs_run [file join $folder vgs] $header $vdd]
    foreach {part run} [list off [cedryn::devices::off_run [file join $folder off] $header] \
            charge [cedryn::devices::charge_run [file join $folder charge] $header $vdd]] {
        foreach {type width length tag} [cedryn::devices::grid] {
            dict set points $type $width $length \
                [dict merge [dict get $points $type $width $length] [dict get $run $type $width $length]]
        }
    }
    foreach type {nfet pfet} {dict set table $type [dict get $points $type]}
    dict set table mim [cedryn::devices::mim_run [file join $folder mim] $header]
    dict set table poly [cedryn::devices::poly_run [file join $folder poly] $header]

    set count [expr {[llength [cedryn::devices::grid]] / 4}]   ;# four items a device
    dict set table runs "5 ngspice runs over $count devices: four dc sweeps of the gate in one,\
        two dc sweeps of the drain in one, [llength [dict get $table swing]] operating and ac points of\
        the gate and drain charge in one, one ac point of two MIM squares and one operating point of two\
        poly resistors"
    cedryn::devices::write [dict get $options -target] $corner $table
    return [dict get $options -target]
}
