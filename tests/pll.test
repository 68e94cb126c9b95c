package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root cedryn]
package require cedryn
package require cedryn::pll

proc within {value expected share} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

# THE FILTER BY HAND
# Icp = 100 nA, K = 2.3 MHz/V, 60 degrees after the delay. The crossover is a tenth of
# 32768 Hz, wc = 2 pi x 3276.8 = 20588.3 rad/s, and the sampling delay wc Tref / 2 =
# pi / 10, 18 degrees, so the filter gives 78 degrees: tan 78 = 4.7046, sqrt(b) =
# 4.7046 + sqrt(4.7046^2 + 1) = 9.5143, b = 90.52.
#   C1 + C2 = 100e-9 x 2.3e6 x 9.5143 / (32 x 20588.3^2) = 161.33 pF
#   C2 = 161.33 / 90.52 = 1.7823 pF, C1 = 159.55 pF
#   wz = 20588.3 / 9.5143 = 2163.9 rad/s (344.4 Hz), R = 1 / (2163.9 x 159.55e-12) = 2.8965 MOhm
test filter-hand {R, C1 and C2 against the hand calculation} -body {
    set design [cedryn::pll::filter 100e-9 2.3e6 60]
    list [within [dict get $design c1] 159.55e-12 0.002] [within [dict get $design c2] 1.7823e-12 0.002] \
        [within [dict get $design r] 2.8965e6 0.002] [within [dict get $design zero_hz] 344.4 0.002] \
        [within [dict get $design delay_deg] 18.0 1e-9]
} -result {1 1 1 1 1}

# Twice the pump current takes twice the capacitance and half the resistance
test filter-sense {the capacitors follow Icp and the resistor its inverse} -body {
    set one [cedryn::pll::filter 100e-9 2.3e6 55]
    set two [cedryn::pll::filter 200e-9 2.3e6 55]
    list [within [dict get $two c1] [expr {2 * [dict get $one c1]}] 1e-9] \
        [within [dict get $two r] [expr {[dict get $one r] / 2}] 1e-9]
} -result {1 1}

test filter-too-much {a margin that needs 90 degrees of the filter fails} -body {
    cedryn::pll::filter 100e-9 2.3e6 72
} -returnCodes error -match glob -result {a margin of 72 degrees after the sampling delay of 18.0 degrees needs more than 90 degrees*}

test filter-garbled {a pump current that is no number fails} -body {
    cedryn::pll::filter 100n 2.3e6 60
} -returnCodes error -result {Icp 100n is not a positive number}

# The loop's own margin, found by bisection, is the one it was designed for
test margin-nominal {at the design's gain the crossover and the margin come back} -body {
    set loop [cedryn::pll::margin [cedryn::pll::filter 100e-9 2.3e6 60] 1.0]
    list [within [dict get $loop crossover_hz] 3276.8 1e-6] [within [dict get $loop margin_deg] 60.0 1e-6]
} -result {1 1}

test margin-higher-gain {a higher gain moves the crossover up and loses margin to the delay} -body {
    set design [cedryn::pll::filter 100e-9 2.3e6 50]
    set loop [cedryn::pll::margin $design 1.3]
    list [expr {[dict get $loop crossover_hz] > 3276.8}] [expr {[dict get $loop margin_deg] < 50}]
} -result {1 1}

# THE LOCK DECISION
# Tref = 30.52 us, so the window is 305.2 ns
set window [expr {0.01 / 32768.0}]
test lock-inside {spacings just inside 1 % of the reference period lock from the first} -body {
    cedryn::pll::lock_start [list {0 0} [list 30e-6 [expr {0.999 * $window}]] [list 61e-6 [expr {-0.999 * $window}]]] $window
} -result 0

test lock-past {a spacing just past 1 % starts the run again after it} -body {
    cedryn::pll::lock_start [list {0 0} [list 30e-6 [expr {1.001 * $window}]] [list 61e-6 1e-9]] $window
} -result 61e-6

test lock-slips {a loop that locks and then slips is not locked} -body {
    cedryn::pll::lock_start [list {0 1e-9} {30e-6 2e-9} [list 61e-6 [expr {2 * $window}]]] $window
} -result {}

test lock-garbled {a spacing that is no number fails} -body {
    cedryn::pll::lock_start {{0 1e-9} {30e-6 wide}} $window
} -returnCodes error -result {an edge spacing holds wide, not a number}

# EDGE SPACINGS OF A SIMULATED LOOP
# The reference edges come every 10 units here. A lead of the reference is positive.
test spacings-both-senses {the leading edge opens a spacing, of either input} -body {
    cedryn::pll::spacings {0 10 20 30} {0 11 19 32} 35
} -result {{0 0} {10 1} {19 -1} {30 2}}

test spacings-extra-feedback {two feedback edges before a reference edge are one spacing from the first} -body {
    cedryn::pll::spacings {0 10 20} {0 5 6 11 21} 25
} -result {{0 0} {5 -5} {11 -9} {21 -4}}

test spacings-missing-feedback {a feedback edge that never comes leaves a spacing to the end} -body {
    cedryn::pll::spacings {0 10 20 30} {0 11} 35
} -result {{0 0} {10 1} {20 15}}

test spacings-order {the edges may come in any order} -body {
    cedryn::pll::spacings {30 0 20 10} {19 0 32 11} 35
} -result {{0 0} {10 1} {19 -1} {30 2}}

test spacings-garbled {an edge time that is no number fails} -body {
    cedryn::pll::spacings {0 10} {0 late} 35
} -returnCodes error -result {an edge time is late, not a number}

test spacings-after-end {an edge after the end of the run fails} -body {
    cedryn::pll::spacings {0 10} {0 40} 35
} -returnCodes error -result {an edge at 40 s lies after the end of the run at 35 s}

# A lock that slips in its last period is no lock, and one just inside the window is
test spacings-lock {the lock decision on paired edges just inside and just past the window} -body {
    set tref 30.517578125e-6
    set inside [expr {0.999 * 0.01 * $tref}]
    set past [expr {1.001 * 0.01 * $tref}]
    set references {}
    foreach k {0 1 2 3 4 5 6} {lappend references [expr {$k * $tref}]}
    set good [lmap time $references {expr {$time + $inside}}]
    set slipped [lreplace $good end end [expr {[lindex $references end] + $past}]]
    list [cedryn::pll::lock_start [cedryn::pll::spacings $references $good 200e-6] [expr {0.01 * $tref}]] \
        [cedryn::pll::lock_start [cedryn::pll::spacings $references $slipped 200e-6] [expr {0.01 * $tref}]]
} -result {0.0 {}}

# THE LOCK TIME AGAINST A SECOND SIMULATION
# The design review's behavioural loop (DR19 of the design review), started 5 % low,
# locked in 946 us with 60 degrees after the delay and in 519 us with 50 degrees, and
# in 1099 us with 60 degrees and the gain 30 % low: 36 periods and the 5 after lock
# pass the 40 periods at most, so that loop gives no figure.
test lock-time-review {the estimate against the review's behavioural loop, within 2 %} -body {
    list [within [cedryn::pll::lock_time [cedryn::pll::filter 100e-9 2.3e6 60] 1.0] 946e-6 0.02] \
        [within [cedryn::pll::lock_time [cedryn::pll::filter 100e-9 2.3e6 50] 1.0] 519e-6 0.02]
} -result {1 1}

test lock-time-none {a loop too slow for the most periods gives no figure} -body {
    cedryn::pll::lock_time [cedryn::pll::filter 100e-9 2.3e6 60] 0.7
} -result {}

# THE MARGIN CHOSEN
test choose-least-margin {the chosen margin keeps 45 degrees after the delay at 1.3 times the gain} -body {
    set chosen [dict get [cedryn::pll::choose 100e-9 2.3e6] chosen]
    list [dict get $chosen margin_deg] [expr {[dict get $chosen gains 1.3 margin_deg] >= 45}] \
        [expr {[dict get $chosen worst_s] == max([dict get $chosen gains 0.7 lock_s], [dict get $chosen gains 1.0 lock_s], [dict get $chosen gains 1.3 lock_s])}]
} -result {51 1 1}

# LEAKAGE
test leakage-worst-orders {the worst leakage from unequal values in both orders} -body {
    list [cedryn::pll::worst_leakage {1e-11 -3e-11 2e-11}] [cedryn::pll::worst_leakage {2e-11 -3e-11 1e-11}]
} -result {-3e-11 -3e-11}

test leakage-missing {no leakage given fails} -body {
    cedryn::pll::worst_leakage {}
} -returnCodes error -result {no leakage current given}

test offset-inside {Icp just over 1000 times the leakage gives its offset share} -body {
    format %.6f [cedryn::pll::static_offset 100.1e-9 1e-10]
} -result 0.000999

test offset-past {Icp just under 1000 times the leakage fails with the figures} -body {
    cedryn::pll::static_offset 99.9e-9 -1e-10
} -returnCodes error -match glob -result {Icp 9.99e-08 A is 999 times the worst leakage of -1e-10 A, under the 1000 times of R2-3}

# THE VCO GAIN
# Between 340 nA at 1.02 MHz and 360 nA at 1.07 MHz the slope is 0.05 MHz / 20 nA =
# 2.5e12 Hz/A, and 1.048576 MHz lies at 340 + 28576 / 2.5e12 x 1e9 = 351.43 nA
test vco-hand {the gain and the current at the target from the two points either side} -body {
    set result [cedryn::pll::vco_gain {360e-9 1.07e6 300e-9 0.9e6 340e-9 1.02e6} 1048576]
    list [within [dict get $result gain_hz_per_a] 2.5e12 1e-9] [within [dict get $result current_a] 351.4304e-9 1e-6]
} -result {1 1}

# A target on a printed point reads the segment that ends there: 20 nA over 0.1 V
test vtoi-on-point {a current equal to a printed point gives that point's voltage and a slope} -body {
    set at [cedryn::pll::vtoi_at {0.2 1e-8 0.3 3e-8 0.4 1.7e-7} 3e-8]
    list [dict get $at volts] [format %.4g [dict get $at slope_a_per_v]]
} -result {0.3 2e-07}

test vco-on-point {a target equal to a table point gives a gain} -body {
    format %.4g [dict get [cedryn::pll::vco_gain {3e-7 1e6 3.5e-7 1.048576e6 4e-7 1.1e6} 1048576] gain_hz_per_a]
} -result 9.715e+11

test vco-short {a table that does not reach the target fails} -body {
    cedryn::pll::vco_gain {300e-9 0.9e6 340e-9 1.02e6} 1048576
} -returnCodes error -match glob -result {the frequency table runs from 900000 to 1.02e+06 Hz and does not reach 1.04858e+06 Hz on both sides}

test vco-garbled {a table entry that is no number fails} -body {
    cedryn::pll::vco_gain {300e-9 0.9e6 340e-9 fast} 1048576
} -returnCodes error -result {the frequency table holds fast, not a positive number}

# THE COMMAND'S INPUTS
# The fixtures are the printed lines of the vco, pump and vtoi benches at tt, ss and ff
# (tests/fixtures/pll_sim, each naming its run), read in place of the sim folders.
set cedryn::pll::sim_folder {tests/fixtures/pll_sim/%1$s/%3$s}
set cedryn::pll::logs {vco command.txt pump run.txt vtoi run.txt}

# At tt the vco bench gave 1.04772 MHz at 461.602 nA and 1.08805 MHz at 484.604 nA, so
# K = 0.04033 MHz / 23.002 nA = 1.7533e12 Hz/A, and 1.048576 MHz lies 0.856 kHz above the
# first point, at 462.090 nA. The V-to-I gave 448.090 nA at 0.48 V and 488.432 nA at
# 0.49 V, so at 462.090 nA it runs 4034.2 nA/V between them:
#   slope 4.0342 uA/V, VCTRL 0.48 + (462.090 - 448.090) / 4034.2 = 0.48347 V
#   loop gain K = 1.7533e12 x 4.0342e-6 = 7.0733 MHz/V
test inputs-hand {the tt gains and lock point against the hand calculation} -body {
    set tt [dict get [cedryn::pll::inputs $root] tt]
    list [within [dict get $tt vco_gain_hz_per_a] 1.7533e12 0.001] [within [dict get $tt lock_current_a] 462.090e-9 1e-4] \
        [within [dict get $tt vtoi_slope_a_per_v] 4.0342e-6 0.001] [within [dict get $tt lock_volts] 0.48347 1e-4] \
        [within [dict get $tt gain_hz_per_v] 7.0733e6 0.001]
} -result {1 1 1 1 1}

# A second simulation of the VCO gain: the tt fit's stage delay at the bench's two upper
# currents, 121.558 and 116.960 ns, gives 1.02832 and 1.06874 MHz for eight delays, so
# 1.7575e12 Hz/A, 0.2 % over the bench's ring runs when this was written
test inputs-gain-model {the VCO gain from the ring runs against the tt fit's, within 15 %} -setup {
    package require cedryn::model
} -body {
    set tt [dict get [cedryn::pll::inputs $root] tt]
    set fit [cedryn::model::load tt]
    lassign [lrange [dict get $tt vco_points] 2 end] mid_i mid_f high_i high_f
    set f1 [expr {1.0 / (8 * [dict get [cedryn::model::terms $fit $mid_i] delay])}]
    set f2 [expr {1.0 / (8 * [dict get [cedryn::model::terms $fit $high_i] delay])}]
    within [expr {($f2 - $f1) / ($high_i - $mid_i)}] [dict get $tt vco_gain_hz_per_a] 0.15
} -result 1

# Icp is the mean of the up and down currents at 0.5 V at tt, 149.673 nA, and the
# loop gain 7.0733 MHz/V; 51 degrees after the 18-degree delay takes 69 degrees of the
# filter: tan 69 = 2.6051, sqrt(b) = 2.6051 + sqrt(2.6051^2 + 1) = 5.3956, b = 29.112
#   C1 + C2 = 149.673e-9 x 7.0733e6 x 5.3956 / (32 x 20588.3^2) = 421.10 pF
#   C2 = 421.10 / 29.112 = 14.465 pF, C1 = 406.64 pF
#   R = sqrt(b) / (wc C1) = 5.3956 / (20588.3 x 406.64e-12) = 0.64446 MOhm
# The pump's worst leakage at ff, 141.123 pA, is the static offset: 141.123 / 149673 of
# Tref = 0.00094288, 28.77 ns. C1 and C2 take 502 and 18 units of 20 um (THE FILTER
# PARTS below), so the drawn MIM area is 520 x 400 = 208000 um2.
test design-hand {Icp, R, C1, C2, the offset and the MIM area against the hand calculation} -body {
    set design [cedryn::pll::design [cedryn::pll::inputs $root] [cedryn::devices::load tt]]
    list [dict get $design margin_deg] [within [dict get $design icp_a] 149.673e-9 1e-4] \
        [within [dict get $design c1_f] 406.64e-12 0.002] [within [dict get $design c2_f] 14.465e-12 0.002] \
        [within [dict get $design r_ohm] 0.64446e6 0.002] [within [dict get $design static_offset_s] 28.77e-9 0.002] \
        [within [dict get $design mim_area_um2] 208000 1e-9]
} -result {51 1 1 1 1 1 1}

# The loop gain is Icp times the VCO's and the V-to-I's gains. At ss the V-to-I runs
# 3.1231 uA/V between 0.64 and 0.65 V, so 1.1800e12 x 3.1231e-6 = 3.6854 MHz/V, and at
# ff 3.7581 uA/V between 0.36 and 0.37 V, so 2.3743e12 x 3.7581e-6 = 8.9228 MHz/V. At ss
# that gives 108.80 / 149.673 x 3.6854 / 7.0733 = 0.727 x 0.521 = 0.379 of tt's, at ff
# 151.07 / 149.673 x 8.9228 / 7.0733 = 1.009 x 1.261 = 1.273; twice the VCO gain at ff
# leaves less than 45 degrees
test design-corner-margin {a corner whose loop gain leaves under 45 degrees fails with the figures} -body {
    set inputs [cedryn::pll::inputs $root]
    dict set inputs ff gain_hz_per_v [expr {2 * [dict get $inputs ff gain_hz_per_v]}]
    cedryn::pll::design $inputs [cedryn::devices::load tt]
} -returnCodes error -match glob -result {at ff the loop gain is 2.55 times tt's and leaves * degrees after the delay, under 45}

test design-corners {the loop gain of each corner counts its pump current} -body {
    set design [cedryn::pll::design [cedryn::pll::inputs $root] [cedryn::devices::load tt]]
    list [format %.3f [dict get $design corners ss gain_scale]] [format %.3f [dict get $design corners ff gain_scale]] \
        [expr {[dict get $design corners ff margin_deg] >= 45}]
} -result {0.379 1.273 1}

# THE FILTER PARTS
# A 20 um MIM unit at tt takes 1.9955 fF/um2 x 400 + 0.157875 fF/um x 80 = 810.83 fF
# (the kit's own 2 fF/um2 x 20.15^2 gives 812.05 fF, 0.15 % more), so C1 = 406.64 pF
# takes 501.51 units, 502 for 407.04 pF, and C2 = 14.465 pF takes 17.84, 18 for
# 14.595 pF. The kit's poly body at tt is 2000 Ohm/sq over 0.35 - 0.056 - 0.0672 x
# 0.34 = 0.27115 um, 7375.9 Ohm/um, on 0.0592 um less than drawn, and each head is
# 188.2 / (0.27115 + 1.41) = 111.95 Ohm, 111.84 at 27 C, so R = 644461 Ohm takes
# (644461 - 2 x 111.84 + 0.0592 x 7375.9) / 7375.9 = 87.40 um, which gives 644444 Ohm.
test parts-hand {the unit counts, the realised capacitance and the length of R against the hand calculation} -body {
    set design [cedryn::pll::design [cedryn::pll::inputs $root] [cedryn::devices::load tt]]
    set parts [dict get $design filter_parts]
    list [dict get $parts r model] [dict get $parts r l] [within [dict get $parts r ohm] 644444 0.001] \
        [dict get $parts c1 model] [dict get $parts c1 side] [dict get $parts c1 units] \
        [within [dict get $parts c1 farad] 407.04e-12 0.001] [dict get $parts c2 units] \
        [within [dict get $parts c2 farad] 14.595e-12 0.001]
} -result {sky130_fd_pr__res_xhigh_po_0p35 87.40 1 sky130_fd_pr__cap_mim_m3_1 20 502 1 18 1}

test parts-keys {the parts hold exactly the keys the lock bench reads} -body {
    set parts [dict get [cedryn::pll::design [cedryn::pll::inputs $root] [cedryn::devices::load tt]] filter_parts]
    list [dict keys $parts] [dict keys [dict get $parts r]] [dict keys [dict get $parts c1]] [dict keys [dict get $parts c2]]
} -result {{r c1 c2} {model l ohm} {model side units farad} {model side units farad}}

# Half a unit is 405.4 fF: 0.41 pF rounds to one unit and 0.40 pF to none
test parts-one-unit {a capacitor just over half a unit takes one} -body {
    dict get [cedryn::pll::capacitor_part [cedryn::devices::load tt] C2 0.41e-12] units
} -result 1

test parts-no-unit {a capacitor just under half a unit fails with the figures} -body {
    cedryn::pll::capacitor_part [cedryn::devices::load tt] C2 0.40e-12
} -returnCodes error -result {C2 of 0.4 pF is under half a 20 um MIM unit of 0.8108 pF, so it takes no unit}

# At tt 3500 Ohm takes (3500 + 213) / 7375.9 = 0.503 um, 0.50, and 3000 Ohm 0.436 um
test parts-short-r {a resistor shorter than the kit's least length fails with the figures, one just long enough is kept} -body {
    set table [cedryn::devices::load tt]
    list [dict get [cedryn::pll::resistor_part $table 3500] l] [catch {cedryn::pll::resistor_part $table 3000} problem] $problem
} -result {0.50 1 {R of 3000 Ohm takes L = 0.44 um of sky130_fd_pr__res_xhigh_po_0p35, under the kit's least drawn length of 0.5 um}}

test parts-garbled {a filter value that is no number fails} -body {
    cedryn::pll::parts [cedryn::devices::load tt] 5.9e5 445e-12 16pF
} -returnCodes error -result {C2 16pF F is not a positive number}

proc fixture_copy {folder} {
    file copy [file join $::root tests fixtures pll_sim] $folder
    return [file join $folder pll_sim]
}

test inputs-missing-corner {a bench run missing at one corner fails} -setup {
    set folder [makeDirectory pll_missing]
    set copy [fixture_copy $folder]
    file delete -force [file join $copy vco ff]
    set kept $cedryn::pll::sim_folder
    set cedryn::pll::sim_folder [file join $copy {%1$s/%3$s}]
} -body {
    cedryn::pll::inputs $root
} -cleanup {
    set cedryn::pll::sim_folder $kept
    removeDirectory pll_missing
} -returnCodes error -match glob -result {*vco/ff/command.txt can't be read; run the bench with signoff sim first}

test inputs-garbled {a garbled figure in a bench's output fails} -setup {
    set folder [makeDirectory pll_garbled]
    set copy [fixture_copy $folder]
    set path [file join $copy vtoi ss run.txt]
    set handle [open $path a]
    puts $handle "iout_0v5_na = 2.07e-7x"
    close $handle
    set kept $cedryn::pll::sim_folder
    set cedryn::pll::sim_folder [file join $copy {%1$s/%3$s}]
} -body {
    cedryn::pll::inputs $root
} -cleanup {
    set cedryn::pll::sim_folder $kept
    removeDirectory pll_garbled
} -returnCodes error -match glob -result {*vtoi/ss/run.txt: iout_0v5_na is 2.07e-7x, not a number}

test inputs-short-table {a ring that does not reach the target at a corner fails} -setup {
    set folder [makeDirectory pll_short]
    set copy [fixture_copy $folder]
    set path [file join $copy vco ss command.txt]
    set handle [open $path]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    puts $handle [regsub -line {^vco_high_frequency_mhz = .*$} $text {vco_high_frequency_mhz = 1.04}]
    close $handle
    set kept $cedryn::pll::sim_folder
    set cedryn::pll::sim_folder [file join $copy {%1$s/%3$s}]
} -body {
    cedryn::pll::inputs $root
} -cleanup {
    set cedryn::pll::sim_folder $kept
    removeDirectory pll_short
} -returnCodes error -match glob -result {the frequency table runs from * and does not reach 1.04858e+06 Hz on both sides}

# THE OFFSET AT FF (R2-2)
# Five frequencies of 200 to 240 kHz: mean 220 kHz, squares 400 + 100 + 0 + 100 + 400
# = 1000 (kHz)^2 over n - 1 = 4, sigma = sqrt(250) = 15.811 kHz, and mean + 3 sigma
# = 220 + 47.434 = 267.434 kHz
test offset-statistics-hand {mean, sigma and mean + 3 sigma of a small sample set} -body {
    set figures [cedryn::pll::statistics {230e3 200e3 240e3 220e3 210e3} frequency]
    list [dict get $figures count] [within [dict get $figures mean] 220e3 1e-12] \
        [within [dict get $figures sigma] 15811.388 1e-7] [within [dict get $figures high] 267434.16 1e-7]
} -result {5 1 1 1}

test offset-statistics-garbled {a sample that is no number fails} -body {
    cedryn::pll::statistics {230e3 nan 240e3} frequency
} -returnCodes error -result {a frequency of nan is not a number}

test offset-statistics-one {one sample gives no sigma} -body {
    cedryn::pll::statistics {230e3} frequency
} -returnCodes error -result {sigma needs two or more values of the frequency, not 1}

# Samples for the check: count runs at each supply, half at mean - step and half at
# mean + step, so sigma = step sqrt(n / (n - 1)), and mean + 3 sigma lands on high
proc offset_samples {high {count 30} {step 10e3}} {
    set sigma [expr {$step * sqrt(double($count) / ($count - 1))}]
    set mean [expr {$high - 3 * $sigma}]
    set samples {}
    for {set k 0} {$k < $count} {incr k} {
        lappend samples [list [expr {$k % 2 ? $mean + $step : $mean - $step}] 27e-9]
    }
    return $samples
}

set target 1048576.0
test offset-check-under {mean + 3 sigma just under the target passes at both supplies} -body {
    set check [cedryn::pll::offset_check [dict create 0.9 [offset_samples [expr {$target * (1 - 1e-6)}]] \
        1.2 [offset_samples [expr {$target * (1 - 2e-6)}]]]]
    list [dict keys [dict get $check supplies]] [dict get $check supplies 0.9 samples] \
        [within [dict get $check supplies 0.9 high_hz] [expr {$target * (1 - 1e-6)}] 1e-9] \
        [within [dict get $check supplies 1.2 sigma_hz] [expr {10e3 * sqrt(30.0 / 29)}] 1e-9]
} -result {{0.9 1.2} 30 1 1}

test offset-check-over-low {just over the target at 0.9 V fails with the figures} -body {
    cedryn::pll::offset_check [dict create 0.9 [offset_samples [expr {$target * (1 + 1e-6)}]] \
        1.2 [offset_samples [expr {$target * 0.5}]]]
} -returnCodes error -result {at ff and 0.9 V the ring at the offset current runs at 1.04858 MHz at mean + 3 sigma (mean 1.01806 MHz, sigma 10.17 kHz, 30 samples), not below the target of 1.04858 MHz}

test offset-check-over-high {and at 1.2 V, with 0.9 V far under} -body {
    cedryn::pll::offset_check [dict create 0.9 [offset_samples [expr {$target * 0.5}]] \
        1.2 [offset_samples [expr {$target * (1 + 1e-6)}]]]
} -returnCodes error -match glob -result {at ff and 1.2 V the ring at the offset current runs at *, not below the target of 1.04858 MHz}

test offset-check-at {mean + 3 sigma on the target fails} -body {
    set samples [lrepeat 30 [list $target 27e-9]]
    cedryn::pll::offset_check [dict create 0.9 $samples 1.2 $samples]
} -returnCodes error -match glob -result {at ff and 0.9 V the ring at the offset current runs at 1.04858 MHz at mean + 3 sigma (mean 1.04858 MHz, sigma 0 kHz, 30 samples)*}

test offset-check-missing {a missing supply fails} -body {
    cedryn::pll::offset_check [dict create 0.9 [offset_samples 0.5e6]]
} -returnCodes error -result {no offset run at ff and 1.2 V}

test offset-check-few {29 samples at one supply fail} -body {
    cedryn::pll::offset_check [dict create 0.9 [offset_samples 0.5e6] 1.2 [offset_samples 0.5e6 29]]
} -returnCodes error -result {29 offset samples at ff and 1.2 V, where R2-2 takes 30 or more}

# THE OFFSET RUNS
# The fixture holds the printed lines of the offset bench's sample runs (the first
# line of each names its run), read in place of the sim folder.
set cedryn::pll::offset_folder tests/fixtures/pll_offset
set cedryn::pll::offset_log command.txt

proc offset_copy {name} {
    set folder [makeDirectory $name]
    file copy [file join $::root tests fixtures pll_offset] $folder
    set cedryn::pll::offset_folder [file join $folder pll_offset]
    return [file join $folder pll_offset]
}

proc offset_edit {path pattern replacement} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    puts -nonewline $handle [regsub -line $pattern $text $replacement]
    close $handle
}

# signoff printed the sigma of offset_frequency_mhz over the same runs as 0.00793 MHz
# at 0.9 V and 0.00816 MHz at 1.2 V
test offset-fixture {the real runs give 30 samples at each supply, their sigma as signoff's} -body {
    set check [cedryn::pll::offset_check [cedryn::pll::offset_runs $root]]
    list [dict get $check supplies 0.9 samples] [dict get $check supplies 1.2 samples] \
        [format %.5f [expr {[dict get $check supplies 0.9 sigma_hz] * 1e-6}]] \
        [format %.5f [expr {[dict get $check supplies 1.2 sigma_hz] * 1e-6}]] \
        [expr {[dict get $check supplies 1.2 high_hz] < 1048576}]
} -result {30 30 0.00793 0.00816 1}

test offset-runs-no-folder {no offset runs fail} -body {
    set cedryn::pll::offset_folder tests/fixtures/no_such_folder
    cedryn::pll::offset_runs $root
} -cleanup {
    set cedryn::pll::offset_folder tests/fixtures/pll_offset
} -returnCodes error -match glob -result {*no_such_folder does not exist; run the offset bench with signoff sim and --samples first}

test offset-runs-missing-supply {runs at 0.9 V alone fail} -setup {
    set copy [offset_copy pll_offset_missing]
    foreach path [glob -directory $copy ff_vdd_1.2_sample_*] {file delete -force $path}
} -body {
    cedryn::pll::offset_check [cedryn::pll::offset_runs $root]
} -cleanup {
    set cedryn::pll::offset_folder tests/fixtures/pll_offset
    removeDirectory pll_offset_missing
} -returnCodes error -result {no offset run at ff and 1.2 V}

test offset-runs-few {a sample run missing at 0.9 V leaves too few} -setup {
    set copy [offset_copy pll_offset_few]
    file delete -force [file join $copy ff_vdd_0.9_sample_17]
} -body {
    cedryn::pll::offset_check [cedryn::pll::offset_runs $root]
} -cleanup {
    set cedryn::pll::offset_folder tests/fixtures/pll_offset
    removeDirectory pll_offset_few
} -returnCodes error -result {29 offset samples at ff and 0.9 V, where R2-2 takes 30 or more}

test offset-runs-no-log {a sample folder without its log fails} -setup {
    set copy [offset_copy pll_offset_no_log]
    file delete [file join $copy ff_vdd_1.2_sample_3 command.txt]
} -body {
    cedryn::pll::offset_runs $root
} -cleanup {
    set cedryn::pll::offset_folder tests/fixtures/pll_offset
    removeDirectory pll_offset_no_log
} -returnCodes error -match glob -result {*ff_vdd_1.2_sample_3/command.txt can't be read; run the bench with signoff sim first}

test offset-runs-garbled {a garbled frequency line fails} -setup {
    set copy [offset_copy pll_offset_garbled]
    offset_edit [file join $copy ff_vdd_0.9_sample_5 command.txt] {^offset_frequency_mhz = .*$} {offset_frequency_mhz = 0.22x}
} -body {
    cedryn::pll::offset_runs $root
} -cleanup {
    set cedryn::pll::offset_folder tests/fixtures/pll_offset
    removeDirectory pll_offset_garbled
} -returnCodes error -match glob -result {*ff_vdd_0.9_sample_5/command.txt: offset_frequency_mhz is 0.22x, not a number}

test offset-runs-no-frequency {a run that printed no frequency, as a dead ring, fails} -setup {
    set copy [offset_copy pll_offset_dead]
    offset_edit [file join $copy ff_vdd_1.2_sample_30 command.txt] {^offset_frequency_mhz = .*\n} {}
} -body {
    cedryn::pll::offset_runs $root
} -cleanup {
    set cedryn::pll::offset_folder tests/fixtures/pll_offset
    removeDirectory pll_offset_dead
} -returnCodes error -match glob -result {*ff_vdd_1.2_sample_30/command.txt holds no offset_frequency_mhz}

test offset-runs-invalid {a run whose ring is not valid fails} -setup {
    set copy [offset_copy pll_offset_invalid]
    offset_edit [file join $copy ff_vdd_1.2_sample_2 command.txt] {^offset_valid = .*$} {offset_valid = 0}
} -body {
    cedryn::pll::offset_runs $root
} -cleanup {
    set cedryn::pll::offset_folder tests/fixtures/pll_offset
    removeDirectory pll_offset_invalid
} -returnCodes error -match glob -result {*ff_vdd_1.2_sample_2/command.txt: the ring is not valid}

test offset-runs-supply {a run that printed another supply than its folder's fails} -setup {
    set copy [offset_copy pll_offset_supply]
    offset_edit [file join $copy ff_vdd_0.9_sample_8 command.txt] {^offset_supply_v = .*$} {offset_supply_v = 1.2}
} -body {
    cedryn::pll::offset_runs $root
} -cleanup {
    set cedryn::pll::offset_folder tests/fixtures/pll_offset
    removeDirectory pll_offset_supply
} -returnCodes error -match glob -result {*ff_vdd_0.9_sample_8/command.txt: the run at 0.9 V printed offset_supply_v = 1.2}

cleanupTests
