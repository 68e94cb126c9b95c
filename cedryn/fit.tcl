namespace eval cedryn {
    variable stage_netlist cells/thyristor_stage.spice
    variable ring_netlist cells/thyristor_ring.spice
    variable fit_folder design/fit
    variable run_folder build/cedryn/fit

    variable lowest_current 1e-9     ;# threshold table, five points a decade
    variable highest_current 1e-5
    variable per_decade 5
    variable gate_from -0.5          ;# |Vgs| sweep of the threshold and kp fits, V
    variable gate_to 1.8             ;# the device's rating, since M2 passes VDD before 10 uA
    variable gate_step 0.001
    variable kp_step 0.1             ;# sqrt(Id) at |Vgs| = VDD and VDD - kp_step
    variable qb_swing 0.5            ;# swing of the fixed cg2 figure, below VDD
    variable qb_leak_drop 0.45       ;# QB level of the leakage figure, below VDD
    variable intervals 20            ;# intervals of each capacitance swing
    variable charge_step 0.025       ;# QB charge table, V of drop from VDD
    variable probe 1e6               ;# AC frequency of the node capacitance, Hz
    variable sink_current 100e-9     ;# sink level while QB swings, inside the control range
    variable qin_supplies {0.9 1.2}
    variable edge 100e-12            ;# input edge of the qin transient
    variable settle 5e-9             ;# QB is read this long after the input edge
    variable latch_ramp 1e-9         ;# latch inputs, 0 to VDD
    variable latch_spacing 20e-9
    variable time_step 10e-12
    variable tail_supplies {0.9 1.0 1.1 1.2}
    variable tail_currents {5e-9 1.5e-8 5e-8 1.5e-7 5e-7 1.5e-6}
    variable diffusion 0.29          ;# the generator's source and drain stripe, um
    variable cycle_period 1e-6       ;# input period of the charge run, the ring's at 1 MHz
    variable cycle_lowest 1e-7       ;# control currents of the charge run, log spaced
    variable cycle_highest 1.5e-6
    variable cycle_points 7
    variable cycle_share 0.7         ;# currents at which the tail runs' stage fires within this share of a half period
    variable fire_share 0.9          ;# and the chain's middle stage must fire within this share
    variable reset_level 0.1         ;# Q has reset once it falls below this share of VDD
}

# STAGE ROLES
# Sizes of every device as written, the half-A roles by their terminals, the load
# capacitor on QB, and the latch as the MOS devices whose channels reach OUT or OUTB.
proc cedryn::stage {path} {
    variable roles
    set cells [netlist::read $path]
    if {![dict exists $cells thyristor_stage]} {error "netlist $path holds no .subckt thyristor_stage"}
    set cell [dict get $cells thyristor_stage]
    foreach port {IN INB OUT OUTB BN RST VDD VSS} {
        if {$port ni [dict get $cell ports]} {error "thyristor_stage in $path has no port $port"}
    }

    set sizes [dict create]
    set loads {}
    foreach device [dict get $cell devices] {
        dict set sizes [dict get $device name] \
            [list w [format %.6g [dict get $device w]] l [format %.6g [dict get $device l]]]
        if {[dict get $device kind] eq "cap" && [lsort [string tolower [dict get $device nodes]]] eq {qb_a vss}} {
            lappend loads $device
        }
    }
    if {[llength $loads] == 0} {
        error "no load capacitor of half A in the netlist: no capacitor between qb_a and VSS"
    }
    if {[llength $loads] > 1} {
        set names {}
        foreach device $loads {lappend names [dict get $device name]}
        error "the load capacitor of half A is ambiguous: [join $names {, }] are each a capacitor between qb_a and VSS"
    }

    set devices [cedryn::devices $path]
    set found [dict create]
    foreach role [dict keys $roles] {
        dict set found $role [cedryn::role $devices $role]
    }
    set latch [cedryn::latch $devices]
    return [dict create path $path ports [dict get $cell ports] sizes $sizes roles $found \
        load [lindex $loads 0] {*}$latch]
}

proc cedryn::latch {devices} {
    set nets {out outb}
    set members {}
    set grown 1
    while {$grown} {
        set grown 0
        foreach device $devices {
            lassign [string tolower [dict get $device nodes]] drain gate source
            if {$drain ni $nets && $source ni $nets} continue
            if {$device ni $members} {
                lappend members $device
                set grown 1
            }
            foreach net [list $drain $source] {
                if {$net ni {vdd vss} && $net ni $nets} {
                    lappend nets $net
                    set grown 1
                }
            }
        }
    }
    foreach port {out outb} {
        set reached 0
        foreach device $members {
            if {$port in [string tolower [lrange [dict get $device nodes] 0 2]]} {set reached 1}
        }
        if {!$reached} {error "no latch in the netlist: no MOS channel reaches [string toupper $port]"}
    }

    set inputs {}
    set nor_q {}
    foreach device $members {
        set gate [string tolower [lindex [dict get $device nodes] 1]]
        if {$gate ni {out outb} && $gate ni $inputs} {lappend inputs $gate}
        if {$gate eq "q_a"} {lappend nor_q $device}
    }
    set others {}
    foreach input $inputs {
        if {$input ni {q_a rst}} {lappend others $input}
    }
    if {"q_a" ni $inputs || "rst" ni $inputs || [llength $others] != 1} {
        error "the latch takes its inputs from [join [lsort $inputs] {, }], where cedryn expects q_a, RST and Q of half B"
    }
    return [dict create latch $members q_b [lindex $others 0] nor_q $nor_q]
}

# A device of the netlist placed in a deck, its nets mapped onto the deck's nodes
proc cedryn::place {device map {suffix ""}} {
    set nodes {}
    foreach net [dict get $device nodes] {
        set key [string tolower $net]
        if {![dict exists $map $key]} {error "no bias for net $net of [dict get $device name]"}
        lappend nodes [dict get $map $key]
    }
    set params {}
    if {[dict exists $device params]} {
        dict for {key value} [dict get $device params] {lappend params $key=$value}
    } else {
        set params [list w=[format %.6g [dict get $device w]] l=[format %.6g [dict get $device l]]]
    }
    return [join [list [dict get $device name]$suffix {*}$nodes [dict get $device model] {*}$params]]
}

# THRESHOLD AND KP
# Each |Id| target is met at the last point of the sweep where |Id| is still below it,
# so a drain leakage that rises again at negative Vgs is passed over.
proc cedryn::at_current {volts currents target what} {
    set below -1
    for {set index 0} {$index < [llength $currents]} {incr index} {
        if {abs([lindex $currents $index]) < $target} {set below $index}
    }
    if {$below < 0} {
        error [format "%s carries %.4g A already at |Vgs| = %.4g V, above %.4g A" $what \
            [expr {abs([lindex $currents 0])}] [lindex $volts 0] $target]
    }
    if {$below == [llength $currents] - 1} {
        error [format "%s carries only %.4g A at |Vgs| = %.4g V, short of %.4g A" $what \
            [expr {abs([lindex $currents end])}] [lindex $volts end] $target]
    }
    set v1 [lindex $volts $below]
    set v2 [lindex $volts $below+1]
    set i1 [expr {max(abs([lindex $currents $below]), 1e-30)}]
    set i2 [expr {abs([lindex $currents $below+1])}]
    return [expr {$v1 + ($v2 - $v1) * log($target / $i1) / log($i2 / $i1)}]
}

proc cedryn::targets {} {
    variable lowest_current
    variable highest_current
    variable per_decade
    set count [expr {int(round($per_decade * log10($highest_current / $lowest_current)))}]
    set currents {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend currents [format %.6g [expr {$lowest_current * pow(10.0, double($k) / $per_decade)}]]
    }
    return $currents
}

# A small or long device that can't reach the top currents by the end of the sweep
# keeps the currents below them, as the device tables do; the model fails past them
proc cedryn::threshold_table {volts currents what} {
    set reach [expr {abs([lindex $currents end])}]
    set kept {}
    set vgs {}
    foreach target [cedryn::targets] {
        if {$target >= $reach} break
        lappend kept $target
        lappend vgs [format %.6g [cedryn::at_current $volts $currents $target $what]]
    }
    if {[llength $kept] < 2} {
        error [format "%s carries only %.4g A at |Vgs| = %.4g V, short of the threshold table's second current" \
            $what $reach [lindex $volts end]]
    }
    return [dict create current $kept vgs $vgs]
}

proc cedryn::value_at {volts values volt} {
    if {$volt < [lindex $volts 0] || $volt > [lindex $volts end]} {
        error "$volt V lies outside the sweep"
    }
    set index 0
    while {[lindex $volts $index+1] < $volt} {incr index}
    set v1 [lindex $volts $index]
    set v2 [lindex $volts $index+1]
    set y1 [lindex $values $index]
    set y2 [lindex $values $index+1]
    return [expr {$y1 + ($y2 - $y1) * ($volt - $v1) / ($v2 - $v1)}]
}

# Id = k/2 (Vgs - Vt)^2 through two points of sqrt(Id)
proc cedryn::square_law {volts currents vdd what} {
    variable kp_step
    set low [expr {$vdd - $kp_step}]
    set root_low [expr {sqrt(abs([cedryn::value_at $volts $currents $low]))}]
    set root_high [expr {sqrt(abs([cedryn::value_at $volts $currents $vdd]))}]
    set slope [expr {($root_high - $root_low) / $kp_step}]
    if {$slope <= 0} {error "$what: sqrt(Id) does not rise from |Vgs| = $low V to $vdd V"}
    return [list [expr {2 * $slope * $slope}] [expr {$vdd - $root_high / $slope}]]
}

proc cedryn::mos_run {folder header stage vdd} {
    variable gate_from
    variable gate_to
    variable gate_step
    set half [expr {$vdd / 2.0}]
    set circuit [list \
        "* M1, DRAIN AT VDD/2, THEN VDD" \
        [cedryn::place [dict get $stage roles m1] {qb_a dn q_a gn vss 0}] \
        "VGN gn 0 0" "VDN dn 0 $half" \
        "* M2, DRAIN AT VDD/2 BELOW ITS SOURCE, THEN AT 0" \
        [cedryn::place [dict get $stage roles m2] {q_a dp qb_a gp vdd sp}] \
        "VSP sp 0 $vdd" "VSGP sp gp 0" "VDP dp 0 [expr {$vdd - $half}]" \
        ".options gmin=1e-15"]
    set sweep "$gate_from $gate_to $gate_step"
    set control [list "set wr_singlescale" "set wr_vecnames" \
        "dc vgn $sweep" "wrdata n_half.txt i(vdn)" \
        "alter vdn dc = $vdd" "dc vgn $sweep" "wrdata n_full.txt i(vdn)" \
        "dc vsgp $sweep" "wrdata p_half.txt i(vdp)" \
        "alter vdp dc = 0" "dc vsgp $sweep" "wrdata p_full.txt i(vdp)"]
    cedryn::run $folder "threshold and kp of M1 and M2" $header $circuit $control {}

    set result [dict create]
    foreach type {n p} device {m1 m2} {
        set name [dict get $stage roles $device name]
        set vector i(vd$type)
        set half_data [cedryn::read_data [file join $folder ${type}_half.txt] $vector v-sweep]
        set full_data [cedryn::read_data [file join $folder ${type}_full.txt] $vector v-sweep]
        dict set result vth_$type [cedryn::threshold_table [dict get $half_data v-sweep] \
            [dict get $half_data $vector] "$name at |Vds| = VDD/2"]
        lassign [cedryn::square_law [dict get $full_data v-sweep] [dict get $full_data $vector] \
            $vdd "$name at |Vds| = VDD"] k vt
        dict set result kp_$type $k
        dict set result kvt_$type $vt
    }
    return $result
}

# OFF CURRENTS AND LEAKAGE
# Each device on its own, gate at its source rail and VDD across it, with the drain
# at the node it holds in the firing phase. The leakage figures hold QB or Q with a
# source and read the net current of the node's devices. MEN's source sits on QB, so
# the sink carries nothing and only leakage is read.
proc cedryn::off_run {folder header stage vdd} {
    variable qb_leak_drop
    set drains {mrp qb_a m1 qb_a men qb_a mcs s_a m2 q_a mrn q_a}
    set circuit [list "VDD vdd 0 $vdd" "* OFF DEVICES"]
    set control {op}
    set names {}
    dict for {role drain} $drains {
        set device [dict get $stage roles $role]
        set rail [expr {[dict get $device type] eq "nfet" ? 0 : "vdd"}]
        set map [dict create]
        foreach net [dict get $device nodes] {dict set map [string tolower $net] $rail}
        dict set map $drain d_$role
        lappend circuit [cedryn::place $device $map _OFF] \
            "VOFF_[string toupper $role] d_$role 0 [expr {$rail eq 0 ? $vdd : 0}]"
        lappend control "let off_$role = abs(i(voff_$role))" [cedryn::figure off_$role off_$role]
        lappend names off_$role
    }

    lappend circuit "* QB HELD BELOW VDD, Q LOW, IN HIGH"
    set map {qb_a qbl q_a 0 in vdd s_a qbl vdd vdd vss 0}
    foreach role {m1 mrp men m2} {
        lappend circuit [cedryn::place [dict get $stage roles $role] $map _QBL]
    }
    lappend circuit "VQBL qbl 0 [expr {$vdd - $qb_leak_drop}]"
    lappend circuit "* Q HELD AT 0, QB AND IN HIGH"
    set map {q_a ql qb_a vdd rn_a 0 vdd vdd vss 0}
    foreach role {m2 mrn m1} {
        lappend circuit [cedryn::place [dict get $stage roles $role] $map _QL]
    }
    lappend circuit "VQL ql 0 0" ".options gmin=1e-15"
    lappend control "let ileak_qb = i(vqbl)" [cedryn::figure ileak_qb ileak_qb] \
        "let ileak_q = i(vql)" [cedryn::figure ileak_q ileak_q]
    lappend names ileak_qb ileak_q
    return [cedryn::run $folder "off currents and leakage of half A" $header $circuit $control $names]
}

# NODE CAPACITANCE
# Each part of a node sits on its own copy of the node, so a source reads the part
# alone. QB is biased as in the firing phase (IN high, Q low, the sink drawing
# sink_current through MCS from a diode of its own size), and Q as in the feedback
# phase (QB high, the reset NMOS off, OUT low and OUTB high). The sink node follows
# QB through MEN, so its charge counts with MEN's drain.
proc cedryn::qb_circuit {stage} {
    variable sink_current
    set roles [dict get $stage roles]
    set base {q_a 0 in vdd vdd vdd vss 0 s_a s_a bn bn}
    set circuit [list "* QB IN THE FIRING PHASE"]
    foreach {part role} {gate_m2 m2 drain_m1 m1 drain_mrp mrp drain_men men} {
        lappend circuit [cedryn::place [dict get $roles $role] [dict replace $base qb_a qb_$part] _QB]
    }
    lappend circuit [cedryn::place [dict get $roles mcs] $base _QB] \
        [cedryn::place [dict get $roles mcs] {s_a bn bn bn vss 0} _BIAS] \
        "IBIAS vdd bn $sink_current" \
        [cedryn::place [dict get $stage load] {qb_a qb_load vss 0} _QB]
    return $circuit
}

proc cedryn::q_circuit {stage} {
    set roles [dict get $stage roles]
    set base {qb_a vdd rn_a 0 vdd vdd vss 0}
    set circuit [list "* Q IN THE FEEDBACK PHASE"]
    foreach {part role} {gate_m1 m1 drain_m2 m2 drain_mrn mrn} {
        lappend circuit [cedryn::place [dict get $roles $role] [dict replace $base q_a q_$part] _Q]
    }
    # Before half A fires OUT is low, so every series node of the latch sits at VDD
    set map [dict create q_a q_gate_nor vdd vdd vss 0 out 0 outb vdd]
    foreach device [dict get $stage nor_q] {
        foreach net [dict get $device nodes] {
            if {![dict exists $map [string tolower $net]]} {dict set map [string tolower $net] vdd}
        }
        lappend circuit [cedryn::place $device $map _Q]
    }
    return $circuit
}

proc cedryn::cap_parts {} {
    return {
        cg2 {qb {gate_m2 drain_m1 drain_mrp drain_men load}}
        cg1 {q {gate_m1 drain_m2 drain_mrn gate_nor}}
    }
}

proc cedryn::levels {from to} {
    variable intervals
    set levels {}
    for {set k 0} {$k <= $intervals} {incr k} {
        lappend levels [format %.6g [expr {$from + ($to - $from) * $k / double($intervals)}]]
    }
    return $levels
}

proc cedryn::cap_run {folder header stage vdd} {
    variable qb_swing
    variable probe
    set qb_levels [cedryn::levels [expr {$vdd - $qb_swing}] $vdd]
    set q_levels [cedryn::levels 0 [expr {$vdd / 2.0}]]
    set circuit [list "VDD vdd 0 $vdd" {*}[cedryn::qb_circuit $stage] {*}[cedryn::q_circuit $stage]]
    lappend circuit ".param qb_level=[lindex $qb_levels 0] q_level=[lindex $q_levels 0]"
    dict for {fit spec} [cedryn::cap_parts] {
        lassign $spec node parts
        foreach part $parts {
            lappend circuit "V[string toupper ${node}_$part] ${node}_$part 0 dc {${node}_level} ac 1"
        }
    }

    set control {}
    set names {}
    for {set point 0} {$point < [llength $qb_levels]} {incr point} {
        set qb_level [lindex $qb_levels $point]
        set q_level [lindex $q_levels $point]
        lappend control "alterparam qb_level = $qb_level" "alterparam q_level = $q_level" reset \
            "ac lin 1 $probe $probe"
        dict for {fit spec} [cedryn::cap_parts] {
            lassign $spec node parts
            foreach part $parts {
                set name ${fit}_${part}_$point
                lappend control "let $name = -imag(i(v${node}_$part))/(2*pi*$probe)" [cedryn::figure $name $name]
                lappend names $name
            }
        }
    }
    set results [cedryn::run $folder "node capacitance of QB and Q over their swings" $header \
        $circuit $control $names]

    # Charge over voltage: the trapezoid integral of C over the swing, over the swing
    set last [expr {[llength $qb_levels] - 1}]
    set fits [dict create]
    dict for {fit spec} [cedryn::cap_parts] {
        lassign $spec node parts
        set total 0.0
        set split {}
        foreach part $parts {
            set sum 0.0
            for {set point 0} {$point <= $last} {incr point} {
                set weight [expr {$point == 0 || $point == $last ? 0.5 : 1.0}]
                set sum [expr {$sum + $weight * [dict get $results ${fit}_${part}_$point]}]
            }
            set value [expr {$sum / $last}]
            dict set split $part $value
            set total [expr {$total + $value}]
        }
        dict set fits $fit [dict create total $total parts $split]
    }
    return $fits
}

# QB CHARGE OVER ITS DROP
# The node capacitance of QB biased as for cg2, from VDD down to VSS, and its running
# trapezoid integral from VDD, for the whole node and for each part.
proc cedryn::charge_run {folder header stage vdd} {
    variable charge_step
    variable probe
    set count [expr {max(1, int(round($vdd / $charge_step)))}]
    set step [expr {$vdd / double($count)}]
    set drops {}
    for {set point 0} {$point <= $count} {incr point} {
        lappend drops [format %.6g [expr {$step * $point}]]
    }
    set parts [lindex [dict get [cedryn::cap_parts] cg2] 1]
    set circuit [list "VDD vdd 0 $vdd" {*}[cedryn::qb_circuit $stage] ".param qb_level=$vdd"]
    foreach part $parts {
        lappend circuit "VQB_[string toupper $part] qb_$part 0 dc {qb_level} ac 1"
    }

    set control {}
    set names {}
    for {set point 0} {$point <= $count} {incr point} {
        set level [format %.6g [expr {$vdd - [lindex $drops $point]}]]
        lappend control "alterparam qb_level = $level" reset "ac lin 1 $probe $probe"
        foreach part $parts {
            set name c_${part}_$point
            lappend control "let $name = -imag(i(vqb_$part))/(2*pi*$probe)" [cedryn::figure $name $name]
            lappend names $name
        }
    }
    set results [cedryn::run $folder "charge of QB over its whole drop" $header $circuit $control $names]

    set totals [lrepeat [llength $drops] 0.0]
    set split [dict create]
    foreach part $parts {
        set charge 0.0
        set charges [list 0]
        for {set point 1} {$point <= $count} {incr point} {
            set before [dict get $results c_${part}_[expr {$point - 1}]]
            set here [dict get $results c_${part}_$point]
            set charge [expr {$charge + ($before + $here) / 2.0 * $step}]
            lappend charges [format %.6g $charge]
            lset totals $point [expr {[lindex $totals $point] + $charge}]
        }
        dict set split $part $charges
    }
    return [dict create drop $drops charge [lmap total $totals {format %.6g $total}] parts $split]
}

# SINK COPY RATIO
# The diode is the ring's own bias device, found by its terminals: an nfet with its
# gate on the net that drives BN of the stages and its channel between that net and
# VSS (in either order, as for the stage roles).
proc cedryn::bias_diode {path stage_path} {
    set stages [netlist::read $stage_path]
    set cells [netlist::read $path $stages]
    if {![dict exists $cells thyristor_ring]} {error "netlist $path holds no .subckt thyristor_ring"}
    set index [lsearch -exact [string tolower [dict get $stages thyristor_stage ports]] bn]
    set nets {}
    foreach device [dict get $cells thyristor_ring devices] {
        if {[dict get $device kind] ne "cell" || [dict get $device model] ne "thyristor_stage"} continue
        set net [string tolower [lindex [dict get $device nodes] $index]]
        if {$net ni $nets} {lappend nets $net}
    }
    if {[llength $nets] == 0} {error "thyristor_ring in $path places no thyristor_stage"}
    if {[llength $nets] > 1} {
        error "the stages of thyristor_ring take BN from [join $nets {, }], where cedryn expects one bias net"
    }
    set bias [lindex $nets 0]

    set matches {}
    foreach device [dict get $cells thyristor_ring devices] {
        if {[dict get $device kind] ne "mos" || ![string match -nocase *nfet* [dict get $device model]]} continue
        lassign [string tolower [dict get $device nodes]] drain gate source
        if {$gate eq $bias && [lsort [list $drain $source]] eq [lsort [list $bias vss]]} {
            lappend matches $device
        }
    }
    set where "nfet with gate $bias between $bias and VSS"
    if {[llength $matches] == 0} {
        error "no bias diode in the ring netlist: no $where"
    }
    if {[llength $matches] > 1} {
        set names [lmap device $matches {dict get $device name}]
        error "the bias diode of the ring is ambiguous: [join $names {, }] are each a $where"
    }
    return [dict create device [lindex $matches 0] net $bias]
}

# One copy of the bias for each current of the threshold table. The diode carries
# the current, and the sink (MEN over MCS, IN high) draws from QB held at the middle
# of its firing swing, VDD - Vth,p/2, where the headroom of MCS is typical.
proc cedryn::sink_run {folder header stage diode vdd vth_p} {
    set circuit [list "VDD vdd 0 $vdd"]
    set control {op}
    set names {}
    set k 0
    foreach current [dict get $vth_p current] vgs [dict get $vth_p vgs] {
        incr k
        set level [format %.6g [expr {$vdd - $vgs / 2.0}]]
        lappend circuit "* AT $current A" "IBIAS$k vdd bn$k $current" \
            [cedryn::place [dict get $diode device] [dict create [dict get $diode net] bn$k vss 0] _$k] \
            [cedryn::place [dict get $stage roles men] [dict create qb_a qb$k in vdd s_a s$k vss 0] _$k] \
            [cedryn::place [dict get $stage roles mcs] [dict create s_a s$k bn bn$k vss 0] _$k] \
            "VQB$k qb$k 0 $level"
        lappend control "let sink_$k = -i(vqb$k)" [cedryn::figure sink_$k sink_$k]
        lappend names sink_$k
    }
    lappend circuit ".options gmin=1e-15"
    set results [cedryn::run $folder "sink against the bias diode at each current" $header \
        $circuit $control $names]

    set ratios {}
    set k 0
    foreach current [dict get $vth_p current] {
        incr k
        set sink [dict get $results sink_$k]
        if {$sink <= 0} {error [format "the sink draws %.4g A at a diode current of %.4g A" $sink $current]}
        lappend ratios [format %.6g [expr {$sink / $current}]]
    }
    return [dict create current [dict get $vth_p current] ratio $ratios]
}

# CHARGE FROM THE INPUT EDGE
# Half A alone, IN rising with the sink off. The sink node starts at 0, where the sink
# leaves it while IN is low, because with BN at 0 nothing but leakage would set it.
# QB is read settle after the edge. By then the sink node has taken most of its share
# of QB's charge through MEN, and the rest comes slowly (1.4 mV more in the next 30 ns
# at tt and 0.9 V, against a step of 15 mV).
proc cedryn::half_circuit {stage supply} {
    set map {in in vdd vdd vss 0 bn 0 qb_a qb_a q_a q_a rn_a rn_a s_a s_a}
    set circuit [list "* HALF A" "VDD vdd 0 $supply"]
    dict for {role device} [dict get $stage roles] {
        lappend circuit [cedryn::place $device $map]
    }
    lappend circuit [cedryn::place [dict get $stage load] $map] ".ic v(s_a)=0"
    return $circuit
}

proc cedryn::qin_run {folder header stage supply} {
    variable edge
    variable settle
    variable time_step
    set start [expr {20 * $edge}]
    set before [expr {$start - $edge}]
    set after [expr {$start + $edge + $settle}]
    set stop [expr {$after + $edge}]
    set circuit [cedryn::half_circuit $stage $supply]
    lappend circuit "VIN in 0 pwl(0 0 $start 0 [expr {$start + $edge}] $supply)"
    set control [list "tran $time_step $stop 0 $time_step" \
        "meas tran qb_before find v(qb_a) at=$before" "meas tran qb_after find v(qb_a) at=$after" \
        [cedryn::figure qb_before qb_before] [cedryn::figure qb_after qb_after]]
    return [cedryn::run $folder "input edge on half A at $supply V" $header $circuit $control \
        {qb_before qb_after}]
}

# LATCH DELAY
# The latch devices alone, with ramps on Q of each half and one next stage as load.
# Q of half B falls first, so OUT starts low and the latch holds.
proc cedryn::latch_run {folder header stage vdd} {
    variable latch_ramp
    variable latch_spacing
    variable time_step
    set q_b [dict get $stage q_b]
    set map [dict create q_a qa $q_b qb rst 0 vdd vdd vss 0]
    set circuit [list "* LATCH" "VDD vdd 0 $vdd"]
    foreach device [dict get $stage latch] {
        foreach net [dict get $device nodes] {
            if {![dict exists $map [string tolower $net]]} {dict set map [string tolower $net] [string tolower $net]}
        }
        lappend circuit [cedryn::place $device $map]
    }

    set ports {in out inb outb out next_out outb next_outb bn 0 rst 0 vdd vdd vss 0}
    set nodes {}
    foreach port [dict get $stage ports] {lappend nodes [dict get $ports [string tolower $port]]}
    lappend circuit "* NEXT STAGE AS LOAD" ".include [dict get $stage path]" "XNEXT $nodes thyristor_stage"

    lassign [lmap k {1 2 3 4} {expr {$k * $latch_spacing}}] q_b_fall q_a_rise q_a_fall q_b_rise
    set ramp $latch_ramp
    lappend circuit \
        "VQA qa 0 pwl(0 0 $q_a_rise 0 [expr {$q_a_rise + $ramp}] $vdd $q_a_fall $vdd [expr {$q_a_fall + $ramp}] 0)" \
        "VQB qb 0 pwl(0 $vdd $q_b_fall $vdd [expr {$q_b_fall + $ramp}] 0 $q_b_rise 0 [expr {$q_b_rise + $ramp}] $vdd)"
    set middle [expr {$vdd / 2.0}]
    set stop [expr {$q_b_rise + $latch_spacing}]
    set control [list "tran $time_step $stop 0 $time_step" \
        "meas tran rise trig v(qa) val=$middle rise=1 targ v(out) val=$middle rise=1" \
        "meas tran fall trig v(qb) val=$middle rise=1 targ v(out) val=$middle fall=1" \
        [cedryn::figure rise rise] [cedryn::figure fall fall]]
    return [cedryn::run $folder "latch alone at $vdd V" $header $circuit $control {rise fall}]
}

# THE STAGE AS DRAWN
# The layout gives every device its own diffusion stripes, so each carries
# ad = as = diffusion W and pd = ps = 2 (W + diffusion). Cedryn's wiring estimate
# goes on QB, Q, OUT and OUTB, the last two counting the next stage's inputs.
proc cedryn::drawn_stage {stage name} {
    variable diffusion
    set cells [netlist::read [dict get $stage path]]
    set cell [dict get $cells thyristor_stage]
    set lines [list ".subckt $name [join [dict get $cell ports]]"]
    foreach device [dict get $cell devices] {
        set w [dict get $device w]
        set line [list [dict get $device name] {*}[dict get $device nodes] [dict get $device model] \
            w=[cedryn::number $w] l=[cedryn::number [dict get $device l]]]
        if {[dict get $device kind] eq "mos"} {
            set area [cedryn::number [expr {$diffusion * $w}]]
            set perimeter [cedryn::number [expr {2 * ($w + $diffusion)}]]
            lappend line ad=$area as=$area pd=$perimeter ps=$perimeter
        }
        lappend lines [join $line]
    }
    foreach {node nets} {qb {qb_a qb_b} q {q_a q_b} out OUT outb OUTB} {
        foreach net $nets {
            lappend lines "CWIRE_$net $net VSS [cedryn::number [cedryn::wiring $node]]"
        }
    }
    lappend lines ".ends $name"
    return $lines
}

# TAIL AFTER Q CROSSES MID-RAIL
# The drawn stage with ideal complementary edges on its inputs and a second drawn
# stage as its load, the sinks fed through the ring's bias diode. Times are counts of
# the benches' expected delay, and the second input cycle is measured, as in the stage
# bench. Rise runs from q_a to OUT through the NOR2 and the NOR3, fall from q_b to OUT
# through the NOR3, and to_q from each input edge to its half's Q.
proc cedryn::tail_run {folder header stage diode supply} {
    variable tail_currents
    set map [dict create [dict get $diode net] bn vss 0]
    set circuit [list {*}[cedryn::drawn_stage $stage thyristor_stage_drawn] \
        ".param ictrl=[lindex $tail_currents 0]" \
        ".param expected={45n + 40f/ictrl}" ".param edge=100p" ".param ramp={3*expected}" \
        ".param release={4*expected}" ".param start={5*expected}" ".param half={4*expected}" \
        ".param window={start + 2*half}" ".csparam window_start={window}" ".csparam half_period={half}" \
        ".csparam stop_time={window + 2*half}" ".csparam max_step={expected/50}" \
        "VDD vdd 0 pwl(0 0 {ramp} $supply)" \
        "VRST rst 0 pwl(0 0 {ramp} $supply {release} $supply {release + edge} 0)" \
        "IREF vdd bn {ictrl}" [cedryn::place [dict get $diode device] $map _BIAS] \
        "VIN in 0 pulse(0 $supply {start} {edge} {edge} {half - edge} {2*half})" \
        "EINB inb 0 vdd in 1" \
        "XDUT in inb out outb bn rst vdd 0 thyristor_stage_drawn" \
        "XLOAD out outb next nextb bn rst vdd 0 thyristor_stage_drawn" \
        ".options trtol=0.01"]
    set middle [expr {$supply / 2.0}]
    set control {}
    set names {}
    set k 0
    foreach current $tail_currents {
        incr k
        set after "td=\$&window_start"
        set fall_after "td=\$&fall_start"
        lappend control "alterparam ictrl = $current" reset \
            "tran \$&max_step \$&stop_time 0 \$&max_step" \
            "let fall_start = window_start + half_period" \
            "meas tran rise_$k trig v(xdut.q_a) val=$middle rise=1 $after targ v(out) val=$middle rise=1 $after" \
            "meas tran fall_$k trig v(xdut.q_b) val=$middle rise=1 $fall_after targ v(out) val=$middle fall=1 $fall_after" \
            "meas tran to_q_rise_$k trig v(in) val=$middle rise=1 $after targ v(xdut.q_a) val=$middle rise=1 $after" \
            "meas tran to_q_fall_$k trig v(inb) val=$middle rise=1 $fall_after targ v(xdut.q_b) val=$middle rise=1 $fall_after"
        foreach name [list rise_$k fall_$k to_q_rise_$k to_q_fall_$k] {
            lappend control [cedryn::figure $name $name]
            lappend names $name
        }
    }
    set results [cedryn::run $folder "tail of the drawn stage at $supply V" $header $circuit $control $names]
    set tail [dict create rise {} fall {} to_q {}]
    for {set k 1} {$k <= [llength $tail_currents]} {incr k} {
        foreach key {rise fall} {
            set value [dict get $results ${key}_$k]
            if {$value <= 0} {error "the $key tail at $supply V and current [lindex $tail_currents $k-1] A is not positive: $value"}
            dict lappend tail $key [cedryn::number $value]
        }
        dict lappend tail to_q [cedryn::number [expr {([dict get $results to_q_rise_$k] + [dict get $results to_q_fall_$k]) / 2.0}]]
    }
    return $tail
}

# CHARGE OF A STAGE OVER A RING PERIOD
# Three drawn stages in a chain: the first driven by ideal complementary edges at the
# ring's 1 MHz period, the second on a supply of its own and measured, the third its
# load. Over one whole input cycle after settling, the run takes the charge that the
# middle stage draws from its supply, and the parts of it that flow while two devices
# fight in each half: M2 while MRN pulls Q down to reset_level of VDD, M2 from then
# until the next rising input while MRP recharges QB, and M1 while MRP pulls QB up and
# Q is still above mid-rail.
# M2 and M1 are read by their channel current, the model's id. A 0-V source on M2's
# source also carries the share of its channel charge that leaves by the source as QB
# turns it off, 13 fC a reset at tt against a fight of 43 fC, which only cancels over
# a whole cycle.
# The quiet current is taken from operating points of one drawn stage held in each of
# its two states, averaged. In the chain's quiet stretches the supply current carries
# the bias node's kicks from the other stages' edges and the trapezoid rule's ringing,
# some nA at tt against a static current of tens of pA.
proc cedryn::cycle_currents {tail supply} {
    variable cycle_lowest
    variable cycle_highest
    variable cycle_points
    variable cycle_period
    variable cycle_share
    set row [lsearch -real [dict get $tail supply] $supply]
    if {$row < 0} {error "the tail runs hold no supply of $supply V for the charge run"}
    set currents [dict get $tail current]
    set delays [lmap to_q [lindex [dict get $tail to_q] $row] rise [lindex [dict get $tail rise] $row] \
        fall [lindex [dict get $tail fall] $row] {expr {$to_q + ($rise + $fall) / 2.0}}]
    set bound [expr {$cycle_share * $cycle_period / 2.0}]
    set kept {}
    for {set k 0} {$k < $cycle_points} {incr k} {
        set current [expr {$cycle_lowest * pow($cycle_highest / $cycle_lowest, double($k) / ($cycle_points - 1))}]
        set current [format %.3g $current]
        if {$current < [lindex $currents 0] || $current > [lindex $currents end]} {
            error "control current $current A of the charge run lies outside the tail runs' currents"
        }
        for {set index 0} {[lindex $currents $index+1] < $current} {incr index} {}
        set share [expr {log($current / [lindex $currents $index]) / log([lindex $currents $index+1] / [lindex $currents $index])}]
        set delay [expr {[lindex $delays $index] + $share * ([lindex $delays $index+1] - [lindex $delays $index])}]
        if {$delay <= $bound} {lappend kept $current}
    }
    if {[llength $kept] < 2} {
        error [format "the drawn stage fires within %.4g ns at fewer than two currents of the charge run" \
            [expr {$bound * 1e9}]]
    }
    return $kept
}

proc cedryn::device_current {instance device} {
    return "@m.$instance.[string tolower [dict get $device name]].m[string tolower [dict get $device model]]\[id\]"
}

proc cedryn::cycle_run {folder header stage diode supply currents} {
    variable cycle_period
    variable reset_level
    set map [dict create [dict get $diode net] bn vss 0]
    set circuit [list {*}[cedryn::drawn_stage $stage thyristor_stage_drawn] \
        ".param ictrl=[lindex $currents 0]" \
        ".param expected={45n + 40f/ictrl}" ".param edge=100p" ".param ramp={3*expected}" \
        ".param release={4*expected}" ".param start={5*expected}" ".param half=[expr {$cycle_period / 2.0}]" \
        ".csparam window_start={start + 4*half}" ".csparam half_period={half}" \
        ".csparam stop_time={start + 8*half}" ".csparam max_step={expected/50}" \
        "VDD vdd 0 pwl(0 0 {ramp} $supply)" \
        "VMID vmid 0 pwl(0 0 {ramp} $supply)" \
        "VRST rst 0 pwl(0 0 {ramp} $supply {release} $supply {release + edge} 0)" \
        "IREF vdd bn {ictrl}" [cedryn::place [dict get $diode device] $map _BIAS] \
        "VIN in 0 pulse(0 $supply {start} {edge} {edge} {half - edge} {2*half})" \
        "EINB inb 0 vdd in 1" \
        "XDRIVE in inb a ab bn rst vdd 0 thyristor_stage_drawn" \
        "XDUT a ab b bb bn rst vmid 0 thyristor_stage_drawn" \
        "XLOAD b bb c cb bn rst vdd 0 thyristor_stage_drawn" \
        ".options trtol=0.01"]

    # Half B's devices carry the same roles with B for A in their names
    set vectors {}
    foreach role {m2 m1} {
        set device [dict get $stage roles $role]
        set other [dict replace $device name [regsub {A$} [dict get $device name] B]]
        if {[dict get $other name] eq [dict get $device name]} {
            error "[dict get $device name] does not end in A, so its half-B twin can't be named"
        }
        lappend vectors ${role}_a [cedryn::device_current xdut $device] ${role}_b [cedryn::device_current xdut $other]
    }
    set middle [expr {$supply / 2.0}]
    set low [expr {$reset_level * $supply}]
    set control {}
    set names {}
    set first 0
    set k 0
    foreach current $currents {
        incr k
        # A device's id that is not saved reads as one value, its last, so the save
        # follows every reset
        lappend control "alterparam ictrl = $current" reset "save all [join [dict values $vectors]]" \
            "tran \$&max_step \$&stop_time 0 \$&max_step"
        dict for {name vector} $vectors {lappend control "let $name = $vector"}
        lappend control \
            "meas tran in_rise when v(a)=$middle rise=1 td=\$&window_start" \
            "meas tran in_fall when v(a)=$middle fall=1 td=\$&in_rise" \
            "meas tran in_next when v(a)=$middle rise=1 td=\$&in_fall" \
            "let early = in_rise - half_period / 2" \
            "meas tran inb_fall when v(ab)=$middle fall=1 td=\$&early" \
            "meas tran inb_rise when v(ab)=$middle rise=1 td=\$&inb_fall" \
            "meas tran fire_$k when v(b)=$middle rise=1 td=\$&in_rise" \
            "meas tran fire_back_$k when v(b)=$middle fall=1 td=\$&in_fall" \
            "let start_$k = in_rise" "let turn_$k = in_fall" "let end_$k = in_next"
        foreach half {a b} from {in_fall inb_fall} to {in_next inb_rise} {
            lappend control \
                "meas tran reset_time_$half when v(xdut.q_$half)=$low fall=1 td=\$&$from" \
                "meas tran middle_time_$half when v(xdut.q_$half)=$middle fall=1 td=\$&$from" \
                "meas tran reset_${half}_$k integ m2_$half from=\$&$from to=\$&reset_time_$half" \
                "meas tran recharge_${half}_$k integ m2_$half from=\$&reset_time_$half to=\$&$to" \
                "meas tran pull_up_${half}_$k integ m1_$half from=\$&$from to=\$&middle_time_$half"
            lappend names reset_${half}_$k recharge_${half}_$k pull_up_${half}_$k
        }
        lappend control "meas tran stage_$k integ i(vmid) from=\$&in_rise to=\$&in_next"
        lappend names stage_$k fire_$k fire_back_$k start_$k turn_$k end_$k
        foreach name [lrange $names $first end] {lappend control [cedryn::figure $name $name]}
        set first [llength $names]
    }
    set results [cedryn::run [file join $folder chain] "charge of the drawn stage over a ring period at $supply V" \
        $header $circuit $control $names]
    set held [cedryn::held_run [file join $folder held] $header $stage $diode $supply $currents]
    return [cedryn::cycle_table [dict merge $results $held] $currents]
}

proc cedryn::held_run {folder header stage diode supply currents} {
    set circuit [list {*}[cedryn::drawn_stage $stage thyristor_stage_drawn] ".param ictrl=[lindex $currents 0]"]
    foreach state {1 2} in {hold1 0} inb {0 hold2} {
        set map [dict create [dict get $diode net] bn$state vss 0]
        lappend circuit "* STATE $state" "VHOLD$state hold$state 0 $supply" "VREF$state ref$state 0 $supply" \
            "IREF$state ref$state bn$state {ictrl}" \
            [cedryn::place [dict get $diode device] $map _$state] \
            "XHOLD$state $in $inb out$state outb$state bn$state 0 hold$state 0 thyristor_stage_drawn"
    }
    lappend circuit ".options gmin=1e-15"
    set control {}
    set names {}
    set k 0
    foreach current $currents {
        incr k
        lappend control "alterparam ictrl = $current" reset op
        foreach state {1 2} {
            lappend control "let held_${state}_$k = -i(vhold$state)" [cedryn::figure held_${state}_$k held_${state}_$k]
            lappend names held_${state}_$k
        }
    }
    return [cedryn::run $folder "drawn stage held in each state at $supply V" $header $circuit $control $names]
}

# A source's current is negative where it delivers. Every part must be a charge taken
# from VDD, and the stage must have fired on both edges within fire_share of a half
# period.
proc cedryn::cycle_table {results currents} {
    variable cycle_period
    variable fire_share
    set half [expr {$cycle_period / 2.0}]
    set table [dict create period $cycle_period current $currents stage {} reset {} recharge {} pull_up {} quiet {}]
    set k 0
    foreach current $currents {
        incr k
        set where [format "at %.4g A" $current]
        foreach {fire edge} [list fire_$k start_$k fire_back_$k turn_$k] {
            set delay [expr {[dict get $results $fire] - [dict get $results $edge]}]
            if {$delay > $fire_share * $half} {
                error [format "the middle stage of the charge run %s fires %.4g ns after its input edge, past %.4g ns" \
                    $where [expr {$delay * 1e9}] [expr {$fire_share * $half * 1e9}]]
            }
        }
        set length [expr {[dict get $results end_$k] - [dict get $results start_$k]}]
        if {abs($length - $cycle_period) > 0.01 * $cycle_period} {
            error [format "the measured cycle of the charge run %s lasts %.4g ns, not one period" $where [expr {$length * 1e9}]]
        }
        set stage [expr {-[dict get $results stage_$k]}]
        set quiet [expr {([dict get $results held_1_$k] + [dict get $results held_2_$k]) / 2.0}]
        if {$stage <= 0} {error "the middle stage of the charge run $where takes no charge from its supply: $stage C"}
        if {$quiet < 0} {error "the held stage $where gives current back to its supply: $quiet A"}
        dict lappend table stage [cedryn::number $stage]
        dict lappend table quiet [cedryn::number $quiet]
        # A meas whose window ngspice can't place reads 0 without an error, so a part must be positive
        foreach part {reset recharge pull_up} {
            set charge [expr {[dict get $results ${part}_a_$k] + [dict get $results ${part}_b_$k]}]
            if {$charge <= 0 || $charge > $stage} {
                error "the $part charge of the charge run $where is $charge C, outside 0 to the stage's $stage C"
            }
            dict lappend table $part [cedryn::number $charge]
        }
    }
    return $table
}

# FIT FILE
proc cedryn::relative {path} {
    variable root
    set parts [file split [file normalize $path]]
    set base [file split $root]
    if {[lrange $parts 0 [llength $base]-1] eq $base} {
        return [file join {*}[lrange $parts [llength $base] end]]
    }
    return $path
}

proc cedryn::number {value} {
    return [format %.6g $value]
}

proc cedryn::numbers {pairs} {
    set formatted {}
    foreach {key value} $pairs {lappend formatted $key [cedryn::number $value]}
    return $formatted
}

# Four keys go beyond the agreed format. sink holds, at each current of the threshold
# tables, the ratio of the sink's current (MEN over MCS, IN high, QB at VDD - Vth,p/2)
# to the current of the ring's bias diode, and bias names that diode, its net and its
# size. qb_charge holds the charge taken out of QB (C) against its drop from VDD (V),
# the node capacitance of cg2 integrated from VDD down to VSS, with each part's share
# under parts. cycle holds, at each control current of the charge run, the charge (C)
# that the middle stage takes from VDD over one period, the parts of it that M2 and M1
# carry while two devices fight, and its quiet current (A).
proc cedryn::write_fit {path corner netlist ring fit} {
    set lines [list "# Written by cedryn fit [dict get $corner name] from [cedryn::relative $netlist]\
        and the bias diode of [cedryn::relative $ring]; run it again after any resize." "set fit \{"]
    foreach key {corner process vdd temp res cap} {
        lappend lines "    $key [dict get $fit $key]"
    }
    lappend lines "    sizes \{"
    dict for {name size} [dict get $fit sizes] {lappend lines "        $name [list $size]"}
    lappend lines "    \}"
    set bias [dict get $fit bias]
    lappend lines "    bias \{" "        device [dict get $bias device]" "        net [dict get $bias net]" \
        "        w [dict get $bias w]" "        l [dict get $bias l]" "    \}"
    foreach key {vth_p vth_n} {
        lappend lines "    $key \{" "        current [list [dict get $fit $key current]]" \
            "        vgs [list [dict get $fit $key vgs]]" "    \}"
    }
    foreach key {kp_p kvt_p kp_n kvt_n} {
        lappend lines "    $key [cedryn::number [dict get $fit $key]]"
    }
    foreach key {cg2 cg1} {
        lappend lines "    $key \{" "        total [cedryn::number [dict get $fit $key total]]" \
            "        parts [list [cedryn::numbers [dict get $fit $key parts]]]" "    \}"
    }
    lappend lines "    sink \{" "        current [list [dict get $fit sink current]]" \
        "        ratio [list [dict get $fit sink ratio]]" "    \}"
    lappend lines "    qb_charge \{" "        drop [list [dict get $fit qb_charge drop]]" \
        "        charge [list [dict get $fit qb_charge charge]]" "        parts \{"
    dict for {part charges} [dict get $fit qb_charge parts] {
        lappend lines "            $part [list $charges]"
    }
    lappend lines "        \}" "    \}"
    lappend lines "    off [list [cedryn::numbers [dict get $fit off]]]"
    foreach key {ileak_qb ileak_q} {
        lappend lines "    $key [cedryn::number [dict get $fit $key]]"
    }
    lappend lines "    qin [list [cedryn::numbers [dict get $fit qin]]]" \
        "    qin_vdd_slope [cedryn::number [dict get $fit qin_vdd_slope]]" \
        "    latch [list [cedryn::numbers [dict get $fit latch]]]" "    tail \{"
    foreach key {supply current} {lappend lines "        $key [list [dict get $fit tail $key]]"}
    foreach key {rise fall to_q} {
        lappend lines "        $key \{"
        foreach row [dict get $fit tail $key] {lappend lines "            [list $row]"}
        lappend lines "        \}"
    }
    lappend lines "    \}" "    cycle \{"
    foreach key {period current stage reset recharge pull_up quiet} {
        lappend lines "        $key [list [dict get $fit cycle $key]]"
    }
    lappend lines "    \}" \
        "    runs [list [dict get $fit runs]]" "\}"
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# A Tcl file of results is sourced in an interpreter of its own and must set name to
# a dict. what names the file in the errors.
proc cedryn::source_dict {path name what} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set child [interp create -safe]
    set failed [catch {
        interp eval $child $text
        interp eval $child [list set $name]
    } value]
    interp delete $child
    if {$failed} {error "$what does not source cleanly: $value"}
    if {[catch {dict size $value}]} {error "$what sets $name to something that is not a dict"}
    return $value
}

proc cedryn::read_fit {path} {
    if {![file readable $path]} {error "fit $path can't be read"}
    return [cedryn::source_dict $path fit "fit $path"]
}

# Devices whose size in the fit differs from the netlists, or that only one of them
# holds: every device of the stage, and the ring's bias diode
proc cedryn::size_differences {fit_path netlist ring} {
    set fit [cedryn::read_fit $fit_path]
    if {![dict exists $fit sizes]} {error "fit $fit_path holds no sizes"}
    set fitted [dict get $fit sizes]
    set drawn [cedryn::stage_sizes $netlist]
    set differences {}
    dict for {name size} $drawn {
        if {![dict exists $fitted $name]} {
            lappend differences "$name is in the netlist but not in the fit"
            continue
        }
        lappend differences {*}[cedryn::size_mismatch $name $size [dict get $fitted $name] netlist]
    }
    dict for {name size} $fitted {
        if {![dict exists $drawn $name]} {lappend differences "$name is in the fit but not in the netlist"}
    }

    set diode [cedryn::bias_diode $ring $netlist]
    set device [dict get $diode device]
    set name [dict get $device name]
    if {![dict exists $fit bias]} {
        lappend differences "the fit records no bias diode, where the ring netlist has $name"
        return $differences
    }
    set recorded [dict get $fit bias]
    if {[catch {dict size $recorded}] || ![dict exists $recorded device]} {
        lappend differences "the fit's bias record names no device"
        return $differences
    }
    if {[dict get $recorded device] ne $name} {
        lappend differences "the bias diode is $name in the ring netlist and [dict get $recorded device] in the fit"
        return $differences
    }
    if {![dict exists $recorded net] || ![string equal -nocase [dict get $recorded net] [dict get $diode net]]} {
        lappend differences "bias diode $name serves [dict get $diode net] in the ring netlist and\
            [expr {[dict exists $recorded net] ? [dict get $recorded net] : "no net"}] in the fit"
    }
    lappend differences {*}[cedryn::size_mismatch "bias diode $name" \
        [dict create w [dict get $device w] l [dict get $device l]] $recorded "ring netlist"]
    return $differences
}

proc cedryn::size_mismatch {name size other where} {
    set differences {}
    foreach key {w l} {
        if {![dict exists $other $key] || ![string is double -strict [dict get $other $key]]
                || abs([dict get $other $key] - [dict get $size $key]) > 1e-9 * [dict get $size $key]} {
            lappend differences "$name has $key [dict get $size $key] in the $where and\
                [expr {[dict exists $other $key] ? [dict get $other $key] : "none"}] in the fit"
        }
    }
    return $differences
}

proc cedryn::stage_sizes {path} {
    set cells [netlist::read $path]
    if {![dict exists $cells thyristor_stage]} {error "netlist $path holds no .subckt thyristor_stage"}
    set sizes [dict create]
    foreach device [dict get $cells thyristor_stage devices] {
        dict set sizes [dict get $device name] [list w [dict get $device w] l [dict get $device l]]
    }
    return $sizes
}

# FIT
# Options -netlist, -ring, -target and -runs replace the stage netlist, the ring
# netlist, the fit file and the folder of the ngspice runs.
proc cedryn::fit {name args} {
    variable root
    variable stage_netlist
    variable ring_netlist
    variable fit_folder
    variable run_folder
    variable qin_supplies
    set options [dict create -netlist [file join $root $stage_netlist] \
        -ring [file join $root $ring_netlist] \
        -target [file join $root $fit_folder $name.tcl] -runs [file join $root $run_folder $name]]
    foreach {option value} $args {
        if {![dict exists $options $option]} {error "cedryn fit has no option $option"}
        dict set options $option $value
    }
    set netlist [dict get $options -netlist]
    set folder [dict get $options -runs]
    set corner [cedryn::corner $name]
    set stage [cedryn::stage $netlist]
    set diode [cedryn::bias_diode [dict get $options -ring] $netlist]
    set header [cedryn::header $corner]
    set vdd [dict get $corner vdd]

    set fit [dict create corner $name]
    foreach key {process vdd temp res cap} {dict set fit $key [dict get $corner $key]}
    dict set fit sizes [dict get $stage sizes]
    set bias_device [dict get $diode device]
    dict set fit bias [dict create device [dict get $bias_device name] net [dict get $diode net] \
        w [cedryn::number [dict get $bias_device w]] l [cedryn::number [dict get $bias_device l]]]
    set fit [dict merge $fit [cedryn::mos_run [file join $folder mos] $header $stage $vdd]]
    set fit [dict merge $fit [cedryn::cap_run [file join $folder cap] $header $stage $vdd]]
    dict set fit sink [cedryn::sink_run [file join $folder sink] $header $stage $diode $vdd \
        [dict get $fit vth_p]]
    dict set fit qb_charge [cedryn::charge_run [file join $folder charge] $header $stage $vdd]

    set results [cedryn::off_run [file join $folder off] $header $stage $vdd]
    foreach role {mrp m1 men mcs m2 mrn} {dict set fit off $role [dict get $results off_$role]}
    dict set fit ileak_qb [dict get $results ileak_qb]
    dict set fit ileak_q [dict get $results ileak_q]

    set total [dict get $fit cg2 total]
    foreach supply $qin_supplies {
        set results [cedryn::qin_run [file join $folder qin_$supply] $header $stage $supply]
        dict set fit qin $supply [expr {$total * ([dict get $results qb_after] - [dict get $results qb_before])}]
    }
    lassign $qin_supplies low high
    dict set fit qin_vdd_slope [expr {([dict get $fit qin $high] - [dict get $fit qin $low]) / ($high - $low)}]

    set results [cedryn::latch_run [file join $folder latch] $header $stage $vdd]
    dict set fit latch [dict create rise [dict get $results rise] fall [dict get $results fall]]

    variable tail_supplies
    variable tail_currents
    set tail [dict create supply $tail_supplies current $tail_currents rise {} fall {} to_q {}]
    foreach supply $tail_supplies {
        set rows [cedryn::tail_run [file join $folder tail_$supply] $header $stage $diode $supply]
        foreach key {rise fall to_q} {dict lappend tail $key [dict get $rows $key]}
    }
    dict set fit tail $tail
    dict set fit cycle [cedryn::cycle_run [file join $folder cycle] $header $stage $diode $vdd \
        [cedryn::cycle_currents $tail $vdd]]

    set count [llength $qin_supplies]
    dict set fit runs "[expr {$count + 8 + [llength $tail_supplies]}] ngspice runs: four dc sweeps of M1 and M2 in one,\
        one operating point of the off currents and leakage, [llength [cedryn::levels 0 1]]\
        ac points of QB and Q in one, one operating point of the sink at\
        [llength [dict get $fit sink current]] currents, [llength [dict get $fit qb_charge drop]]\
        ac points of QB over its whole drop in one, $count transients of half A, one of the latch,\
        [llength $tail_supplies] of the drawn stage at [llength $tail_currents] currents each,\
        one of three drawn stages at [llength [dict get $fit cycle current]] currents, and operating points of\
        the drawn stage held in each state at the same currents"
    cedryn::write_fit [dict get $options -target] $corner $netlist [dict get $options -ring] $fit
    return [dict get $options -target]
}
