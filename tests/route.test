package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout draw.tcl]

proc pins {args} {
    set draw::pins [dict create]
    foreach {net x side} $args {draw::add_pin $net $x 1.0 $side}
}

# STUB SPACING
test stubs-apart {stubs of two nets one pitch apart are accepted} -body {
    pins a 1.0 n b 1.5 n
    draw::check_stubs
} -result {}

test stubs-close {stubs of two nets just under a pitch apart fail} -body {
    pins a 1.0 n b 1.49 n
    draw::check_stubs
} -returnCodes error -match glob -result {stubs of a and b lie 0.490 um apart*}

test stubs-same-net {stubs of one net may lie close} -body {
    pins a 1.0 n a 1.2 n
    draw::check_stubs
} -result {}

test stubs-other-side {stubs on opposite sides may lie close} -body {
    pins a 1.0 n b 1.2 p
    draw::check_stubs
} -result {}

# TRACKS
test tracks-p-above {a p-side net above a close n-side net} -body {
    pins a 1.0 p a 5.0 n b 1.2 n b 0.0 n
    lassign [draw::assign_tracks [draw::spans {}]] count tracks
    list $count [dict get $tracks a] [dict get $tracks b]
} -result {2 0 1}

test tracks-p-above-swapped {the same with the nets named the other way round} -body {
    pins b 1.0 p b 5.0 n a 1.2 n a 0.0 n
    lassign [draw::assign_tracks [draw::spans {}]] count tracks
    list $count [dict get $tracks b] [dict get $tracks a]
} -result {2 0 1}

test tracks-share {nets whose spans lie apart share a track} -body {
    pins a 1.0 n a 2.0 n b 3.0 n b 4.0 n
    lassign [draw::assign_tracks [draw::spans {}]] count tracks
    list $count [dict get $tracks a] [dict get $tracks b]
} -result {1 0 0}

test tracks-overlap {nets whose spans overlap take two tracks} -body {
    pins a 1.0 n a 3.5 n b 3.0 n b 4.0 n
    lassign [draw::assign_tracks [draw::spans {}]] count tracks
    list $count [dict get $tracks a] [dict get $tracks b]
} -result {2 0 1}

test tracks-cycle {constraints in a cycle fail} -body {
    pins a 1.0 p b 1.2 n b 3.0 p a 3.2 n
    draw::assign_tracks [draw::spans {}]
} -returnCodes error -match glob -result {channel: vertical constraints form a cycle among a b}

test tracks-apart {nets listed apart take a track each, although their spans lie apart} -body {
    pins a 1.0 n b 3.0 n c 5.0 n
    lassign [draw::assign_tracks [draw::spans {}] {} {a c}] count tracks
    list $count [dict get $tracks a] [dict get $tracks b] [dict get $tracks c]
} -result {2 0 0 1}

# CYCLES
test cycle-found {the nets of a cycle of vertical constraints} -body {
    pins a 1.0 p b 1.2 n b 3.0 p a 3.2 n c 6.0 p a 6.1 n
    draw::cycle $draw::pins
} -result {a b}

test cycle-none {constraints without a cycle give no nets} -body {
    pins a 1.0 p b 1.2 n b 3.0 p c 3.2 n
    draw::cycle $draw::pins
} -result {}

test cycle-bottom {a bottom net takes no part in a cycle} -body {
    pins a 1.0 p b 1.2 n b 3.0 p a 3.2 n
    draw::cycle $draw::pins {b}
} -result {}

# PROBES
test probe-leaves-plan {a probe returns the pins of its script and leaves the plan as it was} -body {
    draw::start magic
    draw::add_pin a 1.0 1.0 n
    set probed [draw::probe {
        draw::rect met1 0 0 1 1
        draw::add_pin b 2.0 1.0 p
    }]
    list $probed $draw::pins $draw::shapes $draw::dry
} -cleanup {
    draw::start dry
} -result {{b {{2.0 1.0 p}}} {a {{1.0 1.0 n}}} {} 0}

# VIAS ON A TRACK
proc vias {} {
    lmap shape [lsearch -all -inline -index 0 $draw::shapes via1] {
        lmap value [lrange $shape 1 end] {format %.3f [expr {$value * $draw::grid}]}
    }
}

test route-vias-close {stubs of one net closer than a via and its spacing share one cut area} -body {
    draw::start dry
    draw::add_pin a 1.0 0.0 n
    draw::add_pin a 1.3 5.0 p
    draw::route [draw::spans {}] {a 0} 2.0
    vias
} -result {{0.870 1.870 1.430 2.130}}

test route-vias-apart {stubs of one net a via and its spacing apart keep a via each} -body {
    draw::start dry
    draw::add_pin a 1.0 0.0 n
    draw::add_pin a 1.32 5.0 p
    draw::route [draw::spans {}] {a 0} 2.0
    vias
} -result {{0.870 1.870 1.130 2.130} {1.190 1.870 1.450 2.130}}

test route-vias-same-place {stubs of one net at one place take one via} -body {
    draw::start dry
    draw::add_pin a 1.0 0.0 n
    draw::add_pin a 1.0 5.0 p
    draw::route [draw::spans {}] {a 0} 2.0
    vias
} -result {{0.870 1.870 1.130 2.130}}

# NETS HELD AT THE BOTTOM
test tracks-bottom {bottom nets take the lowest tracks in the order given} -body {
    pins a 1.0 n a 5.0 n b 2.0 n c 3.0 n
    lassign [draw::assign_tracks [draw::spans {}] {c b}] count tracks
    list $count [dict get $tracks a] [dict get $tracks c] [dict get $tracks b]
} -result {3 0 1 2}

test tracks-bottom-swapped {the same bottom nets in the other order} -body {
    pins a 1.0 n a 5.0 n b 2.0 n c 3.0 n
    lassign [draw::assign_tracks [draw::spans {}] {b c}] count tracks
    list $count [dict get $tracks a] [dict get $tracks b] [dict get $tracks c]
} -result {3 0 1 2}

test tracks-bottom-alone {a bottom net keeps its track although its span lies apart} -body {
    pins a 1.0 n b 3.0 n
    lassign [draw::assign_tracks [draw::spans {}] {b}] count tracks
    list $count [dict get $tracks a] [dict get $tracks b]
} -result {2 0 1}

test tracks-bottom-free {a net that must lie above a bottom net is still routed} -body {
    pins a 1.0 p a 5.0 n b 1.2 n
    lassign [draw::assign_tracks [draw::spans {}] {b}] count tracks
    list $count [dict get $tracks a] [dict get $tracks b]
} -result {2 0 1}

test tracks-bottom-p-side {a bottom net with a p-side pin just under a pitch from an n-side pin fails} -body {
    pins a 1.0 p b 1.49 n b 5.0 n
    draw::assign_tracks [draw::spans {}] {a}
} -returnCodes error -result {channel: bottom net a has a p-side pin close to n-side b below it}

test tracks-bottom-order {bottom nets in an order against a vertical constraint fail} -body {
    pins a 1.0 p b 1.2 n
    draw::assign_tracks [draw::spans {}] {b a}
} -returnCodes error -result {channel: bottom net a has a p-side pin close to n-side b below it}

test tracks-bottom-p-side-apart {a bottom net with a p-side pin a pitch from others is accepted} -body {
    pins a 1.0 p b 1.5 n b 5.0 n
    lassign [draw::assign_tracks [draw::spans {}] {a}] count tracks
    list $count [dict get $tracks b] [dict get $tracks a]
} -result {2 0 1}

test tracks-bottom-missing {a bottom net without pins fails} -body {
    pins a 1.0 n
    draw::assign_tracks [draw::spans {}] {shield}
} -returnCodes error -result {channel: bottom net shield has no pins}

test tracks-bottom-repeated {a bottom net named twice fails} -body {
    pins a 1.0 n b 3.0 n
    draw::assign_tracks [draw::spans {}] {b b}
} -returnCodes error -result {channel: bottom nets b b repeat a net}

test spans-extend {a port's track reaches the cell edge} -body {
    pins a 5.0 n a 6.0 n
    dict get [draw::spans [dict create a {0 {}}]] a
} -result {0 6.16}

test spans-short {a lone pin still gets a track long enough for its area} -body {
    pins a 5.0 n
    dict get [draw::spans {}] a
} -result {4.84 5.34}

# LEVELS SET BY HAND
test levels-p-above {a p-side net a pitch above a close n-side net is accepted} -body {
    pins a 1.0 p b 1.2 n
    draw::check_levels [draw::spans {}] {a 7.0 b 6.5}
} -result {}

test levels-p-below {a p-side net below a close n-side net fails} -body {
    pins a 1.0 p b 1.2 n
    draw::check_levels [draw::spans {}] {a 6.5 b 7.0}
} -returnCodes error -result {levels: p-side a at x = 1.0 must lie a pitch above n-side b}

test levels-shared-close {two nets on one level closer than a pitch fail} -body {
    pins a 1.0 n b 1.6 n
    draw::check_levels [draw::spans {}] {a 5.0 b 5.0}
} -returnCodes error -result {levels: a and b share a level and come within a pitch}

test levels-shared-apart {two nets on one level with a pitch between their spans are accepted} -body {
    pins a 1.0 n b 3.0 n
    draw::check_levels [draw::spans {}] {a 5.0 b 5.0}
} -result {}

cleanupTests
