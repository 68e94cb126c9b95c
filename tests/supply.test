package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches ring.tcl]
set cases [file join $root tests cases]

proc near {value expected {share 1e-9}} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

# SPREAD OVER THE SUPPLY
test spread-largest-low {the slowest point at 0.9 V} -body {
    near [ring::spread {0.9 130.0 1.0 125.0 1.1 123.0 1.2 122.0}] [expr {100.0 * 8 / 125}]
} -result 1

test spread-largest-high {the slowest point at 1.2 V} -body {
    near [ring::spread {0.9 120.0 1.0 125.0 1.1 128.0 1.2 135.0}] [expr {100.0 * 15 / 125}]
} -result 1

test spread-inner {the extremes need not be the ends of the sweep} -body {
    near [ring::spread {0.9 124.0 1.0 125.0 1.1 131.0 1.2 126.0}] [expr {100.0 * 7 / 125}]
} -result 1

test spread-reference {the spread is over the delay at 1.0 V, not the smallest or the largest} -body {
    near [ring::spread {0.9 100.0 1.0 110.0 1.1 115.0 1.2 120.0}] [expr {100.0 * 20 / 110}]
} -result 1

test spread-missing {a missing supply point fails} -body {
    ring::spread {0.9 130.0 1.0 125.0 1.2 122.0}
} -returnCodes error -result {no delay at 1.1 V}

test spread-no-reference {a missing 1.0 V reference fails} -body {
    ring::spread {0.9 130.0 1.1 123.0 1.2 122.0}
} -returnCodes error -result {no delay at 1.0 V}

test spread-garbled {a delay that is no number fails} -body {
    ring::spread {0.9 130.0 1.0 125.0 1.1 12x3.0 1.2 122.0}
} -returnCodes error -result {the delay at 1.1 V is not a positive number: '12x3.0'}

test spread-nan {a nan delay fails} -body {
    ring::spread {0.9 nan 1.0 125.0 1.1 123.0 1.2 122.0}
} -returnCodes error -result {the delay at 0.9 V is not a positive number: 'nan'}

test spread-zero {a zero delay fails} -body {
    ring::spread {0.9 130.0 1.0 0 1.1 123.0 1.2 122.0}
} -returnCodes error -result {the delay at 1.0 V is not a positive number: '0'}

test spread-extra {a point outside the four supplies fails} -body {
    ring::spread {0.9 130.0 1.0 125.0 1.1 123.0 1.2 122.0 1.3 121.0}
} -returnCodes error -result {delay at 0.9, 1.0, 1.1, 1.2, 1.3 V, where the row takes 0.9, 1.0, 1.1, 1.2 V}

# ICTRL OVER THE SUPPLY
# The limit is 0.2 % of ICTRL at 1.0 V, here 300 nA.
test control-past-high {ICTRL just past 0.2 % above} -body {
    ring::control_move {0.9 300e-9 1.0 300e-9 1.1 300e-9 1.2 300.603e-9}
} -returnCodes error -result {ICTRL moves by 0.201 % at 1.2 V against 1.0 V, more than 0.2 %}

test control-inside-high {ICTRL just inside 0.2 % above} -body {
    near [ring::control_move {0.9 300e-9 1.0 300e-9 1.1 300e-9 1.2 300.597e-9}] 0.199 1e-6
} -result 1

test control-past-low {ICTRL just past 0.2 % below} -body {
    ring::control_move {0.9 299.397e-9 1.0 300e-9 1.1 300e-9 1.2 300e-9}
} -returnCodes error -result {ICTRL moves by 0.201 % at 0.9 V against 1.0 V, more than 0.2 %}

test control-inside-low {ICTRL just inside 0.2 % below} -body {
    near [ring::control_move {0.9 299.403e-9 1.0 300e-9 1.1 300e-9 1.2 300e-9}] 0.199 1e-6
} -result 1

test control-worst-low {the larger move is found at 0.9 V} -body {
    near [ring::control_move {0.9 299.7e-9 1.0 300e-9 1.1 300e-9 1.2 300.15e-9}] 0.1 1e-6
} -result 1

test control-worst-high {and at 1.2 V} -body {
    near [ring::control_move {0.9 299.85e-9 1.0 300e-9 1.1 300e-9 1.2 300.3e-9}] 0.1 1e-6
} -result 1

test control-missing {a missing ICTRL point fails} -body {
    ring::control_move {0.9 300e-9 1.1 300e-9 1.2 300e-9}
} -returnCodes error -result {no ICTRL at 1.0 V}

test control-zero {an ICTRL of zero at 1.0 V fails} -body {
    ring::control_move {0.9 300e-9 1.0 0.0 1.1 300e-9 1.2 300e-9}
} -returnCodes error -result {the ICTRL at 1.0 V is not a positive number: '0.0'}

# ONE SUPPLY RUN ON A FAKE NGSPICE
# A script named ngspice, first on the path, stands in for the simulator. It leaves
# a log that passes and, with a data case, that case as the run's data.
proc fake_ngspice {folder case} {
    set script "#!/bin/sh\necho 'Transient analysis time = 1.0'\n"
    if {$case ne ""} {append script "cp '$case' ring.data\n"}
    set path [makeFile $script ngspice $folder]
    file attributes $path -permissions 0755
}

proc fake_context {folder} {
    return [dict create header [file join $folder header.spice] netlist [file join $folder cells.spice] \
        dir $folder vdd 0.9 corner ss]
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

test run-garbled {a garbled data file fails the run} -setup {
    set folder [makeDirectory supply_garbled]
    fake_ngspice $folder [file join $cases ring_garbled.data]
    set saved $env(PATH)
    set env(PATH) $folder:$env(PATH)
} -body {
    ring::supply_run [fake_context $folder] 0.9 300e-9 v0p9
} -cleanup {
    set env(PATH) $saved
    removeDirectory supply_garbled
} -returnCodes error -match glob -result {*ring.data line 3: '0.5x' is not a number}

test run-no-data {a run that leaves no data file fails} -setup {
    set folder [makeDirectory supply_no_data]
    fake_ngspice $folder ""
    set saved $env(PATH)
    set env(PATH) $folder:$env(PATH)
} -body {
    ring::supply_run [fake_context $folder] 0.9 300e-9 v0p9
} -cleanup {
    set env(PATH) $saved
    removeDirectory supply_no_data
} -returnCodes error -match glob -result {no ngspice data in *v0p9/ring.data}

test run-short {a data file with a field missing fails} -setup {
    set folder [makeDirectory supply_short]
    fake_ngspice $folder [file join $cases ring_short.data]
    set saved $env(PATH)
    set env(PATH) $folder:$env(PATH)
} -body {
    ring::supply_run [fake_context $folder] 1.2 300e-9 v1p2
} -cleanup {
    set env(PATH) $saved
    removeDirectory supply_short
} -returnCodes error -match glob -result {*ring.data line 3: 6 fields, the header has 7}

test run-deck {the run's deck sweeps the ring's supply and leaves the mirror at 1.0 V} -setup {
    set folder [makeDirectory supply_deck]
    fake_ngspice $folder ""
    set saved $env(PATH)
    set env(PATH) $folder:$env(PATH)
} -body {
    catch {ring::supply_run [fake_context $folder] 1.1 300e-9 v1p1}
    set deck [split [read_text [file join $folder v1p1 deck.sp]] \n]
    list [string match "thyristor ring at one ring supply*(v1p1)" [lindex $deck 0]] \
        [lindex [lsearch -all -inline -glob $deck ".param supply=*"] end] \
        [lsearch -all -inline -glob $deck ".param mirror_vdd=*"] \
        [llength [lsearch -all -glob $deck "VDD vdd 0 pwl(*{supply})"]] \
        [llength [lsearch -all -glob $deck "VMIRROR vmirror 0 pwl(*{mirror_vdd})"]]
} -cleanup {
    set env(PATH) $saved
    removeDirectory supply_deck
} -result {1 {.param supply=1.1} {{.param mirror_vdd=1.0}} 1 1}

# THE BENCH ON A MODEL RING
# A ring whose stage delay is 15 ns of tail plus 30 fC over the current. The current
# part moves by scale over the supply and the tail by tail, so the tail's share, and
# with it the change, grows with the current. broken names a supply and a sweep
# (min, mid or max) where the ring is dead or invalid, and shift moves ICTRL at 1.2 V
# by that share in the sweep that moved names.
proc model_ring {tail broken shift moved supply ictrl name {delay ""}} {
    lappend ::asked $name $delay
    set scale [dict get {0.9 1.04 1.0 1.0 1.1 0.98 1.2 0.97} $supply]
    set stretch [dict get $tail $supply]
    set delay [expr {15e-9 * $stretch + 30e-15 / $ictrl * $scale}]
    set point [expr {$ictrl == 8e-9 ? "min" : $ictrl == 1e-6 ? "max" : "mid"}]
    set result [dict create valid 1 fronts 1 rising 12 cpu 1.0 length 20e-6 period [expr {8 * $delay}] \
        delay $delay rise $delay fall $delay control $ictrl supply 1e-6 current [expr {1e-6 + $ictrl}]]
    if {$supply == 1.2 && $point eq $moved} {dict set result control [expr {$ictrl * (1 + $shift)}]}
    if {$supply == [lindex $broken 0] && $point eq [lindex $broken 2]} {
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

set flat {0.9 1.04 1.0 1.0 1.1 0.98 1.2 0.97}
set steep {0.9 1.5 1.0 1.0 1.1 0.8 1.2 0.7}

# Runs the bench and keeps what it prints, so a test can tell whether the figure came out
proc printed {runner} {
    rename ring::value saved_value
    proc ring::value {name value} {lappend ::printed $name $value}
    set ::printed {}
    set code [catch {ring::supply_bench $runner} problem]
    rename ring::value {}
    rename saved_value ring::value
    return [list $code $problem $::printed]
}

# Change of the model ring over its sweep at one current, in percent
proc model_change {tail ictrl} {
    set delays {}
    foreach supply {0.9 1.0 1.1 1.2} {
        lappend delays [dict get [model_ring $tail {} 0 {} $supply $ictrl x] delay]
    }
    expr {100.0 * ([tcl::mathfunc::max {*}$delays] - [tcl::mathfunc::min {*}$delays]) / [lindex $delays 1]}
}

test bench-model {a tail that moves as the current part does gives the same change at every current} -body {
    lassign [printed [list model_ring $flat {} 0 {}]] code problem values
    list $code [near [dict get $values delay_change_pct] [expr {100.0 * (1.04 - 0.97) / 1.0}] 1e-6] \
        [near [dict get $values min_delay_change_pct] [dict get $values max_delay_change_pct] 1e-6] \
        [dict get $values v0p9_spare_edges] [dict get $values max_v0p9_spare_edges] \
        [dict get $values min_v1p2_ictrl_na] [dict get $values max_v1p2_ictrl_na]
} -result {0 1 1 5 5 8.0 1000.0}

test bench-worst-max {a tail that moves more than the current part makes the Ictrl,max sweep the worst} -body {
    lassign [printed [list model_ring $steep {} 0 {}]] code problem values
    set max [dict get $values max_delay_change_pct]
    list $code [near $max [model_change $steep 1e-6] 1e-6] [near [dict get $values delay_change_pct] $max 1e-12] \
        [expr {$max > [dict get $values mid_delay_change_pct] && $max > [dict get $values min_delay_change_pct]}]
} -result {0 1 1 1}

# The runs at 0.9, 1.1 and 1.2 V of each sweep are set for the stage delay of its 1.0 V
# run: 15 ns + 30 fC over the current at 1.0 V, 45 ns at 1 uA and 3765 ns at 8 nA. The
# 1.0 V runs of the search and of both ends are set for the expected delay.
test bench-lengths {each sweep's other supplies run for the delay of its 1.0 V run} -body {
    set ::asked {}
    lassign [printed [list model_ring $flat {} 0 {}]] code problem values
    set lengths [dict create]
    foreach {name delay} $::asked {dict set lengths $name $delay}
    list $code [dict get $lengths step1] [dict get $lengths min_v1p0] [dict get $lengths max_v1p0] \
        [format %.4g [dict get $lengths min_v0p9]] [format %.4g [dict get $lengths max_v1p2]] \
        [expr {[dict get $lengths v1p1] == [dict get $values v1p0_delay_ns] * 1e-9}]
} -result {0 {} {} {} 3.765e-06 4.5e-08 1}

test bench-lengths-dead {a dead 1.0 V run at Ictrl,max leaves the expected delay to the others and gives no figure} -body {
    set ::asked {}
    lassign [printed [list model_ring $flat {1.0 dead max} 0 {}]] code problem values
    set lengths [dict create]
    foreach {name delay} $::asked {dict set lengths $name $delay}
    list $code $problem [dict get $lengths max_v0p9] [dict exists $values delay_change_pct]
} -result {1 {no valid ring at 1.0 V: dead: 2 rising edges of stage 1 after release, 7 needed} {} 0}

test worst-max {the worst of three changes, largest at Ictrl,max} -body {
    ring::worst_change {min 4.6 mid 4.8 max 10.45}
} -result 10.45

test worst-min {and largest at Ictrl,min} -body {
    ring::worst_change {min 10.45 mid 4.8 max 4.6}
} -result 10.45

test worst-mid {and largest at the 1 MHz current} -body {
    ring::worst_change {min 4.6 mid 10.45 max 4.8}
} -result 10.45

test worst-missing {a sweep with no change fails} -body {
    ring::worst_change {min 4.6 mid 4.8}
} -returnCodes error -result {no supply change at max sweep}

test worst-garbled {a change that is no number fails} -body {
    ring::worst_change {min 4.6 mid 4.x8 max 4.0}
} -returnCodes error -result {the supply change at mid sweep is not a positive number: '4.x8'}

test bench-dead {a dead ring at 1.2 V at the 1 MHz current gives an error and no figure} -body {
    lassign [printed [list model_ring $flat {1.2 dead mid} 0 {}]] code problem values
    list $code $problem [dict exists $values delay_change_pct] [dict get $values v1p2_valid]
} -result {1 {no valid ring at 1.2 V: dead: 2 rising edges of stage 1 after release, 7 needed} 0 0}

test bench-dead-max {a dead ring at 0.9 V and Ictrl,max gives an error and no figure, the other sweeps passing} -body {
    lassign [printed [list model_ring $flat {0.9 dead max} 0 {}]] code problem values
    list $code $problem [dict exists $values delay_change_pct] [dict exists $values mid_delay_change_pct] \
        [dict get $values max_v0p9_valid]
} -result {1 {no valid ring at 0.9 V: dead: 2 rising edges of stage 1 after release, 7 needed} 0 0 0}

test bench-invalid {an invalid ring at 0.9 V at the 1 MHz current gives an error and no figure} -body {
    lassign [printed [list model_ring $flat {0.9 invalid mid} 0 {}]] code problem values
    list $code $problem [dict exists $values delay_change_pct] [dict get $values v0p9_fronts]
} -result {1 {no valid ring at 0.9 V: invalid: period against eight delays} 0 3}

test bench-invalid-min {an invalid ring at 1.1 V and Ictrl,min gives an error and no figure} -body {
    lassign [printed [list model_ring $flat {1.1 invalid min} 0 {}]] code problem values
    list $code $problem [dict exists $values delay_change_pct] [dict get $values min_v1p1_fronts]
} -result {1 {no valid ring at 1.1 V: invalid: period against eight delays} 0 3}

test bench-control {ICTRL moving past 0.2 % at the 1 MHz current gives an error and no figure} -body {
    lassign [printed [list model_ring $flat {} 0.0025 mid]] code problem values
    list $code $problem [dict exists $values delay_change_pct]
} -result {1 {ICTRL moves by 0.25 % at 1.2 V against 1.0 V, more than 0.2 %} 0}

test bench-control-min {and at Ictrl,min} -body {
    lassign [printed [list model_ring $flat {} 0.0025 min]] code problem values
    list $code $problem [dict exists $values delay_change_pct]
} -result {1 {ICTRL moves by 0.25 % at 1.2 V against 1.0 V, more than 0.2 %} 0}

test bench-control-worst {the printed move is the largest of the three sweeps} -body {
    lassign [printed [list model_ring $flat {} 0.0015 max]] code problem values
    near [dict get $values ictrl_move_pct] 0.15 1e-6
} -result 1

# THE BENCH AT SS AGAINST A HAND CALCULATION
# The fixture is what the bench printed at ss on the extracted ring (its first line
# names the run). In the sweeps at the 1 MHz current and at Ictrl,max the slowest
# point is 0.9 V and the fastest 1.2 V, and each change is taken over that sweep's
# delay at 1.0 V. Printed values carry six digits, hence the tolerance.
test fixture-ss {the bench's figures at ss are (d 0.9 V - d 1.2 V) / d 1.0 V of its printed delays} -body {
    set text [read_text [file join $root tests fixtures supply_ss.txt]]
    set result {}
    foreach prefix {{} max_} figure {mid_delay_change_pct max_delay_change_pct} {
        foreach supply {0p9 1p0 1p1 1p2} {
            set name ${prefix}v${supply}_delay_ns
            if {![regexp -line "^$name = (\\S+)$" $text -> swept($supply)]} {error "no $name in the fixture"}
        }
        if {![regexp -line "^$figure = (\\S+)$" $text -> printed]} {error "no $figure in the fixture"}
        set hand [expr {100.0 * ($swept(0p9) - $swept(1p2)) / $swept(1p0)}]
        lappend result [expr {$swept(0p9) > $swept(1p0) && $swept(1p0) > $swept(1p1) && $swept(1p1) > $swept(1p2)}] \
            [near $printed $hand 1e-3]
    }
    if {![regexp -line {^delay_change_pct = (\S+)$} $text -> worst]} {error "no delay_change_pct in the fixture"}
    lappend result [near $worst 7.85703 1e-5]
} -result {1 1 1 1 1}

cleanupTests
