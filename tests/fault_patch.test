package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root cedryn]
package require cedryn::size
set tool [file join $root tools fault_patch.tcl]

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# A copy of the project's inputs, with the MRN boundary of the stage's main point at ss
# set to ratio when one is given
proc copy_root {folder {ratio ""}} {
    global root
    file mkdir [file join $folder cells] [file join $folder design] [file join $folder tests faults]
    file copy -force [file join $root cells thyristor_stage.spice] [file join $folder cells]
    set map [cedryn::reset::read_map [file join $root design reset_map.tcl]]
    if {$ratio ne ""} {
        dict set map points ss [dict get $map today] mrn w_over_l $ratio
    }
    set handle [open [file join $folder design reset_map.tcl] w]
    puts $handle "# Written by cedryn resetmap for a copy of the project, then changed by tests/fault_patch.test"
    puts $handle [list set reset_map $map]
    close $handle
}

proc run_tool {folder} {
    list [catch {exec tclsh $::tool $folder 2>@1} output] $output
}

# The patched device is 0.42/20 um, a W/L of 0.021
test fault-patch-committed {the committed patch is what the tool writes for the project's stage} -setup {
    set folder [makeDirectory fault_patch_today]
    copy_root $folder
} -body {
    lassign [run_tool $folder] failed output
    list $failed [expr {[read_text [file join $folder tests faults reset_undersized.patch]] eq
        [read_text [file join $root tests faults reset_undersized.patch]]}]
} -cleanup {
    removeDirectory fault_patch_today
} -result {0 1}

test fault-patch-past {a device just over 0.6 of the boundary is refused and no patch is written} -setup {
    set folder [makeDirectory fault_patch_past]
    copy_root $folder [expr {0.021 / 0.601}]
} -body {
    lassign [run_tool $folder] failed output
    list $failed [string match "*0.60 of the hang boundary*no patch written*" $output] \
        [file exists [file join $folder tests faults reset_undersized.patch]]
} -cleanup {
    removeDirectory fault_patch_past
} -result {1 1 0}

test fault-patch-inside {a device just under 0.6 of the boundary gets its patch, which states the share} -setup {
    set folder [makeDirectory fault_patch_inside]
    copy_root $folder [expr {0.021 / 0.599}]
} -body {
    lassign [run_tool $folder] failed output
    set text [read_text [file join $folder tests faults reset_undersized.patch]]
    list $failed [string match "This is a deliberate test bug*has 0.60 of the least ratio*" $text] \
        [regexp -all {(?n)^\+X\S+ .* w=0\.42 l=20$} $text]
} -cleanup {
    removeDirectory fault_patch_inside
} -result {0 1 2}

test fault-patch-no-map {a missing reset map fails} -setup {
    set folder [makeDirectory fault_patch_no_map]
    copy_root $folder
    file delete [file join $folder design reset_map.tcl]
} -body {
    lindex [run_tool $folder] 0
} -cleanup {
    removeDirectory fault_patch_no_map
} -result 1

test fault-patch-garbled-map {a garbled reset map fails} -setup {
    set folder [makeDirectory fault_patch_garbled]
    copy_root $folder
    set handle [open [file join $folder design reset_map.tcl] w]
    puts $handle "# Written by cedryn resetmap and then cut short\nset reset_map \{netlist"
    close $handle
} -body {
    lindex [run_tool $folder] 0
} -cleanup {
    removeDirectory fault_patch_garbled
} -result 1

cleanupTests
