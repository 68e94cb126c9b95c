package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root cedryn]
package require cedryn::rows
set cases [file join $root tests cases]

proc within {value expected share} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

proc printed {path} {
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set values [dict create]
    foreach line $lines {
        if {[string index $line 0] eq "#"} continue
        if {![regexp {^(\S+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "$path: '$line' is not 'name = number'"
        }
        dict set values $name $value
    }
    return $values
}

set reference [cedryn::stage [file join $root cells thyristor_stage.spice]]
set signed [printed [file join $root tests fixtures signoff_figures.txt]]

proc candidate {name} {
    global reference cases
    cedryn::rows::resize $reference [cedryn::rows::read_sizes [file join $cases $name] $reference]
}

# LIMITS OF THE SPECIFICATION
test limits-locked {the bounds of the locked table, by row} -body {
    set limits [cedryn::rows::limits]
    lmap row {tuning_ratio supply_sensitivity ring_current stage_area delay_tempco model_error} {
        dict get $limits $row
    }
} -result {{min 20} {max 10} {max 5} {max 600} {max 1000} {max 30}}

test limits-garbled {a bound that is no number fails} -body {
    cedryn::rows::limits [file join $cases rows_limits_garbled.toml]
} -returnCodes error -match glob -result {*line 4: max is not a number: ten}

test limits-missing {a missing table fails} -body {
    cedryn::rows::limits [file join $cases nokit.toml]
} -returnCodes error -match glob -result {specification table * can't be read}

# SIZES FILES
test sizes-today {the netlist's sizes written as a sizes file come back} -body {
    set sizes [cedryn::rows::read_sizes [file join $cases rows_sizes_today.tcl] $reference]
    list [dict size $sizes] [dict get $sizes XM2A] [dict get $sizes XCLB]
} -result {28 {w 2 l 4} {w 4.5 l 4.5}}

test sizes-missing {a sizes file without a device of the netlist fails} -body {
    cedryn::rows::read_sizes [file join $cases rows_sizes_missing.tcl] $reference
} -returnCodes error -match glob -result {sizes file * has no size for XM2B}

test sizes-extra {a sizes file with a device the netlist does not hold fails} -body {
    cedryn::rows::read_sizes [file join $cases rows_sizes_extra.tcl] $reference
} -returnCodes error -match glob -result {sizes file * sizes XM9A, which the stage netlist does not hold}

test sizes-garbled {a width that is no number fails} -body {
    cedryn::rows::read_sizes [file join $cases rows_sizes_garbled.tcl] $reference
} -returnCodes error -match glob -result {sizes file *: w of XMRPA is not a positive number of microns: 0.42x}

test sizes-short {a length below 0.35 um fails} -body {
    cedryn::rows::read_sizes [file join $cases rows_sizes_short_l.tcl] $reference
} -returnCodes error -match glob -result {sizes file *: XM1A has l = 0.3 um, below 0.35 um}

test sizes-halves {halves of different sizes fail} -body {
    cedryn::rows::read_sizes [file join $cases rows_sizes_halves.tcl] $reference
} -returnCodes error -match glob -result {sizes file *: XM2A and XM2B differ in w; the halves must stay equal}

test sizes-unreadable {a sizes file that is not there fails} -body {
    cedryn::rows::read_sizes [file join $cases nokit.tcl] $reference
} -returnCodes error -match glob -result {sizes file * can't be read}

test sizes-resize {a resized stage carries the new sizes in its roles, latch and load} -body {
    set stage [candidate rows_sizes_m2_wide.tcl]
    list [dict get $stage roles m2 w] [dict get $stage roles m2 params w] [dict get $stage roles m1 w] \
        [dict get $stage load w] [llength [dict get $stage latch]]
} -result {3.0 3 0.5 4.5 10}

# MARGINS
test margin-min-past {a figure just under a min bound has a negative margin} -body {
    list [expr {[cedryn::rows::margin 19.99 {min 20}] < 0}] [expr {[cedryn::rows::margin 20.01 {min 20}] > 0}]
} -result {1 1}

test margin-max-past {a figure just over a max bound has a negative margin} -body {
    list [expr {[cedryn::rows::margin 10.01 {max 10}] < 0}] [expr {[cedryn::rows::margin 9.99 {max 10}] > 0}]
} -result {1 1}

test margin-none {a row without a bound has no margin} -body {
    cedryn::rows::margin 2189 {}
} -result {}

test least-first-order {the least of unequal margins, least in the middle} -body {
    cedryn::rows::least {tt 3.5 ss 1.25 ff 2}
} -result {ss 1.25}

test least-other-order {the least of unequal margins, least first and last} -body {
    list [cedryn::rows::least {ss 1.25 tt 3.5 ff 2}] [cedryn::rows::least {tt 3.5 ff 2 ss -1.25}]
} -result {{ss 1.25} {ss -1.25}}

test least-garbled {a margin that is no number fails} -body {
    cedryn::rows::least {tt 3.5 ss x}
} -returnCodes error -result {margin 'x' at ss is not a number}

test least-empty {no margins fail} -body {
    cedryn::rows::least {}
} -returnCodes error -result {no margins to pick from}

# BOUNDARY BETWEEN MAIN SIZES
# A map at ss of main points at M2 L = 4 um with M1 at 0.5/0.5 um, each {W bound kind},
# in the order given
proc made_map {args} {
    set points [dict create]
    foreach point $args {
        lassign $point width bound kind
        if {$kind eq ""} {set kind found}
        dict set points [cedryn::reset::main_key [list $width 4 0.5 0.5]] mrn \
            [dict create kind $kind w_over_l $bound m2_w $width m2_l 4.0 m1_w 0.5 m1_l 0.5]
    }
    return [dict create points [dict create ss $points]]
}

proc boundary_at {map width} {
    set stage $::reference
    dict set stage roles m2 w $width
    format %.6g [cedryn::rows::boundary $map $stage ss mrn]
}

# Between W/L = 0.02 at M2 W = 1 um and 0.08 at 4 um, 2.5 um lies halfway
test boundary-order {unequal points give the same boundary in either order} -body {
    list [boundary_at [made_map {1.0 0.02} {4.0 0.08}] 2.5] [boundary_at [made_map {4.0 0.08} {1.0 0.02}] 2.5]
} -result {0.05 0.05}

test boundary-neighbours {the boundary comes from the two points either side, whatever their order} -body {
    set map [made_map {2.0 0.05} {4.0 0.09} {1.0 0.02}]
    list [boundary_at $map 1.5] [boundary_at $map 3.0] [boundary_at $map 2.0] [boundary_at $map 4.0]
} -result {0.035 0.07 0.05 0.09}

test boundary-unused-kind {a point past its search bounds only the candidates that use it} -body {
    set map [made_map {1.0 0.02 beyond} {2.0 0.04} {4.0 0.08}]
    list [boundary_at $map 3.0] [catch {boundary_at $map 1.5} problem] $problem
} -result {0.06 1 {the reset map's MRN boundary at ss, main_1x4_m1_0p5x0p5 is beyond, not found}}

test boundary-single {a single point at the candidate's M2 L and M1 must match its W} -body {
    set map [made_map {2.0 0.04}]
    list [boundary_at $map 2.0] [catch {boundary_at $map 2.1} problem] $problem
} -result {0.04 1 {M2 W = 2.1 um lies outside the reset map's main sizes at ss (2 to 2 um at M2 L = 4 um with M1 0.5/0.5 um); map this main size first}}

# MRN MARGIN FROM THE RESET MAP
set map [cedryn::reset::read_map [file join $root design reset_map.tcl]]

test mrn-today {today's stage reads the reset map's own margins} -body {
    lmap corner {ss sf fs} {
        within [cedryn::rows::mrn_margin $map $reference $corner] [dict get $map margins $corner mrn margin] 1e-9
    }
} -result {1 1 1}

# M2 at 3/4 um is a main size of the map, whose MRN boundary at ss is W/L = 0.0589741,
# so MRN at 0.5/0.35 um has 1.42857 / 0.0589741 = 24.2237
test mrn-main-point {a main size of the map reads that point's boundary} -body {
    within [cedryn::rows::mrn_margin $map [candidate rows_sizes_m2_wide.tcl] ss] 24.2237 1e-4
} -result 1

# M2 at 2/8 um has its own point, whose MRN boundary at fs is W/L = 0.0362008, so
# 1.42857 / 0.0362008 = 39.4625
test mrn-other-length {a main size off today's M2 L reads its own point} -body {
    within [cedryn::rows::mrn_margin $map [candidate rows_sizes_m2_long.tcl] fs] 39.4625 1e-4
} -result 1

# M2 at 1.5/4 um with M1 at 1/1 um lies halfway between the points of M2 1/4 and 2/4 um
# with that M1, whose MRN boundaries at ss are W/L = 0.0222216 and 0.0419974, so
# 1.42857 / 0.0321095 = 44.4906
test mrn-between-other-m1 {a main size between two of the map's at M1 1/1 um reads the boundary between them} -body {
    set stage [candidate rows_sizes_m1_large.tcl]
    dict set stage roles m2 w 1.5
    dict set stage roles m2 l 4.0
    within [cedryn::rows::mrn_margin $map $stage ss] 44.4906 1e-4
} -result 1

test mrn-outside-length {an M2 length the map does not cover is refused} -body {
    cedryn::rows::mrn_margin $map [candidate rows_sizes_m2_unmapped.tcl] ss
} -returnCodes error -result {the reset map covers main sizes at ss of M1 0.5/0.5 um with M2 L of 2, 3, 4, 8 um and M1 1/1 um with M2 L of 2, 3, 4, 8 um, not M2 L = 6 um with M1 0.5/0.5 um; map this main size first}

test mrn-outside-m1 {an M1 the map does not cover is refused} -body {
    cedryn::rows::mrn_margin $map [candidate rows_sizes_m1_unmapped.tcl] sf
} -returnCodes error -match glob -result {the reset map covers main sizes at sf of *, not M2 L = 4 um with M1 0.42/0.35 um; map this main size first}

test mrn-outside-width {an M2 wider than the map's widest main size at its L is refused} -body {
    set stage [candidate rows_sizes_m2_wide.tcl]
    dict set stage roles m2 w 5.0
    cedryn::rows::mrn_margin $map $stage ss
} -returnCodes error -result {M2 W = 5 um lies outside the reset map's main sizes at ss (1 to 4 um at M2 L = 4 um with M1 0.5/0.5 um); map this main size first}

test mrn-single-point {an M2 L with one point refuses another W} -body {
    set stage [candidate rows_sizes_m2_long.tcl]
    dict set stage roles m2 w 3.0
    cedryn::rows::mrn_margin $map $stage ss
} -returnCodes error -result {M2 W = 3 um lies outside the reset map's main sizes at ss (2 to 2 um at M2 L = 8 um with M1 0.5/0.5 um); map this main size first}

# MRP MARGIN FROM THE RESET MAP
test mrp-today {today's stage reads the reset map's own MRP margins} -body {
    lmap corner {ss sf fs} {
        within [cedryn::rows::mrp_margin $map $reference $corner] [dict get $map margins $corner mrp margin] 1e-9
    }
} -result {1 1 1}

# At sf the map's MRP boundaries are W/L = 0.184406 at M2 2/4 um and 0.203286 at 3/4 um,
# so MRP at 0.42/2 um has 0.21 / 0.203286 = 1.03303 at 3/4 um and, halfway between,
# 0.21 / 0.193846 = 1.08333 at 2.5/4 um
test mrp-main-point {a main size of the map reads that point's MRP boundary} -body {
    within [cedryn::rows::mrp_margin $map [candidate rows_sizes_m2_wide.tcl] sf] 1.03303 1e-4
} -result 1

test mrp-between {a main size between two of the map's reads the boundary between them} -body {
    set stage [candidate rows_sizes_m2_wide.tcl]
    dict set stage roles m2 w 2.5
    within [cedryn::rows::mrp_margin $map $stage sf] 1.08333 1e-4
} -result 1

# M2 at 1/2 um with M1 at 1/1 um has its own point, whose MRP boundary at sf is
# W/L = 0.178511, so 0.21 / 0.178511 = 1.17640
test mrp-other-m1 {a main size off today's M2 L and M1 reads its own MRP point} -body {
    within [cedryn::rows::mrp_margin $map [candidate rows_sizes_m1_large.tcl] sf] 1.17640 1e-4
} -result 1

test mrp-wide {a wider MRP at L = 2 um is judged by its W/L} -body {
    set stage $reference
    dict set stage roles mrp w 1.0
    within [cedryn::rows::mrp_margin $map $stage sf] [expr {0.5 / 0.184406}] 1e-4
} -result 1

test mrp-not-found {a boundary past the end of the map's search is refused where it is used} -body {
    set changed [dict replace $map points [dict replace [dict get $map points] sf \
        [dict replace [dict get $map points sf] main_3x4_m1_0p5x0p5 [dict replace [dict get $map points sf main_3x4_m1_0p5x0p5] mrp \
            [dict replace [dict get $map points sf main_3x4_m1_0p5x0p5 mrp] kind beyond]]]]]
    set stage [candidate rows_sizes_m2_wide.tcl]
    dict set stage roles m2 w 2.5
    list [within [cedryn::rows::mrp_margin $changed $reference sf] [dict get $map margins sf mrp margin] 1e-9] \
        [catch {cedryn::rows::mrp_margin $changed $stage sf} problem] $problem
} -result {1 1 {the reset map's MRP boundary at sf, main_3x4_m1_0p5x0p5 is beyond, not found}}

# CANDIDATE FITS
test fit-today {the netlist's own sizes give the netlist's own fit back} -body {
    set misses {}
    foreach corner {tt ss ff} {
        set own [cedryn::model::load $corner]
        set fit [cedryn::rows::candidate_fit $corner $reference $reference]
        foreach key {vth_p vth_n kp_p cg1 cg2 qb_charge ileak_qb ileak_q qin sink tail latch} {
            if {$key in {vth_p vth_n}} {
                set pairs [lmap a [dict get $own $key vgs] b [dict get $fit $key vgs] {list $a $b}]
            } elseif {$key in {cg1 cg2}} {
                set pairs [list [list [dict get $own $key total] [dict get $fit $key total]]]
            } elseif {$key eq "qb_charge"} {
                set pairs [lmap a [dict get $own $key charge] b [dict get $fit $key charge] {list $a $b}]
            } elseif {$key eq "sink"} {
                set pairs [lmap a [dict get $own $key ratio] b [dict get $fit $key ratio] {list $a $b}]
            } elseif {$key eq "tail"} {
                set pairs [lmap a [concat {*}[dict get $own $key rise]] b [concat {*}[dict get $fit $key rise]] {list $a $b}]
            } elseif {$key in {qin latch}} {
                set pairs [lmap a [dict values [dict get $own $key]] b [dict values [dict get $fit $key]] {list $a $b}]
            } else {
                set pairs [list [list [dict get $own $key] [dict get $fit $key]]]
            }
            foreach pair $pairs {
                lassign $pair a b
                if {abs($a - $b) > 1e-9 * abs($a) + 1e-24} {lappend misses "$corner $key"; break}
            }
        }
    }
    set misses
} -result {}

# A wider M2 puts more gate on QB and more drive on Q: t_lin grows and the threshold at
# a given current falls
test fit-wide-m2-sense {M2 at 3/4 um against 2/4 um} -body {
    set wide [cedryn::rows::candidate_fit tt $reference [candidate rows_sizes_m2_wide.tcl]]
    set own [cedryn::model::load tt]
    set before [cedryn::model::terms $own 3e-7]
    set after [cedryn::model::terms $wide 3e-7]
    list [expr {[dict get $after t_lin] > [dict get $before t_lin]}] \
        [expr {[dict get $after vth_p] < [dict get $before vth_p]}] \
        [expr {[dict get $wide kp_p] > 1.4 * [dict get $own kp_p]}] \
        [expr {[dict get $wide ileak_q] > [dict get $own ileak_q]}]
} -result {1 1 1 1}

# MRP at 0.42/0.5 um leaks 11.3 nA onto QB at ff, past the sink at 5 nA, the tail's
# lowest current, so that current takes the scale of 15 nA
test tail-leaky-candidate {a candidate with no t_sat at the tail's lowest current takes the nearest scale} -body {
    set stage $reference
    dict set stage roles mrp w 0.42
    dict set stage roles mrp params w 0.42
    dict set stage roles mrp l 0.5
    dict set stage roles mrp params l 0.5
    set fit [cedryn::rows::candidate_fit ff $reference $stage]
    set rise [lindex [dict get $fit tail rise] 0]
    set own [lindex [dict get [cedryn::model::load ff] tail rise] 0]
    set scales [lmap a $rise b $own {format %.6f [expr {$a / $b}]}]
    list [expr {[lindex $scales 0] eq [lindex $scales 1] && [lindex $scales 1] ne [lindex $scales 2]}] \
        [expr {[dict get $fit ileak_qb] > 6e-9 && [dict get $fit ileak_qb] < 15e-9}]
} -result {1 1}

test fit-missing-table {a corner without device tables fails with a message naming it} -setup {
    set folder [makeDirectory rows_root]
    file mkdir [file join $folder design fit]
    file copy [file join $root design fit tt.tcl] [file join $folder design fit tt.tcl]
    set saved $cedryn::root
    set cedryn::root $folder
} -body {
    cedryn::rows::candidate_fit tt $reference $reference
} -cleanup {
    set cedryn::root $saved
    removeDirectory rows_root
} -returnCodes error -result {no device tables for corner tt: design/fit/devices/tt.tcl is missing; run cedryn fit --devices tt}

# FIGURES AGAINST THE SIGN-OFF BENCHES
# Each predicted figure of today's stage against the bench that signs it off, tight
# enough to catch a factor of 2 or a swapped sense. The accuracy table of
# doc/sizing.md holds the errors themselves.
# cedryn rows predicts the sweep at the 1 MHz current, one of the three whose worst is
# the row's figure, so it is held against that sweep
test supply-ss-bench {the supply change at ss against the supply bench's sweep at the 1 MHz current, and its sense} -body {
    set fit [cedryn::rows::candidate_fit ss $reference $reference]
    set supply [cedryn::rows::supply $fit]
    set delays [dict get $supply delays]
    list [expr {abs([dict get $supply figure] - [dict get $signed supply_ss_mid_delay_change_pct]) < 2.5}] \
        [expr {[lindex $delays 0] > [lindex $delays end]}]
} -result {1 1}

# The bench's own figure at the 1 MHz current by hand: (129.045 - 123.313) / 125.250 = 4.5765 %
test supply-ss-hand {the supply bench's figure at the 1 MHz current from its four delays} -body {
    set delays [lmap label {v0p9 v1p0 v1p1 v1p2} {dict get $signed supply_ss_${label}_delay_ns}]
    within [expr {100 * ([tcl::mathfunc::max {*}$delays] - [tcl::mathfunc::min {*}$delays]) / [lindex $delays 1]}] \
        [dict get $signed supply_ss_mid_delay_change_pct] 1e-4
} -result 1

test one-megahertz-tt {the predicted 1 MHz current at tt against the current bench's, within 10 %} -body {
    set fit [cedryn::rows::candidate_fit tt $reference $reference]
    within [cedryn::rows::one_megahertz $fit 1.0] [expr {[dict get $signed current_tt_point_ictrl_na] * 1e-9}] 0.1
} -result 1

test tuning-ff-bench {the tuning ratio at ff against the tuning bench, within 25 %} -body {
    set fit [cedryn::rows::candidate_fit ff $reference $reference]
    within [dict get [cedryn::rows::tuning $fit] figure] [dict get $signed tuning_ff_delay_ratio] 0.25
} -result 1

# DR16 of the design review: MRP at 1/2 um leaks 0.77 nA at ff, 9.6 % of Ictrl,min
test leakage-wide-mrp {the leakage onto QB with MRP at 1/2 um against the review's run} -body {
    set stage $reference
    dict set stage roles mrp w 1.0
    set table [cedryn::devices::load ff]
    within [cedryn::rows::leakage $table $stage ileak_qb] 0.77e-9 0.2
} -result 1

test leakage-ff-fit {the leakage from the device tables against the stage fit's own runs at ff} -body {
    set table [cedryn::devices::load ff]
    set fit [cedryn::model::load ff]
    list [within [cedryn::rows::leakage $table $reference ileak_qb] [dict get $fit ileak_qb] 0.2] \
        [within [cedryn::rows::leakage $table $reference ileak_q] [dict get $fit ileak_q] 0.2]
} -result {1 1}

test leakage-ff-bench {the leakage shares at ff against the leakage bench on the extracted stage, within 20 %} -body {
    set bench [printed [file join $root tests fixtures leakage_ff.txt]]
    set fit [cedryn::rows::candidate_fit ff $reference $reference]
    list [within [expr {100 * [dict get $fit ileak_qb] / 8e-9}] [dict get $bench qb_leak_pct_a] 0.2] \
        [within [expr {100 * [dict get $fit ileak_q] / 8e-9}] [dict get $bench q_leak_pct_a] 0.2]
} -result {1 1}

test tempco-tt-bench {the predicted tempco at tt against the tempco bench, within a factor of 1.5} -body {
    set predicted [cedryn::rows::tempco $reference $reference tt]
    set bench [dict get $signed tempco_tt_ppm_per_c]
    expr {$predicted > $bench / 1.5 && $predicted < $bench * 1.5}
} -result 1

# COMMAND LINE
proc rows_output {args} {
    global root
    set lines [split [string trim [exec tclsh [file join $root bin cedryn] rows {*}$args]] \n]
    return [lmap line $lines {if {[string index $line 0] eq "#"} continue; set line}]
}

test cli-mrp {the MRP margin prints a figure at ss, sf and fs} -body {
    set rows {}
    foreach line [rows_output] {
        if {[lindex $line 0] eq "mrp_margin" && [lindex $line 3] eq "x"} {
            lappend rows [lindex $line 1] [format %.3g [lindex $line 2]]
        }
    }
    set rows
} -result {ss 2.14 sf 1.71 fs 4.99}

test cli-ring-current {the ring current prints a number in uA at tt, ss and ff, and the fight's share} -body {
    set rows {}
    foreach line [rows_output] {
        if {[lindex $line 0] eq "ring_current" && [llength $line] == 8} {
            lappend rows [list [lindex $line 1] [string is double -strict [lindex $line 2]] [lrange $line 3 4]]
        }
    }
    set output [exec tclsh [file join $root bin cedryn] rows]
    list $rows [regexp {# share of the ring current that flows while two devices fight: tt [0-9.]+ %, ss [0-9.]+ %, ff [0-9.]+ %} $output]
} -result {{{tt 1 {uA <=5}} {ss 1 {uA <=5}} {ff 1 {uA <=5}}} 1}

test cli-every-row {every row of the prediction at its corners} -body {
    set seen {}
    foreach line [rows_output] {
        if {[llength $line] >= 4 && [lindex $line 0] ne "row"} {lappend seen "[lindex $line 0] [lindex $line 1]"}
    }
    lsort -unique $seen
} -result {{delay_tempco tt} {leakage_q ff} {leakage_qb ff} {mrn_margin fs} {mrn_margin sf} {mrn_margin ss} {mrp_margin fs} {mrp_margin sf} {mrp_margin ss} {ring_current ff} {ring_current ss} {ring_current tt} {stage_area -} {supply_sensitivity ff} {supply_sensitivity ss} {supply_sensitivity tt} {tuning_ratio ff} {tuning_ratio ss} {tuning_ratio tt}}

test cli-sizes-today {a sizes file of the netlist's sizes prints the netlist's rows} -body {
    expr {[rows_output] eq [rows_output --sizes [file join $cases rows_sizes_today.tcl]]}
} -result 1

test cli-outside-map {a candidate the reset map does not cover is refused with a message} -body {
    exec tclsh [file join $root bin cedryn] rows --sizes [file join $cases rows_sizes_m2_unmapped.tcl]
} -returnCodes error -match glob -result {*map this main size first*}

test cli-usage {rows with a stray argument fails with its usage} -body {
    exec tclsh [file join $root bin cedryn] rows --size x
} -returnCodes error -match glob -result {*usage: cedryn rows \[--sizes FILE\]*}

cleanupTests
