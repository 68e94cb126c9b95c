namespace eval floorplan {
    variable supplies {VDD VSS}
    variable group_gap 0.5    ;# guard rings of two groups stay apart by diff/tap.3
    variable offset_step 0.05 ;# the p row slides along the n row by this step
    variable well_space 1.27  ;# nwell.2a
    variable well_margin 0.265    ;# n-well past a pfet's footprint
    variable mim_names {XCLA XCLB}
    variable mim_offset 2.3   ;# from the n row's left edge
    variable mim_base 0.6
    variable riser_offset -1.55   ;# capm.11 keeps other met3 1.34 um from the capacitor

    # The ring continues these ports on their own levels beside stage 1, where they run side by side
    variable ring_ports {IN INB OUT OUTB}
    variable offsets_known {}     ;# group and devices -> offsets

    # Each half keeps its devices in one column, so the latch sits to the right
    variable stage_groups {
        {
            {{XMCSA VSS s_a} {XMENA s_a qb_a} {XM1A qb_a VSS} {XMRNA VSS q_a} {XINVNA VSS rn_a}}
            {{XMRPA VDD qb_a} {XM2A VDD q_a} {XINVPA VDD rn_a}}
        }
        {
            {{XMCSB VSS s_b} {XMENB s_b qb_b} {XM1B qb_b VSS} {XMRNB VSS q_b} {XINVNB VSS rn_b}}
            {{XMRPB VDD qb_b} {XM2B VDD q_b} {XINVPB VDD rn_b}}
        }
        {
            {{XNOR2N1 VSS OUTB} {XNOR2N2 OUTB VSS} {XNOR3N1 VSS OUT} {XNOR3N2 OUT VSS} {XNOR3N3 VSS OUT}}
            {{XNOR2P1 VDD n2a} {XNOR2P2 n2a OUTB} {XNOR3P1 VDD n3a} {XNOR3P2 n3a n3b} {XNOR3P3 n3b OUT}}
        }
    }

    # A reset NMOS may be split in two in series, with the second device on its VSS side
    variable partners {XMRNA XMRNSA XMRNB XMRNSB}
}

# The groups of stage_groups, with a reset NMOS's partner beside it where the netlist holds one
proc floorplan::groups {cells cell} {
    variable stage_groups
    variable partners
    set names [lmap device [dict get $cells $cell devices] {dict get $device name}]
    lmap group $stage_groups {
        lmap entries $group {
            concat {*}[lmap entry $entries {
                lassign $entry name left right
                if {![dict exists $partners $name] || [dict get $partners $name] ni $names} {
                    list $entry
                } else {
                    lassign [dict get [netlist::device $cells $cell $name] nodes] drain gate source
                    set inner [expr {$drain eq $right ? $source : $drain}]
                    if {$inner eq $left} {
                        error "$name reaches $left itself, so [dict get $partners $name] has no place in series with it"
                    }
                    list [list [dict get $partners $name] $left $inner] [list $name $inner $right]
                }
            }]
        }
    }
}

proc floorplan::row_width {cells cell entries row} {
    set width 0
    foreach entry $entries {
        set device [netlist::device $cells $cell [lindex $entry 0]]
        set width [expr {$width + [lindex [draw::footprint $device $row] 0]}]
    }
    return $width
}

# Where a group's rows start against its left edge, and its width. The p row slides along
# the n row to the first offset whose pins leave the group's channel free of cycles: within
# the narrower row's slack first, nearest first, and only then past it, widening the group.
# No stub lies within a pitch of another group's, and two groups share no two nets above the
# bottom tracks, so a cycle never spans groups and each group is settled on its own.
proc floorplan::offsets {cells cell group riser} {
    variable supplies
    variable offset_step
    variable offsets_known
    lassign $group n_entries p_entries

    # A group's offsets follow from its own devices alone, and the two halves are alike
    set key [list $group $riser]
    foreach entry [concat $n_entries $p_entries] {
        lappend key [netlist::device $cells $cell [lindex $entry 0]]
    }
    if {[dict exists $offsets_known $key]} {return [dict get $offsets_known $key]}
    set n_pins [draw::probe {draw::row $cells $cell n 0 0 $n_entries $supplies}]
    if {$riser ne ""} {
        lassign $riser net x
        dict lappend n_pins $net [list $x "" n]
    }
    set p_pins [draw::probe {draw::row $cells $cell p 0 0 $p_entries $supplies}]
    set n_width [floorplan::row_width $cells $cell $n_entries n]
    set p_width [floorplan::row_width $cells $cell $p_entries p]

    # Offsets of the p row against the n row, in the order they are tried
    set slack [expr {$n_width - $p_width}]
    set sense [expr {$slack < 0 ? -1 : 1}]
    set offsets {}
    for {set step 0} {$step * $offset_step < abs($slack)} {incr step} {
        lappend offsets [expr {$sense * $step * $offset_step}]
    }
    lappend offsets $slack
    set widest [expr {max($n_width, $p_width)}]
    for {set step 1} {$step * $offset_step <= $widest} {incr step} {
        set extra [expr {$sense * $step * $offset_step}]
        lappend offsets [expr {$slack + $extra}] [expr {-$extra}]
    }

    foreach offset $offsets {
        set n_shift [expr {$offset < 0 ? -$offset : 0.0}]
        set p_shift [expr {$offset > 0 ? $offset : 0.0}]
        set pins $n_pins
        if {$n_shift > 0} {set pins [floorplan::shifted $n_pins $n_shift]}
        dict for {net each} [floorplan::shifted $p_pins $p_shift] {
            dict lappend pins $net {*}$each
        }
        if {[llength [draw::cycle $pins {VSS BN}]] == 0} {
            set found [list $n_shift $p_shift [expr {max($n_shift + $n_width, $p_shift + $p_width)}]]
            dict set offsets_known $key $found
            return $found
        }
    }
    error "channel: no offset of the rows of [lindex $n_entries 0 0]'s group frees its channel of cycles"
}

proc floorplan::shifted {pins distance} {
    dict map {net each} $pins {
        lmap pin $each {lreplace $pin 0 0 [expr {[lindex $pin 0] + $distance}]}
    }
}

# The stage's placement, channel and ports, drawn in Magic or only recorded (mode dry).
# Returns the track count, the bounding box over every shape and the port labels, in um.
proc floorplan::stage {cells cell mode} {
    variable supplies
    variable group_gap
    variable mim_names
    variable mim_offset
    variable mim_base
    variable riser_offset
    variable well_space
    variable well_margin
    variable ring_ports
    draw::start $mode

    # Every device of the netlist is drawn exactly once
    if {![dict exists $cells $cell devices]} {error "no cell $cell in the netlist"}
    set groups [floorplan::groups $cells $cell]
    set drawn $mim_names
    foreach group $groups {
        foreach entries $group {
            foreach entry $entries {lappend drawn [lindex $entry 0]}
        }
    }
    set listed {}
    foreach device [dict get $cells $cell devices] {lappend listed [dict get $device name]}
    if {[lsort $drawn] ne [lsort -unique $drawn] || [lsort $drawn] ne [lsort $listed]} {
        error "placement and netlist differ: drawn [lsort $drawn], netlist [lsort $listed]"
    }

    # Rows, group origins and the p row's height come from the sizes, before anything is drawn
    set n_origins {}
    set p_origins {}
    set x 0
    set p_height 0
    foreach group $groups mim_name $mim_names {
        lassign $group n_entries p_entries
        set riser_pin {}
        if {$mim_name ne ""} {
            set device [netlist::device $cells $cell $mim_name]
            set riser_pin [list [lindex [dict get $device nodes] 0] [expr {$mim_offset + $riser_offset}]]
        }
        lassign [floorplan::offsets $cells $cell $group $riser_pin] n_shift p_shift width
        lappend n_origins [expr {$x + $n_shift}]
        lappend p_origins [expr {$x + $p_shift}]
        set x [expr {$x + $width + $group_gap}]
        foreach entry $p_entries {
            set device [netlist::device $cells $cell [lindex $entry 0]]
            set p_height [expr {max($p_height, [lindex [draw::footprint $device p] 1])}]
        }
    }
    set right_edge [expr {$x - $group_gap}]

    set n_height 0
    foreach group $groups origin $n_origins {
        foreach geometry [draw::row $cells $cell n $origin 0 [lindex $group 0] $supplies] {
            set n_height [expr {max($n_height, [dict get $geometry height])}]
        }
    }

    # LOAD CAPACITORS, OVER THE SINKS OF EACH HALF
    foreach name $mim_names origin [lrange $n_origins 0 [llength $mim_names]-1] {
        set device [netlist::device $cells $cell $name]
        set x [expr {$origin + $mim_offset}]
        set mims($name) [draw::mim $device $x $mim_base]
        set riser($name) [expr {$x + $riser_offset}]
        draw::add_pin [lindex [dict get $device nodes] 0] $riser($name) "" n
    }

    # P ROW, DRAWN HIGH AND MOVED DOWN ONCE THE CHANNEL IS SIZED
    set parking 200.0
    set p_rows {}
    foreach group $groups origin $p_origins {
        set placed [draw::row $cells $cell p $origin $parking [lindex $group 1] $supplies]
        set first [lindex $placed 0]
        set last [lindex $placed end]
        lappend p_rows [list $origin [dict get $first height] \
            [expr {[dict get $last x] + [dict get $last width]}] [dict get $last height]]
    }

    # Where the n-wells of two groups' p rows lie apart by less than nwell.2a, one well spans the gap
    foreach left [lrange $p_rows 0 end-1] right [lrange $p_rows 1 end] {
        lassign $left -> -> left_end left_height
        lassign $right right_start right_height
        set apart [expr {$right_start - $left_end - 2 * $well_margin}]
        if {$apart > 1e-6 && $apart < $well_space - 1e-6} {
            draw::rect nwell $left_end [expr {$parking - max($left_height, $right_height) - $well_margin}] \
                $right_start [expr {$parking + $well_margin}]
        }
    }

    # CHANNEL
    # BN is a high-impedance node at low control current, and a net switching beside it kicks
    # the sinks for the next firing. So BN takes the lowest track, over the VSS guard rings,
    # and a VSS track above it, tied to the rail in each gap between groups, keeps the others off.
    foreach origin [lrange $n_origins 1 end] p_origin [lrange $p_origins 1 end] {
        set x [expr {min($origin, $p_origin) - $group_gap / 2.0}]
        draw::via1 $x 0
        draw::add_pin VSS $x 0 n
    }
    set extend [dict create IN [list 0 {}] INB [list 0 {}] OUT [list {} $right_edge] \
        OUTB [list {} $right_edge] BN [list 0 $right_edge] RST [list 0 $right_edge] \
        VSS [list 0 $right_edge]]
    draw::check_stubs
    set spans [draw::spans $extend]
    lassign [draw::assign_tracks $spans {VSS BN} $ring_ports] track_count track_of

    set clearance 0.35
    set channel_low [expr {$n_height + $clearance}]
    set top_track [expr {$channel_low + $draw::stub / 2.0 + ($track_count - 1) * $draw::pitch}]
    set p_top [expr {$top_track + $draw::stub / 2.0 + $clearance + $p_height}]
    set drop [expr {$parking - $p_top}]
    draw::move_down -2 [expr {$parking - $p_height - 2}] [expr {$right_edge + 2}] [expr {$parking + 2}] $drop

    set moved {}
    dict for {net list} $draw::pins {
        set shifted {}
        foreach pin $list {
            lassign $pin x y side
            if {$side eq "p"} {set y [expr {$y - $drop}]}
            lappend shifted [list $x $y $side]
        }
        dict set moved $net $shifted
    }
    set draw::pins $moved
    set levels [draw::route $spans $track_of $top_track]

    # CAPACITOR TERMINALS
    foreach name $mim_names {
        set geometry $mims($name)
        set x $riser($name)
        set net [lindex [dict get [netlist::device $cells $cell $name] nodes] 0]
        set y_track [dict get $levels $net]
        set y_plate [dict get $geometry top_middle]
        draw::rect met4 [expr {$x - 0.25}] [expr {$y_plate - 0.25}] \
            [expr {[dict get $geometry top_low] + 0.3}] [expr {$y_plate + 0.25}]
        draw::rect met4 [expr {$x - 0.25}] [expr {$y_plate - 0.25}] \
            [expr {$x + 0.25}] [expr {$y_track + 0.25}]
        draw::via3 $x $y_track
        draw::via2 $x $y_track
        draw::via1 $x $y_track

        # Bottom plate down to the ground rail, beside the top plate
        set x_ground [expr {[dict get $geometry x] + [dict get $geometry width] - 0.9}]
        draw::rect met3 [expr {$x_ground - 0.25}] -0.25 [expr {$x_ground + 0.25}] [expr {[dict get $geometry y] + 0.5}]
        draw::via2 $x_ground 0
        draw::via1 $x_ground 0
    }

    # RAILS
    set rail 0.24
    draw::rect met1 0 [expr {-$rail}] $right_edge $rail
    draw::rect met1 0 [expr {$p_top - $rail}] $right_edge [expr {$p_top + $rail}]

    # PORTS
    set half [expr {$draw::stub / 2.0}]
    set index 1
    foreach {name at} [list IN 0 INB 0 OUT $right_edge OUTB $right_edge BN 0 RST 0] {
        set y [dict get $levels $name]
        set x1 [expr {$at == 0 ? 0 : $at - 0.3}]
        draw::port_label $name $x1 [expr {$y - $half}] [expr {$x1 + 0.3}] [expr {$y + $half}] $index
        incr index
    }
    draw::port_label VDD 0 [expr {$p_top - $rail}] 0.5 [expr {$p_top + $rail}] $index
    incr index
    draw::port_label VSS 0 [expr {-$rail}] 0.5 $rail $index

    return [dict create tracks $track_count bounds [draw::bounds] ports $draw::labels]
}
