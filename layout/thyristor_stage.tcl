set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout netlist.tcl]
source [file join $root layout draw.tcl]
source [file join $root layout stage_plan.tcl]

# The library's other stage cells (thyristor_stage_min and _max) come through STAGE_CELL,
# each drawn in a view folder of its own, so the ring's stage view is never touched
set cell thyristor_stage
if {[info exists env(STAGE_CELL)] && $env(STAGE_CELL) ne ""} {set cell $env(STAGE_CELL)}
set cells [netlist::read [file join $root cells $cell.spice]]
set views [expr {$cell eq "thyristor_stage" ? "mag" : "mag_$cell"}]

# A stale view in the output folder would be loaded and drawn over
set out [file join $root build]
file delete -force [file join $out $views]
file mkdir [file join $out $views] [file join $out gds]
cd [file join $out $views]

drc off
load $cell -force
box 0 0 0 0
set plan [floorplan::stage $cells $cell magic]

# OUTPUT
# Magic's box counts its own layers past the GDS, so the recorded shapes give the GDS's box
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "%s: %.2f x %.2f um over all layers, %d tracks" $cell \
    [expr {($x2 - $x1) * $draw::grid}] [expr {($y2 - $y1) * $draw::grid}] [dict get $plan tracks]]
lassign [dict get $plan bounds] x1 y1 x2 y2
puts [format "%s: %.3f x %.3f um over the GDS layers drawn" $cell [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
writeall force
gds write [file join $out gds $cell.gds]
quit -noprompt
