# Only the w= and l= values of the named instances change (cedryn size --apply's rewrite),
# so a copy of the repository draws and signs off a candidate from the same netlist text
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root cedryn]
package require cedryn::size

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh tools/resize_stage.tcl CANDIDATE (a name in tests/cases/layout_sweep.tcl)"
    exit 2
}
set name [lindex $argv 0]
set cases [file join $root tests cases layout_sweep.tcl]
set candidates [cedryn::source_dict $cases candidates "sweep cases $cases"]
if {![dict exists $candidates $name]} {
    puts stderr "no candidate $name in $cases; there are [join [dict keys $candidates] {, }]"
    exit 2
}
set sizes [dict get $candidates $name]
set path [file join $root cells thyristor_stage.spice]

cedryn::size::apply $path [dict map {instance size} $sizes {
    lassign $size w l
    dict create w $w l $l
}]

# The netlist must read back with exactly the sizes asked for
set cells [netlist::read $path]
dict for {instance size} $sizes {
    set device [netlist::device $cells thyristor_stage $instance]
    lassign $size w l
    if {abs([dict get $device w] - $w) > 1e-9 || abs([dict get $device l] - $l) > 1e-9} {
        puts stderr "$instance reads back as [dict get $device w]/[dict get $device l], not $w/$l"
        exit 1
    }
}
set area [cedryn::area::stage $cells]
puts [format "thyristor_stage resized to %s: %.3f x %.3f um, %.2f um2 in dry mode" $name \
    [dict get $area width] [dict get $area height] [dict get $area area]]
