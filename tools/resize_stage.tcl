# Only the w= and l= values of the named instances change, so a copy of the repository
# draws and signs off a candidate from the same netlist text
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root cedryn]
package require cedryn::area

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

# REWRITE
set handle [open $path]
set text [read $handle]
close $handle
set lines {}
set done {}
foreach line [split $text \n] {
    set instance [lindex [regexp -inline {^\S+} $line] 0]
    if {$instance ne "" && [dict exists $sizes $instance]} {
        lassign [dict get $sizes $instance] w l
        if {[regsub {\mw=\S+} $line "w=$w" line] != 1 || [regsub {\ml=\S+} $line "l=$l" line] != 1} {
            puts stderr "$instance in $path has no single w= and l= to rewrite"
            exit 1
        }
        lappend done $instance
    }
    lappend lines $line
}
set missing [lmap instance [dict keys $sizes] {expr {$instance in $done ? [continue] : $instance}}]
if {[llength $missing] > 0} {
    puts stderr "$path has no instance [join $missing {, }]"
    exit 1
}
set handle [open $path w]
puts -nonewline $handle [join $lines \n]
close $handle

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
