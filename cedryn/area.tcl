namespace eval cedryn::area {
    variable cell thyristor_stage
    variable ring thyristor_ring
}

source [file join $cedryn::root layout draw.tcl]
source [file join $cedryn::root layout stage_plan.tcl]
source [file join $cedryn::root layout ring_plan.tcl]

# STAGE AREA
# The stage's bounding box over every GDS layer, from the placement code of the layout
# scripts run without Magic. The ring is planned too, because a stage whose ports the
# ring's channel can't take is no more drawable than one that can't be placed itself.
proc cedryn::area::stage {cells} {
    variable cell
    variable ring
    if {![dict exists $cells $cell devices]} {error "no cell $cell in the netlist"}
    if {[catch {::floorplan::stage $cells $cell dry} plan]} {
        error "$cell can't be placed with [cedryn::area::sizes $cells]: $plan"
    }
    if {[catch {
        set ring_cells [netlist::read [file join $cedryn::root cells $ring.spice] $cells]
        ::floorplan::ring $ring_cells $ring $cell $plan dry
    } problem]} {
        error "$ring can't be placed with $cell at [cedryn::area::sizes $cells]: $problem"
    }
    lassign [dict get $plan bounds] x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    return [dict create width $width height $height area [expr {$width * $height}]]
}

proc cedryn::area::stage_file {path} {
    cedryn::area::stage [netlist::read $path]
}

# The stage's cells with the devices named in sizes (name -> {w l} in um) resized
proc cedryn::area::resize {cells sizes} {
    variable cell
    dict for {name size} $sizes {
        netlist::device $cells $cell $name
        lassign $size w l
        if {[llength $size] != 2 || ![string is double -strict $w] || ![string is double -strict $l]
                || $w <= 0 || $l <= 0} {
            error "size of $name is not a W and an L in um: $size"
        }
    }
    set devices {}
    foreach device [dict get $cells $cell devices] {
        set name [dict get $device name]
        if {[dict exists $sizes $name]} {
            lassign [dict get $sizes $name] w l
            dict set device w [expr {double($w)}]
            dict set device l [expr {double($l)}]
        }
        lappend devices $device
    }
    dict set cells $cell devices $devices
    return $cells
}

# Sizes as W/L in um, for the error of a stage that can't be placed
proc cedryn::area::sizes {cells} {
    variable cell
    set sizes {}
    foreach device [dict get $cells $cell devices] {
        lappend sizes [format "%s %g/%g" [dict get $device name] [dict get $device w] [dict get $device l]]
    }
    return [join $sizes ", "]
}
