namespace eval cedryn::size {
    # THE GRID
    # W and L in um. Both halves take one size, and every NOR device of a type one
    # size. MRP widens at L = 2 um and lengthens at W = 0.42 um, and no pfet sits at
    # W = 0.55 um, which the kit refuses at ff (DR16). CL has no empty value, because
    # --apply rewrites only sizes and a stage without its load missed the supply row.
    variable grid {
        m2    {{1 2} {1 4} {2 4} {2 8} {2.5 3} {3 4}}
        m1    {{0.5 0.5} {1 1}}
        load  {{2 2} {3 3} {4.5 4.5} {5 5}}
        mrp   {{0.42 2} {0.63 2} {1 2} {0.42 3} {0.42 4}}
        mrn   {{0.42 0.35} {0.5 0.35}}
        mcs   {{2 4} {3 5}}
        latch {{1 0.35 0.42 0.35} {1.5 0.35 0.42 0.35} {2 0.35 0.42 0.35} {1.5 0.35 0.42 0.5}}
    }
    variable instances {
        m2    {XM2A XM2B}
        m1    {XM1A XM1B}
        load  {XCLA XCLB}
        mrp   {XMRPA XMRPB}
        mrn   {XMRNA XMRNB}
        mcs   {XMCSA XMCSB}
        latch_p {XNOR3P1 XNOR3P2 XNOR3P3 XNOR2P1 XNOR2P2}
        latch_n {XNOR3N1 XNOR3N2 XNOR3N3 XNOR2N1 XNOR2N2}
    }

    # Objective row and corner of each objective
    variable objectives {
        area    {stage_area -}
        current {ring_current ff}
        tempco  {delay_tempco tt}
    }
    variable binding {tt ss ff}
    # The corners in the order a candidate is judged in full: ss first, where the supply
    # row's guard refuses most, so a refused candidate is not judged at tt before it
    variable judging {ss tt ff}
    variable library {thyristor_stage_min least thyristor_stage_max most}
    variable design_file design/size.tcl
    variable note_file doc/sizing.md
    variable accuracy_header {| row | corner | predicted | signed off | error | design target for the error |}
    variable note_start {<!-- written by cedryn size; run it again rather than editing this section -->}
    variable note_end {<!-- end of the section written by cedryn size -->}

    # Rows of the accuracy table that carry a row's error, by their label there
    variable accuracy_rows {
        tuning_ratio tuning_ratio
        supply_sensitivity supply_sensitivity
        ring_current ring_current
        {net leakage onto QB, share of Ictrl,min} leakage_qb
        {net leakage into Q, share of Ictrl,min} leakage_q
        {MRN margin} mrn_margin
        {MRP margin under the 2 % period rule} mrp_margin
        stage_area stage_area
    }
}

# CANDIDATES
proc cedryn::size::count {grid} {
    set count 1
    dict for {role values} $grid {set count [expr {$count * [llength $values]}]}
    return $count
}

# The candidate at index, the last role of the grid running fastest
proc cedryn::size::candidate {grid index} {
    set picks {}
    set rest $index
    foreach role [lreverse [dict keys $grid]] {
        set values [dict get $grid $role]
        set picks [linsert $picks 0 $role [lindex $values [expr {$rest % [llength $values]}]]]
        set rest [expr {$rest / [llength $values]}]
    }
    if {$rest != 0} {error "candidate $index lies past the grid's [cedryn::size::count $grid]"}
    return $picks
}

# Instance sizes of a candidate, {w W l L} by instance name, over the netlist's own
proc cedryn::size::sizes {own picks} {
    variable instances
    set sizes $own
    dict for {role value} $picks {
        if {$role eq "latch"} {
            lassign $value pw pl nw nl
            set groups [list latch_p [list $pw $pl] latch_n [list $nw $nl]]
        } else {
            set groups [list $role $value]
        }
        foreach {group size} $groups {
            if {![dict exists $instances $group]} {error "the grid's role $group names no instances"}
            if {[llength $size] != 2} {error "size '$size' of $group is not a W and an L"}
            foreach name [dict get $instances $group] {
                if {![dict exists $own $name]} {error "the stage netlist holds no $name for $group"}
                dict set sizes $name [dict create w [lindex $size 0] l [lindex $size 1]]
            }
        }
    }
    return $sizes
}

# The smallest and the largest value of every role, by gate area
proc cedryn::size::extreme {grid which} {
    set picks {}
    dict for {role values} $grid {
        set ranked [lsort -real -index 0 [lmap value $values {
            set area 0.0
            foreach {w l} $value {set area [expr {$area + $w * $l}]}
            list $area $value
        }]]
        set pick [expr {$which eq "least" ? [lindex $ranked 0 1] : [lindex $ranked end 1]}]
        dict set picks $role $pick
    }
    return $picks
}

proc cedryn::size::text {picks} {
    set parts {}
    dict for {role value} $picks {
        if {$role eq "latch"} {
            lassign $value pw pl nw nl
            lappend parts "latch [cedryn::number $pw]/[cedryn::number $pl] + [cedryn::number $nw]/[cedryn::number $nl]"
        } else {
            set label [expr {$role eq "load" ? "CL" : [string toupper $role]}]
            lappend parts "$label [cedryn::number [lindex $value 0]]/[cedryn::number [lindex $value 1]]"
        }
    }
    return [join $parts ", "]
}

# MEASURED ERRORS
# The error of each row at each corner: a share of the figure (kind share) or points
# of the figure's own unit (kind points). A row that has no signed-off figure has kind
# none. Every table of the sizing note under the accuracy table's header counts, the
# accuracy table of today's stage and the table of each signed-off candidate, and the
# largest error of a row and corner over them is kept.
proc cedryn::size::errors {path} {
    variable accuracy_header
    variable accuracy_rows
    if {![file readable $path]} {error "the sizing note $path can't be read; it holds the accuracy table"}
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set starts [lsearch -all -exact $lines $accuracy_header]
    if {[llength $starts] == 0} {error "$path holds no accuracy table (its header line is missing)"}
    set errors [dict create]
    foreach start $starts {
        set number [expr {$start + 2}]
        foreach line [lrange $lines [expr {$start + 2}] end] {
            incr number
            if {[string trim $line] eq ""} break
            set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
            if {[string index $line 0] ne "|" || [llength $cells] != 6} {
                error "$path line $number: not a row of the accuracy table: $line"
            }
            lassign $cells label corner predicted signed text
            if {![dict exists $accuracy_rows $label]} continue
            set row [dict get $accuracy_rows $label]
            if {$corner eq ""} {set corner -}
            if {$text eq ""} {
                if {![string match "no sign-off figure*" $signed]} {
                    error "$path line $number: $label at $corner has a signed-off figure and no error"
                }
                set error {kind none value 0.0}
            } elseif {[regexp {^([-+]?[0-9.]+) %$} $text -> value] && [string is double -strict $value]} {
                set error [dict create kind share value [expr {abs($value) / 100.0}]]
            } elseif {[regexp {^([-+]?[0-9.]+) points$} $text -> value] && [string is double -strict $value]} {
                set error [dict create kind points value [expr {abs($value)}]]
            } else {
                error "$path line $number: the error of $label at $corner is not a share or points: $text"
            }
            if {[dict exists $errors $row $corner]} {
                set kept [dict get $errors $row $corner]
                if {[dict get $kept kind] eq "none"} {
                    # a signed-off error replaces the lack of one
                } elseif {[dict get $error kind] eq "none"} {
                    set error $kept
                } elseif {[dict get $kept kind] ne [dict get $error kind]} {
                    error "$path line $number: the error of $label at $corner is given in\
                        [dict get $error kind] here and in [dict get $kept kind] above"
                } elseif {[dict get $kept value] >= [dict get $error value]} {
                    set error $kept
                }
            }
            dict set errors $row $corner $error
        }
    }
    return $errors
}

# The error in the row's own unit at a figure
proc cedryn::size::error_at {errors row corner figure} {
    if {![dict exists $errors $row $corner]} {
        error "the accuracy table holds no error of $row at $corner"
    }
    set error [dict get $errors $row $corner]
    switch -- [dict get $error kind] {
        share {return [expr {[dict get $error value] * abs($figure)}]}
        points {return [dict get $error value]}
        none {return ""}
    }
    error "error kind [dict get $error kind] of $row at $corner is none of share, points or none"
}

# JUDGING
# A figure passes when it meets its design target and its margin to the limit is
# larger than the measured error. Returns "" or the reason it is refused.
proc cedryn::size::judge {row corner figure limits targets errors} {
    if {![string is double -strict $figure] || [string match -nocase *nan* $figure]} {
        error "$row at $corner is not a number: $figure"
    }
    if {![dict exists $targets $row]} {error "no design target for $row"}
    set target [dict get $targets $row]
    # A stretch row has no design target and is reported only
    if {[llength $target] == 0} {return ""}
    if {[cedryn::rows::margin $figure $target] < 0} {
        return [list $row $corner target]
    }
    if {![dict exists $limits $row]} {error "no limit for $row"}
    set limit [dict get $limits $row]
    if {[llength $limit] == 0} {return ""}
    set error [cedryn::size::error_at $errors $row $corner $figure]
    if {$error eq ""} {return ""}
    if {[cedryn::rows::margin $figure $limit] <= $error} {
        return [list $row $corner guard]
    }
    return ""
}

proc cedryn::size::judge_all {figures rows limits targets errors} {
    foreach row $rows {
        if {![dict exists $figures $row]} continue
        dict for {corner figure} [dict get $figures $row] {
            set reason [cedryn::size::judge $row $corner $figure $limits $targets $errors]
            if {$reason ne ""} {return $reason}
        }
    }
    return ""
}

# STAGES OF A CANDIDATE
# The cheap rows go first, so most candidates are refused before a fit is moved
proc cedryn::size::reset_rows {map stage} {
    set figures [dict create]
    foreach corner $cedryn::rows::reset_corners {
        dict set figures mrn_margin $corner [cedryn::rows::mrn_margin $map $stage $corner]
        dict set figures mrp_margin $corner [cedryn::rows::mrp_margin $map $stage $corner]
    }
    return $figures
}

proc cedryn::size::leakage_rows {reference stage} {
    set corner $cedryn::rows::leakage_corner
    set fit [cedryn::model::load $corner]
    set table [cedryn::devices::load $corner]
    lassign $cedryn::ring::range lowest
    set figures [dict create]
    foreach key {qb q} {
        set leak [expr {[dict get $fit ileak_$key] + [cedryn::rows::leakage $table $stage ileak_$key]
            - [cedryn::rows::leakage $table $reference ileak_$key]}]
        dict set figures leakage_$key $corner [expr {100.0 * max(0.0, $leak) / $lowest}]
    }
    return $figures
}

proc cedryn::size::area_rows {cells sizes} {
    set pairs [dict map {name size} $sizes {list [dict get $size w] [dict get $size l]}]
    return [dict create stage_area [dict create - [dict get [cedryn::area::stage [cedryn::area::resize $cells $pairs]] area]]]
}

proc cedryn::size::corner_rows {reference stage corner} {
    set fit [cedryn::rows::candidate_fit $corner $reference $stage]
    set figures [dict create]
    dict set figures tuning_ratio $corner [dict get [cedryn::rows::tuning $fit] figure]
    dict set figures supply_sensitivity $corner [dict get [cedryn::rows::supply $fit] figure]
    dict set figures ring_current $corner [dict get [cedryn::rows::ring_current $reference $stage $corner $fit] figure]
    return $figures
}

proc cedryn::size::merge {figures more} {
    dict for {row corners} $more {
        dict for {corner figure} $corners {dict set figures $row $corner $figure}
    }
    return $figures
}

# SEARCH STATE
# Each candidate carries its index, picks, stage, figures and, once refused, the reason
proc cedryn::size::figures {context stage stage_name} {
    set reference [dict get $context reference]
    switch -- $stage_name {
        reset {return [cedryn::size::reset_rows [dict get $context map] $stage]}
        leakage {return [cedryn::size::leakage_rows $reference $stage]}
        area {return [cedryn::size::area_rows [dict get $context cells] [dict get $stage sizes]]}
        tempco {return [dict create delay_tempco [dict create tt [cedryn::rows::tempco $reference $stage tt]]]}
    }
    return [cedryn::size::corner_rows $reference $stage $stage_name]
}

proc cedryn::size::step {context entry stage_name} {
    if {[dict exists $entry refused]} {return $entry}
    # A size the map, the tables or the layout scripts can't judge is refused with the
    # reason, never passed
    if {[catch {cedryn::size::figures $context [dict get $entry stage] $stage_name} more]} {
        dict set entry refused [list $stage_name - unjudged]
        dict set entry problem $more
        return $entry
    }
    dict set entry figures [cedryn::size::merge [dict get $entry figures] $more]
    set reason [cedryn::size::judge_all $more [dict keys $more] [dict get $context limits] \
        [dict get $context targets] [dict get $context errors]]
    if {$reason ne ""} {dict set entry refused $reason}
    return $entry
}

# The netlist's own stage goes through every stage first, outside the catch of step,
# so a missing or garbled input fails the search instead of refusing every candidate
proc cedryn::size::today {context} {
    variable binding
    set stage [dict get $context reference]
    set figures [dict create]
    foreach stage_name [concat {reset leakage area} $binding tempco] {
        set figures [cedryn::size::merge $figures [cedryn::size::figures $context $stage $stage_name]]
    }
    return $figures
}

proc cedryn::size::objective_of {entry objective} {
    variable objectives
    lassign [dict get $objectives $objective] row corner
    return [dict get $entry figures $row $corner]
}

# The candidates sorted by their objective, the grid's order between equal ones
proc cedryn::size::ranked {entries objective} {
    set keyed [lmap entry $entries {
        list [cedryn::size::objective_of $entry $objective] [dict get $entry index] $entry
    }]
    return [lmap item [lsort -real -index 0 [lsort -integer -index 1 $keyed]] {lindex $item 2}]
}

# The first two of ranked candidates that pass every stage in stages
proc cedryn::size::first_two {context ranked stages} {
    set passed {}
    set judged {}
    foreach entry $ranked {
        foreach stage_name $stages {set entry [cedryn::size::step $context $entry $stage_name]}
        lappend judged $entry
        if {![dict exists $entry refused]} {
            lappend passed $entry
            if {[llength $passed] == 2} break
        }
    }
    return [list $passed $judged]
}

# The pick of the objective among evaluated candidates that passed: the least
# objective, the grid's order between equal ones
proc cedryn::size::choose {entries objective} {
    set passing [lmap entry $entries {
        if {[dict exists $entry refused]} continue
        set entry
    }]
    if {[llength $passing] == 0} {return {}}
    return [lrange [cedryn::size::ranked $passing $objective] 0 1]
}

proc cedryn::size::progress {text} {
    puts "# cedryn size: $text"
    flush stdout
}

# THE SEARCH
proc cedryn::size::search {context objective} {
    variable objectives
    variable judging
    if {![dict exists $objectives $objective]} {
        error "objective $objective is none of [join [dict keys $objectives] {, }]"
    }
    set grid [dict get $context grid]
    set total [cedryn::size::count $grid]
    set reference [dict get $context reference]
    set own [dict get $reference sizes]
    set started [clock milliseconds]
    set today [cedryn::size::today $context]
    set entries {}
    for {set index 0} {$index < $total} {incr index} {
        set picks [cedryn::size::candidate $grid $index]
        set stage [cedryn::rows::resize $reference [cedryn::size::sizes $own $picks]]
        lappend entries [dict create index $index picks $picks stage $stage figures {}]
    }
    cedryn::size::progress "$total candidates, objective $objective"

    # Cheap stages on every candidate
    foreach stage_name {reset leakage area} {
        set entries [lmap entry $entries {cedryn::size::step $context $entry $stage_name}]
        set alive [llength [lmap entry $entries {if {[dict exists $entry refused]} continue; set entry}]]
        cedryn::size::progress "$alive left after the $stage_name rows"
    }
    set alive [lmap entry $entries {if {[dict exists $entry refused]} continue; set entry}]

    # The objective's own stage on every survivor, then the rest in its order
    switch -- $objective {
        area {
            set first {}
            set rest $judging
        }
        current {
            set first ff
            set rest [lsearch -all -inline -not -exact $judging ff]
        }
        tempco {
            set first tempco
            set rest $judging
        }
    }
    if {$first ne ""} {
        set alive [lmap entry $alive {cedryn::size::step $context $entry $first}]
        set refused [lmap entry $alive {if {![dict exists $entry refused]} continue; set entry}]
        set alive [lmap entry $alive {if {[dict exists $entry refused]} continue; set entry}]
        cedryn::size::progress "[llength $alive] left after the $first rows"
    } else {
        set refused {}
    }
    lassign [cedryn::size::first_two $context [cedryn::size::ranked $alive $objective] $rest] passed judged
    cedryn::size::progress "[llength $judged] judged in full in the objective's order, [llength $passed] passed"

    # Every candidate with its latest state, for the count of refusals
    set latest [dict create]
    foreach entry [concat $entries $refused $judged] {dict set latest [dict get $entry index] $entry}
    set chosen [cedryn::size::choose $passed $objective]
    set tempco_done [expr {$objective eq "tempco"}]
    if {!$tempco_done} {
        set chosen [lmap entry $chosen {cedryn::size::step $context $entry tempco}]
    }
    set refusals [dict create]
    dict for {index entry} $latest {
        if {![dict exists $entry refused]} continue
        lassign [dict get $entry refused] row corner kind
        dict incr refusals "$row $corner $kind"
    }
    return [dict create objective $objective candidates $total today $today chosen $chosen refusals $refusals \
        judged_in_full [llength $judged] wall_s [expr {([clock milliseconds] - $started) / 1000.0}]]
}

# MEMO
# The search reads the same tables and the netlist's own node charges for every
# candidate. During a search these procs keep their results, keyed by the corner of
# a table or fit and the sizes of a stage rather than by the whole dicts.
namespace eval cedryn::size {
    variable memo_procs {
        cedryn::model::load cedryn::devices::load cedryn::model::temperature_fits
        cedryn::devices::nodes cedryn::devices::qb_column cedryn::devices::blend cedryn::devices::vgs cedryn::rows::tail_feedback
        cedryn::rows::node_charges cedryn::rows::waiting_leakage cedryn::rows::stage_leakage
        cedryn::rows::stage_count cedryn::rows::buffer cedryn::rows::copy
    }
    variable memo
}

proc cedryn::size::memo_key {name arguments} {
    set key [list $name]
    foreach argument $arguments {
        if {[catch {dict size $argument}] || [dict size $argument] < 3} {
            lappend key $argument
        } elseif {[dict exists $argument nfet] && [dict exists $argument pfet] && [dict exists $argument corner]} {
            lappend key [list table [dict get $argument corner]]
        } elseif {[dict exists $argument roles] && [dict exists $argument sizes]} {
            lappend key [list stage [dict get $argument sizes]]
        } elseif {[dict exists $argument vth_p] && [dict exists $argument corner]} {
            set sizes [expr {[dict exists $argument sizes] ? [dict get $argument sizes] : ""}]
            lappend key [list fit [dict get $argument corner] $sizes]
        } else {
            lappend key $argument
        }
    }
    return $key
}

proc cedryn::size::memoize {} {
    variable memo_procs
    foreach name $memo_procs {
        set name ::$name
        if {[info procs ${name}_kept] ne ""} continue
        rename $name ${name}_kept
        proc $name args [string map [list @NAME@ $name] {
            set key [cedryn::size::memo_key @NAME@ $args]
            if {![info exists cedryn::size::memo($key)]} {
                set cedryn::size::memo($key) [uplevel 1 [list @NAME@_kept {*}$args]]
            }
            return $cedryn::size::memo($key)
        }]
    }
}

proc cedryn::size::forget {} {
    variable memo_procs
    variable memo
    array unset memo
    foreach name $memo_procs {
        set name ::$name
        if {[info procs ${name}_kept] eq ""} continue
        rename $name {}
        rename ${name}_kept $name
    }
}

# THE CHOICE
# At each corner, the design target that the candidate meets with the least margin,
# as a share of the target
proc cedryn::size::binding {figures targets} {
    set result [dict create]
    dict for {row corners} $figures {
        set target [expr {[dict exists $targets $row] ? [dict get $targets $row] : ""}]
        if {[llength $target] == 0} continue
        dict for {corner figure} $corners {
            set share [expr {[cedryn::rows::margin $figure $target] / abs([lindex $target 1])}]
            if {![dict exists $result $corner] || $share < [dict get $result $corner share]} {
                dict set result $corner [dict create row $row figure $figure share $share]
            }
        }
    }
    return $result
}

proc cedryn::size::summary {entry targets} {
    set figures [dict get $entry figures]
    return [dict create index [dict get $entry index] picks [dict get $entry picks] \
        text [cedryn::size::text [dict get $entry picks]] \
        sizes [dict get $entry stage sizes] figures $figures \
        binding [cedryn::size::binding $figures $targets]]
}

proc cedryn::size::write_design {path result inputs} {
    set lines [list "# Written by cedryn size --objective [dict get $result objective] from $inputs; run it again after any of them changes." \
        "set size \{"]
    foreach key {objective candidates judged_in_full wall_s today} {
        lappend lines "    $key [list [dict get $result $key]]"
    }
    lappend lines "    refusals \{"
    dict for {reason count} [dict get $result refusals] {lappend lines "        [list $reason] $count"}
    lappend lines "    \}"
    foreach key {chosen runner_up} entry [dict get $result summaries] {
        lappend lines "    $key \{"
        dict for {name value} $entry {lappend lines "        $name [list $value]"}
        lappend lines "    \}"
    }
    lappend lines "\}"
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

proc cedryn::size::read_design {path} {
    return [cedryn::reset::read_generated $path size "cedryn size"]
}

# THE SECTION OF THE SIZING NOTE
proc cedryn::size::figure_text {figure} {
    return [format %.4g $figure]
}

proc cedryn::size::section {result} {
    variable note_start
    variable note_end
    set units $cedryn::rows::units
    set targets $cedryn::rows::targets
    set summaries [dict get $result summaries]
    lassign $summaries chosen runner
    set lines [list $note_start "## The search" ""]
    lappend lines "`cedryn size --objective [dict get $result objective]` judged [dict get $result candidates] candidates of the grid in cedryn/size.tcl\
        and judged [dict get $result judged_in_full] of them in full, in [format %.1f [dict get $result wall_s]] s of wall time.\
        A candidate is refused when a figure misses its design target, or when its margin to the limit is no larger than the error that the accuracy table gives for that row and corner." ""
    if {[llength $summaries] == 0} {
        lappend lines "No candidate passed." ""
    } else {
        lappend lines "| | sizes |" "|---|---|"
        foreach name {chosen runner-up} entry $summaries {
            if {$entry eq ""} continue
            lappend lines "| $name | [dict get $entry text] |"
        }
        lappend lines "" "| row | corner | target | today's stage | chosen | runner-up |" "|---|---|---|---|---|---|"
        dict for {row corners} [dict get $chosen figures] {
            set target [expr {[dict exists $targets $row] ? [dict get $targets $row] : ""}]
            set target_text [expr {[llength $target] ? "[dict get {min >= max <=} [lindex $target 0]] [lindex $target 1] [dict get $units $row]" : "none"}]
            dict for {corner figure} $corners {
                set other -
                if {$runner ne "" && [dict exists $runner figures $row $corner]} {
                    set other [cedryn::size::figure_text [dict get $runner figures $row $corner]]
                }
                set own -
                if {[dict exists $result today $row $corner]} {
                    set own [cedryn::size::figure_text [dict get $result today $row $corner]]
                }
                lappend lines "| $row | $corner | $target_text | $own | [cedryn::size::figure_text $figure] | $other |"
            }
        }
        lappend lines "" "| corner | binding target of the chosen candidate | its margin |" "|---|---|---|"
        dict for {corner entry} [dict get $chosen binding] {
            lappend lines "| $corner | [dict get $entry row] | [format %.1f [expr {100 * [dict get $entry share]}]] % of the target |"
        }
    }
    lappend lines "" "| refused by | corner | kind | candidates |" "|---|---|---|---|"
    foreach {reason count} [lsort -stride 2 -index 1 -integer -decreasing [dict get $result refusals]] {
        lassign $reason row corner kind
        lappend lines "| $row | $corner | $kind | $count |"
    }
    lappend lines "" "A refusal of kind unjudged is a candidate that the reset map, the device tables or the layout scripts can't judge yet." $note_end
    return $lines
}

# The section replaces the one between the markers, or goes at the end
proc cedryn::size::write_section {path lines} {
    variable note_start
    variable note_end
    if {![file readable $path]} {error "the sizing note $path can't be read"}
    set handle [open $path]
    set text [split [string trimright [read $handle] \n] \n]
    close $handle
    set start [lsearch -exact $text $note_start]
    set end [lsearch -exact $text $note_end]
    if {($start < 0) != ($end < 0) || $end < $start} {error "$path holds a broken section of cedryn size"}
    if {$start < 0} {
        set text [concat $text [list ""] $lines]
    } else {
        set text [concat [lrange $text 0 $start-1] $lines [lrange $text $end+1 end]]
    }
    set handle [open $path w]
    puts $handle [join $text \n]
    close $handle
}

# APPLY
# Only the w= and l= values of the stage's devices change
proc cedryn::size::apply {path sizes} {
    if {![file readable $path]} {error "stage netlist $path can't be read"}
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set done {}
    set lines [lmap line $lines {
        set name [lindex [regexp -inline {^\S+} $line] 0]
        if {$name ne "" && [dict exists $sizes $name]} {
            # The new value takes the old one's column where it fits
            foreach key {w l} {
                set value $key=[cedryn::number [dict get $sizes $name $key]]
                set found [regexp -all -indices "(?:^|\\s)($key=\\S+)(\\s*)" $line -> word gap]
                if {$found != 1} {error "$path: $name holds no single $key= to rewrite"}
                lassign $word first last
                set room [expr {[lindex $gap 1] - $first + 1}]
                set end [expr {[lindex $gap 1] + 1 == [string length $line] ? "" : " "}]
                set padded [format %-*s [expr {max($room, [string length $value] + [string length $end])}] $value]
                if {[lindex $gap 1] + 1 == [string length $line]} {set padded [string trimright $padded]}
                set line [string replace $line $first [lindex $gap 1] $padded]
            }
            lappend done $name
        }
        set line
    }]
    set missing [lmap name [dict keys $sizes] {if {$name in $done} continue; set name}]
    if {[llength $missing]} {error "$path holds no line of [join $missing {, }]"}
    set handle [open $path w]
    puts -nonewline $handle [join $lines \n]
    close $handle
}

# LIBRARY CELLS
# The grid's least and largest candidates as cells of their own, so every sign-off
# run draws and checks them
proc cedryn::size::library_netlist {source target cell sizes} {
    set handle [open $source]
    set text [read $handle]
    close $handle
    set lines [split $text \n]
    set header [lsearch -regexp $lines {^\.subckt thyristor_stage\s}]
    set footer [lsearch -regexp $lines {^\.ends thyristor_stage\s*$}]
    if {$header < 0 || $footer < 0} {error "$source holds no subcircuit thyristor_stage"}
    lset lines $header [regsub {^\.subckt thyristor_stage} [lindex $lines $header] ".subckt $cell"]
    lset lines $footer ".ends $cell"
    if {[string match "\\* *" [lindex $lines 0]]} {
        lset lines 0 "* $cell: written by cedryn size from [file tail $source] with sizes from the grid's extremes"
    }
    set handle [open $target w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    cedryn::size::apply $target $sizes
}

# THE COMMAND
proc cedryn::size::context {root} {
    variable grid
    variable note_file
    set reference [cedryn::stage [file join $root $cedryn::stage_netlist]]
    return [dict create grid $grid reference $reference \
        map [cedryn::reset::read_map [file join $root $cedryn::rows::reset_map]] \
        cells [netlist::read [dict get $reference path]] \
        limits [dict merge [cedryn::rows::limits] $cedryn::rows::own_limits] \
        targets $cedryn::rows::targets errors [cedryn::size::errors [file join $root $note_file]]]
}

proc cedryn::size {args} {
    variable size::design_file
    variable size::note_file
    variable size::library
    variable size::grid
    set objective area
    set apply 0
    while {[llength $args]} {
        set args [lassign $args option]
        switch -- $option {
            --objective {
                if {[llength $args] == 0} {error "--objective needs one of area, current or tempco"}
                set args [lassign $args objective]
            }
            --apply {set apply 1}
            default {error "usage: cedryn size \[--objective area|current|tempco\] \[--apply\]"}
        }
    }
    set root $cedryn::root
    set context [cedryn::size::context $root]
    cedryn::size::memoize
    set failed [catch {cedryn::size::search $context $objective} result options]
    cedryn::size::forget
    if {$failed} {return -options $options $result}

    set summaries [lmap entry [dict get $result chosen] {cedryn::size::summary $entry $cedryn::rows::targets}]
    dict set result summaries $summaries
    set written {}
    set inputs "[cedryn::relative [dict get $context reference path]], design/fit, design/fit/devices,\
        $cedryn::rows::reset_map and the accuracy table of $note_file"
    cedryn::size::write_design [file join $root $design_file] $result $inputs
    lappend written $design_file
    cedryn::size::write_section [file join $root $note_file] [cedryn::size::section $result]
    lappend written $note_file

    set source [file join $root $cedryn::stage_netlist]
    set own [dict get $context reference sizes]
    foreach {cell which} $library {
        set target [file join $root cells $cell.spice]
        cedryn::size::library_netlist $source $target $cell [cedryn::size::sizes $own [cedryn::size::extreme $grid $which]]
        lappend written [cedryn::relative $target]
    }

    if {[llength $summaries] == 0} {error "no candidate of the grid passed; the refusals are in $design_file"}
    set chosen [lindex $summaries 0]
    cedryn::size::progress "chosen: [dict get $chosen text]"
    if {$apply} {
        cedryn::size::apply $source [dict get $chosen sizes]
        lappend written [cedryn::relative $source]
    }
    return $written
}
