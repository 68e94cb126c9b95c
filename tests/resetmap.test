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
} -result {2 {{{XMRPA_1 qb_a IN XMRPA_stack1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=15}\
    {XMRPA_2 XMRPA_stack1 IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=15}}\
    {{XMRPA  qb_a IN   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=2}}}}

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


# MAP ON A STAND-IN NGSPICE
# A script named ngspice, first on the path, notes its start and end in a shared
# file, writes a log, copies a case to reset.data and exits with code.
proc stand_in {folder data code {log "Transient analysis time = 0.1"}} {
    set script "#!/bin/sh\n"
    append script "echo start >> '[file join $folder runs.txt]'\n"
    append script "sleep 0.2\n"
    append script "printf '%s\\n' '$log'\n"
    if {$data ne ""} {append script "cp '$data' reset.data\ncp '$data' ring.data\n"}
    append script "echo end >> '[file join $folder runs.txt]'\n"
    append script "exit $code\n"
    set path [makeFile $script ngspice $folder]
    file attributes $path -permissions 0755
}

# The map's searches of one corner with a placeholder header, on the stage netlist,
# at M2 widths of L = 4 um with M1 at 0.5/0.5 um. A ring run reads the same case as
# ring.data.
proc stand_in_map {folder widths roles workers} {
    set header [makeFile "* placeholder" header.spice $folder]
    set sizes [lmap width $widths {list $width 4 0.5 0.5}]
    set searches [cedryn::reset::plan [file join $::root cells thyristor_stage.spice] [list ss $header] \
        {ss {vdd 0.9}} [file join $folder runs] $sizes $roles 0]
    cedryn::reset::map_searches $searches $workers
}

proc on_stand_in {name data code body} {
    global env
    set folder [makeDirectory $name]
    stand_in $folder $data $code
    set saved $env(PATH)
    set env(PATH) $folder:$env(PATH)
    set failed [catch {uplevel 1 [list apply [list {folder} $body] $folder]} result]
    set env(PATH) $saved
    removeDirectory $name
    return -code [expr {$failed ? "error" : "ok"}] $result
}

# Most runs alive at once, from the start and end lines of the stand-in
proc most_alive {folder} {
    set handle [open [file join $folder runs.txt]]
    set alive 0
    set most 0
    foreach line [split [string trim [read $handle]] \n] {
        incr alive [expr {$line eq "start" ? 1 : -1}]
        set most [expr {max($most, $alive)}]
    }
    close $handle
    return $most
}

test map-passing {every trial passes, so each search ends at the top as a bound} -body {
    on_stand_in map_pass [file join $cases resetmap_pass.data] 0 {
        set made [stand_in_map $folder {1 2} {mrn} 2]
        set kinds {}
        dict for {point roles} [dict get $made points ss] {
            dict for {role entry} $roles {lappend kinds $point $role [dict get $entry kind] [dict get $entry l]}
        }
        list $kinds [dict get $made trials] [most_alive $folder]
    }
} -output {*} -match glob -result {{main_1x4_m1_0p5x0p5 mrn beyond 80.0 main_2x4_m1_0p5x0p5 mrn beyond 80.0} 4 2}

test map-mrp-passing {a ring as fast as its reference at every MRP ends the search in L at its top} -body {
    on_stand_in map_mrp_pass [file join $cases period_running.data] 0 {
        set made [stand_in_map $folder {2} {mrp} 2]
        set entry [dict get $made points ss main_2x4_m1_0p5x0p5 mrp]
        list [dict get $entry mode] [dict get $entry kind] [dict get $entry w] [dict get $entry l] \
            [llength [dict get $entry trials]] [dict get $made trials] [most_alive $folder]
    }
} -output {*} -match glob -result {l beyond 0.42 16.0 2 4 1}

test map-mrp-dead-reference {a reference ring that is dead stops the map} -body {
    on_stand_in map_mrp_dead [file join $cases period_dead.data] 0 {
        stand_in_map $folder {2} {mrp} 1
    }
} -output {*} -returnCodes error -match glob -result {the reset map stopped: ss_main_2x4_m1_0p5x0p5_mrp: the reference ring is no valid ring: dead: 0 rising edges*}

# The slow ring of 1300 ns shows six rising edges of stage 1 after release where seven
# are needed, so the trial is run once more at the length its period asks: a delay of
# 1.3 x 1300 / 8 = 211.25 ns, released after 845 ns and stopped 7 x 8 x 1.3 delays
# later, at 16.224 us. The stand-in's waveform ends at 8 us, which stops the map at the
# second run.
test map-mrp-slow {a ring still running at the end of its run is run once more, longer} -body {
    on_stand_in map_mrp_slow [file join $cases period_slow.data] 0 {
        set failed [catch {stand_in_map $folder {2} {mrp} 1} problem]
        set handle [open [file join $folder runs.txt]]
        set starts [llength [lsearch -all -exact [split [read $handle] \n] start]]
        close $handle
        list $failed $starts $problem
    }
} -output {*} -match glob -result {1 2 {the reset map stopped: ss_main_2x4_m1_0p5x0p5_mrp: ngspice in *_mrp_01 stopped at 8.1385e-06 s of 1.6224*e-5 s}}

test map-mrp-garbled {garbled ngspice output of a ring run stops the map} -body {
    on_stand_in map_mrp_garbled [file join $cases ring_garbled.data] 0 {
        stand_in_map $folder {2} {mrp} 1
    }
} -returnCodes error -match glob -result {the reset map stopped: ss_main_2x4_m1_0p5x0p5_mrp: *}

test map-run-fails {a run that exits with an error stops the map} -body {
    on_stand_in map_fail [file join $cases resetmap_pass.data] 1 {
        stand_in_map $folder {1 2} {mrn mrp} 2
    }
} -returnCodes error -match glob -result {the reset map stopped: ss_main_*: ngspice in * exited with an error; see its run.log}

test map-garbled {a garbled data file stops the map} -body {
    on_stand_in map_garbled [file join $cases reset_garbled.data] 0 {
        stand_in_map $folder {2} {mrn} 1
    }
} -returnCodes error -match glob -result {the reset map stopped: ss_main_2x4_m1_0p5x0p5_mrn: *line 3: 3 fields, the header has 4}

test map-no-data {a run that leaves no data stops the map} -body {
    on_stand_in map_no_data "" 0 {
        stand_in_map $folder {2} {mrp} 1
    }
} -returnCodes error -match glob -result {the reset map stopped: ss_main_2x4_m1_0p5x0p5_mrp: no ngspice data in *ring.data}

test map-stops-others {a failing run leaves no other run alive} -body {
    on_stand_in map_others [file join $cases resetmap_pass.data] 1 {
        catch {stand_in_map $folder {1 2 3} {mrn mrp} 3}
        after 500
        set handle [open [file join $folder runs.txt]]
        set lines [split [string trim [read $handle]] \n]
        close $handle
        expr {[llength $lines] <= 6}
    }
} -result 1

# MAIN SIZES
test main-key {a main size's key names M2 and M1 by W and L} -body {
    list [cedryn::reset::main_key {2 4 0.5 0.5}] [cedryn::reset::main_key {2.5 3.0 1 1.0}]
} -result {main_2x4_m1_0p5x0p5 main_2p5x3_m1_1x1}

test main-keys-unique {every main size of the map has a key of its own} -body {
    set keys [lmap size $cedryn::reset::main_sizes {cedryn::reset::main_key $size}]
    expr {[llength [lsort -unique $keys]] == [llength $keys]}
} -result 1

test main-points-own {the netlist's own main size is one of the map's points} -body {
    set stage [cedryn::reset::stage_sizes [file join $root cells thyristor_stage.spice]]
    lassign [cedryn::reset::main_points $stage] sizes today
    expr {[llength $sizes] == [llength $cedryn::reset::main_sizes] && $today eq "main_2x4_m1_0p5x0p5"}
} -result 1

test main-points-added {a netlist main size off the list is added as a point of its own} -body {
    set stage [cedryn::reset::stage_sizes [file join $root cells thyristor_stage.spice]]
    dict set stage m2 w 1.5
    dict set stage m1 {w 0.42 l 0.35}
    lassign [cedryn::reset::main_points $stage] sizes today
    list [expr {[llength $sizes] - [llength $cedryn::reset::main_sizes]}] [lindex $sizes end] $today
} -result {1 {1.5 4.0 0.42 0.35} main_1p5x4_m1_0p42x0p35}

# Devices of a copy whose size differs from the netlist's, as name W L
proc resized {copy} {
    set changed {}
    foreach before [cedryn::devices [file join $::root cells thyristor_stage.spice]] after [cedryn::devices $copy] {
        if {[dict get $before w] != [dict get $after w] || [dict get $before l] != [dict get $after l]} {
            lappend changed [dict get $after name] [dict get $after w] [dict get $after l]
        }
    }
    return $changed
}

test plan-main-copies {a point's stage has M2 and M1 of half A at its main size, and its ring stage both halves} -setup {
    set folder [makeDirectory plan_main]
} -body {
    set searches [cedryn::reset::plan [file join $root cells thyristor_stage.spice] {ss header.spice} \
        {ss {vdd 0.9}} $folder {{2.5 3 1 1}} {mrn mrp} 0]
    set point [file join $folder ss main_2p5x3_m1_1x1]
    list [lmap search $searches {dict get $search id}] [dict get [lindex $searches 0] label] \
        [resized [file join $point stage.spice]] [resized [file join $point ring_stage.spice]]
} -cleanup {
    removeDirectory plan_main
} -result {{ss_main_2p5x3_m1_1x1_mrn ss_main_2p5x3_m1_1x1_mrp} {M2 2.5/3 M1 1/1}\
    {XM1A 1.0 1.0 XM2A 2.5 3.0} {XM1A 1.0 1.0 XM2A 2.5 3.0 XM1B 1.0 1.0 XM2B 2.5 3.0}}

test map-covers-main-sizes {the committed map holds every main size at every corner, with M2 and M1 as its key says} -body {
    set map [cedryn::reset::read_map [file join $root design reset_map.tcl]]
    lassign [cedryn::reset::main_points [dict get $map stage]] sizes today
    set misses {}
    foreach corner $cedryn::reset::corners {
        foreach size $sizes {
            set key [cedryn::reset::main_key $size]
            foreach role {mrn mrp} {
                if {![dict exists $map points $corner $key $role]} {
                    lappend misses "$corner $key $role"
                    continue
                }
                set entry [dict get $map points $corner $key $role]
                if {![cedryn::reset::same_size [lmap name {m2_w m2_l m1_w m1_l} {dict get $entry $name}] $size]} {
                    lappend misses "$corner $key $role sizes"
                }
            }
        }
    }
    list $misses [expr {[dict get $map today] eq $today}]
} -result {{} 1}

# BOUNDARY ENTRIES AND MARGINS
test entry-ratio {the MRN boundary is given as MRN W/L over M2 W/L} -body {
    set search {role mrn device {w 0.5 l 0.35} m2 {w 2.0 l 4.0}}
    set entry [cedryn::reset::point_entry $search {kind found length 10.0 trials {}}]
    list [dict get $entry w_over_l] [dict get $entry ratio]
} -result {0.05 0.1}

test entry-mrp {the MRP boundary has a W/L, its mode and its trials, and no ratio} -body {
    set search {role mrp m2 {w 2.0 l 4.0} m1 {w 0.5 l 0.5}}
    set result {mode w kind found w 0.84 l 2.0 trials {{w 0.42 l 2.0 pass 0 change -0.05} {w 0.84 l 2.0 pass 1 change -0.01}}}
    set entry [cedryn::reset::period_entry $search $result]
    list [format %.4g [dict get $entry w_over_l]] [dict get $entry mode] [dict exists $entry ratio] [dict get $entry trials]
} -result {0.42 w 0 {{0.42 2 0 -0.05000} {0.84 2 1 -0.01000}}}

test margin-exact {the margin is the boundary L over the own L} -body {
    cedryn::reset::margin {kind found l 7.0} {w 0.5 l 0.35}
} -result {margin 20.0 bound exact}

test margin-beyond {a boundary past the top bounds the margin from below} -body {
    cedryn::reset::margin {kind beyond l 80.0} {w 0.42 l 2.0}
} -result {margin 40.0 bound at_least}

test margin-none {an own size that fails even at the shortest L bounds it from above} -body {
    cedryn::reset::margin {kind none l 0.35} {w 0.5 l 0.35}
} -result {margin 1.0 bound at_most}

test period-margin-exact {the MRP margin is the own W/L over the boundary W/L} -body {
    dict get [cedryn::reset::period_margin {kind found w_over_l 0.175} {w 0.42 l 2.0}] margin
} -result 1.2

test period-margin-bounds {a search in L that passes at its top bounds the margin from below, and one in W that fails at its top from above} -body {
    list [dict get [cedryn::reset::period_margin {kind beyond w_over_l 0.02625} {w 0.42 l 2.0}] bound] \
        [dict get [cedryn::reset::period_margin {kind none w_over_l 2.0} {w 0.42 l 2.0}] bound]
} -result {at_least at_most}

# MRP PERIOD RULE
proc ring_result {period} {
    if {$period eq ""} {return {valid 0 reason {dead: 1 rising edges of stage 1 after release, 7 needed}}}
    return [dict create valid 1 period $period]
}

proc period_pass {trial reference} {
    dict get [cedryn::reset::period_decide [ring_result $trial] [ring_result $reference]] pass
}

test period-decide-short {a period just past 2 % short of the reference fails, and one just inside passes} -body {
    list [period_pass 5.8794e-7 6e-7] [period_pass 5.8806e-7 6e-7]
} -result {0 1}

test period-decide-long {a period just past 2 % long of the reference fails, and one just inside passes} -body {
    list [period_pass 6.1206e-7 6e-7] [period_pass 6.1194e-7 6e-7]
} -result {0 1}

test period-decide-change {the change is the trial's period over the reference's, less one} -body {
    format %.4f [dict get [cedryn::reset::period_decide [ring_result 5.7e-7] [ring_result 6e-7]] change]
} -result -0.0500

test period-decide-dead-trial {a trial that is no valid ring fails with its reason} -body {
    set result [cedryn::reset::period_decide [ring_result ""] [ring_result 6e-7]]
    list [dict get $result pass] [dict get $result reason]
} -result {0 {dead: 1 rising edges of stage 1 after release, 7 needed}}

test period-decide-dead-reference {a reference that is no valid ring is an error} -body {
    cedryn::reset::period_decide [ring_result 6e-7] [ring_result ""]
} -returnCodes error -result {the reference ring is no valid ring: dead: 1 rising edges of stage 1 after release, 7 needed}

proc trial {w l pass} {dict create w $w l $l pass $pass}

test period-least-length-rising {in L the least passing W/L is the longest passing L, trials in rising order} -body {
    dict get [cedryn::reset::least_passing_mrp [list [trial 0.42 2.0 1] [trial 0.42 2.2 1] [trial 0.42 2.5 0] [trial 0.42 16 0]] l] l
} -result 2.2

test period-least-length-falling {in L, trials in falling order} -body {
    dict get [cedryn::reset::least_passing_mrp [list [trial 0.42 16 0] [trial 0.42 2.5 0] [trial 0.42 2.2 1] [trial 0.42 2.0 1]] l] l
} -result 2.2

test period-least-width-rising {in W the least passing W/L is the narrowest passing W, trials in rising order} -body {
    dict get [cedryn::reset::least_passing_mrp [list [trial 0.42 2.0 0] [trial 0.6 2.0 0] [trial 0.7 2.0 1] [trial 4.0 2.0 1]] w] w
} -result 0.7

test period-least-width-falling {in W, trials in falling order} -body {
    dict get [cedryn::reset::least_passing_mrp [list [trial 4.0 2.0 1] [trial 0.7 2.0 1] [trial 0.6 2.0 0] [trial 0.42 2.0 0]] w] w
} -result 0.7

test period-least-undecided {a fail wider than a pass leaves the boundary undecided} -body {
    cedryn::reset::least_passing_mrp [list [trial 0.42 2.0 0] [trial 0.6 2.0 1] [trial 0.8 2.0 0] [trial 4.0 2.0 1]] w
} -returnCodes error -match glob -result {the MRP boundary is undecided: a fail at W = 0.8 um inside a pass at 0.6 um}

test period-least-none {no passing trial is an error} -body {
    cedryn::reset::least_passing_mrp [list [trial 0.42 2.0 0] [trial 4.0 2.0 0]] w
} -returnCodes error -result {no MRP trial passed}

# The search on a stand-in trial that passes from a W/L upward
proc search_from {least} {
    rename cedryn::reset::period_trial saved_period_trial
    proc cedryn::reset::period_trial {search width length} [format {
        set pass [expr {$width / $length >= %s}]
        dict create w $width l $length pass $pass change [expr {$pass ? -0.01 : -0.05}] reference 6e-7
    } $least]
    set failed [catch {cedryn::reset::period_search {}} result]
    rename cedryn::reset::period_trial ""
    rename saved_period_trial cedryn::reset::period_trial
    return -code [expr {$failed ? "error" : "ok"}] $result
}

test search-in-l {an MRP whose least size passes is lengthened at W = 0.42 um to the longest passing L} -body {
    set result [search_from 0.15]
    list [dict get $result mode] [dict get $result kind] [dict get $result w] \
        [expr {[dict get $result l] <= 2.8 && [dict get $result l] > 2.8 / 1.05}] [llength [dict get $result trials]]
} -result {l found 0.42 1 8}

test search-in-w {an MRP whose least size fails is widened at L = 2 um to the narrowest passing W} -body {
    set result [search_from 0.3]
    list [dict get $result mode] [dict get $result kind] [dict get $result l] \
        [expr {[dict get $result w] >= 0.6 && [dict get $result w] < 0.6 * 1.05}] [llength [dict get $result trials]]
} -result {w found 2.0 1 8}

test search-beyond {an MRP that passes at the longest L of the search bounds the boundary} -body {
    set result [search_from 0.01]
    list [dict get $result mode] [dict get $result kind] [dict get $result l] [llength [dict get $result trials]]
} -result {l beyond 16.0 2}

test search-none {an MRP that fails at the widest W of the search bounds the boundary} -body {
    set result [search_from 3]
    list [dict get $result mode] [dict get $result kind] [dict get $result w] [llength [dict get $result trials]]
} -result {w none 4.0 2}

test both-halves {the copy has MRP resized in both halves and nothing else changed} -setup {
    set folder [makeDirectory both_halves]
} -body {
    set copy [file join $folder stage.spice]
    cedryn::reset::base_copy [file join $root cells thyristor_stage.spice] $copy {mrp 0.63 3} both
    set changed {}
    foreach before [cedryn::devices [file join $root cells thyristor_stage.spice]] after [cedryn::devices $copy] {
        if {[dict get $before w] != [dict get $after w] || [dict get $before l] != [dict get $after l]} {
            lappend changed [dict get $after name] [dict get $after w] [dict get $after l]
        }
    }
    set changed
} -cleanup {
    removeDirectory both_halves
} -result {XMRPA 0.63 3.0 XMRPB 0.63 3.0}

test twin-missing {a half B without the role's twin is an error} -body {
    set devices [cedryn::devices [file join $root cells thyristor_stage.spice]]
    set mrp [cedryn::role $devices mrp]
    cedryn::reset::twin [lmap device $devices {expr {[dict get $device name] eq "XMRPB" ? [continue] : $device}}] $mrp
} -returnCodes error -result {half B holds 0 devices that match XMRPA of half A, not one}

test period-netlist-reference {the reference ring differs from the trial ring only by the switches on QB and their model} -setup {
    set folder [makeDirectory period_netlist]
} -body {
    set stage [file join $root cells thyristor_stage.spice]
    set ring [file join $root cells thyristor_ring.spice]
    cedryn::reset::period_netlist $stage $ring 0.9 0 [file join $folder trial.spice]
    cedryn::reset::period_netlist $stage $ring 0.9 1 [file join $folder reference.spice]
    set texts [lmap name {trial reference} {
        set handle [open [file join $folder $name.spice]]
        set lines [split [read $handle] \n]
        close $handle
        set lines
    }]
    lassign $texts trial reference
    lmap line $reference {expr {$line in $trial ? [continue] : $line}}
} -cleanup {
    removeDirectory period_netlist
} -result {{SREFA qb_a VDD VDD IN recharge} {SREFB qb_b VDD VDD INB recharge} {.model recharge sw vt=0.765 vh=0.018 ron=1k roff=1e12}}

# MAP FILE
proc small_map {} {
    dict create netlist cells/thyristor_stage.spice budget_ns 320.0 ictrl_a 1e-06 steps 8 longest_um 80.0 \
        published_ratio 0.6 mrp_rule {band 0.02 width 0.42 length 2.0 widest 4.0 longest 16.0 steps 6 switch_level 0.15} \
        today main_2x4_m1_0p5x0p5 wall_s 12.5 cpu_s 30.1 trials 4 workers 3 \
        stage {m1 {w 0.5 l 0.5} m2 {w 2.0 l 4.0} mrn {w 0.5 l 0.35} mrp {w 0.42 l 2.0}} \
        corners {ss {process ss vdd 0.9 temp -40}} \
        margins {ss {mrn {margin 30.0 bound exact} mrp {margin 2.0 bound exact}}} \
        points {ss {main_2x4_m1_0p5x0p5 {mrn {kind found l 10.5 w 0.5 w_over_l 0.0476 m2_w 2.0 m2_l 4.0 m1_w 0.5 m1_l 0.5 ratio 0.0952 trials {{0.35 1} {80.0 0}}}\
            mrp {mode l kind found w 0.42 l 4.0 w_over_l 0.105 m2_w 2.0 m2_l 4.0 m1_w 0.5 m1_l 0.5 trials {{0.42 2 1 0.001} {0.42 16 0 -0.5}}}}}}
}

# Nested lists in one spacing, so a dict written over several lines compares equal
proc canonical {value} {
    if {[catch {llength $value} count] || $count < 2 || $count % 2} {return $value}
    set result {}
    foreach {key item} $value {lappend result $key [canonical $item]}
    return $result
}

proc same_as_small_map {back} {
    dict for {key value} [small_map] {
        if {[canonical [dict get $back $key]] ne [canonical $value]} {return 0}
    }
    return 1
}

test map-file-round-trip {the map reads back as written, and its first line names the command} -setup {
    set folder [makeDirectory map_file]
} -body {
    set path [file join $folder reset_map.tcl]
    cedryn::reset::write_map $path [small_map]
    set handle [open $path]
    set first [gets $handle]
    close $handle
    set back [cedryn::reset::read_map $path]
    list [string match "# Written by cedryn resetmap *" $first] [same_as_small_map $back] [dict size $back]
} -cleanup {
    removeDirectory map_file
} -result {1 1 16}

test map-file-garbled {a map file that does not source fails} -setup {
    set folder [makeDirectory map_file]
} -body {
    cedryn::reset::read_map [makeFile "# Written by cedryn resetmap from a test\nset reset_map \{points" reset_map.tcl $folder]
} -cleanup {
    removeDirectory map_file
} -returnCodes error -match glob -result {* does not source cleanly: *}

test map-file-other-command {a map file written by another command fails} -setup {
    set folder [makeDirectory map_file]
} -body {
    cedryn::reset::read_map [makeFile "# Written by hand\nset reset_map {}" reset_map.tcl $folder]
} -cleanup {
    removeDirectory map_file
} -returnCodes error -match glob -result {* was not written by cedryn resetmap}

test map-file-missing {a missing map file fails} -body {
    cedryn::reset::read_map [file join $root tests cases no_reset_map.tcl]
} -returnCodes error -match glob -result {* can't be read; cedryn resetmap writes it}

# RING CHECK AGAINST THE MAP
test check-matches {a check made from the map's boundaries belongs to it} -body {
    cedryn::reset::check_matches [small_map] {map_boundaries {ss {mrn 10.5 mrp 0.105}}}
} -result 1

test check-stale {a check made from other boundaries does not} -body {
    cedryn::reset::check_matches [small_map] {map_boundaries {ss {mrn 10.5 mrp 0.11}}}
} -result 0

test check-verdict-dead {an MRN just outside that leaves a valid ring is against expectation} -body {
    list [cedryn::reset::check_verdict mrn_outside {valid 0}] [cedryn::reset::check_verdict mrn_outside {valid 1 period 3e-7}]
} -result {{ring stopped, as expected} {still a valid ring, against expectation}}

test check-verdict-mrp {an MRP just outside must leave the band and one just inside must stay in it} -body {
    list [cedryn::reset::check_verdict mrp_outside {pass 0 change -0.05}] \
        [cedryn::reset::check_verdict mrp_outside {pass 1 change -0.01}] \
        [cedryn::reset::check_verdict mrp_inside {pass 1 change -0.01}] \
        [cedryn::reset::check_verdict mrp_inside {pass 0 reason {dead: no edges}}]
} -result {{-5.00 % against the reference, outside the band, as expected} {-1.00 % against the reference, within the band, against expectation} {-1.00 % against the reference, within the band, as expected} {not a valid ring, outside the band, against expectation}}

cleanupTests
