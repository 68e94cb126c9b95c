package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root cedryn]
package require cedryn::rows
set stage_path [file join $root cells thyristor_stage.spice]
set ring_path [file join $root cells thyristor_ring.spice]

proc within {value expected share} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

proc signed_figures {} {
    global root
    set handle [open [file join $root tests fixtures signoff_figures.txt]]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set values [dict create]
    foreach line $lines {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {dict set values $name $value}
    }
    return $values
}

set reference [cedryn::stage $stage_path]

proc resized {role w l} {
    global reference
    set stage $reference
    foreach key {w l} value [list $w $l] {
        dict set stage roles $role $key $value
        dict set stage roles $role params $key $value
    }
    return $stage
}

# THE RING CURRENT BY HAND
# At tt the netlist's stage gives 1 MHz at 445.59 nA, where t_lin 104.77 ns, t_sat
# 12.05 ns and the tail 8.18 ns make the 125 ns stage delay. Its switching nodes take,
# per half, QB 86.15 fC (77.20 fC of the fit's QB charge over the whole 1 V drop, 8 fF
# of wiring and 0.95 fC of drawn junctions), Q 27.35 fC, the reset NMOS gate 1.24 fC
# and Qin 1.77 fC, and per stage OUT 31.18 fC, OUTB 29.28 fC and the NOR stacks' inner
# nodes 3.99 fC:
#   C V = 2 x (86.15 + 27.35 + 1.24 + 1.77) + 31.18 + 29.28 + 3.99 = 297.47 fC
# The charge run's stage takes 382.372 fC at 387 nA and 378.956 fC at 608 nA, so at
# 445.59 nA, in log current, 382.372 - 0.3121 x 3.416 = 381.31 fC. Less 0.79 fC of
# quiet current over the period and 1.05 fC of the latch's leakage while the stage
# waits to fire, the fight is 381.31 - 297.49 - 0.79 - 1.05 = 81.98 fC, of which M2
# against MRN, M2 during the recharge and MRP against M1 are 7.26, 58.97 and 2.46 fC.
# The buffer takes 18.51 fC a period and leaks 0.23 nA. Four stages at 1 MHz:
#   I = 445.59 + 4 x (297.49 + 81.98 + 0.79 + 1.05) + 18.51 + 0.23 nA = 1989.6 nA
# of which C V f is 4 x 297.49 + 18.51 = 1208.5 nA and the fight 327.9 nA, 16.5 %.
# (C V is 297.49 fC before the rounding of its parts to 0.01 fC.)
test hand-tt {the ring current at tt against C V f and the fight worked out by hand} -body {
    set result [cedryn::rows::ring_current $reference $reference tt]
    list [within [dict get $result ictrl] 445.59e-9 1e-3] \
        [within [dict get $result nodes] 297.49e-15 0.002] \
        [within [dict get $result fight] 81.98e-15 0.002] \
        [within [dict get $result switching] 1208.5e-9 0.002] \
        [within [dict get $result figure] 1.9896 0.002] \
        [within [dict get $result fight_share] 0.1648 0.005]
} -result {1 1 1 1 1 1}

test hand-sum {the parts add up to the figure} -body {
    set result [cedryn::rows::ring_current $reference $reference ss]
    set period 1e-6
    set sum [expr {[dict get $result ictrl] + [dict get $result stages] * ([dict get $result nodes]
        + [dict get $result fight]) / $period + [dict get $result buffer_charge] / $period
        + [dict get $result leakage]}]
    within $sum [dict get $result current] 1e-9
} -result 1

# The netlist's sizes give the charge run's own charge back, at every binding corner
test today-exact {today's sizes give the fit's measured stage charge unchanged} -body {
    lmap corner {tt ss ff} {
        set result [cedryn::rows::ring_current $reference $reference $corner]
        set cycle [cedryn::rows::cycle [cedryn::model::load $corner]]
        set measured [dict get [cedryn::rows::cycle_at $cycle [dict get $result ictrl]] stage]
        list [within [dict get $result stage_charge] $measured 1e-9] \
            [within [dict get $result read_at] [dict get $result ictrl] 1e-12]
    }
} -result {{1 1} {1 1} {1 1}}

# THE SIGNED-OFF FIGURES
# The design target is 15 % of the current bench on the extracted ring. The accuracy
# table of doc/sizing.md holds the errors themselves.
test signoff-target {the predicted ring current within 15 % of the current bench at tt, ss and ff} -body {
    set signed [signed_figures]
    lmap corner {tt ss ff} {
        within [dict get [cedryn::rows::ring_current $reference $reference $corner] figure] \
            [dict get $signed current_${corner}_idd_ua] 0.15
    }
} -result {1 1 1}

# A SECOND SIMULATION OF Q'S CHARGE
# Three drawn stages at tt and 341 nA, as in the charge run. M2 alone charges Q when
# its half fires, so its channel current over 60 ns around Q's rise is the charge
# that Q takes from VDD, including the drain's half of M2's channel once M2 is in
# triode, 26.4 fC when this was written.
proc q_charge {folder} {
    global reference
    set diode [cedryn::bias_diode $::ring_path $::stage_path]
    set circuit [list {*}[cedryn::drawn_stage $reference thyristor_stage_drawn] \
        ".param ictrl=341n" ".param expected={45n + 40f/ictrl}" ".param half=500n" \
        "VDD vdd 0 pwl(0 0 {3*expected} 1.0)" \
        "VRST rst 0 pwl(0 0 {3*expected} 1.0 {4*expected} 1.0 {4*expected + 100p} 0)" \
        "IREF vdd bn {ictrl}" [cedryn::place [dict get $diode device] {ictrl bn vss 0} _BIAS] \
        "VIN in 0 pulse(0 1.0 {5*expected} 100p 100p {half - 100p} {2*half})" "EINB inb 0 vdd in 1" \
        "XDRIVE in inb a ab bn rst vdd 0 thyristor_stage_drawn" \
        "XDUT a ab b bb bn rst vdd 0 thyristor_stage_drawn" \
        "XLOAD b bb c cb bn rst vdd 0 thyristor_stage_drawn" ".options trtol=0.01"]
    set m2 [cedryn::device_current xdut [dict get $reference roles m2]]
    set control [list "save all $m2" "tran 2n 4.2u 0 2n" "let m2 = $m2" \
        "meas tran rise when v(a)=0.5 rise=1 td=2.5u" \
        "meas tran up when v(xdut.q_a)=0.5 rise=1 td=\$&rise" \
        "let from = up - 30n" "let to = up + 30n" \
        "meas tran charge integ m2 from=\$&from to=\$&to" [cedryn::figure charge charge]]
    dict get [cedryn::run $folder "charge of Q in a chain of drawn stages" \
        [cedryn::header [cedryn::corner tt]] $circuit $control {charge}] charge
}

test q-second-simulation {Q's C V from the tables within 10 % of M2's charge into Q in a chain run} -setup {
    set folder [makeDirectory q_charge]
} -body {
    set charge [q_charge [file join $folder run]]
    set nodes [cedryn::rows::node_charges [cedryn::devices::load tt] [cedryn::model::load tt] $reference]
    puts [format "# tt: Q takes %.4g fC from the tables, M2 carries %.4g fC in the chain" \
        [expr {[dict get $nodes q] * 1e15}] [expr {$charge * 1e15}]]
    within [dict get $nodes q] $charge 0.1
} -cleanup {
    removeDirectory q_charge
} -result 1

# SCALING OF THE FIGHT
test scale-wide-mrp {a wider MRP recharges QB sooner and lowers the fight and the current} -body {
    set today [cedryn::rows::ring_current $reference $reference tt]
    set wide [cedryn::rows::ring_current $reference [resized mrp 1 2] tt]
    list [expr {[dict get $wide fight] < 0.8 * [dict get $today fight]}] \
        [expr {[dict get $wide fight_parts recharge] < [dict get $today fight_parts recharge]}] \
        [expr {[dict get $wide fight_parts pull_up] > [dict get $today fight_parts pull_up]}] \
        [expr {[dict get $wide figure] < [dict get $today figure]}]
} -result {1 1 1 1}

test scale-weak-mrn {a longer MRN resets Q later and raises the fight} -body {
    set today [cedryn::rows::ring_current $reference $reference tt]
    set weak [cedryn::rows::ring_current $reference [resized mrn 0.42 0.7] tt]
    list [expr {[dict get $weak fight] > [dict get $today fight]}] \
        [expr {[dict get $weak fight_parts reset] > 1.3 * [dict get $today fight_parts reset]}] \
        [expr {[dict get $weak fight_parts pull_up] > [dict get $today fight_parts pull_up]}] \
        [expr {[dict get $weak figure] > [dict get $today figure]}]
} -result {1 1 1 1}

# A SECOND SIMULATION OF A RESIZED STAGE
# The charge run on the resized netlist at the candidate's 1 MHz current, against the
# stage charge that the scaling predicts from today's run. When this was written MRP
# at 1/2 um gave 331.2 fC predicted against 327.0 fC run, and MRN at 0.5/0.7 um 367.7
# against 358.6 fC.
proc resized_run {folder role w l} {
    global stage_path ring_path
    set handle [open $stage_path]
    set text [read $handle]
    close $handle
    set name X[string toupper $role]
    set count [regsub -all -line "^(${name}\[AB\] .* )w=\\S+ +l=\\S+\$" $text "\\1w=$w l=$l" text]
    if {$count != 2} {error "resized $count lines of $name, not 2"}
    set path [file join $folder resized.spice]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    set stage [cedryn::stage $path]
    set predicted [cedryn::rows::ring_current $::reference [resized $role $w $l] tt]
    set current [format %.4g [dict get $predicted ictrl]]
    set table [cedryn::cycle_run [file join $folder run] [cedryn::header [cedryn::corner tt]] $stage \
        [cedryn::bias_diode $ring_path $stage_path] 1.0 [list $current]]
    puts [format "# tt, %s at %s/%s um: %.4g fC predicted, %.4g fC in the charge run" $role $w $l \
        [expr {[dict get $predicted stage_charge] * 1e15}] [expr {[dict get $table stage] * 1e15}]]
    list [dict get $predicted stage_charge] [dict get $table stage]
}

test resized-mrp {the stage charge with MRP at 1/2 um within 5 % of its own charge run} -setup {
    set folder [makeDirectory resized_mrp]
} -body {
    lassign [resized_run $folder mrp 1 2] predicted run
    within $predicted $run 0.05
} -cleanup {
    removeDirectory resized_mrp
} -result 1

test resized-mrn {the stage charge with MRN at 0.5/0.7 um within 5 % of its own charge run} -setup {
    set folder [makeDirectory resized_mrn]
} -body {
    lassign [resized_run $folder mrn 0.5 0.7] predicted run
    within $predicted $run 0.05
} -cleanup {
    removeDirectory resized_mrn
} -result 1

# The same sense as DR18's extracted ring at fs, where MRP at 1.33/0.63 um against
# 0.42/2 um cut the current at 1 uA from 3.94 to 3.35 uA
test scale-fs-mrp {MRP at 1.33/0.63 um lowers the ring current at fs} -body {
    set today [cedryn::rows::ring_current $reference $reference fs]
    set wide [cedryn::rows::ring_current $reference [resized mrp 1.33 0.63] fs]
    expr {[dict get $wide figure] < 0.97 * [dict get $today figure]}
} -result 1

# STATIC CURRENT FROM THE TABLES
test leakage-tables-ff {the stage's static current from the tables within 25 % of the held stage at ff} -body {
    within [cedryn::rows::stage_leakage [cedryn::devices::load ff] $reference 1.2] \
        [lindex [dict get [cedryn::model::load ff] cycle quiet] 0] 0.25
} -result 1

# The first device of a stack sits on the rail, so the order matters, and the least
# device's current alone bounds the bisection in either order
test stack-orders {a stack of unequal devices carries less than either alone, in both orders} -body {
    set table [cedryn::devices::load tt]
    set narrow {name A type pfet nodes {x vdd y vdd} w 0.42 l 0.35}
    set wide {name B type pfet nodes {x vdd y vdd} w 2 l 0.35}
    set alone [lmap device [list $narrow $wide] {cedryn::rows::stack $table [list $device] 1.0}]
    set least [tcl::mathfunc::min {*}$alone]
    lmap order [list [list $narrow $wide] [list $wide $narrow]] {
        set current [cedryn::rows::stack $table $order 1.0]
        expr {$current < 0.99 * $least && $current > 1e-4 * $least}
    }
} -result {1 1}

# The latch alone in an operating point at ff, Q of both halves held at 0 and OUT
# low, as while half A waits to fire, and in the stable state after it fired
proc latch_current {folder q_a out} {
    global reference
    set map [dict create q_a qa [dict get $reference q_b] qb rst 0 vdd vdd vss 0 out out outb outb]
    set circuit [list "VDD vdd 0 1.2" "VQA qa 0 [expr {1.2 * $q_a}]" "VQB qb 0 0"]
    foreach device [dict get $reference latch] {
        foreach net [dict get $device nodes] {
            if {![dict exists $map [string tolower $net]]} {dict set map [string tolower $net] [string tolower $net]}
        }
        lappend circuit [cedryn::place $device $map]
    }
    lappend circuit ".nodeset v(out)=[expr {1.2 * $out}] v(outb)=[expr {1.2 * (1 - $out)}]" ".options gmin=1e-15"
    set control [list op "let supply = -i(vdd)" "let level = v(out)" [cedryn::figure supply supply] [cedryn::figure level level]]
    cedryn::run $folder "latch alone at ff" [cedryn::header [cedryn::corner ff]] $circuit $control {supply level}
}

test latch-op-ff {the latch's leakage from the tables within 25 % of an operating point, waiting and stable} -setup {
    set folder [makeDirectory latch_op]
} -body {
    set table [cedryn::devices::load ff]
    set q_b [dict get $reference q_b]
    set result {}
    foreach {name q_a out} {waiting 0 0 stable 1 1} {
        set run [latch_current [file join $folder $name] $q_a $out]
        set levels [dict create q_a $q_a $q_b 0 out $out outb [expr {1 - $out}] rst 0]
        set tables [cedryn::rows::latch_leakage $table $reference $levels 1.2]
        puts [format "# ff, %s: the latch leaks %.4g nA in the tables and %.4g nA in the operating point" \
            $name [expr {$tables * 1e9}] [expr {[dict get $run supply] * 1e9}]]
        lappend result [expr {abs([dict get $run level] - 1.2 * $out) < 0.05}] [within $tables [dict get $run supply] 0.25]
    }
    set result
} -cleanup {
    removeDirectory latch_op
} -result {1 1 1 1}

test latch-fight {a latch state that drives OUT both ways fails} -body {
    cedryn::rows::latch_leakage [cedryn::devices::load tt] $reference \
        [dict create q_a 1 q_b 1 out 1 outb 0 rst 0] 1.0
} -returnCodes error -match glob -result {the latch pulls OUT against its own level through *}

test latch-unknown {a latch gate of unknown level fails} -body {
    cedryn::rows::latch_leakage [cedryn::devices::load tt] $reference [dict create q_a 1 q_b 0 out 1 outb 0] 1.0
} -returnCodes error -match glob -result {latch device * takes its gate from rst, whose level is not known}

# THE CYCLE TABLE OF A FIT
proc cycle_fit {args} {
    set fit [cedryn::model::load tt]
    foreach {key value} $args {dict set fit cycle $key $value}
    return $fit
}

test cycle-missing {a fit without the cycle table fails, never reads as zero} -body {
    cedryn::rows::cycle [dict remove [cedryn::model::load tt] cycle]
} -returnCodes error -result {the fit of tt holds no cycle table; run cedryn fit tt again}

test cycle-missing-key {a cycle table without its quiet current fails} -body {
    set fit [cedryn::model::load tt]
    dict set fit cycle [dict remove [dict get $fit cycle] quiet]
    cedryn::rows::cycle $fit
} -returnCodes error -result {the cycle table of the fit of tt has no quiet}

test cycle-garbled {a charge that is no number fails} -body {
    cedryn::rows::cycle [cycle_fit stage {3.7e-13 3.67e-13 x 3.6e-13 3.58e-13 3.56e-13}]
} -returnCodes error -match glob -result {the cycle table of the fit of tt: stage holds 'x', which is not a number}

test cycle-short {a charge table shorter than its currents fails} -body {
    cedryn::rows::cycle [cycle_fit recharge {8e-14 8e-14}]
} -returnCodes error -match glob -result {*recharge holds 2 values, where it takes 6}

test cycle-negative {a negative fight part fails} -body {
    cedryn::rows::cycle [cycle_fit reset {6e-15 6e-15 -6e-15 6e-15 6e-15 6e-15}]
} -returnCodes error -result {the cycle table of the fit of tt holds reset '-6e-15', which is not a positive number}

test cycle-period {a cycle table at another period than 1 MHz fails} -body {
    cedryn::rows::cycle [cycle_fit period 2e-6]
} -returnCodes error -result {the cycle table of the fit of tt holds a period of '2e-6' s, where the ring's 1 MHz period is 1e-6 s}

test cycle-outside {a current outside the table fails} -body {
    cedryn::rows::cycle_at [cedryn::rows::cycle [cedryn::model::load ss]] 1.2e-7
} -returnCodes error -match glob -result {current 1.2e-07 A lies outside the fitted 2.47e-07 to 1.5e-06 A}

test cycle-no-key-file {a fit file without the cycle table fails the ring current} -setup {
    set folder [makeDirectory current_root]
    file mkdir [file join $folder design fit devices]
    set handle [open [file join $root design fit tt.tcl]]
    set text [read $handle]
    close $handle
    regsub {\n    cycle \{\n(        [^\n]*\n)*    \}} $text {} text
    set handle [open [file join $folder design fit tt.tcl] w]
    puts -nonewline $handle $text
    close $handle
    file copy [file join $root design fit devices tt.tcl] [file join $folder design fit devices tt.tcl]
    set saved $cedryn::root
    set cedryn::root $folder
} -body {
    cedryn::rows::ring_current $reference $reference tt
} -cleanup {
    set cedryn::root $saved
    removeDirectory current_root
} -returnCodes error -result {the fit of tt holds no cycle table; run cedryn fit tt again}

# CURRENTS OF THE CHARGE RUN
test currents-tt {at tt every current of the run but 100 nA fires within 70 % of a half period} -body {
    cedryn::cycle_currents [dict get [cedryn::model::load tt] tail] 1.0
} -result {1.57e-07 2.47e-07 3.87e-07 6.08e-07 9.55e-07 1.5e-06}

# A stage of 400 ns at 100 nA and 50 ns at 1.5 uA, linear in log current between.
# 157 nA reads 400 - 350 x log(1.57) / log(15) = 341.7 ns, under the bound of
# 0.7 x 500 ns = 350 ns, so only 100 nA is left out.
test currents-slow {a current at which the stage fires too late is left out} -body {
    set tail {supply {1.0} current {1e-7 1.5e-6} rise {{0 0}} fall {{0 0}} to_q {{400e-9 50e-9}}}
    cedryn::cycle_currents $tail 1.0
} -result {1.57e-07 2.47e-07 3.87e-07 6.08e-07 9.55e-07 1.5e-06}

test currents-none {a stage too slow at all but one current fails} -body {
    set tail {supply {1.0} current {1e-7 1.5e-6} rise {{0 0}} fall {{0 0}} to_q {{900e-9 349e-9}}}
    cedryn::cycle_currents $tail 1.0
} -returnCodes error -result {the drawn stage fires within 350 ns at fewer than two currents of the charge run}

test currents-supply {a supply that the tail runs do not hold fails} -body {
    cedryn::cycle_currents [dict get [cedryn::model::load tt] tail] 1.3
} -returnCodes error -result {the tail runs hold no supply of 1.3 V for the charge run}

# RESULTS OF THE CHARGE RUN
# One current's figures as the chain and the held stage give them, at tt and 341 nA
proc good_results {} {
    dict create start_1 4.5e-6 turn_1 5.0e-6 end_1 5.5e-6 fire_1 4.62e-6 fire_back_1 5.12e-6 \
        stage_1 -3.6e-13 reset_a_1 3e-15 reset_b_1 3e-15 recharge_a_1 4e-14 recharge_b_1 4e-14 \
        pull_up_a_1 1.2e-15 pull_up_b_1 1.3e-15 held_1_1 5.7e-10 held_2_1 5.6e-10
}

test results-good {the table takes both halves' parts and the mean of both held states} -body {
    cedryn::cycle_table [good_results] 3.41e-7
} -result {period 1e-6 current 3.41e-7 stage 3.6e-13 reset 6e-15 recharge 8e-14 pull_up 2.5e-15 quiet 5.65e-10}

test results-late {a stage that fires past 90 % of a half period fails} -body {
    cedryn::cycle_table [dict replace [good_results] fire_back_1 5.455e-6] 3.41e-7
} -returnCodes error -result {the middle stage of the charge run at 3.41e-07 A fires 455 ns after its input edge, past 450 ns}

test results-zero-part {a part that ngspice could not place reads 0 and fails} -body {
    cedryn::cycle_table [dict replace [good_results] recharge_a_1 0 recharge_b_1 0] 3.41e-7
} -returnCodes error -result {the recharge charge of the charge run at 3.41e-07 A is 0 C, outside 0 to the stage's 3.6e-13 C}

test results-no-charge {a stage that takes no charge from its supply fails} -body {
    cedryn::cycle_table [dict replace [good_results] stage_1 1e-15] 3.41e-7
} -returnCodes error -result {the middle stage of the charge run at 3.41e-07 A takes no charge from its supply: -1e-15 C}

test results-cycle {a measured cycle of other than one period fails} -body {
    cedryn::cycle_table [dict replace [good_results] end_1 5.7e-6] 3.41e-7
} -returnCodes error -result {the measured cycle of the charge run at 3.41e-07 A lasts 1200 ns, not one period}

# A script named ngspice, first on the path, writes the given results.txt lines
proc on_fake_ngspice {name results body} {
    global env
    set folder [makeDirectory $name]
    set script "#!/bin/sh\nprintf '%s\\n' 'Note: done'\n"
    if {$results ne ""} {
        append script "printf '%s\\n' [join [lmap line $results {string cat ' $line '}]] > results.txt\n"
    }
    set path [makeFile $script ngspice $folder]
    file attributes $path -permissions 0755
    set saved $env(PATH)
    set env(PATH) $folder:$env(PATH)
    set failed [catch {uplevel 1 [list apply [list {folder} $body] $folder]} result]
    set env(PATH) $saved
    removeDirectory $name
    return -code [expr {$failed ? "error" : "ok"}] $result
}

proc fake_cycle {folder} {
    global reference
    set diode [cedryn::bias_diode $::ring_path $::stage_path]
    cedryn::cycle_run [file join $folder cycle] "* header" $reference $diode 1.0 {3.41e-7}
}

test ngspice-garbled {a garbled figure of the charge run fails} -body {
    on_fake_ngspice fake_garbled {{reset_a_1 = 3e-15x}} {fake_cycle $folder}
} -returnCodes error -match glob -result {ngspice in *chain: results.txt line 1 is not 'name = number': reset_a_1 = 3e-15x}

test ngspice-missing {a figure the charge run never wrote fails} -body {
    on_fake_ngspice fake_missing {{reset_a_1 = 3e-15}} {fake_cycle $folder}
} -returnCodes error -match glob -result {ngspice in *chain gave no recharge_a_1}

test ngspice-no-results {a charge run that writes no results fails} -body {
    on_fake_ngspice fake_none {} {fake_cycle $folder}
} -returnCodes error -match glob -result {ngspice in *chain wrote no results.txt}

cleanupTests
