namespace eval floorplan {
    variable supplies {VDD VSS}
    variable ring_stages {XS1 XS2 XS3 XS4}

    # The buffer sits next to stage 1, so the tracks of o4 and o4b stay short
    variable ring_entries {
        n {{XBIAS ICTRL VSS} {XBUFNN VSS OUT} {XBUFBN OUTB VSS}}
        p {{XBUFNP VDD OUT} {XBUFBP OUTB VDD}}
    }
}

# The ring's floorplan, channel, links and ports, drawn in Magic or only recorded (mode dry).
# Stage is the stage's view: its port labels as {x1 y1 x2 y2} and its bounding box, in um.
proc floorplan::ring {cells cell stage_cell stage mode} {
    variable supplies
    variable ring_stages
    variable ring_entries
    draw::start $mode

    # STAGE PORTS
    foreach name {IN INB OUT OUTB BN RST VDD VSS} {
        if {![dict exists $stage ports $name]} {error "the $stage_cell view has no port $name"}
        lassign [dict get $stage ports $name] x1 y1 x2 y2
        set level($name) [expr {($y1 + $y2) / 2.0}]
    }
    set stage_width [lindex [dict get $stage ports OUT] 2]
    lassign [dict get $stage ports VDD] x1 y1 x2 y2
    set rail [expr {($y2 - $y1) / 2.0}]
    set well_overhang [expr {-[lindex [dict get $stage bounds] 0]}]

    # FLOORPLAN
    # Stages 1 and 2 run left to right in the lower row, and stages 3 and 4 run back in the
    # upper row, turned by 180 degrees, so every link between two stages stays short
    set gap [expr {ceil((1.27 + 2 * $well_overhang) / $draw::pitch) * $draw::pitch}]   ;# nwell.2a between stages
    set row_gap 0.5       ;# VDD guard-ring taps of the two rows stay diff/tap.3 apart
    set turn $gap         ;# the buffer's n-well is as far from stage 1's
    set overlap 0.3       ;# links run this far into a stage's port stub
    set flip [expr {2 * $level(VDD) + $row_gap}]   ;# a stage of the upper row maps y to flip - y
    foreach name [array names level] {set up($name) [expr {$flip - $level($name)}]}

    # Every device of the netlist is drawn exactly once
    set drawn $ring_stages
    foreach row {n p} {
        foreach entry [dict get $ring_entries $row] {lappend drawn [lindex $entry 0]}
    }
    if {![dict exists $cells $cell devices]} {error "no cell $cell in the netlist"}
    set listed {}
    foreach device [dict get $cells $cell devices] {lappend listed [dict get $device name]}
    if {[lsort $drawn] ne [lsort -unique $drawn] || [lsort $drawn] ne [lsort $listed]} {
        error "placement and netlist differ: drawn [lsort $drawn], netlist [lsort $listed]"
    }

    # BIAS DIODE AND OUTPUT BUFFER
    set placed [draw::row $cells $cell n 0 $level(VSS) [dict get $ring_entries n] $supplies]
    set buffer_left [dict get [lindex $placed 1] x]
    set last [lindex $placed end]
    set group_right [expr {[dict get $last x] + [dict get $last width]}]
    draw::row $cells $cell p $buffer_left $level(VDD) [dict get $ring_entries p] $supplies

    # STAGES
    set x1 [expr {$group_right + $turn}]
    set x2 [expr {$x1 + $stage_width + $gap}]
    set x_right [expr {$x2 + $stage_width}]
    foreach name $ring_stages orientation {{} {} 180 180} x [list $x1 $x2 $x_right [expr {$x1 + $stage_width}]] \
            y [list 0 0 $flip $flip] {
        draw::instance $stage_cell $name $orientation $x $y [dict get $stage bounds]
    }

    # BUFFER CHANNEL
    # The tracks of o4b, o4 and ICTRL continue the port stubs of stage 1 on the same levels
    set levels [dict create o4b $level(IN) o4 $level(INB) ICTRL $level(BN) OUT $level(OUT) OUTB $level(OUTB)]
    set into_stage [expr {$x1 + $overlap}]
    set extend [dict create o4 [list {} $into_stage] o4b [list {} $into_stage] ICTRL [list {} $into_stage]]
    draw::check_stubs
    set spans [draw::spans $extend]
    draw::check_levels $spans $levels
    set y_top [tcl::mathfunc::max {*}[dict values $levels]]
    set track_of [dict create]
    dict for {net y} $levels {
        dict set track_of $net [expr {round(($y_top - $y) / $draw::pitch)}]
    }
    draw::route $spans $track_of $y_top

    # LINKS BETWEEN STAGES
    set gap_left [expr {$x1 + $stage_width}]
    set near [expr {$gap_left + ($gap - $draw::pitch) / 2.0}]
    set far [expr {$near + $draw::pitch}]
    set left_stub [expr {$gap_left - $overlap}]
    set right_stub [expr {$x2 + $overlap}]
    draw::link $left_stub $level(OUT) $far $level(IN) $right_stub
    draw::link $left_stub $level(OUTB) $near $level(INB) $right_stub
    draw::link $right_stub $up(OUT) $near $up(IN) $left_stub
    draw::link $right_stub $up(OUTB) $far $up(INB) $left_stub
    set half [expr {$draw::stub / 2.0}]
    foreach net {BN RST} {
        foreach y [list $level($net) $up($net)] {
            draw::rect met1 $left_stub [expr {$y - $half}] $right_stub [expr {$y + $half}]
        }
    }

    # TURNS
    # Stage 2 to 3 with BN and RST on the right, and stage 4 to 1 on the left, where the ring crosses
    set riser [expr {$x_right + $draw::pitch}]
    set inside [expr {$x_right - $overlap}]
    foreach {from to} {OUT IN OUTB INB BN BN RST RST} {
        draw::link $inside $level($from) $riser $up($to) $inside
        set riser [expr {$riser + $draw::pitch}]
    }
    draw::link $into_stage $up(OUT) [expr {$x1 - 2 * $draw::pitch}] $level(INB) $into_stage
    draw::link $into_stage $up(OUTB) [expr {$x1 - $draw::pitch}] $level(IN) $into_stage

    # RAILS
    # The two VDD rails meet in one bus, and a met2 strap past the right turn joins the VSS rails
    set x_strap [expr {$riser + $draw::pitch / 2.0}]
    draw::rect met1 0 [expr {$level(VDD) - $rail}] $x_right [expr {$up(VDD) + $rail}]
    foreach y [list $level(VSS) $up(VSS)] x_start [list 0 $x1] {
        draw::rect met1 $x_start [expr {$y - $rail}] [expr {$x_strap + $rail}] [expr {$y + $rail}]
        draw::via1 $x_strap $y
    }
    draw::rect met2 [expr {$x_strap - $rail}] [expr {$level(VSS) - $rail}] \
        [expr {$x_strap + $rail}] [expr {$up(VSS) + $rail}]

    # The n-wells of a stage step at other places than those of the turned stage above,
    # and pieces of the two would come closer than nwell.2a, so one band under the bus joins them
    draw::rect nwell [expr {$x1 - $well_overhang}] [expr {$level(VDD) - $rail}] \
        [expr {$x_right + $well_overhang}] [expr {$up(VDD) + $rail}]

    # PORTS
    # ICTRL, OUT and OUTB are labelled where their tracks begin
    foreach net {ICTRL OUT OUTB} {
        set low [lindex [dict get $spans $net] 0]
        set y [dict get $levels $net]
        set label($net) [list $low [expr {$y - $half}] [expr {$low + 0.3}] [expr {$y + $half}]]
    }
    set label(RST) [list [expr {$x1 - 0.3}] [expr {$level(RST) - $half}] $into_stage [expr {$level(RST) + $half}]]
    foreach net {VDD VSS} {
        set label($net) [list 0 [expr {$level($net) - $rail}] 0.5 [expr {$level($net) + $rail}]]
    }
    set index 1
    foreach net {ICTRL RST OUT OUTB VDD VSS} {
        draw::port_label $net {*}$label($net) $index
        incr index
    }

    return [dict create bounds [draw::bounds] ports $draw::labels]
}
