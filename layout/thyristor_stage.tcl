set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout netlist.tcl]
source [file join $root layout draw.tcl]
source [file join $root layout stage_plan.tcl]

set cells [netlist::read [file join $root cells thyristor_stage.spice]]
set cell thyristor_stage

# A stale view in the output folder would be loaded and drawn over
set out [file join $root build]
file delete -force [file join $out mag]
file mkdir [file join $out mag] [file join $out gds]
cd [file join $out mag]

drc off
load $cell -force
box 0 0 0 0
set plan [floorplan::stage $cells $cell magic]

# OUTPUT
# Magic's box counts its own layers past the GDS, so the recorded shapes give the GDS's box
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "thyristor_stage: %.2f x %.2f um over all layers, %d tracks" \
    [expr {($x2 - $x1) * $draw::grid}] [expr {($y2 - $y1) * $draw::grid}] [dict get $plan tracks]]
lassign [dict get $plan bounds] x1 y1 x2 y2
puts [format "thyristor_stage: %.3f x %.3f um over the GDS layers drawn" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
writeall force
gds write [file join $out gds $cell.gds]
quit -noprompt
