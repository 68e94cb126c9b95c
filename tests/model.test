package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches ring.tcl]
set cases [file join $root tests cases]
set standin [file join $cases predict.tcl]

proc near {value expected {share 1e-9}} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

# Points at the five currents of the row, each with a simulated delay of 100 ns
proc flat_points {} {
    set points {}
    foreach ictrl [ring::model_currents] {
        lappend points [dict create ictrl $ictrl delay 100e-9]
    }
    return $points
}

# Rows for those points with the given predicted delays in ns
proc rows_for {delays {points {}}} {
    if {$points eq ""} {set points [flat_points]}
    set rows {}
    foreach point $points delay $delays {
        lappend rows [dict create ictrl [dict get $point ictrl] t_lin 0 t_sat 0 tail 0 delay [expr {$delay * 1e-9}]]
    }
    return $rows
}

proc errors_of {matched} {
    set errors {}
    foreach point $matched {lappend errors [dict get $point error]}
    return $errors
}

proc table {lines} {
    return [join [list "# a comment" "ictrl_a t_lin_s t_sat_s tail_s delay_s" {*}$lines] \n]
}

# CURRENTS OF THE ROW
test currents-spread {five currents from 8 nA to 1 uA, a factor 125^(1/4) apart} -body {
    set expected {}
    foreach k {0 1 2 3 4} {lappend expected [expr {8e-9 * pow(125, $k / 4.0)}]}
    set result {}
    foreach current [ring::model_currents] wanted $expected {lappend result [near $current $wanted]}
    list [llength [ring::model_currents]] $result [near [lindex [ring::model_currents] end] 1e-6]
} -result {5 {1 1 1 1 1} 1}

# ERROR AT THE LIMIT
test error-past {a prediction 30.01 % high gives 30.01} -body {
    set matched [ring::match_predictions [flat_points] [rows_for {101 130.01 95 110 99}]]
    near [ring::worst_error [errors_of $matched]] 30.01 1e-9
} -result 1

test error-inside {a prediction 29.99 % low gives 29.99} -body {
    set matched [ring::match_predictions [flat_points] [rows_for {101 105 70.01 110 99}]]
    near [ring::worst_error [errors_of $matched]] 29.99 1e-9
} -result 1

test error-signed {each point's error is signed, over the simulated delay} -body {
    set points [flat_points]
    lset points 1 [dict replace [lindex $points 1] delay 200e-9]
    set matched [ring::match_predictions $points [rows_for {120 150 80 100 100}]]
    set result {}
    foreach got [errors_of $matched] expected {20 -25 -20 0 0} {
        lappend result [expr {abs($got - $expected) < 1e-9}]
    }
    set result
} -result {1 1 1 1 1}

# WORST OF THE POINTS
test worst-first {the largest error first} -body {
    ring::worst_error {12.0 5.0 -3.0 1.0 2.0}
} -result 12.0

test worst-last {the largest error last} -body {
    ring::worst_error {1.0 2.0 -3.0 5.0 12.0}
} -result 12.0

test worst-negative {a negative error larger in size than the positive ones} -body {
    ring::worst_error {10.0 -14.0 3.0 2.0 1.0}
} -result 14.0

test worst-negative-last {and the same with the negative error last} -body {
    ring::worst_error {1.0 2.0 3.0 10.0 -14.0}
} -result 14.0

test worst-empty {no errors at all fail} -body {
    ring::worst_error {}
} -returnCodes error -result {no model errors to pick from}

test worst-garbled {an error that is no number fails} -body {
    ring::worst_error {1.0 2.x 3.0}
} -returnCodes error -result {the model error '2.x' is not a number}

# PREDICT OUTPUT
test read-table {comments, then the header and one row a current} -body {
    ring::read_predictions [table {"8.19e-09 2.31e-06 2.1e-07 6.0e-09 2.53e-06" "" "# between rows" "1e-6 2.8e-08 1e-08 6e-09 4.4e-08"}]
} -result {{ictrl 8.19e-09 t_lin 2.31e-06 t_sat 2.1e-07 tail 6.0e-09 delay 2.53e-06} {ictrl 1e-6 t_lin 2.8e-08 t_sat 1e-08 tail 6e-09 delay 4.4e-08}}

test read-garbled {a field that is no number fails} -body {
    ring::read_predictions [table {"8.19e-09 2.31e-06 2.1x-07 6.0e-09 2.53e-06"}]
} -returnCodes error -result {cedryn predict line 3: t_sat_s '2.1x-07' is not a number}

test read-nan {a nan delay fails} -body {
    ring::read_predictions [table {"8.19e-09 2.31e-06 2.1e-07 6.0e-09 nan"}]
} -returnCodes error -result {cedryn predict line 3: delay_s 'nan' is not a number}

test read-short {a row with a field missing fails} -body {
    ring::read_predictions [table {"8.19e-09 2.31e-06 2.1e-07 2.53e-06"}]
} -returnCodes error -result {cedryn predict line 3: 4 fields, the header has 5}

test read-no-header {a table without its header fails} -body {
    ring::read_predictions "# a comment\n8.19e-09 2.31e-06 2.1e-07 6.0e-09 2.53e-06"
} -returnCodes error -result {cedryn predict line 2: '8.19e-09 2.31e-06 2.1e-07 6.0e-09 2.53e-06' where the header 'ictrl_a t_lin_s t_sat_s tail_s delay_s' belongs}

test read-other-header {a header with the columns in another order fails} -body {
    ring::read_predictions "ictrl_a delay_s t_lin_s t_sat_s tail_s\n8.19e-09 2.53e-06 2.31e-06 2.1e-07 6.0e-09"
} -returnCodes error -match glob -result {cedryn predict line 1: 'ictrl_a delay_s *' where the header * belongs}

test read-empty {an output with comments alone fails} -body {
    ring::read_predictions "# no fit\n"
} -returnCodes error -result {cedryn predict printed no header}

test read-negative {a negative predicted delay fails} -body {
    ring::read_predictions [table {"8.19e-09 -2.31e-06 2.1e-07 6.0e-09 -2.1e-06"}]
} -returnCodes error -result {cedryn predict line 3: the current and the delay must be positive}

# ROWS AGAINST POINTS
test match-order {rows in another order than the points find their points} -body {
    set rows [rows_for {110 120 130 140 150}]
    set rows [list {*}[lrange $rows 3 end] {*}[lrange $rows 0 2]]
    set result {}
    foreach got [errors_of [ring::match_predictions [flat_points] $rows]] expected {10 20 30 40 50} {
        lappend result [expr {abs($got - $expected) < 1e-9}]
    }
    set result
} -result {1 1 1 1 1}

test match-missing {a missing row fails} -body {
    set rows [rows_for {101 102 103 104 105}]
    ring::match_predictions [flat_points] [lreplace $rows 2 2]
} -returnCodes error -result {cedryn predict gave no row for point 2 at 8.94427e-08 A}

test match-wrong {a row for another current fails} -body {
    set rows [rows_for {101 102 103 104 105}]
    lset rows 3 [dict replace [lindex $rows 3] ictrl 150e-9]
    ring::match_predictions [flat_points] $rows
} -returnCodes error -result {cedryn predict gave a row for 1.5e-07 A, which is the current of no point}

test match-twice {two rows for one point fail} -body {
    set rows [rows_for {101 102 103 104 105}]
    lset rows 4 [dict replace [lindex $rows 4] ictrl 8e-9]
    ring::match_predictions [flat_points] $rows
} -returnCodes error -result {cedryn predict gave two rows for point 0 at 8e-09 A}

test match-extra {a sixth row fails} -body {
    set rows [rows_for {101 102 103 104 105}]
    lappend rows [dict create ictrl 3e-6 t_lin 0 t_sat 0 tail 0 delay 30e-9]
    ring::match_predictions [flat_points] $rows
} -returnCodes error -result {cedryn predict gave a row for 3e-06 A, which is the current of no point}

# A row repeats its point's current within 1 %, which allows an echo to three digits
test match-echo-inside {a row 0.99 % off its point's current is that point's} -body {
    set rows [rows_for {101 102 103 104 105}]
    lset rows 2 [dict replace [lindex $rows 2] ictrl [expr {[lindex [ring::model_currents] 2] * 1.0099}]]
    llength [ring::match_predictions [flat_points] $rows]
} -result 5

test match-echo-past {a row 1.01 % off its point's current is not} -body {
    set rows [rows_for {101 102 103 104 105}]
    lset rows 2 [dict replace [lindex $rows 2] ictrl [expr {[lindex [ring::model_currents] 2] * 0.9899}]]
    ring::match_predictions [flat_points] $rows
} -returnCodes error -result {cedryn predict gave a row for 8.85393e-08 A, which is the current of no point}

test match-no-delay {a point without a positive simulated delay fails} -body {
    set points [flat_points]
    lset points 1 [dict replace [lindex $points 1] delay 0]
    ring::match_predictions $points [rows_for {101 102 103 104 105}]
} -returnCodes error -result {the simulated delay of point 1 is not a positive number: '0'}

test match-no-current {a point without a positive control current fails} -body {
    set points [flat_points]
    lset points 3 [dict replace [lindex $points 3] ictrl 0.0]
    ring::match_predictions $points [rows_for {101 102 103 104 105}]
} -returnCodes error -result {the control current of point 3 is not a positive number: '0.0'}

# CEDRYN PREDICT ON A STAND-IN
test predict-standin {the stand-in's table reads back, one row a current} -body {
    set rows [ring::read_predictions [ring::predict $standin tt {8.19e-9 1.0e-6}]]
    list [llength $rows] [dict get [lindex $rows 0] ictrl] [near [dict get [lindex $rows 1] delay] 44e-9 1e-6]
} -result {2 8.19e-09 1}

test predict-exit {a non-zero exit fails, with what the entry said} -body {
    ring::predict $standin ss {8.19e-9 1.0e-6}
} -returnCodes error -result {cedryn predict ss exited with status 1: no fit for corner ss}

test predict-no-entry {a missing entry fails} -body {
    ring::predict [file join $cases no_such_entry] tt {8.19e-9}
} -returnCodes error -match glob -result {no cedryn entry at *no_such_entry}

test predict-root {the entry runs from the root of the project that holds it} -body {
    set text [ring::predict $standin tt {1e-7}]
    regexp -line {^# run from (.*)$} $text -> folder
    expr {[file normalize $folder] eq [file normalize [file dirname [file dirname $standin]]]}
} -result 1

# The bench finds bin/cedryn beside its own script. A copy of the project, with the
# stand-in as its entry, must answer from the copy.
test predict-copy {the bench calls the cedryn of the project it runs in} -setup {
    set copy [makeDirectory model_copy]
    file mkdir [file join $copy benches] [file join $copy bin] [file join $copy run] [file join $copy layout]
    file copy [file join $root benches ring.tcl] [file join $copy benches ring.tcl]
    file copy [file join $root cedryn] [file join $copy cedryn]
    file copy [file join $root layout netlist.tcl] [file join $copy layout netlist.tcl]
    file copy $standin [file join $copy bin cedryn]
    set child [interp create]
} -body {
    $child eval [list source [file join $copy benches ring.tcl]]
    $child eval [list ring::model_predict [dict create dir [file join $copy run] corner tt] {1e-7}]
    set handle [open [file join $copy run predict.txt]]
    set text [read $handle]
    close $handle
    regexp -line {^# run from (.*)$} $text -> folder
    list [expr {[file normalize $folder] eq [file normalize $copy]}] \
        [llength [ring::read_predictions $text]]
} -cleanup {
    interp delete $child
    removeDirectory model_copy
} -result {1 1}

# THE BENCH ON A MODEL RING
# A ring whose stage delay is 15 ns plus 30 fC over the current, with the mirror
# delivering 2 % less than it is set to. broken names a point where the ring is dead
# or invalid.
proc model_ring {broken name ictrl} {
    set control [expr {0.98 * $ictrl}]
    set delay [expr {15e-9 + 30e-15 / $control}]
    set result [dict create valid 1 fronts 1 rising 12 cpu 1.0 length 20e-6 period [expr {8 * $delay}] \
        delay $delay rise $delay fall $delay control $control supply 1e-6]
    if {$name eq [lindex $broken 0]} {
        switch -- [lindex $broken 1] {
            dead {set result {valid 0 fronts 0 rising 2 cpu 1.0 reason {dead: 2 rising edges of stage 1 after release, 7 needed}}}
            invalid {
                dict set result valid 0
                dict set result fronts 3
                dict set result period [expr {8 * $delay / 3}]
                dict set result reason "invalid: period against eight delays"
            }
        }
    }
    return $result
}

# Counts the calls, so a test can tell that predict ran once or not at all
proc counted {command currents} {
    incr ::calls
    return [{*}$command $currents]
}

proc fixed_text {text currents} {
    return $text
}

# Runs the bench and keeps what it prints, as the lines it prints
proc printed {runner predictor} {
    rename ring::value saved_value
    proc ring::value {name value} {lappend ::printed [format "%s = %.6g" $name $value]}
    set ::printed {}
    set ::calls 0
    set code [catch {ring::model_bench $runner [list counted $predictor]} problem]
    rename ring::value {}
    rename saved_value ring::value
    return [list $code $problem $::printed $::calls]
}

proc printed_value {lines name} {
    set index [lsearch -glob $lines "$name = *"]
    if {$index < 0} {return ""}
    return [lindex [lindex $lines $index] 2]
}

test bench-end-to-end {the bench prints every point and the worst error, from one call of predict} -body {
    lassign [printed {model_ring {}} [list ring::predict $standin tt]] code problem lines calls
    set names {}
    foreach line $lines {lappend names [lindex $line 0]}
    set expected_names {}
    foreach k {0 1 2 3 4} {
        lappend expected_names point${k}_ictrl_set_na point${k}_cpu_s point${k}_valid point${k}_fronts \
            point${k}_ictrl_na point${k}_simulated_ns
    }
    foreach k {0 1 2 3 4} {
        lappend expected_names point${k}_predicted_ns point${k}_error_pct point${k}_t_lin_ns point${k}_t_sat_ns point${k}_tail_ns
    }
    lappend expected_names error_pct

    # The stand-in's law at the delivered current, against the model ring's delay
    set worst 0.0
    set checks {}
    foreach ictrl [ring::model_currents] k {0 1 2 3 4} {
        set control [expr {0.98 * $ictrl}]
        set simulated [expr {15e-9 + 30e-15 / $control}]
        set t_lin [expr {28e-15 / $control}]
        set t_sat [expr {pow(1e-36 / ($control * $control), 1.0 / 3)}]
        set predicted [expr {$t_lin + $t_sat + 6e-9}]
        set error [expr {100.0 * ($predicted - $simulated) / $simulated}]
        set worst [expr {max($worst, abs($error))}]
        lappend checks [near [printed_value $lines point${k}_ictrl_na] [expr {$control * 1e9}] 1e-5] \
            [near [printed_value $lines point${k}_simulated_ns] [expr {$simulated * 1e9}] 1e-5] \
            [near [printed_value $lines point${k}_predicted_ns] [expr {$predicted * 1e9}] 1e-5] \
            [expr {abs([printed_value $lines point${k}_error_pct] - $error) < 1e-3}] \
            [near [printed_value $lines point${k}_t_sat_ns] [expr {$t_sat * 1e9}] 1e-5] \
            [near [printed_value $lines point${k}_tail_ns] 6 1e-5]
    }
    list $code $calls [expr {$names eq $expected_names}] [lsort -unique $checks] \
        [expr {abs([printed_value $lines error_pct] - $worst) < 1e-3}] [expr {$worst > 1}]
} -result {0 1 1 1 1 1}

test bench-dead {a dead ring at one point gives an error, no error_pct and no call of predict} -body {
    lassign [printed {model_ring {point2 dead}} [list ring::predict $standin tt]] code problem lines calls
    list $code $problem [printed_value $lines error_pct] [printed_value $lines point2_valid] $calls
} -output "# point2: dead: 2 rising edges of stage 1 after release, 7 needed\n" \
    -result {1 {no valid ring at 8.944e-08 A: dead: 2 rising edges of stage 1 after release, 7 needed} {} 0 0}

test bench-invalid {an invalid ring at the last point gives an error and no error_pct} -body {
    lassign [printed {model_ring {point4 invalid}} [list ring::predict $standin tt]] code problem lines calls
    list $code $problem [printed_value $lines error_pct] [printed_value $lines point4_fronts] $calls
} -output "# point4: invalid: period against eight delays\n" \
    -result {1 {no valid ring at 1e-06 A: invalid: period against eight delays} {} 3 0}

test bench-exit {predict's non-zero exit gives an error and no error_pct, after the simulated delays} -body {
    lassign [printed {model_ring {}} [list ring::predict $standin ss]] code problem lines calls
    list $code $problem [printed_value $lines error_pct] $calls [printed_value $lines point4_simulated_ns]
} -result {1 {cedryn predict ss exited with status 1: no fit for corner ss} {} 1 45.6122}

test bench-garbled {a garbled predict output gives an error and no error_pct} -body {
    set text [table {"7.84e-09 2.31e-06 2.1e-07 6.0e-09 2.53e-06x"}]
    lassign [printed {model_ring {}} [list fixed_text $text]] code problem lines calls
    list $code $problem [printed_value $lines error_pct]
} -result {1 {cedryn predict line 3: delay_s '2.53e-06x' is not a number} {}}

test bench-set-currents {a prediction at the set currents, 2 % from the delivered ones, fails} -body {
    set lines {}
    foreach ictrl [ring::model_currents] {lappend lines [format "%.6e 1e-6 1e-7 6e-9 1.106e-6" $ictrl]}
    lassign [printed {model_ring {}} [list fixed_text [table $lines]]] code problem lines calls
    list $code $problem [printed_value $lines error_pct]
} -result {1 {cedryn predict gave a row for 8e-09 A, which is the current of no point} {}}

cleanupTests
