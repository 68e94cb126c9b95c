package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root cedryn]
package require cedryn::resetmap
set cases [file join $root tests cases]

# Half A latched between the IN edges at 1 and 2 s, with a budget of 4 s, so the
# decision is taken at 6 s. Q and QB pass their levels between 5.9 and 6.1 s.
set times {0 1 1.5 2 3 5.9 6.1 7}

proc q_wave {before after} {list 0 0 1.0 1.0 0.5 $before $after 0}
proc qb_wave {before after} {list 1.0 1.0 0 0 0.5 $before $after 1.0}

proc decide {q qb} {
    set result [cedryn::reset::decide $::times $q $qb 1.0 1 2 4]
    dict get $result pass
}

# POINT DECISION
test decide-q-inside {Q just inside 10 % at the end of the budget passes} -body {
    decide [q_wave 0.1009 0.0989] [qb_wave 0.95 0.95]
} -result 1

test decide-q-past {Q just past 10 % at the end of the budget fails} -body {
    decide [q_wave 0.1011 0.0991] [qb_wave 0.95 0.95]
} -result 0

test decide-qb-inside {QB just inside 90 % at the end of the budget passes} -body {
    decide [q_wave 0 0] [qb_wave 0.8991 0.9011]
} -result 1

test decide-qb-past {QB just past 90 % at the end of the budget fails} -body {
    decide [q_wave 0 0] [qb_wave 0.8989 0.9009]
} -result 0

test decide-delay {the delays run from the falling IN edge to the last entry into the band} -body {
    set result [cedryn::reset::decide $times [q_wave 0.1009 0.0989] [qb_wave 0.95 0.95] 1.0 1 2 4]
    list [format %.4f [dict get $result q_delay]] [format %.4f [dict get $result qb_delay]]
} -result {3.9900 3.5778}

test decide-returns {Q that falls to 10 % and rises again before the end fails} -body {
    decide {0 0 1.0 1.0 0.05 0.3 0.3 0} [qb_wave 0.95 0.95]
} -result 0

test decide-never-latched {a half whose Q never goes high is an error} -body {
    decide {0 0 0.4 0.4 0.05 0 0 0} [qb_wave 0.95 0.95]
} -returnCodes error -result {half A never latched: Q rose only to 0.4 V while IN was high}

test decide-short-run {a run that ends before the budget does is an error} -body {
    cedryn::reset::decide {0 1 2 3} {0 1 1 0} {1 0 0 1} 1.0 1 2 4
} -returnCodes error -match glob -result {the run ends at 3 s, before the end of the budget at 6 s}

# BOUNDARY SEARCH
# A fake trial that passes up to a limit in L and fails above it
proc limit_runner {limit length} {
    lappend ::tried $length
    expr {$length <= $limit}
}

# After eight halvings of log L the bracket is a 256th of its log width
proc within_bracket {length limit short long} {
    set factor [expr {pow($long / $short, 1.0 / 256) * (1 + 1e-9)}]
    expr {$length <= $limit && $length * $factor > $limit}
}

test boundary-near-top {a limit near the top of the search, most trials pass} -body {
    set ::tried {}
    set result [cedryn::reset::boundary {limit_runner 30.0} 0.35]
    list [dict get $result kind] [within_bracket [dict get $result length] 30.0 0.35 40.0] [llength $::tried]
} -result {found 1 10}

test boundary-near-own {a limit near the own L, most trials fail} -body {
    set ::tried {}
    set result [cedryn::reset::boundary {limit_runner 0.5} 0.35]
    list [dict get $result kind] [within_bracket [dict get $result length] 0.5 0.35 40.0] [llength $::tried]
} -result {found 1 10}

test boundary-beyond {a device that passes at 40 um gives a bound} -body {
    set result [cedryn::reset::boundary {limit_runner 100.0} 2.0]
    list [dict get $result kind] [dict get $result length] [llength [dict get $result trials]]
} -result {beyond 40.0 2}

test boundary-own-fails {an own size that fails is searched down to the kit's shortest L} -body {
    set result [cedryn::reset::boundary {limit_runner 1.2} 2.0]
    list [dict get $result kind] [within_bracket [dict get $result length] 1.2 0.35 2.0] \
        [expr {[dict get $result length] < 2.0}]
} -result {found 1 1}

test boundary-none {an own size at the kit's shortest L that fails leaves a bound} -body {
    set result [cedryn::reset::boundary {limit_runner 0.2} 0.35]
    list [dict get $result kind] [dict get $result length] [llength [dict get $result trials]]
} -result {none 0.35 1}

test least-passing-rising {the longest passing L, trials in rising order} -body {
    cedryn::reset::least_passing {{1.0 1} {2.0 1} {3.0 1} {4.0 0} {5.0 0}}
} -result 3.0

test least-passing-falling {the longest passing L, trials in falling order} -body {
    cedryn::reset::least_passing {{5.0 0} {4.0 0} {3.0 1} {2.0 1} {1.0 1}}
} -result 3.0

test least-passing-undecided {a fail shorter than a pass is an error} -body {
    cedryn::reset::least_passing {{1.0 1} {2.0 0} {3.0 1} {4.0 0}}
} -returnCodes error -result {the boundary is undecided: a fail at L = 2 um, shorter than a pass at 3 um}

# TRIAL NETLIST
proc lines_of {path} {
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    return $lines
}

# Lines of the copy that the original lacks, and lines of the original that the copy lacks
proc changed {original copy} {
    set before [lines_of $original]
    set after [lines_of $copy]
    set added {}
    foreach line $after {
        if {$line ni $before} {lappend added $line}
    }
    set removed {}
    foreach line $before {
        if {$line ni $after} {lappend removed $line}
    }
    list $added $removed
}

test resize-one-device {the copy differs in the device's L alone} -setup {
    set folder [makeDirectory reset_resize]
} -body {
    set source [file join $root tests fixtures thyristor_stage_extracted.spice]
    set device [cedryn::role [cedryn::devices $source] mrn]
    set copy [file join $folder stage.spice]
    cedryn::reset::resize $source $copy $device 9.5
    changed $source $copy
} -cleanup {
    removeDirectory reset_resize
} -result {{{X20 q_a rn_a VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=9.5}}\
    {{X20 q_a rn_a VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.35}}}

test resize-continued {a device over two lines is written on one, its comment kept} -setup {
    set folder [makeDirectory reset_resize]
} -body {
    set source [file join $cases reset_continued.spice]
    set device [cedryn::role [cedryn::devices $source] mrn]
    set copy [file join $folder stage.spice]
    cedryn::reset::resize $source $copy $device 3
    lrange [lines_of $copy] 5 8
} -cleanup {
    removeDirectory reset_resize
} -result {{* size on the next line} {XMRNA q_a rn_a VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=3} {XCLA   qb_a VSS  sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7} {.ends thyristor_stage}}

test resize-stack {a device longer than the kit's models is a series stack} -setup {
    set folder [makeDirectory reset_resize]
} -body {
    set source [file join $root cells thyristor_stage.spice]
    set device [cedryn::role [cedryn::devices $source] mrp]
    set copy [file join $folder stage.spice]
    list [cedryn::reset::resize $source $copy $device 30] [changed $source $copy]
} -cleanup {
    removeDirectory reset_resize
} -result {2 {{{XMRPA_1 qb_a IN XMRPA_stack1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15}\
    {XMRPA_2 XMRPA_stack1 IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15}}\
    {{XMRPA  qb_a IN   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2}}}}

# NGSPICE OUTPUT
test outcome-garbled {a garbled data file from ngspice fails the trial} -setup {
    set folder [makeDirectory reset_garbled]
    makeFile "Transient analysis time = 0.3" run.log $folder
    file copy -force [file join $cases reset_garbled.data] [file join $folder reset.data]
} -body {
    cedryn::reset::outcome $folder {stop 1e-9 rise 0 fall 0} 0 0.9
} -cleanup {
    removeDirectory reset_garbled
} -returnCodes error -match glob -result {*line 3: 3 fields, the header has 4}

test outcome-log-error {an error in the ngspice log fails the trial} -setup {
    set folder [makeDirectory reset_error]
    file copy -force [file join $cases ring_error_log.txt] [file join $folder run.log]
    file copy -force [file join $cases reset_garbled.data] [file join $folder reset.data]
} -body {
    cedryn::reset::outcome $folder {stop 1e-9 rise 0 fall 0} 0 0.9
} -cleanup {
    removeDirectory reset_error
} -returnCodes error -match glob -result {ngspice in *: Error: no such vector*}

