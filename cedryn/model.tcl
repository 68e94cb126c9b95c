namespace eval cedryn::model {
    # Cedryn's own wiring estimate, a wire load per device terminal on the node. The
    # first extraction of the stage put 8.3 fF on QB over its five terminals.
    variable wire_per_terminal 1.6e-15
    variable terminals {qb 5 q 5}
    variable criterion 1.0        ;# Vth is read where the main device carries this many times Ictrl
}

# FIT FILE
proc cedryn::model::load {corner} {
    set path [file join $cedryn::root design fit $corner.tcl]
    if {![file readable $path]} {
        error "no fit for corner $corner: design/fit/$corner.tcl is missing; run cedryn fit $corner"
    }
    set fit [cedryn::read_fit $path]
    foreach key {corner vdd vth_p vth_n kp_p cg2 cg1 ileak_qb qin latch} {
        if {![dict exists $fit $key]} {error "design/fit/$corner.tcl has no $key"}
    }
    if {[dict get $fit corner] ne $corner} {
        error "design/fit/$corner.tcl holds the fit of corner [dict get $fit corner], not $corner"
    }
    return $fit
}

# THRESHOLD AT A CURRENT
# The fit gives |Vgs| against drain current. Between its points the gate voltage is
# taken linear in log current, which is exact in weak inversion.
proc cedryn::model::threshold {table current} {
    set currents [dict get $table current]
    set voltages [dict get $table vgs]
    if {[llength $currents] < 2 || [llength $currents] != [llength $voltages]} {
        error "threshold table needs two or more points of current and voltage"
    }
    foreach i1 [lrange $currents 0 end-1] i2 [lrange $currents 1 end] {
        if {$i2 <= $i1} {error "threshold table is not in rising order of current"}
    }
    if {$current < [lindex $currents 0] || $current > [lindex $currents end]} {
        error [format "current %.4g A lies outside the fitted %.4g to %.4g A" \
            $current [lindex $currents 0] [lindex $currents end]]
    }
    foreach i1 [lrange $currents 0 end-1] i2 [lrange $currents 1 end] \
            v1 [lrange $voltages 0 end-1] v2 [lrange $voltages 1 end] {
        if {$current >= $i1 && $current <= $i2} {
            set share [expr {log($current / $i1) / log($i2 / $i1)}]
            return [expr {$v1 + $share * ($v2 - $v1)}]
        }
    }
}

# NODE CAPACITANCES
proc cedryn::model::wiring {node} {
    variable wire_per_terminal
    variable terminals
    return [expr {$wire_per_terminal * [dict get $terminals $node]}]
}

proc cedryn::model::cg2 {fit} {
    return [expr {[dict get $fit cg2 total] + [cedryn::model::wiring qb]}]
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

# DELAY TERMS
# t_lin is eq. (1) of Properties and Design of CMOS Thyristor Delay Elements with the
# input charge and the leakage against the sink added. t_sat is its eq. (2).
proc cedryn::model::terms {fit ictrl} {
    variable criterion
    if {![string is double -strict $ictrl] || $ictrl <= 0} {
        error "control current $ictrl is not a positive number"
    }
    set cg2 [cedryn::model::cg2 $fit]
    set cg1 [cedryn::model::cg1 $fit]
    set vth_p [cedryn::model::threshold [dict get $fit vth_p] [expr {$criterion * $ictrl}]]
    set vth_n [cedryn::model::threshold [dict get $fit vth_n] [expr {$criterion * $ictrl}]]
    set net [expr {$ictrl - [dict get $fit ileak_qb]}]
    if {$net <= 0} {
        error [format "leakage %.4g A onto QB outruns the control current %.4g A" \
            [dict get $fit ileak_qb] $ictrl]
    }
    set qin [cedryn::model::qin $fit [dict get $fit vdd]]
    set t_lin [expr {($cg2 * $vth_p + $qin) / $net}]
    set t_sat [expr {pow(6 * $cg2 * $cg2 * $cg1 * $vth_n / ([dict get $fit kp_p] * $ictrl * $ictrl), 1.0 / 3)}]
    set latch [expr {([dict get $fit latch rise] + [dict get $fit latch fall]) / 2.0}]
    return [dict create ictrl $ictrl t_lin $t_lin t_sat $t_sat latch $latch \
        delay [expr {$t_lin + $t_sat + $latch}] cg2 $cg2 cg1 $cg1 vth_p $vth_p vth_n $vth_n qin $qin]
}

# PREDICT
proc cedryn::predict {corner args} {
    set currents $args
    if {[llength $currents] == 0} {error "usage: cedryn predict CORNER ICTRL..."}
    set fit [cedryn::model::load $corner]
    set rows {}
    foreach ictrl $currents {lappend rows [cedryn::model::terms $fit $ictrl]}
    set first [lindex $rows 0]
    puts [format "# cedryn predict %s from design/fit/%s.tcl at %s V" $corner $corner [dict get $fit vdd]]
    puts [format "# Cg2 %.4g fF and Cg1 %.4g fF with %.4g fF and %.4g fF of wiring estimate" \
        [expr {[dict get $first cg2] * 1e15}] [expr {[dict get $first cg1] * 1e15}] \
        [expr {[cedryn::model::wiring qb] * 1e15}] [expr {[cedryn::model::wiring q] * 1e15}]]
    puts "ictrl_a t_lin_s t_sat_s latch_s delay_s"
    foreach row $rows {
        puts [format "%.6g %.6g %.6g %.6g %.6g" [dict get $row ictrl] [dict get $row t_lin] \
            [dict get $row t_sat] [dict get $row latch] [dict get $row delay]]
    }
}
