package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root cedryn]
package require cedryn::model
set entry [file join $root bin cedryn]

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Tables of cedryn predict: a line that does not start with a number opens a table
# under its header, and comment lines are passed over
proc tables {text} {
    set tables {}
    foreach line [split [string trim $text] \n] {
        if {[string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        if {![string is double -strict [lindex $fields 0]]} {
            lappend tables [list $fields {}]
            continue
        }
        if {[llength $tables] == 0} {error "a row before any header: $line"}
        set table [lindex $tables end]
        if {[llength $fields] != [llength [lindex $table 0]]} {error "a row that does not fit its header: $line"}
        set row {}
        foreach name [lindex $table 0] field $fields {dict set row $name $field}
        lset tables end 1 [concat [lindex $table 1] [list $row]]
    }
    return $tables
}

proc predict {args} {
    tables [exec tclsh $::entry predict {*}$args]
}

# A copy of what the command line needs, with the tt fits changed by script
proc tree {name script} {
    set copy [makeDirectory $name]
    foreach part {bin cedryn layout design/fit signoff} {file mkdir [file join $copy $part]}
    file copy [file join $::root bin cedryn] [file join $copy bin]
    foreach path [glob -directory [file join $::root cedryn] *.tcl] {file copy $path [file join $copy cedryn]}
    file copy [file join $::root layout netlist.tcl] [file join $copy layout]
    file copy [file join $::root signoff thyristor_ring.limits.toml] [file join $copy signoff]
    foreach path [glob -directory [file join $::root design fit] tt*.tcl] {
        file copy $path [file join $copy design fit]
    }
    apply [list {fits} $script] [file join $copy design fit]
    return $copy
}

set currents {8e-09 3e-07 1e-06}
set names {-40 tt@-40 0 tt@0 27 tt 60 tt@60 85 tt@85}

# POINTS OF THE ROW
test tempco-fits {tt takes its own fit at 27 C and a moved fit at every other point} -body {
    list [cedryn::model::temperature_fits [cedryn::corner tt]] [cedryn::model::temperature_fits [cedryn::corner ss]]
} -result {{-40 tt@-40 0 tt@0 27 tt 60 tt@60 85 tt@85} {-40 ss 0 ss@0 27 ss@27 60 ss@60 85 ss@85}}

test tempco-own-outside {a corner whose own temperature is no point of the row fails} -body {
    cedryn::model::temperature_fits [dict replace [cedryn::corner tt] name warm temp 25]
} -returnCodes error -result {corner warm is at 25 C, and the tempco takes its points at -40, 0, 27, 60, 85 C, so it needs a corner at one of them}

test tempco-moved {a corner that is moved already fails} -body {
    cedryn::model::over_temperature tt@85 1e-7
} -returnCodes error -result {the tempco takes a corner of the table, not tt@85, whose temperature is moved already}

test tempco-unknown {a corner that the table does not hold fails} -body {
    cedryn::model::over_temperature xx 1e-7
} -returnCodes error -result {no corner xx in the corner table; it holds tt, ss, ff, sf, fs}

# PREDICTION AT A MOVED CORNER
test moved-predict {predict at tt@-40 reads its own fit and prints the usual table} -body {
    set text [exec tclsh $entry predict tt@-40 1e-7]
    list [lindex [split $text \n] 0] [lindex [predict tt@-40 1e-7] 0 0]
} -result {{# cedryn predict tt@-40 from design/fit/tt@-40.tcl at 1.0 V} {ictrl_a t_lin_s t_sat_s tail_s delay_s}}

test moved-predict-own {predict at tt@27 fails and names tt} -body {
    list [catch {exec tclsh $entry predict tt@27 1e-7} problem] $problem
} -result {1 {cedryn: corner tt is at 27 C already; use tt, not tt@27}}

test moved-predict-garbled {predict at a garbled temperature fails} -body {
    list [catch {exec tclsh $entry predict tt@hot 1e-7} problem] $problem
} -result {1 {cedryn: temperature 'hot' of corner tt@hot is not a number}}

test moved-predict-other {a moved fit that holds another corner fails} -setup {
    set copy [tree tempco_other {
        file copy -force [file join $fits tt@85.tcl] [file join $fits tt@60.tcl]
    }]
} -body {
    list [catch {exec tclsh [file join $copy bin cedryn] predict tt@60 1e-7} problem] $problem
} -cleanup {
    removeDirectory tempco_other
} -result {1 {cedryn: design/fit/tt@60.tcl holds the fit of corner tt@85, not tt@60}}

# TEMPCO PREDICTION
test tempco-header {the tempco names its fits, then gives a row a current and temperature and a row a current} -body {
    set text [exec tclsh $entry predict --tempco tt {*}$currents]
    set found [tables $text]
    list [lindex [split $text \n] 0] [lmap table $found {lindex $table 0}] \
        [lmap row [lindex $found 0 1] {list [dict get $row ictrl_a] [dict get $row temp_c]}] \
        [lmap row [lindex $found 1 1] {dict get $row ictrl_a}]
} -result [list {# cedryn predict --tempco tt from design/fit/tt.tcl at 27 C and design/fit/tt@T.tcl at -40, 0, 60, 85 C, at 1.0 V} \
    {{ictrl_a temp_c t_lin_s t_sat_s tail_s delay_s} {ictrl_a tempco_ppm_per_c slope_ppm_per_c from_c to_c}} \
    [concat {*}[lmap current $currents {lmap temperature {-40 0 27 60 85} {list $current $temperature}}]] $currents]

test tempco-same-as-predict {each delay and its terms are those of cedryn predict at the same point} -body {
    set rows [lindex [predict --tempco tt {*}$currents] 0 1]
    set differences {}
    foreach {temperature name} $names {
        foreach single [lindex [predict $name {*}$currents] 0 1] {
            set match {}
            foreach row $rows {
                if {[dict get $row ictrl_a] eq [dict get $single ictrl_a] && [dict get $row temp_c] eq $temperature} {
                    lappend match $row
                }
            }
            if {[llength $match] != 1} {
                lappend differences "[llength $match] rows at $temperature C and [dict get $single ictrl_a] A"
                continue
            }
            foreach column {t_lin_s t_sat_s tail_s delay_s} {
                if {[dict get [lindex $match 0] $column] ne [dict get $single $column]} {
                    lappend differences "$column at $temperature C and [dict get $single ictrl_a] A"
                }
            }
        }
    }
    set differences
} -result {}

# The figure again from the printed delays: each step's rise over its span, over the
# delay at 27 C, in ppm, and the largest by magnitude with its sign
test tempco-hand {the figure and its step from the printed delays by hand} -body {
    lassign [lmap table [predict --tempco tt {*}$currents] {lindex $table 1}] delays figures
    set differences {}
    foreach figure $figures {
        set current [dict get $figure ictrl_a]
        set at [dict create]
        foreach row $delays {
            if {[dict get $row ictrl_a] eq $current} {dict set at [dict get $row temp_c] [dict get $row delay_s]}
        }
        set steps [list \
            [list -40 0 [expr {1e6 * ([dict get $at 0] - [dict get $at -40]) / 40.0 / [dict get $at 27]}]] \
            [list 0 27 [expr {1e6 * ([dict get $at 27] - [dict get $at 0]) / 27.0 / [dict get $at 27]}]] \
            [list 27 60 [expr {1e6 * ([dict get $at 60] - [dict get $at 27]) / 33.0 / [dict get $at 27]}]] \
            [list 60 85 [expr {1e6 * ([dict get $at 85] - [dict get $at 60]) / 25.0 / [dict get $at 27]}]]]
        set largest [lindex $steps 0]
        foreach step $steps {
            if {abs([lindex $step 2]) > abs([lindex $largest 2])} {set largest $step}
        }
        lassign $largest from to slope
        puts [format "# tt at %s A: %s C to %s C, %.5g ppm/C by hand, %s ppm/C printed" \
            $current $from $to $slope [dict get $figure slope_ppm_per_c]]
        # six printed digits of each delay hold a step's slope to about 1e-4 of itself
        if {[list $from $to] ne [list [dict get $figure from_c] [dict get $figure to_c]]
                || abs([dict get $figure slope_ppm_per_c] - $slope) > 1e-3 * abs($slope)
                || [dict get $figure tempco_ppm_per_c] != abs([dict get $figure slope_ppm_per_c])} {
            lappend differences $current
        }
    }
    set differences
} -result {}

# t_lin follows Vth,p of M2, which falls by about 1.5 mV per degree, and t_sat and
# the tail grow only a little, so every step must fall near 300 nA
test tempco-falls {at tt and 300 nA the delay falls at every step as the temperature rises} -body {
    lassign [lmap table [predict --tempco tt 3e-7] {lindex $table 1}] delays figures
    set falls {}
    foreach before [lrange $delays 0 end-1] after [lrange $delays 1 end] {
        lappend falls [expr {[dict get $after delay_s] < [dict get $before delay_s]}]
    }
    list $falls [expr {[dict get [lindex $figures 0] slope_ppm_per_c] < 0}]
} -result {{1 1 1 1} 1}

# MISSING AND GARBLED FITS
test tempco-missing {a missing fit at one temperature fails, naming the file and the command that writes it} -setup {
    set copy [tree tempco_missing {file delete [file join $fits tt@60.tcl]}]
} -body {
    list [catch {exec tclsh [file join $copy bin cedryn] predict --tempco tt 3e-7} problem] $problem
} -cleanup {
    removeDirectory tempco_missing
} -result {1 {cedryn: no fit for corner tt@60: design/fit/tt@60.tcl is missing; run cedryn fit tt@60}}

test tempco-missing-folder {and so does the procedure given a folder of fits} -setup {
    set copy [tree tempco_folder {file delete [file join $fits tt@-40.tcl]}]
} -body {
    cedryn::model::over_temperature tt 3e-7 [file join $copy design fit]
} -cleanup {
    removeDirectory tempco_folder
} -returnCodes error -match glob -result {no fit for corner tt@-40: */design/fit/tt@-40.tcl is missing; run cedryn fit tt@-40}

test tempco-own-missing {a missing fit at the corner's own temperature fails too} -setup {
    set copy [tree tempco_own {file delete [file join $fits tt.tcl]}]
} -body {
    list [catch {exec tclsh [file join $copy bin cedryn] predict --tempco tt 3e-7} problem] $problem
} -cleanup {
    removeDirectory tempco_own
} -result {1 {cedryn: no fit for corner tt: design/fit/tt.tcl is missing; run cedryn fit tt}}

test tempco-garbled {a garbled fit at one temperature fails before any row is printed} -setup {
    set copy [tree tempco_garbled {
        set path [file join $fits tt@0.tcl]
        set text [read_text $path]
        set handle [open $path w]
        puts $handle [string range $text 0 [expr {[string length $text] / 2}]]
        close $handle
    }]
} -body {
    list [catch {exec tclsh [file join $copy bin cedryn] predict --tempco tt 3e-7} problem] $problem
} -cleanup {
    removeDirectory tempco_garbled
} -match glob -result {1 {cedryn: fit */design/fit/tt@0.tcl does not source cleanly: *}}

test tempco-current-garbled {a control current that is no number fails} -body {
    list [catch {exec tclsh $entry predict --tempco tt 3e-7 300n} problem] $problem
} -result {1 {cedryn: control current 300n is not a positive number}}

test tempco-no-current {a tempco without a current fails with the usage} -body {
    list [catch {exec tclsh $entry predict --tempco tt} problem] $problem
} -match glob -result {1 {cedryn: usage: cedryn fit CORNER*}}

# THE BENCH AGAINST A HAND CALCULATION AND THE MODEL
# The fixture is what the tempco bench printed on the extracted ring at tt (its first
# line names the run). Its delays carry six digits, hence the tolerance
# of the hand calculation.
proc fixture {} {
    set figures [dict create]
    foreach line [split [string trim [read_text [file join $::root tests fixtures tempco_tt.txt]]] \n] {
        if {[string index $line 0] eq "#"} continue
        if {![regexp {^(\S+) = (\S+)$} $line -> name value]} {error "fixture line is not 'name = number': $line"}
        dict set figures $name $value
    }
    return $figures
}

test bench-hand {the bench's figure is the -40 to 0 C step of its printed delays, over the delay at 27 C} -body {
    set figures [fixture]
    set cold [dict get $figures point_tm40_delay_ns]
    set zero [dict get $figures point_t0_delay_ns]
    set room [dict get $figures point_t27_delay_ns]
    set hand [expr {1e6 * ($zero - $cold) / 40.0 / $room}]
    list [expr {abs(abs($hand) / [dict get $figures ppm_per_c] - 1) < 1e-4}] [expr {$hand < 0}]
} -result {1 1}

# The model must give the bench's step and sign, and a slope within a factor of 1.5
# either way, so a slope off by 2 or of the wrong sign fails. On the mended stage it
# gave 0.883 of the bench's slope when the fixture was taken.
test bench-model {the predicted slope at the bench's 1 MHz current against the bench's} -body {
    set figures [fixture]
    set ictrl [expr {[dict get $figures point_t27_ictrl_na] * 1e-9}]
    set row [lindex [lindex [predict --tempco tt $ictrl] 1] 1 0]
    set ratio [expr {[dict get $row slope_ppm_per_c] / -[dict get $figures ppm_per_c]}]
    puts [format "# tt at %.4g nA: predicted %.1f ppm/C, bench %.1f ppm/C, ratio %.3f" [expr {$ictrl * 1e9}] \
        [dict get $row slope_ppm_per_c] -[dict get $figures ppm_per_c] $ratio]
    list [dict get $row from_c] [dict get $row to_c] [expr {$ratio > 1 / 1.5 && $ratio < 1.5}]
} -result {-40 0 1}

cleanupTests
