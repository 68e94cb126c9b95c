package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root cedryn]
package require cedryn::model

proc within {value expected share} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

# A FIT BY HAND
# Thresholds rise from 0.3 V at 1 nA to 0.6 V at 1 uA, so 10 nA reads 0.4 V. The sink
# ratio falls from 1.2 at 1 nA to 0.9 at 1 uA, so 10 nA reads 1.1. The QB charge is
# 6 fC at a drop of 0.2 V and 20 fC at 0.6 V, so a 0.4 V swing takes 13 fC. Cg1 is
# 6 fF before the 8 fF wiring estimate of each node, and Qin at 1.0 V lies a third of
# the way from 1 fC (0.9 V) to 2 fC (1.2 V). The tail is the mean of rise and fall,
# 3 ns at 1 nA and 1 ns at 1 uA at 0.9 V, and half that at 1.2 V. The drawn stage's
# time to Q is 1.2 us at 0.9 V and 0.9 us at 1.2 V, so 1.1 us at 1.0 V. The
# fixed-swing cg2 and the latch alone are only reported.
proc hand_fit {} {
    dict create corner tt vdd 1.0 \
        vth_p {current {1e-9 1e-6} vgs {0.3 0.6}} \
        vth_n {current {1e-9 1e-6} vgs {0.3 0.6}} \
        kp_p 3e-5 cg2 {total 40e-15} cg1 {total 6e-15} ileak_qb 1e-9 \
        sink {current {1e-9 1e-6} ratio {1.2 0.9}} \
        qb_charge {drop {0 0.2 0.6 1.0} charge {0 6e-15 20e-15 40e-15}} \
        qin {0.9 1e-15 1.2 2e-15} latch {rise 1e-9 fall 3e-9} \
        tail {supply {0.9 1.2} current {1e-9 1e-6} rise {{4e-9 1e-9} {2e-9 0.5e-9}}
            fall {{2e-9 1e-9} {1e-9 0.5e-9}} to_q {{1.2e-6 1.2e-6} {0.9e-6 0.9e-6}}}
}

# At 10 nA the sink draws 1.1 x 10 nA = 11 nA, less 1 nA of leakage, and
#   Cg2   = 13 fC / 0.4 V + 8 fF = 40.5 fF
#   t_lin = (40.5 fF x 0.4 V + 1.3333 fC) / 10 nA = 17.5333 fC / 10 nA = 1753.33 ns
# t_sat starts where M2 carries 10 nA, with QB falling at 10 nA / 40.5 fF:
#   v0    = sqrt(2 x 10 nA / 30 uA/V2) = 25.8199 mV
#   a     = 10 nA / 40.5 fF = 246913.6 V/s
#   6 a Cg1 Vth,n / kp = 6 x 246913.6 x 14 fF x 0.4 V / 30 uA/V2 = 2.76543e-4 V3
#   t_sat = ((1.72133e-5 + 2.76543e-4)^(1/3) - 25.8199 mV) / a
#         = (66.4756 mV - 25.8199 mV) / 246913.6 V/s = 164.656 ns
# The tail at 10 nA lies a third of the way along log current: 2.3333 ns at 0.9 V and
# 1.16667 ns at 1.2 V, so 1.94444 ns at 1.0 V, and the delay is 1919.93 ns
test hand-cg2 {Cg2 over the swing against the hand calculation} -body {
    within [dict get [cedryn::model::terms [hand_fit] 1e-8] cg2] 40.5e-15 1e-6
} -result 1

test hand-ratio {the sink ratio is read in log current} -body {
    within [dict get [cedryn::model::terms [hand_fit] 1e-8] ratio] 1.1 1e-6
} -result 1

test hand-t-lin {t_lin against the hand calculation} -body {
    within [dict get [cedryn::model::terms [hand_fit] 1e-8] t_lin] 1753.33e-9 1e-4
} -result 1

test hand-t-sat {t_sat against the hand calculation} -body {
    within [dict get [cedryn::model::terms [hand_fit] 1e-8] t_sat] 164.656e-9 1e-4
} -result 1

# With v0 at zero, as at a vanishing criterion, t_sat is eq. (2) itself:
#   (6 x (40.5 fF)^2 x 14 fF x 0.4 V / (30 uA/V2 x (10 nA)^2))^(1/3) = 263.86 ns
test hand-t-sat-eq2 {with no current in M2 at the criterion t_sat is eq. (2)} -setup {
    set saved $cedryn::model::criterion
    set cedryn::model::criterion 1e-12
} -body {
    set fit [hand_fit]
    dict set fit vth_p {current {1e-21 1e-6} vgs {0.4 0.4}}
    dict set fit vth_n {current {1e-21 1e-6} vgs {0.4 0.4}}
    within [dict get [cedryn::model::terms $fit 1e-8] t_sat] 263.86e-9 1e-4
} -cleanup {
    set cedryn::model::criterion $saved
} -result 1

test hand-tail {the tail against the hand calculation} -body {
    within [dict get [cedryn::model::terms [hand_fit] 1e-8] tail] 1.94444e-9 1e-4
} -result 1

test hand-delay {the delay is the sum of the three terms} -body {
    within [dict get [cedryn::model::terms [hand_fit] 1e-8] delay] 1919.93e-9 1e-4
} -result 1

# At 1.2 V t_lin and t_sat move as the time to Q does, by 0.9 / 1.1, and the tail
# is 1.16667 ns, so
#   t_lin = 1753.33 ns x 0.818182 = 1434.54 ns
#   t_sat = 164.656 ns x 0.818182 = 134.718 ns
# Qin stays at the fit's own supply. At 0.9 V the shift is 1.2 / 1.1.
test hand-supply {a supply other than the fit's shifts t_lin and t_sat as the time to Q, and reads the tail there} -body {
    set terms [cedryn::model::terms [hand_fit] 1e-8 1.2]
    set low [cedryn::model::terms [hand_fit] 1e-8 0.9]
    list [within [dict get $terms t_lin] 1434.54e-9 1e-4] [within [dict get $terms tail] 1.16667e-9 1e-4] \
        [within [dict get $terms t_sat] 134.718e-9 1e-4] [within [dict get $terms qin] 1.33333e-15 1e-4] \
        [within [dict get $low t_lin] [expr {1753.33e-9 * 1.2 / 1.1}] 1e-4] \
        [within [dict get $low tail] 2.33333e-9 1e-4]
} -result {1 1 1 1 1 1}

test hand-supply-own {the fit's own supply given by name changes nothing} -body {
    expr {[cedryn::model::terms [hand_fit] 1e-8 1.0] eq [cedryn::model::terms [hand_fit] 1e-8]}
} -result 1

test tail-rise-fall {the tail is the mean of rise and fall, in both orders} -body {
    set fit [hand_fit]
    set first [dict get [cedryn::model::terms $fit 1e-8] tail]
    dict set fit tail rise {{2e-9 1e-9} {1e-9 0.5e-9}}
    dict set fit tail fall {{4e-9 1e-9} {2e-9 0.5e-9}}
    within [dict get [cedryn::model::terms $fit 1e-8] tail] $first 1e-9
} -result 1

test tail-supply-outside {a supply outside the drawn stage's table fails} -body {
    cedryn::model::terms [hand_fit] 1e-8 1.3
} -returnCodes error -result {supply 1.3 V lies outside the fitted 0.9 to 1.2 V}

test tail-current-outside {a current outside the tail table fails} -body {
    cedryn::model::tail [hand_fit] 1.0 2e-6
} -returnCodes error -match glob -result {current 2e-06 A lies outside*}

test tail-short-row {a tail row with a point missing fails} -body {
    set fit [hand_fit]
    dict set fit tail rise {{4e-9} {2e-9 0.5e-9}}
    cedryn::model::terms $fit 1e-8
} -returnCodes error -result {tail table holds a row of 1 or 2 points for 2 currents}

test tail-garbled {a tail that is no number fails} -body {
    set fit [hand_fit]
    dict set fit tail fall {{2e-9 x} {1e-9 0.5e-9}}
    cedryn::model::terms $fit 1e-8
} -returnCodes error -result {tail table holds 'x', which is not a positive number}

# With VDD at 0.3 V, under the 0.4 V threshold, QB stops at VSS and
#   Cg2 = (6 fC + 0.25 x 14 fC) / 0.3 V + 8 fF = 39.667 fF
test hand-swing-vdd {a threshold above VDD limits the swing to VDD} -body {
    set fit [dict replace [hand_fit] vdd 0.3]
    dict set fit tail supply {0.3 1.2}
    set terms [cedryn::model::terms $fit 1e-8]
    list [dict get $terms swing] [within [dict get $terms cg2] 39.6667e-15 1e-5]
} -result {0.3 1}

# At 1 uA the threshold is 0.6 V, past the 0.5 V drop where Cg2 stops, so
#   Cg2   = (6 fC + 0.75 x 14 fC) / 0.5 V + 8 fF = 41 fF
#   t_lin = (41 fF x 0.6 V + 1.3333 fC) / (0.9 x 1 uA - 1 nA) = 25.9333 fC / 899 nA = 28.847 ns
test hand-feedback-drop {Cg2 is read no further than the feedback drop, and t_lin takes the whole swing} -body {
    set terms [cedryn::model::terms [hand_fit] 1e-6]
    list [dict get $terms swing] [within [dict get $terms cg2] 41e-15 1e-5] \
        [within [dict get $terms t_lin] 28.847e-9 1e-4]
} -result {0.6 1 1}

test hand-ratio-sense {a sink that draws more shortens t_lin} -body {
    set fit [hand_fit]
    set low [dict get [cedryn::model::terms $fit 1e-8] t_lin]
    dict set fit sink ratio {1.5 1.2}
    expr {[dict get [cedryn::model::terms $fit 1e-8] t_lin] < $low}
} -result 1

# The fault model_cg2_halved halves what cedryn::model::cg2 returns. The QB part of
# t_lin (16.2 fC of 17.5333 fC) must halve with it, and t_sat follows QB's doubled slope:
#   a     = 10 nA / 20.25 fF = 493827.2 V/s
#   t_sat = ((1.72133e-5 + 5.53086e-4)^(1/3) - 25.8199 mV) / a = 115.644 ns
test hand-cg2-halved {every use of the QB charge goes through cedryn::model::cg2} -setup {
    rename cedryn::model::cg2 cedryn::model::cg2_whole
    proc cedryn::model::cg2 {args} {expr {[cedryn::model::cg2_whole {*}$args] / 2.0}}
} -body {
    set terms [cedryn::model::terms [hand_fit] 1e-8]
    list [within [dict get $terms t_lin] [expr {(8.1e-15 + 1.33333e-15) / 10e-9}] 1e-4] \
        [within [dict get $terms t_sat] 115.644e-9 1e-4]
} -cleanup {
    rename cedryn::model::cg2 {}
    rename cedryn::model::cg2_whole cedryn::model::cg2
} -result {1 1}

test hand-leakage-sense {leakage against the sink lengthens t_lin} -body {
    set fit [hand_fit]
    set with [dict get [cedryn::model::terms $fit 1e-8] t_lin]
    dict set fit ileak_qb 0
    expr {$with > [dict get [cedryn::model::terms $fit 1e-8] t_lin]}
} -result 1

test hand-qin-sense {more input charge at a fit's higher supply lengthens t_lin} -body {
    set fit [hand_fit]
    set low [dict get [cedryn::model::terms $fit 1e-8] t_lin]
    dict set fit vdd 1.2
    expr {[dict get [cedryn::model::terms $fit 1e-8] t_lin] > $low}
} -result 1

# THRESHOLD TABLE
test threshold-log {the threshold is linear in log current between points} -body {
    within [cedryn::model::threshold {current {1e-9 1e-6} vgs {0.3 0.6}} 1e-8] 0.4 1e-9
} -result 1

test threshold-ends {the table's own points come back} -body {
    list [cedryn::model::threshold {current {1e-9 1e-6} vgs {0.3 0.6}} 1e-9] \
        [cedryn::model::threshold {current {1e-9 1e-6} vgs {0.3 0.6}} 1e-6]
} -result {0.3 0.6}

test threshold-below {a current below the table fails} -body {
    cedryn::model::threshold {current {1e-9 1e-6} vgs {0.3 0.6}} 0.9e-9
} -returnCodes error -match glob -result {current 9e-10 A lies outside*}

test threshold-above {a current above the table fails} -body {
    cedryn::model::threshold {current {1e-9 1e-6} vgs {0.3 0.6}} 1.1e-6
} -returnCodes error -match glob -result {current 1.1e-06 A lies outside*}

test threshold-order {a table not in rising order fails} -body {
    cedryn::model::threshold {current {1e-6 1e-9 1e-3} vgs {0.6 0.3 0.9}} 1e-7
} -returnCodes error -result {threshold table is not in rising order of current}

test threshold-short {a table of one point fails} -body {
    cedryn::model::threshold {current {1e-9} vgs {0.3}} 1e-9
} -returnCodes error -result {threshold table needs two or more points of current and voltage}

# SINK RATIO AND QB CHARGE TABLES
test ratio-above {a current above the sink table fails} -body {
    cedryn::model::ratio [hand_fit] 2e-6
} -returnCodes error -match glob -result {current 2e-06 A lies outside*}

test ratio-short {a sink table whose lists differ in length fails} -body {
    cedryn::model::ratio [dict replace [hand_fit] sink {current {1e-9 1e-6} ratio {1.2}}] 1e-8
} -returnCodes error -result {sink ratio table needs two or more points of current and ratio}

test charge-linear {the QB charge is linear in the drop between points} -body {
    within [cedryn::model::cg2 [hand_fit] 0.3] [expr {9.5e-15 / 0.3 + 8e-15}] 1e-9
} -result 1

test charge-beyond {a swing beyond the charge table fails} -body {
    cedryn::model::cg2 [hand_fit] 1.1
} -returnCodes error -result {drop 1.1 V lies outside the fitted 0 to 1 V}

test charge-order {a charge table not in rising order of drop fails} -body {
    cedryn::model::cg2 [dict replace [hand_fit] qb_charge {drop {0 0.6 0.2} charge {0 20e-15 6e-15}}] 0.4
} -returnCodes error -result {QB charge table is not in rising order of drop}

test ratio-garbled {a sink table with a ratio that is no number fails} -body {
    cedryn::model::terms [dict replace [hand_fit] sink {current {1e-9 1e-6} ratio {1.2 x}}] 1e-8
} -returnCodes error -result {sink ratio table holds 'x', which is not a number}

# BAD INPUT
test current-garbled {a control current that is no number fails} -body {
    cedryn::model::terms [hand_fit] 8n
} -returnCodes error -result {control current 8n is not a positive number}

test current-zero {a control current of zero fails} -body {
    cedryn::model::terms [hand_fit] 0
} -returnCodes error -result {control current 0 is not a positive number}

test leakage-wins {leakage above the sink's current fails} -body {
    cedryn::model::terms [dict replace [hand_fit] ileak_qb 2e-8] 1e-8
} -returnCodes error -match glob -result {leakage 2e-08 A onto QB outruns the sink's 1.1e-08 A}

# FIT FILES
proc fit_tree {text} {
    set folder [makeDirectory predict_root]
    file mkdir [file join $folder design fit]
    set handle [open [file join $folder design fit tt.tcl] w]
    puts $handle $text
    close $handle
    return $folder
}

proc load_from {folder corner} {
    set saved $cedryn::root
    set cedryn::root $folder
    set failed [catch {cedryn::model::load $corner} result]
    set cedryn::root $saved
    if {$failed} {error $result}
    return $result
}

test fit-missing-corner {a corner without a fit fails} -body {
    cedryn::model::load nokit
} -returnCodes error -match glob -result {no fit for corner nokit*}

test fit-missing-key {a fit without Qin fails} -setup {
    set folder [fit_tree "set fit {[dict remove [hand_fit] qin]}"]
} -body {
    load_from $folder tt
} -cleanup {
    removeDirectory predict_root
} -returnCodes error -result {design/fit/tt.tcl has no qin}

test fit-missing-sink {a fit without the sink ratio fails} -setup {
    set folder [fit_tree "set fit {[dict remove [hand_fit] sink]}"]
} -body {
    load_from $folder tt
} -cleanup {
    removeDirectory predict_root
} -returnCodes error -result {design/fit/tt.tcl has no sink}

test fit-missing-tail {a fit without the tail fails} -setup {
    set folder [fit_tree "set fit {[dict remove [hand_fit] tail]}"]
} -body {
    load_from $folder tt
} -cleanup {
    removeDirectory predict_root
} -returnCodes error -result {design/fit/tt.tcl has no tail}

test fit-missing-charge {a fit without the QB charge table fails} -setup {
    set folder [fit_tree "set fit {[dict remove [hand_fit] qb_charge]}"]
} -body {
    load_from $folder tt
} -cleanup {
    removeDirectory predict_root
} -returnCodes error -result {design/fit/tt.tcl has no qb_charge}

test fit-other-corner {a fit of another corner fails} -setup {
    set folder [fit_tree "set fit {[dict replace [hand_fit] corner ss]}"]
} -body {
    load_from $folder tt
} -cleanup {
    removeDirectory predict_root
} -returnCodes error -result {design/fit/tt.tcl holds the fit of corner ss, not tt}

test fit-garbled {a fit that does not source fails} -setup {
    set folder [fit_tree "set fit \{corner tt"]
} -body {
    load_from $folder tt
} -cleanup {
    removeDirectory predict_root
} -returnCodes error -match glob -result {fit * does not source cleanly*}

# COMMAND LINE
test cli-table {predict prints a header and one row a current} -body {
    set lines [split [string trim [exec tclsh [file join $root bin cedryn] predict tt 1e-8 1e-7]] \n]
    set table {}
    foreach line $lines {
        if {[string index $line 0] ne "#"} {lappend table [regexp -all -inline {\S+} $line]}
    }
    list [lindex $table 0] [llength $table] [lindex $table 1 0] [lindex $table 2 0]
} -result {{ictrl_a t_lin_s t_sat_s tail_s delay_s} 3 1e-08 1e-07}

test cli-nokit {predict at a corner without a fit exits with an error} -body {
    exec tclsh [file join $root bin cedryn] predict nokit 1e-8
} -returnCodes error -match glob -result {*no fit for corner nokit*}

cleanupTests
