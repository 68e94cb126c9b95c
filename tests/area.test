package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root cedryn]
package require cedryn::area
set cases [file join $root tests cases]
set fixtures [file join $root tests fixtures]
set stage_path [file join $root cells thyristor_stage.spice]
# The fixtures of drawn sets were measured on resized copies of the stage found by hand
set by_hand [file join $cases stage_by_hand.spice]

proc near {value expected share} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

# Fixture lines hold a name and a dictionary, after comment lines
proc read_fixture {name} {
    set handle [open [file join $::fixtures $name]]
    set text [read $handle]
    close $handle
    set entries [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        dict set entries {*}$line
    }
    return $entries
}

# Sizes written as W/L, as in the fixture
proc resized {sizes} {
    set pairs [dict create]
    dict for {name size} $sizes {dict set pairs $name [split $size /]}
    cedryn::area::resize [netlist::read $::by_hand] $pairs
}

# AGAINST SIGNOFF
test area-signoff {today's stage within 2 % of the signoff area} -body {
    set signoff [read_fixture stage_area_signoff.txt]
    near [dict get [cedryn::area::stage_file $stage_path] area] [dict get $signoff area] 0.02
} -result 1

test area-signoff-box {today's width and height within 2 % of the GDS box} -body {
    set signoff [read_fixture stage_area_signoff.txt]
    set area [cedryn::area::stage_file $stage_path]
    list [near [dict get $area width] [dict get $signoff width] 0.02] \
        [near [dict get $area height] [dict get $signoff height] 0.02]
} -result {1 1}

test area-signoff-exact {today's width and height on the GDS box to the grid} -body {
    set signoff [read_fixture stage_area_signoff.txt]
    set area [cedryn::area::stage_file $stage_path]
    list [expr {abs([dict get $area width] - [dict get $signoff width]) < 0.003}] \
        [expr {abs([dict get $area height] - [dict get $signoff height]) < 0.003}]
} -result {1 1}

# BY HAND
# Halves: n row MCS 4 + 1.43, MEN 0.35 + 1.43, M1 0.5 + 1.43, MRN and INVN 0.35 + 1.43 = 12.70 um,
# wider than the p row (MRP 3.43, M2 5.43, INVP 2.43 = 11.29 um). Latch: the n row holds five
# NMOS of 0.35 + 1.43 = 1.78 um and the p row five PMOS of the same 1.78 um, 8.90 um each. With
# two gaps of 0.5 um and the n-well's 0.265 um at both ends, as neither latch row reaches past
# the other,
#   width  = 2 x 12.70 + 8.90 + 2 x 0.5 + 2 x 0.265 = 35.83 um
# The channel holds 10 tracks (the count the placement returns). The p row's top is the n row
# (2 + 1.26) plus the channel (0.35 + 0.13 + 9 x 0.5 + 0.13 + 0.35) plus the p row (2 + 1.31),
# 12.03 um. Over it lies the n-well's 0.265 um, and under the rail the capacitors' met3 reaches
# 0.25 um down, so
#   height = 12.03 + 0.265 + 0.25 = 12.545 um, and the area 35.83 x 12.545 = 449.49 um2
test area-hand {today's stage against the hand calculation} -body {
    set area [cedryn::area::stage_file $stage_path]
    list [format %.3f [dict get $area width]] [format %.3f [dict get $area height]] \
        [format %.2f [dict get $area area]]
} -result {35.830 12.545 449.49}

# With M2 at 2/6 um on today's stage, the p row of each half (3.43 + 7.43 + 2.43 =
# 13.29 um) is wider than its n row, and the width is 2 x 13.29 + 8.90 + 1.0 + 0.53 = 37.01 um
test area-hand-p-wider {a p row wider than its n row sets the half's width} -body {
    set area [cedryn::area::stage [resized {XM2A 2/6 XM2B 2/6}]]
    format %.3f [dict get $area width]
} -result 37.010

# AGAINST MAGIC
test area-drawn {a second set of sizes within 2 % of Magic's box} -body {
    set point [dict get [read_fixture stage_area_drawn.txt] m2_3x8_cl5]
    set area [cedryn::area::stage [resized [dict get $point sizes]]]
    lassign [dict get $point magic] width height
    near [dict get $area area] [expr {$width * $height}] 0.02
} -result 1

test area-drawn-exact {drawn sets on their GDS box to the grid, and the signed-off area} -body {
    set drawn [read_fixture stage_area_drawn.txt]
    lmap name {m2_3x8_cl5 nor3n3_042x1 nor3p_2x035 m2_1x2 mcs_3x5_m2_2p5x3 nor_n_042x05} {
        set point [dict get $drawn $name]
        set area [cedryn::area::stage [resized [dict get $point sizes]]]
        lassign [dict get $point gds] width height
        set signoff [expr {[dict exists $point signoff] ? [dict get $point signoff] : $width * $height}]
        expr {abs([dict get $area width] - $width) < 0.003 && abs([dict get $area height] - $height) < 0.003
            && abs([dict get $area area] - $signoff) < 0.01}
    }
} -result {1 1 1 1 1 1}

# An n row that reaches past the p row sets the edge by the nfet's 0.21 um, not the n-well's 0.265 um
test area-drawn-nfet-edge {the latch's long NOR3 NMOS sets the right edge} -body {
    set point [dict get [read_fixture stage_area_drawn.txt] nor3n3_042x1]
    format %.3f [dict get [cedryn::area::stage [resized [dict get $point sizes]]] width]
} -result 36.425

# IN, INB, OUT and OUTB keep a track each, which costs these two sets one track
test area-drawn-stage-only {sets on which the ring once stopped place whole, one track higher than the stage Magic drew then} -body {
    set drawn [read_fixture stage_area_drawn.txt]
    lmap name {m2_1x2 mcs_3x5_m2_2p5x3} {
        set point [dict get $drawn $name]
        set area [cedryn::area::stage [resized [dict get $point sizes]]]
        lassign [dict get $point gds] width height
        lassign [dict get $point before gds] before_width before_height
        expr {abs([dict get $area width] - $width) < 0.003 && abs([dict get $area height] - $height) < 0.003
            && abs($height - $before_height - $draw::pitch) < 0.003}
    }
} -result {1 1}

# SENSE
test area-sense-sink {a longer sink mirror widens each half by its extra length} -body {
    set today [cedryn::area::stage_file $by_hand]
    set longer [cedryn::area::stage [resized {XMCSA 2/5 XMCSB 2/5}]]
    list [expr {[dict get $longer area] > [dict get $today area]}] \
        [format %.3f [expr {[dict get $longer width] - [dict get $today width]}]]
} -result {1 2.000}

test area-sense-m2 {a wider M2 raises the p row, and a narrower one lowers it} -body {
    set today [dict get [cedryn::area::stage_file $by_hand] area]
    set wider [dict get [cedryn::area::stage [resized {XM2A 3/4 XM2B 3/4}]] area]
    set narrower [dict get [cedryn::area::stage [resized {XM2A 1/4 XM2B 1/4}]] area]
    list [expr {$wider > $today}] [expr {$narrower < $today}]
} -result {1 1}

test area-sense-latch {longer latch PMOS widen the latch} -body {
    set today [dict get [cedryn::area::stage_file $by_hand] area]
    set longer [dict get [cedryn::area::stage [resized \
        {XNOR3P1 1.5/0.5 XNOR3P2 1.5/0.5 XNOR3P3 1.5/0.5 XNOR2P1 1.5/0.5 XNOR2P2 1.5/0.5}]] area]
    expr {$longer > $today}
} -result 1

# The capacitors lie over the sinks, so up to 5 um a side they take no area
test area-load-over-sinks {a larger load capacitor leaves the area} -body {
    set today [dict get [cedryn::area::stage_file $by_hand] area]
    set large [dict get [cedryn::area::stage [resized {XCLA 5/5 XCLB 5/5}]] area]
    expr {abs($large - $today) < 1e-9}
} -result 1

# The channel's track count follows where the stubs fall, so the area is not monotonic in
# a size. M2 at 2/6 um widens each half but leaves the channel two tracks fewer.
test area-fewer-tracks {a longer M2 gives a wider but lower stage} -body {
    set today [cedryn::area::stage_file $by_hand]
    set longer [cedryn::area::stage [resized {XM2A 2/6 XM2B 2/6}]]
    format "%.3f %.3f" [expr {[dict get $longer width] - [dict get $today width]}] \
        [expr {[dict get $longer height] - [dict get $today height]}]
} -result {1.180 -1.000}

# SIZES THE SCRIPTS ONCE STOPPED ON
test area-cycle {the latch NMOS at 0.42/0.5 um, once a channel cycle, places with the latch's p row slid along its n row} -body {
    set point [dict get [read_fixture stage_area_drawn.txt] nor_n_042x05]
    set cells [resized [dict get $point sizes]]
    format "%.2f %.2f %.2f" {*}[floorplan::offsets $cells thyristor_stage [lindex $floorplan::stage_groups 2] {}]
} -result {0.00 0.45 9.65}

test area-ring-levels {without its ports kept apart, M2 at 1/2 um fails in the ring as it did in Magic} -body {
    set point [dict get [read_fixture stage_area_drawn.txt] m2_1x2]
    set magic [lindex [split [dict get $point before error] :] end]
    set kept $floorplan::ring_ports
    set floorplan::ring_ports {}
    try {
        list [catch {cedryn::area::stage [resized [dict get $point sizes]]} problem] \
            [string match "thyristor_ring can't be placed with thyristor_stage at *XM2A 1/2,*: levels:$magic" $problem]
    } finally {
        set floorplan::ring_ports $kept
    }
} -result {1 1}

# A STACKED RESET NMOS
# Each half's n row gains the two 0.42/20 um devices (2 x 21.43 um) and loses MRN's 1.78 um,
#   width = 35.83 + 2 x 41.08 = 117.99 um
# and the channel needs one track fewer. Magic and signoff gave the same box (1362.19 um2).
test area-stacked {a reset NMOS stacked in both halves places, stage and ring} -body {
    set area [cedryn::area::stage_file [file join $cases stage_stacked_mrn.spice]]
    list [format %.3f [dict get $area width]] [format %.3f [dict get $area height]] \
        [format %.2f [dict get $area area]]
} -result {117.990 11.545 1362.19}

test area-stacked-order {the partner lies on its reset NMOS's VSS side} -body {
    set groups [floorplan::groups [netlist::read [file join $cases stage_stacked_mrn.spice]] thyristor_stage]
    list [lrange [lindex $groups 0 0] 2 end] [lrange [lindex $groups 1 0] 2 end]
} -result {{{XM1A qb_a VSS} {XMRNSA VSS rn_mid_a} {XMRNA rn_mid_a q_a} {XINVNA VSS rn_a}} {{XM1B qb_b VSS} {XMRNSB VSS rn_mid_b} {XMRNB rn_mid_b q_b} {XINVNB VSS rn_b}}}

test area-stacked-bridged {the inner nets join their two stripes in the row and take no track} -body {
    floorplan::stage [netlist::read [file join $cases stage_stacked_mrn.spice]] thyristor_stage dry
    list [dict exists $draw::pins rn_mid_a] [dict exists $draw::pins rn_mid_b] [dict exists $draw::pins q_a]
} -result {0 0 1}

test area-stacked-absent {without a partner the groups are the placement's own} -body {
    set entries {groups {lmap group $groups {lmap row $group {lmap entry $row {list {*}$entry}}}}}
    expr {[apply $entries [floorplan::groups [netlist::read $stage_path] thyristor_stage]]
        eq [apply $entries $floorplan::stage_groups]}
} -result 1

test area-stacked-no-inner {a partner beside a reset NMOS that reaches VSS itself fails} -body {
    set cells [netlist::read $stage_path]
    set partner [dict create name XMRNSA model sky130_fd_pr__nfet_01v8_lvt nodes {VSS rn_a VSS VSS} \
        kind mos w 0.42 l 20.0 line 0]
    dict with cells thyristor_stage {lappend devices $partner}
    cedryn::area::stage $cells
} -returnCodes error -match glob -result {thyristor_stage can't be placed with *: XMRNA reaches VSS itself, so XMRNSA has no place in series with it}

# Any other device still has no place, stacked or not
test area-unknown-device {a device the placement doesn't know fails} -body {
    lmap path [list $stage_path [file join $cases stage_stacked_mrn.spice]] {
        set cells [netlist::read $path]
        set extra [dict create name XMRNCA model sky130_fd_pr__nfet_01v8_lvt nodes {q_a rn_a VSS VSS} \
            kind mos w 0.42 l 20.0 line 0]
        dict with cells thyristor_stage {lappend devices $extra}
        catch {cedryn::area::stage $cells} problem
        string match "thyristor_stage can't be placed with *: placement and netlist differ: drawn *, netlist *XMRNCA*" $problem
    }
} -result {1 1}

# SIZES THE SCRIPTS CAN'T PLACE
# Off the grid, a sink shorter than about 1 um brings its gate stub within a pitch of the capacitor's riser
test area-unplaceable {a stage that can't be placed fails, naming the sizes} -body {
    list [catch {cedryn::area::stage [resized {XMCSA 2/0.7 XMCSB 2/0.7}]} problem] \
        [string match "thyristor_stage can't be placed with *XMCSA 2/0.7,*: stubs of qb_a and BN lie 0.315 um apart*" $problem]
} -result {1 1}

test area-stubs {stubs closer than a pitch fail} -body {
    draw::start dry
    draw::add_pin a 1.0 1.0 n
    draw::add_pin b 1.49 1.0 n
    draw::check_stubs
} -returnCodes error -match glob -result {stubs of a and b lie 0.490 um apart*}

# BAD INPUT
test area-missing {a missing netlist fails} -body {
    cedryn::area::stage_file [file join $cases no_such_stage.spice]
} -returnCodes error -match glob -result {netlist *no_such_stage.spice can't be read}

test area-garbled {a garbled netlist fails} -body {
    cedryn::area::stage_file [file join $cases garbled.spice]
} -returnCodes error -result {line 3: garbled parameter 'l==1' on XM1}

test area-no-stage {a netlist without the stage fails} -body {
    cedryn::area::stage_file [file join $cases continued.spice]
} -returnCodes error -result {no cell thyristor_stage in the netlist}

test area-device-missing {a stage without a device of the placement fails} -body {
    set cells [netlist::read $stage_path]
    dict set cells thyristor_stage devices [lrange [dict get $cells thyristor_stage devices] 1 end]
    cedryn::area::stage $cells
} -returnCodes error -match glob -result {*placement and netlist differ*}

test area-resize-unknown {resizing a device the stage lacks fails} -body {
    cedryn::area::resize [netlist::read $stage_path] {XM9A {1 1}}
} -returnCodes error -result {cell thyristor_stage has no device XM9A}

test area-resize-garbled {a size that is not a W and an L fails} -body {
    lmap size {{1} {1 0} {1 2u} {-1 1}} {
        catch {cedryn::area::resize [netlist::read $::stage_path] [list XM2A $size]} problem
        set problem
    }
} -result {{size of XM2A is not a W and an L in um: 1} {size of XM2A is not a W and an L in um: 1 0} {size of XM2A is not a W and an L in um: 1 2u} {size of XM2A is not a W and an L in um: -1 1}}

# DRAWING LAYER
test draw-mode {a mode other than magic or dry fails} -body {
    draw::start paper
} -returnCodes error -result {draw mode paper is neither magic nor dry}

test draw-bounds-empty {a plan with no shapes has no bounding box} -body {
    draw::start dry
    draw::bounds
} -returnCodes error -result {no shapes drawn}

test draw-bounds-order {the box takes the least and greatest corner, whichever shape comes first} -body {
    draw::start dry
    draw::rect met1 1 1 2 2
    draw::rect met1 -1 0.5 0.5 3
    set first [draw::bounds]
    draw::start dry
    draw::rect met1 -1 0.5 0.5 3
    draw::rect met1 1 1 2 2
    list $first [draw::bounds]
} -result {{-1.0 0.5 2.0 3.0} {-1.0 0.5 2.0 3.0}}

test draw-move {shapes inside the moved box go down, others stay} -body {
    draw::start dry
    draw::rect met1 0 0 1 1
    draw::rect met1 0 10 1 11
    draw::move_down -1 9 2 12 8.5
    draw::bounds
} -result {0.0 0.0 1.0 2.5}

test draw-move-across {a shape across the moved box's edge fails} -body {
    draw::start dry
    draw::rect met1 0 8 1 11
    draw::move_down -1 9 2 12 8.5
} -returnCodes error -result {met1 crosses the edge of the moved box}

test draw-instance-turned {a cell turned by 180 degrees lies below and left of its origin} -body {
    draw::start dry
    draw::instance stage X 180 10 20 {-0.5 -0.25 4 3}
    draw::bounds
} -result {6.0 17.0 10.5 20.25}

test draw-extent {device extents reach 0.21 um past an nfet's footprint and 0.265 um past a pfet's} -body {
    set nfet [dict create model sky130_fd_pr__nfet_01v8_lvt w 2.0 l 4.0]
    set pfet [dict create model sky130_fd_pr__pfet_01v8_lvt w 2.0 l 4.0]
    lmap box [list [draw::extent $nfet n] [draw::extent $pfet p] [draw::mim_extent [dict create w 5.0 l 2.0]]] {
        lmap number $box {format %.3f $number}
    }
} -result {{-0.210 -0.210 5.640 3.470} {-0.265 -0.265 5.695 3.575} {0.000 0.000 6.860 2.400}}

cleanupTests
