set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout netlist.tcl]
source [file join $root layout draw.tcl]

set stage thyristor_stage
set cell thyristor_ring
set stage_cells [netlist::read [file join $root cells $stage.spice]]
set cells [netlist::read [file join $root cells $cell.spice] $stage_cells]
set supplies {VDD VSS}

# A failed run leaves no GDS behind
set out [file join $root build]
file delete -force [file join $out gds $cell.gds]
if {![file readable [file join $out mag $stage.mag]]} {
    error "no $stage view in build/mag; run layout/$stage.tcl first"
}
cd [file join $out mag]

drc off

# STAGE PORTS, FROM THE BUILT VIEW
load $stage
box 0 0 0 0
foreach name {IN INB OUT OUTB BN RST VDD VSS} {
    findlabel $name
    lassign [box values] x1 y1 x2 y2
    set level($name) [expr {($y1 + $y2) / 2.0 * $draw::grid}]
    if {$name eq "OUT"} {set stage_width [expr {$x2 * $draw::grid}]}
    if {$name eq "VDD"} {set rail [expr {($y2 - $y1) / 2.0 * $draw::grid}]}
}
select top cell
set well_overhang [expr {-[lindex [box values] 0] * $draw::grid}]

# FLOORPLAN
# Stages 1 and 2 run left to right in the lower row, and stages 3 and 4 run back in the
# upper row, turned by 180 degrees, so every link between two stages stays short
set gap [expr {ceil((1.27 + 2 * $well_overhang) / $draw::pitch) * $draw::pitch}]   ;# nwell.2a between stages
set row_gap 0.5       ;# VDD guard-ring taps of the two rows stay diff/tap.3 apart
set turn $gap         ;# the buffer's n-well is as far from stage 1's
set overlap 0.3       ;# links run this far into a stage's port stub
set flip [expr {2 * $level(VDD) + $row_gap}]   ;# a stage of the upper row maps y to flip - y
proc upper {y} {expr {$::flip - $y}}

# The buffer sits next to stage 1, so the tracks of o4 and o4b stay short
set entries(n) {{XBIAS ICTRL VSS} {XBUFNN VSS OUT} {XBUFBN OUTB VSS}}
set entries(p) {{XBUFNP VDD OUT} {XBUFBP OUTB VDD}}
set stages {XS1 XS2 XS3 XS4}

# Every device of the netlist is drawn exactly once
set drawn $stages
foreach row {n p} {
    foreach entry $entries($row) {lappend drawn [lindex $entry 0]}
}
set listed {}
foreach device [dict get $cells $cell devices] {lappend listed [dict get $device name]}
if {[lsort $drawn] ne [lsort -unique $drawn] || [lsort $drawn] ne [lsort $listed]} {
    error "placement and netlist differ: drawn [lsort $drawn], netlist [lsort $listed]"
}

load $cell -force
box 0 0 0 0

# BIAS DIODE AND OUTPUT BUFFER
set placed [draw::row $cells $cell n 0 $level(VSS) $entries(n) $supplies]
set buffer_left [dict get [lindex $placed 1] x]
set last [lindex $placed end]
set group_right [expr {[dict get $last x] + [dict get $last width]}]
draw::row $cells $cell p $buffer_left $level(VDD) $entries(p) $supplies

# STAGES
set x1 [expr {$group_right + $turn}]
set x2 [expr {$x1 + $stage_width + $gap}]
set x_right [expr {$x2 + $stage_width}]
foreach name $stages orientation {{} {} 180 180} x [list $x1 $x2 $x_right [expr {$x1 + $stage_width}]] \
        y [list 0 0 $flip $flip] {
    getcell $stage {*}$orientation child 0 0 parent [draw::i $x] [draw::i $y]
    identify $name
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
draw::link $right_stub [upper $level(OUT)] $near [upper $level(IN)] $left_stub
draw::link $right_stub [upper $level(OUTB)] $far [upper $level(INB)] $left_stub
set half [expr {$draw::stub / 2.0}]
foreach net {BN RST} {
    foreach y [list $level($net) [upper $level($net)]] {
        draw::rect met1 $left_stub [expr {$y - $half}] $right_stub [expr {$y + $half}]
    }
}

# TURNS
# Stage 2 to 3 with BN and RST on the right, and stage 4 to 1 on the left, where the ring crosses
set riser [expr {$x_right + $draw::pitch}]
set inside [expr {$x_right - $overlap}]
foreach {from to} {OUT IN OUTB INB BN BN RST RST} {
    draw::link $inside $level($from) $riser [upper $level($to)] $inside
    set riser [expr {$riser + $draw::pitch}]
}
draw::link $into_stage [upper $level(OUT)] [expr {$x1 - 2 * $draw::pitch}] $level(INB) $into_stage
draw::link $into_stage [upper $level(OUTB)] [expr {$x1 - $draw::pitch}] $level(IN) $into_stage

# RAILS
# The two VDD rails meet in one bus, and a met2 strap past the right turn joins the VSS rails
set x_strap [expr {$riser + $draw::pitch / 2.0}]
draw::rect met1 0 [expr {$level(VDD) - $rail}] $x_right [expr {[upper $level(VDD)] + $rail}]
foreach y [list $level(VSS) [upper $level(VSS)]] x_start [list 0 $x1] {
    draw::rect met1 $x_start [expr {$y - $rail}] [expr {$x_strap + $rail}] [expr {$y + $rail}]
    draw::via1 $x_strap $y
}
draw::rect met2 [expr {$x_strap - $rail}] [expr {$level(VSS) - $rail}] \
    [expr {$x_strap + $rail}] [expr {[upper $level(VSS)] + $rail}]

# The n-wells of a stage step at other places than those of the turned stage above,
# and pieces of the two would come closer than nwell.2a, so one band under the bus joins them
draw::rect nwell [expr {$x1 - $well_overhang}] [expr {$level(VDD) - $rail}] \
    [expr {$x_right + $well_overhang}] [expr {[upper $level(VDD)] + $rail}]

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

# OUTPUT
select top cell
lassign [box values] x_low y_low x_high y_high
puts [format "thyristor_ring: %.2f x %.2f um over all layers" \
    [expr {($x_high - $x_low) * $draw::grid}] [expr {($y_high - $y_low) * $draw::grid}]]
gds write [file join $out gds $cell.gds]
quit -noprompt
