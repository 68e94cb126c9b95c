# Writes tests/faults/reset_undersized.patch for the stage of cells/thyristor_stage.spice:
# both reset NMOS shrunk to 0.42/20 um, one device each. The header gives the hang
# boundary at ss from design/reset_map.tcl. A patched device that is not well past the
# boundary (more than 0.6 of the least W/L that resets) is refused, since its half
# might still reset and the fault would claim a hang that does not happen.
# usage: tclsh tools/fault_patch.tcl [ROOT]; ROOT, the repository by default, holds the
# netlist and the map read and the patch written (the tests give a copy)
set here [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $here cedryn]
package require cedryn::size
set root [expr {[llength $argv] > 0 ? [file normalize [lindex $argv 0]] : $here}]

set width 0.42
set length 20
set most_share 0.6

set path [file join $root cells thyristor_stage.spice]
set stage [cedryn::stage $path]
set mrn [dict get $stage roles mrn]
set m2 [dict get $stage roles m2]
set m1 [dict get $stage roles m1]
set map [cedryn::reset::read_map [file join $root design reset_map.tcl]]
set bound [cedryn::rows::boundary $map $stage ss mrn]
set ratio [expr {$width / double($length)}]
set share [expr {$ratio / $bound}]
if {$share > $most_share} {
    puts stderr [format "fault_patch: MRN at %s/%s um is %.2f of the hang boundary at ss (W/L %.3g),\
        more than %s; no patch written" $width $length $share $bound $most_share]
    exit 1
}

set folder [file join $root build fault_patch]
file mkdir $folder
file copy -force $path [file join $folder a.spice]
file copy -force $path [file join $folder b.spice]
cedryn::size::apply [file join $folder b.spice] [list XMRNA [list w $width l $length] XMRNB [list w $width l $length]]
if {[catch {exec diff -u --label a/cells/thyristor_stage.spice --label b/cells/thyristor_stage.spice \
        [file join $folder a.spice] [file join $folder b.spice]} body] == 0} {
    puts stderr "fault_patch: the patched netlist is the same as the stage's"
    exit 1
}
if {![string match "--- a/cells/thyristor_stage.spice*" $body]} {
    puts stderr "fault_patch: diff failed: $body"
    exit 1
}
set body [string trimright [regsub {\nchild process exited abnormally$} $body ""] \n]

set number cedryn::number
set head [format {This is a deliberate test bug for the fault reset_undersized, written by
tools/fault_patch.tcl from cells/thyristor_stage.spice and design/reset_map.tcl. It shrinks
the reset NMOS of both halves of the stage, XMRNA and XMRNB, from W/L = %s/%s um to
%s/%s um, a W/L of %.3g. The hang boundary at ss, 0.9 V and -40 C for this stage's M2
(%s/%s um) and M1 (%s/%s um) lies at a W/L of %.3g in the reset map, so the patched device
has %.2f of the least ratio that resets, and a half hangs at ss; the yield bench must then
fail spec:reset_yield. Each stays one device, because the layout script places devices by
instance name and the kit's models end near L = 20 um.
} [$number [dict get $mrn w]] [$number [dict get $mrn l]] $width $length $ratio \
    [$number [dict get $m2 w]] [$number [dict get $m2 l]] [$number [dict get $m1 w]] [$number [dict get $m1 l]] \
    $bound $share]
set handle [open [file join $root tests faults reset_undersized.patch] w]
puts $handle "$head\n$body"
close $handle
puts [format "wrote tests/faults/reset_undersized.patch: boundary W/L %.3g at ss, patched device %.2f of it" $bound $share]
