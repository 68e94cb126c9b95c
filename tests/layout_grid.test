package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root cedryn]
package require cedryn::size
set stage_path [file join $root cells thyristor_stage.spice]
set sweep_path [file join $root tests cases layout_sweep.tcl]

# GRID OF THE SIZING SEARCH
# Every candidate of cedryn size's grid, as sizes of every device the grid sets
proc grid_candidates {} {
    set grid $cedryn::size::grid
    set set_by_grid [concat {*}[dict values $cedryn::size::instances]]
    set own [dict get [cedryn::stage $::stage_path] sizes]
    set candidates {}
    for {set index 0} {$index < [cedryn::size::count $grid]} {incr index} {
        set sizes [cedryn::size::sizes $own [cedryn::size::candidate $grid $index]]
        set candidate [dict create]
        foreach name $set_by_grid {
            dict set candidate $name [list [dict get $sizes $name w] [dict get $sizes $name l]]
        }
        lappend candidates $candidate
    }
    return $candidates
}

proc sweep_candidates {} {
    cedryn::source_dict $::sweep_path candidates "sweep cases $::sweep_path"
}

# A candidate's sizes as W/L, for a readable failure
proc sizes_text {sizes} {
    join [lmap {name size} $sizes {string cat $name " " [join $size /]}] ", "
}

# THE GRID
test layout-grid-count {the grid holds 3840 candidates, each sizing 22 devices} -body {
    set candidates [grid_candidates]
    list [llength $candidates] [lsort -unique [lmap candidate $candidates {dict size $candidate}]]
} -result {3840 22}

test layout-grid-fixed {the devices the grid leaves alone hold their fixed sizes in the netlist} -body {
    set stage [netlist::read $stage_path]
    set set_by_grid [dict keys [lindex [grid_candidates] 0]]
    lsort [lmap device [dict get $stage thyristor_stage devices] {
        if {[dict get $device name] in $set_by_grid} continue
        format "%s %g/%g" [dict get $device name] [dict get $device w] [dict get $device l]
    }]
} -result {{XINVNA 0.42/0.35} {XINVNB 0.42/0.35} {XINVPA 0.42/1} {XINVPB 0.42/1} {XMENA 0.42/0.35} {XMENB 0.42/0.35}}

# The whole grid in dry mode, stage and ring, takes about 20 s
test layout-grid-places {every candidate of the grid places, stage and ring} -body {
    set stage [netlist::read $stage_path]
    set failed {}
    foreach candidate [grid_candidates] {
        if {[catch {cedryn::area::stage [cedryn::area::resize $stage $candidate]} problem]} {
            lappend failed "[sizes_text $candidate]: $problem"
        }
    }
    list [llength $failed] [lrange $failed 0 2]
} -result {0 {}}

test layout-grid-today {today's stage is a candidate of the grid} -body {
    set stage [netlist::read $stage_path]
    set today [dict create]
    foreach device [dict get $stage thyristor_stage devices] {
        dict set today [dict get $device name] [list [dict get $device w] [dict get $device l]]
    }
    set found 0
    foreach candidate [grid_candidates] {
        set same 1
        dict for {name size} $candidate {
            lassign [dict get $today $name] w l
            if {abs($w - [lindex $size 0]) > 1e-9 || abs($l - [lindex $size 1]) > 1e-9} {set same 0; break}
        }
        incr found $same
    }
    set found
} -result 1

# THE SWEEP'S CANDIDATES
test layout-sweep-on-grid {each sweep candidate, over today's sizes, is a candidate of the grid} -body {
    set stage [netlist::read $stage_path]
    set keys [lsort [dict keys [lindex [grid_candidates] 0]]]
    set grid [dict create]
    foreach candidate [grid_candidates] {
        dict set grid [lmap name $keys {lmap number [dict get $candidate $name] {expr {double($number)}}}] 1
    }
    set off {}
    dict for {name sizes} [sweep_candidates] {
        set resized [cedryn::area::resize $stage $sizes]
        set point [lmap key $keys {
            set device [netlist::device $resized thyristor_stage $key]
            list [dict get $device w] [dict get $device l]
        }]
        if {![dict exists $grid $point]} {lappend off $name}
    }
    list [dict size [sweep_candidates]] $off
} -result {9 {}}

test layout-sweep-signoff {each sweep candidate's area in dry mode is its signed-off area} -body {
    set handle [open [file join $root tests fixtures layout_sweep_signoff.txt]]
    set signoff [dict create]
    foreach line [split [read $handle] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        dict set signoff {*}$line
    }
    close $handle
    # the sweep resized copies of the stage found by hand
    set stage [netlist::read [file join $root tests cases stage_by_hand.spice]]
    set off {}
    dict for {name sizes} [sweep_candidates] {
        set area [dict get [cedryn::area::stage [cedryn::area::resize $stage $sizes]] area]
        if {abs($area - [dict get $signoff $name]) >= 0.01} {lappend off "$name [format %.2f $area]"}
    }
    list [lsort [dict keys $signoff]] $off
} -result {{latch_2x035 m2_1x2 m2_2x8_mcs_3x5_latch_2x035 m2_3x4_cl2_mrn_042 max mcs_3x5_m2_2p5x3 min mrp_042x4_latch_n_042x05 mrp_1x2_m1_1x1_cl5} {}}

cleanupTests
