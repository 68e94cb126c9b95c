package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root cedryn]
package require cedryn::size
set cases [file join $root tests cases]
set scratch [file join $root build tests size]
file delete -force $scratch
file mkdir $scratch

set reference [cedryn::stage [file join $root cells thyristor_stage.spice]]
set own [dict get $reference sizes]
set limits [dict merge [cedryn::rows::limits] $cedryn::rows::own_limits]
set targets $cedryn::rows::targets
set errors [cedryn::size::errors [file join $root doc sizing.md]]
# The same rows and corners with no error, so a target alone decides
set no_errors [dict map {row corners} $errors {dict map {corner error} $corners {dict replace $error value 0.0}}]

proc size_read {path} {
    set sizes [dict create]
    set cells [netlist::read $path]
    foreach device [dict get $cells [lindex [dict keys $cells] 0] devices] {
        dict set sizes [dict get $device name] [list [cedryn::number [dict get $device w]] [cedryn::number [dict get $device l]]]
    }
    return $sizes
}

proc size_entry {index area current tempco {refused ""}} {
    set entry [dict create index $index picks [list m2 $index] \
        figures [dict create stage_area [dict create - $area] ring_current [dict create ff $current] \
            delay_tempco [dict create tt $tempco]]]
    if {$refused ne ""} {dict set entry refused $refused}
    return $entry
}

proc size_indices {entries} {lmap entry $entries {dict get $entry index}}

# THE GRID
test grid-count {the grid's candidates are the product of its values} -body {
    cedryn::size::count $cedryn::size::grid
} -result 3840

test grid-ends {the first and last candidate take the first and last value of every role} -body {
    set grid $cedryn::size::grid
    set last [expr {[cedryn::size::count $grid] - 1}]
    list [cedryn::size::candidate $grid 0] [cedryn::size::candidate $grid $last]
} -result {{m2 {1 2} m1 {0.5 0.5} load {2 2} mrp {0.42 2} mrn {0.42 0.35} mcs {2 4} latch {1 0.35 0.42 0.35}} {m2 {3 4} m1 {1 1} load {5 5} mrp {0.42 4} mrn {0.5 0.35} mcs {3 5} latch {1.5 0.35 0.42 0.5}}}

test grid-past {an index past the grid fails} -body {
    cedryn::size::candidate $cedryn::size::grid 3840
} -returnCodes error -result {candidate 3840 lies past the grid's 3840}

test grid-no-pfet-055 {no pfet of the grid sits at W = 0.55 um} -body {
    set widths {}
    foreach role {m2 mrp} {foreach pair [dict get $cedryn::size::grid $role] {lappend widths [lindex $pair 0]}}
    foreach pair [dict get $cedryn::size::grid latch] {lappend widths [lindex $pair 0]}
    expr {0.55 in $widths}
} -result 0

test grid-mapped {every main size of the grid, M2 with M1, is a main size of the reset map} -body {
    set missing {}
    foreach m2 [dict get $cedryn::size::grid m2] {
        foreach m1 [dict get $cedryn::size::grid m1] {
            set found 0
            foreach size $cedryn::reset::main_sizes {
                if {[cedryn::reset::same_size $size [concat $m2 $m1]]} {set found 1}
            }
            if {!$found} {lappend missing "M2 [join $m2 /] M1 [join $m1 /]"}
        }
    }
    set missing
} -result {}

test sizes-halves {a candidate sizes both halves and every NOR device of a type alike} -body {
    set sizes [cedryn::size::sizes $own {m2 {3 4} latch {2 0.35 0.42 0.5}}]
    list [dict get $sizes XM2A] [dict get $sizes XM2B] [dict get $sizes XNOR3P2] [dict get $sizes XNOR2N1] \
        [dict get $sizes XM1A]
} -result {{w 3 l 4} {w 3 l 4} {w 2 l 0.35} {w 0.42 l 0.5} {w 0.5 l 0.5}}

test sizes-unknown-role {a role of the grid with no instances fails} -body {
    cedryn::size::sizes $own {m3 {1 1}}
} -returnCodes error -result {the grid's role m3 names no instances}

test extremes {the least and the largest candidate by gate area at every role} -body {
    list [cedryn::size::extreme $cedryn::size::grid least] [cedryn::size::extreme $cedryn::size::grid most]
} -result {{m2 {1 2} m1 {0.5 0.5} load {2 2} mrp {0.42 2} mrn {0.42 0.35} mcs {2 4} latch {1 0.35 0.42 0.35}} {m2 {2 8} m1 {1 1} load {5 5} mrp {1 2} mrn {0.5 0.35} mcs {3 5} latch {2 0.35 0.42 0.35}}}

# LIBRARY CELLS
test library-netlists {the min and max cells hold the grid's extremes and the netlist's own other sizes} -body {
    set problems {}
    foreach {cell which} $cedryn::size::library {
        set picks [cedryn::size::extreme $cedryn::size::grid $which]
        set wanted [cedryn::size::sizes $own $picks]
        set path [file join $scratch $cell.spice]
        cedryn::size::library_netlist [file join $root cells thyristor_stage.spice] $path $cell $wanted
        set cells [netlist::read $path]
        if {[dict keys $cells] ne [list $cell]} {lappend problems "$cell: cells [dict keys $cells]"}
        dict for {name size} [size_read $path] {
            if {$size ne [list [cedryn::number [dict get $wanted $name w]] [cedryn::number [dict get $wanted $name l]]]} {
                lappend problems "$cell $name $size"
            }
        }
    }
    set problems
} -result {}

test library-committed {the committed min and max netlists are what cedryn size writes} -body {
    set problems {}
    foreach {cell which} $cedryn::size::library {
        set path [file join $scratch $cell.spice]
        cedryn::size::library_netlist [file join $root cells thyristor_stage.spice] $path $cell \
            [cedryn::size::sizes $own [cedryn::size::extreme $cedryn::size::grid $which]]
        set handles [list [open $path] [open [file join $root cells $cell.spice]]]
        lassign [lmap handle $handles {read $handle}] made committed
        foreach handle $handles {close $handle}
        if {$made ne $committed} {lappend problems $cell}
    }
    set problems
} -result {}

# MEASURED ERRORS
test errors-read {the accuracy table gives each row's error as a share or as points} -body {
    set errors [cedryn::size::errors [file join $cases size_accuracy_today.md]]
    list [dict get $errors tuning_ratio ff] [dict get $errors supply_sensitivity ss] \
        [dict get $errors ring_current ss] [dict get $errors mrp_margin sf] [dict get $errors stage_area -]
} -result {{kind share value 0.07200000000000001} {kind points value 0.89} {kind share value 0.073} {kind none value 0.0} {kind share value 0.0}}

test errors-missing-file {a missing note fails} -body {
    cedryn::size::errors [file join $cases nokit.md]
} -returnCodes error -match glob -result {the sizing note * can't be read*}

test errors-no-table {a note without the accuracy table fails} -body {
    cedryn::size::errors [file join $root doc budget.md]
} -returnCodes error -match glob -result {* holds no accuracy table*}

test errors-garbled {an error that is neither a share nor points fails} -body {
    cedryn::size::errors [file join $cases size_accuracy_garbled.md]
} -returnCodes error -match glob -result {*line 6: the error of tuning_ratio at ss is not a share or points: about five %}

test errors-blank {a signed-off figure without its error fails} -body {
    cedryn::size::errors [file join $cases size_accuracy_no_error.md]
} -returnCodes error -match glob -result {*ring_current at tt has a signed-off figure and no error}

test errors-short-row {a row with a cell missing fails} -body {
    cedryn::size::errors [file join $cases size_accuracy_short.md]
} -returnCodes error -match glob -result {*line 5: not a row of the accuracy table*}

test errors-worst {the largest error of a row over every table is kept, in either order of the tables} -body {
    lmap name {size_accuracy_two.md size_accuracy_two_reversed.md} {
        set errors_read [cedryn::size::errors [file join $cases $name]]
        list [dict get $errors_read tuning_ratio ss value] [dict get $errors_read supply_sensitivity ss value]
    }
} -result {{0.545 0.89} {0.545 0.89}}

test errors-kinds {one row's error as a share in one table and in points in another fails} -body {
    cedryn::size::errors [file join $cases size_accuracy_kinds.md]
} -returnCodes error -match glob -result {*the error of ring_current at tt is given in points here and in share above}

test errors-absent-corner {a row without an error at a corner fails when judged there} -body {
    cedryn::size::error_at $errors tuning_ratio sf 30
} -returnCodes error -result {the accuracy table holds no error of tuning_ratio at sf}

# DESIGN TARGETS
# Each row just past its target is refused, just inside it is passed
foreach {row corner past inside} {
    tuning_ratio tt 21.999 22.001
    tuning_ratio ff 21.999 22.001
    supply_sensitivity ss 7.001 6.999
    ring_current ff 4.001 3.999
    leakage_qb ff 10.001 9.98
    leakage_q ff 10.001 9.98
    mrn_margin fs 1.499 1.501
    mrp_margin sf 1.499 1.501
    stage_area - 540.01 539.99
} {
    test target-$row-$corner "$row at $corner just past its design target is refused, just inside is passed" -body {
        list [cedryn::size::judge $row $corner $past $limits $targets $no_errors] \
            [cedryn::size::judge $row $corner $inside $limits $targets $no_errors]
    } -result [list [list $row $corner target] {}]
}

test target-stretch {the stretch tempco row has no target and refuses nothing} -body {
    cedryn::size::judge delay_tempco tt 5000 $limits $targets $errors
} -result {}

test target-missing {a row without a design target fails} -body {
    cedryn::size::judge tuning_ratio tt 30 $limits [dict remove $targets tuning_ratio] $errors
} -returnCodes error -result {no design target for tuning_ratio}

test target-garbled {a figure that is no number fails} -body {
    cedryn::size::judge ring_current tt nan $limits $targets $errors
} -returnCodes error -result {ring_current at tt is not a number: nan}

# ERROR GUARD
# A margin to the limit no larger than the measured error is refused
test guard-share {a margin just under a share of error is refused, just over passes} -body {
    set wide [dict replace $errors tuning_ratio [dict create ff {kind share value 0.1}]]
    # 22.2 is 2.2 over the limit and 2.22 is its error; 22.3 is 2.3 over against 2.23
    list [cedryn::size::judge tuning_ratio ff 22.2 $limits $targets $wide] \
        [cedryn::size::judge tuning_ratio ff 22.3 $limits $targets $wide]
} -result {{tuning_ratio ff guard} {}}

test guard-points {a margin just under an error in points is refused, just over passes} -body {
    set wide [dict replace $errors supply_sensitivity [dict create tt {kind points value 3.1}]]
    list [cedryn::size::judge supply_sensitivity tt 6.95 $limits $targets $wide] \
        [cedryn::size::judge supply_sensitivity tt 6.85 $limits $targets $wide]
} -result {{supply_sensitivity tt guard} {}}

test guard-measured {the table's own leakage error refuses a share 0.005 points under the bound} -body {
    list [cedryn::size::judge leakage_qb ff 9.995 $limits $targets $errors] \
        [cedryn::size::judge leakage_qb ff 9.985 $limits $targets $errors]
} -result {{leakage_qb ff guard} {}}

# CHOICE
foreach {objective expected} {area {3 1} current {2 3} tempco {1 2}} {
    test choose-$objective "the least $objective of unequal candidates wins in either order" -body {
        set entries [list [size_entry 1 410 2.5 1500] [size_entry 2 430 1.9 1700] [size_entry 3 400 2.2 1800] \
            [size_entry 4 390 1.5 1200 {ring_current tt target}]]
        list [size_indices [cedryn::size::choose $entries $objective]] \
            [size_indices [cedryn::size::choose [lreverse $entries] $objective]]
    } -result [list $expected $expected]
}

test choose-equal {between equal objectives the grid's order decides} -body {
    set entries [list [size_entry 7 400 2 1500] [size_entry 5 400 2 1500] [size_entry 6 400 2 1500]]
    list [size_indices [cedryn::size::choose $entries area]] [size_indices [cedryn::size::choose [lreverse $entries] area]]
} -result {{5 6} {5 6}}

test choose-none {no passing candidate gives no choice} -body {
    cedryn::size::choose [list [size_entry 1 400 2 1500 {stage_area - target}]] area
} -result {}

test choose-objective {an unknown objective fails} -body {
    cedryn::size::search [dict create grid {}] power
} -returnCodes error -match glob -result {objective power is none of area, current, tempco}

# THE SEARCH ON A SMALL GRID
test errors-note {the sizing note's own tables read, each row and corner at least today's error} -body {
    set today [cedryn::size::errors [file join $cases size_accuracy_today.md]]
    set smaller {}
    dict for {row corners} $today {
        dict for {corner error} $corners {
            if {[dict get $errors $row $corner value] < [dict get $error value]} {lappend smaller "$row $corner"}
        }
    }
    set smaller
} -result {}

test search-small {the search over a small grid picks the least area that passes and names its refusals} -body {
    set context [cedryn::size::context $root]
    dict set context errors [cedryn::size::errors [file join $cases size_accuracy_today.md]]
    dict set context grid {
        m2 {{2 4}} m1 {{0.5 0.5} {0.7 0.7}} load {{2 2} {3.7 3.7}} mrp {{0.42 2} {1 2}}
        mrn {{0.5 0.35}} mcs {{2 4}} latch {{1.5 0.35 0.42 0.35}}
    }
    cedryn::size::memoize
    set failed [catch {cedryn::size::search $context area} result]
    cedryn::size::forget
    if {$failed} {error $result}
    list [lmap entry [dict get $result chosen] {cedryn::size::text [dict get $entry picks]}] \
        [dict get $result refusals]
} -result {{{M2 2/4, M1 0.5/0.5, CL 2/2, MRP 1/2, MRN 0.5/0.35, MCS 2/4, latch 1.5/0.35 + 0.42/0.35} {M2 2/4, M1 0.5/0.5, CL 3.7/3.7, MRP 1/2, MRN 0.5/0.35, MCS 2/4, latch 1.5/0.35 + 0.42/0.35}} {{mrp_margin ss target} 2 {reset - unjudged} 4}}

test search-today {the netlist's own stage is judged first, so today's figures come back} -body {
    set context [cedryn::size::context $root]
    set today [cedryn::size::today $context]
    list [format %.4f [dict get $today ring_current tt]] [format %.2f [dict get $today stage_area -]] \
        [format %.4f [dict get $today mrp_margin sf]]
} -result {1.9896 449.49 1.7082}

test search-no-map {a missing reset map fails the search's set-up} -body {
    set kept $cedryn::rows::reset_map
    set cedryn::rows::reset_map tests/cases/nokit_map.tcl
    set failed [catch {cedryn::size::context $root} problem]
    set cedryn::rows::reset_map $kept
    list $failed $problem
} -match glob -result {1 {*nokit_map.tcl can't be read; cedryn resetmap writes it}}

test search-garbled-map {a reset map that does not source fails the search's set-up} -body {
    set kept $cedryn::rows::reset_map
    set cedryn::rows::reset_map tests/cases/size_map_garbled.tcl
    set failed [catch {cedryn::size::context $root} problem]
    set cedryn::rows::reset_map $kept
    list $failed $problem
} -match glob -result {1 {*size_map_garbled.tcl does not source cleanly*}}

foreach {name folder expected} {
    missing tests/cases/nokit_tables {*no device tables for corner ff*}
    garbled tests/cases/size_tables {*size_tables/ff.tcl has no temp}
} {
    test search-tables-$name "$name device tables fail the search rather than refusing every candidate" -body {
        set context [cedryn::size::context $root]
        set kept $cedryn::devices::table_folder
        set cedryn::devices::table_folder $folder
        set failed [catch {cedryn::size::today $context} problem]
        set cedryn::devices::table_folder $kept
        list $failed $problem
    } -match glob -result [list 1 $expected]
}

# APPLY
test apply-only-sizes {--apply changes only the w and l values of the netlist} -body {
    set path [file join $scratch applied.spice]
    file copy -force [file join $root cells thyristor_stage.spice] $path
    set picks {m2 {2.5 3} m1 {1 1} load {5 5} mrp {0.63 2} mrn {0.42 0.35} mcs {3 5} latch {2 0.35 0.42 0.5}}
    set wanted [cedryn::size::sizes $own $picks]
    cedryn::size::apply $path $wanted
    set handles [list [open [file join $root cells thyristor_stage.spice]] [open $path]]
    lassign [lmap handle $handles {split [read $handle] \n}] before after
    foreach handle $handles {close $handle}
    set changed {}
    foreach old $before new $after {
        set mask {{w=\S+} w= {l=\S+} l= {\s+} " "}
        set masked [lmap line [list $old $new] {
            foreach {pattern with} $mask {regsub -all $pattern $line $with line}
            set line
        }]
        if {[lindex $masked 0] ne [lindex $masked 1]} {lappend changed $old}
    }
    set read [size_read $path]
    set wrong [lmap name [dict keys $wanted] {
        if {[dict get $read $name] eq [list [cedryn::number [dict get $wanted $name w]] [cedryn::number [dict get $wanted $name l]]]} continue
        set name
    }]
    list [llength $before] [llength $after] $changed $wrong
} -result {40 40 {} {}}

test apply-missing-device {sizes of a device the netlist does not hold fail} -body {
    set path [file join $scratch applied.spice]
    file copy -force [file join $root cells thyristor_stage.spice] $path
    cedryn::size::apply $path {XM9A {w 1 l 1}}
} -returnCodes error -match glob -result {*holds no line of XM9A}

# THE SECTION OF THE SIZING NOTE
test section-replaced {a second search replaces the section of the first} -body {
    set path [file join $scratch note.md]
    set handle [open $path w]
    puts $handle "# Sizing\n\nText."
    close $handle
    cedryn::size::write_section $path [list $cedryn::size::note_start one $cedryn::size::note_end]
    cedryn::size::write_section $path [list $cedryn::size::note_start two $cedryn::size::note_end]
    set handle [open $path]
    set text [read $handle]
    close $handle
    list [string first one $text] [regexp -all two $text] [regexp -all {<!-- written by cedryn size} $text]
} -result {-1 1 1}

test section-broken {a note with only one marker fails} -body {
    set path [file join $scratch broken.md]
    set handle [open $path w]
    puts $handle "# Sizing\n$cedryn::size::note_start\nText."
    close $handle
    cedryn::size::write_section $path {x}
} -returnCodes error -match glob -result {*holds a broken section of cedryn size}

cleanupTests
