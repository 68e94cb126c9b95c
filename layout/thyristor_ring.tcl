set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout netlist.tcl]
source [file join $root layout draw.tcl]
source [file join $root layout ring_plan.tcl]

set stage thyristor_stage
set cell thyristor_ring
set stage_cells [netlist::read [file join $root cells $stage.spice]]
set cells [netlist::read [file join $root cells $cell.spice] $stage_cells]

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
set ports [dict create]
foreach name {IN INB OUT OUTB BN RST VDD VSS} {
    findlabel $name
    dict set ports $name [lmap value [box values] {expr {$value * $draw::grid}}]
}
select top cell
set view [dict create ports $ports bounds [lmap value [box values] {expr {$value * $draw::grid}}]]

load $cell -force
box 0 0 0 0
floorplan::ring $cells $cell $stage $view magic

# OUTPUT
select top cell
lassign [box values] x_low y_low x_high y_high
puts [format "thyristor_ring: %.2f x %.2f um over all layers" \
    [expr {($x_high - $x_low) * $draw::grid}] [expr {($y_high - $y_low) * $draw::grid}]]
gds write [file join $out gds $cell.gds]
quit -noprompt
