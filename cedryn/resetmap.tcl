namespace eval cedryn::reset {
    variable deck [file join $cedryn::root benches reset.sp]
    variable delay 80e-9         ;# stage delay at Ictrl,max, just above the ss figure of the tuning bench (76.6 ns)
    variable ictrl 1e-6          ;# Ictrl,max
    variable low 0.1             ;# Q must fall to 10 % of VDD
    variable high 0.9            ;# and QB rise to 90 %, within the budget
    variable longest 40.0        ;# top of the search in L, um
    variable steps 8             ;# bisection steps on log L
    variable model_length 20.0   ;# longest part of a trial device, um
    variable published 0.6       ;# MRN over M2 in W/L, Section IV.D
    variable vectors {v(in) v(xdut.q_a) v(xdut.qb_a)}

    # Map settings
    variable corners {ss sf fs}
    # Main sizes, M2 W L and M1 W L in um: every M2 of the sizing grid with each M1 of
    # the grid, and M2 at 4/4 um, which keeps the widest point at L = 4 um
    variable main_sizes {
        {1 2 0.5 0.5} {1 4 0.5 0.5} {2 4 0.5 0.5} {3 4 0.5 0.5} {4 4 0.5 0.5} {2.5 3 0.5 0.5} {2 8 0.5 0.5}
        {1 2 1 1} {1 4 1 1} {2 4 1 1} {3 4 1 1} {2.5 3 1 1} {2 8 1 1}
    }
    variable map_longest 80.0        ;# top of the map's search in L, um
    # Extra MRN points at the sizes of runs R2-1a and R2-1e, whose stage had M1 at 1/1 um,
    # and at those sizes with today's M1
    variable references {
        reference {m1 {1 1} m2 {1 2} mrn_w 0.42}
        reference_m1 {m2 {1 2} mrn_w 0.42}
    }
    variable inside 0.8              ;# ring check, boundary L times these
    variable outside 1.25

    # MRP period rule
    variable period_band 0.02        ;# the ring's period against the reference ring's
    variable mrp_width 0.42          ;# least W of the grid, and W of the search in L, um
    variable mrp_length 2.0          ;# L of the search in W, um
    variable mrp_widest 4.0          ;# top of the search in W, um
    variable mrp_longest 16.0        ;# top of the search in L, um
    variable mrp_steps 6             ;# bisection steps on log W or log L
    variable switch_level 0.15       ;# the reference's switch is closed while IN is below this share of VDD
    variable workers 3
    variable map_file design/reset_map.tcl
    variable check_file design/reset_check.tcl
    variable note_file doc/reset_map.md
    variable run_folder build/cedryn/resetmap
}

# TRIAL NETLIST
# The copy differs from the netlist only in the device's L, and in its W when width
# is given. The kit's lvt models end at L = 20.2 um, so a longer device is written
# as a series stack of equal parts no longer than model_length. At ss and -40 C a
# stack of two 10 um parts carried 1 to 2 % less current than one 20 um nfet, and
# 2 to 4 % more than one 20 um pfet.
proc cedryn::reset::resize {source target device length {width ""}} {
    variable model_length
    set handle [open $source]
    set lines [split [read $handle] \n]
    close $handle

    set first [expr {[dict get $device line] - 1}]
    set last $first
    for {set index [expr {$first + 1}]} {$index < [llength $lines]} {incr index} {
        set text [string trim [lindex $lines $index]]
        if {[string index $text 0] eq "+"} {
            set last $index
        } elseif {$text ne "" && [string index $text 0] ne "*"} {
            break
        }
    }
    set kept {}
    foreach text [lrange $lines [expr {$first + 1}] $last] {
        if {[string index [string trim $text] 0] ne "+"} {lappend kept $text}
    }

    set parts [expr {int(ceil($length / $model_length - 1e-9))}]
    set part_length [format %.6g [expr {$length / $parts}]]
    set params {}
    dict for {key value} [dict get $device params] {
        if {$key eq "l"} {set value $part_length}
        if {$key eq "w" && $width ne ""} {set value [format %.6g $width]}
        lappend params $key=$value
    }
    lassign [dict get $device nodes] drain gate source_node bulk
    set name [dict get $device name]
    set written {}
    for {set part 1} {$part <= $parts} {incr part} {
        set top [expr {$part == 1 ? $drain : "${name}_stack[expr {$part - 1}]"}]
        set bottom [expr {$part == $parts ? $source_node : "${name}_stack$part"}]
        set part_name [expr {$parts == 1 ? $name : "${name}_$part"}]
        lappend written [join [list $part_name $top $gate $bottom $bulk [dict get $device model] {*}$params]]
    }
    set lines [lreplace $lines $first $last {*}$kept {*}$written]
    set handle [open $target w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    return $parts
}

# POINT DECISION
proc cedryn::reset::value_at {times values time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time s lies outside the run"
    }
    set index 0
    while {[lindex $times [expr {$index + 1}]] < $time} {incr index}
    set t1 [lindex $times $index]
    set t2 [lindex $times [expr {$index + 1}]]
    set v1 [lindex $values $index]
    set v2 [lindex $values [expr {$index + 1}]]
    if {$t2 == $t1} {return $v2}
    return [expr {$v1 + ($v2 - $v1) * ($time - $t1) / ($t2 - $t1)}]
}

proc cedryn::reset::peak {times values from to} {
    set peak [expr {max([value_at $times $values $from], [value_at $times $values $to])}]
    foreach time $times value $values {
        if {$time > $from && $time < $to} {set peak [expr {max($peak, $value)}]}
    }
    return $peak
}

# The time at which a node last entered its band (below or above level) before to,
# or "" when it is outside the band at to.
proc cedryn::reset::settled {times values level sense from to} {
    set points [list [list $from [value_at $times $values $from]]]
    foreach time $times value $values {
        if {$time > $from && $time < $to} {lappend points [list $time $value]}
    }
    lappend points [list $to [value_at $times $values $to]]

    set entered ""
    set previous ""
    foreach point $points {
        lassign $point time value
        set inside [expr {$sense eq "below" ? $value <= $level : $value >= $level}]
        if {$previous eq ""} {
            if {$inside} {set entered $time}
        } elseif {$inside && !$was_inside} {
            lassign $previous t1 v1
            set entered [expr {$t1 + ($level - $v1) * ($time - $t1) / ($value - $v1)}]
        } elseif {!$inside} {
            set entered ""
        }
        set previous $point
        set was_inside $inside
    }
    return $entered
}

# Half A must have latched (Q high) while IN was high, or the trial is an error. It
# passes when Q is below 10 % and QB above 90 % of VDD at the end of the budget.
proc cedryn::reset::decide {times q qb vdd rise fall budget} {
    variable low
    variable high
    set end [expr {$fall + $budget}]
    if {[lindex $times end] < $end} {
        error "the run ends at [lindex $times end] s, before the end of the budget at $end s"
    }
    set peak [peak $times $q $rise $fall]
    if {$peak < $high * $vdd} {
        error [format "half A never latched: Q rose only to %.3g V while IN was high" $peak]
    }
    set q_time [settled $times $q [expr {$low * $vdd}] below $fall $end]
    set qb_time [settled $times $qb [expr {$high * $vdd}] above $fall $end]
    set result [dict create pass [expr {$q_time ne "" && $qb_time ne ""}] \
        q_end [value_at $times $q $end] qb_end [value_at $times $qb $end]]
    dict set result q_delay [expr {$q_time eq "" ? "" : $q_time - $fall}]
    dict set result qb_delay [expr {$qb_time eq "" ? "" : $qb_time - $fall}]
    return $result
}

# ONE TRIAL
# IN rises after the preset, stays high for the budget as in a ring at Ictrl,max,
# then falls, and the run goes on for two budgets more.
proc cedryn::reset::budget {} {
    variable delay
    return [expr {4 * $delay}]
}

proc cedryn::reset::settings {} {
    variable delay
    variable ictrl
    set budget [budget]
    set rise [expr {6 * $delay}]
    set fall [expr {$rise + $budget}]
    return [dict create ictrl $ictrl ramp [expr {2 * $delay}] release [expr {4 * $delay}] \
        rise $rise fall $fall stop [expr {$fall + 2 * $budget}] step [expr {$delay / 100}]]
}

proc cedryn::reset::outcome {folder settings status vdd} {
    variable vectors
    set data [cedryn::ring::finish $folder $settings $status reset.data $vectors]
    set result [decide [dict get $data time] [dict get $data v(xdut.q_a)] \
        [dict get $data v(xdut.qb_a)] $vdd [dict get $settings rise] [dict get $settings fall] [budget]]
    dict set result cpu [dict get $data cpu]
    return $result
}

# The folder, the stage copy with the device at length, and the deck
proc cedryn::reset::prepare {context device name length} {
    variable deck
    set folder [cedryn::ring::folder $context $name]
    set copy [file join $folder stage.spice]
    set parts [resize [dict get $context netlist] $copy $device $length]
    set settings [settings]
    cedryn::ring::write_deck $folder $deck [dict replace $context netlist $copy] $name $settings {}
    return [list $folder $settings $parts]
}

proc cedryn::reset::trial {context device name length} {
    lassign [prepare $context $device $name $length] folder settings parts
    set result [outcome $folder $settings [cedryn::ngspice $folder] [dict get $context vdd]]
    dict set result parts $parts
    return $result
}

# BOUNDARY SEARCH
# runner is called with a length and returns 1 for a pass and 0 for a fail. The
# search brackets the boundary between the stage's own L and the top of the search,
# or between the kit's shortest L and the own L when the own size fails, and halves
# the bracket in log L a fixed number of times.
proc cedryn::reset::boundary {runner own {top ""}} {
    variable longest
    variable steps
    if {$top eq ""} {set top $longest}
    set shortest $netlist::min_length
    set trials {}
    set own_pass [{*}$runner $own]
    lappend trials [list $own $own_pass]
    if {$own_pass} {
        set top_pass [{*}$runner $top]
        lappend trials [list $top $top_pass]
        if {$top_pass} {return [dict create kind beyond length $top trials $trials]}
        set pass $own
        set fail $top
    } else {
        if {$own <= $shortest} {return [dict create kind none length $own trials $trials]}
        set bottom [{*}$runner $shortest]
        lappend trials [list $shortest $bottom]
        if {!$bottom} {return [dict create kind none length $shortest trials $trials]}
        set pass $shortest
        set fail $own
    }
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {sqrt($pass * $fail)}]
        set result [{*}$runner $middle]
        lappend trials [list $middle $result]
        if {$result} {set pass $middle} else {set fail $middle}
    }
    return [dict create kind found length [least_passing $trials] trials $trials]
}

# The least passing W/L is the longest passing L. A fail at a shorter L than a pass
# leaves the boundary undecided.
proc cedryn::reset::least_passing {trials} {
    set passing ""
    foreach trial $trials {
        lassign $trial length pass
        if {$pass && ($passing eq "" || $length > $passing)} {set passing $length}
    }
    if {$passing eq ""} {error "no trial passed"}
    foreach trial $trials {
        lassign $trial length pass
        if {!$pass && $length < $passing} {
            error [format "the boundary is undecided: a fail at L = %.4g um, shorter than a pass at %.4g um" \
                $length $passing]
        }
    }
    return $passing
}

# PARALLEL RUNS
# Each search runs as a coroutine, and a trial yields while its ngspice runs. A slot
# freed by a finished run passes straight to the first waiting trial, so at most
# workers runs are ever alive.
proc cedryn::reset::pool_start {count} {
    variable pool [dict create workers $count busy 0 waiting {} running {} failure "" remaining 0 finished 0 planned 0 cpu 0.0]
}

proc cedryn::reset::pool_set {key value} {
    variable pool
    dict set pool $key $value
}

proc cedryn::reset::pool_get {key} {
    variable pool
    return [dict get $pool $key]
}

proc cedryn::reset::acquire {} {
    variable pool
    if {[dict get $pool busy] < [dict get $pool workers]} {
        dict incr pool busy
        return
    }
    dict lappend pool waiting [info coroutine]
    yield
}

proc cedryn::reset::release {} {
    variable pool
    set waiting [dict get $pool waiting]
    if {[llength $waiting] == 0} {
        dict incr pool busy -1
        return
    }
    dict set pool waiting [lrange $waiting 1 end]
    after 0 [list [lindex $waiting 0]]
}

# ngspice in the folder, as cedryn::ngspice runs it, returning its exit status. Its
# output comes back through the pipe and goes to run.log from here, so the pipe ends
# only when ngspice does. With the log written by the shell, the pipe ended at once,
# and the close that waited for ngspice held up every other run.
proc cedryn::reset::launch {folder} {
    variable pool
    acquire
    set log [open [file join $folder run.log] w]
    set channel [open |[list sh -c {cd "$1" && exec ngspice -b deck.sp 2>&1} sh $folder] r]
    fconfigure $channel -blocking 0
    dict set pool running $channel [list [info coroutine] $log]
    fileevent $channel readable [list cedryn::reset::ended $channel]
    set status [yield]
    release
    return $status
}

proc cedryn::reset::ended {channel} {
    variable pool
    lassign [dict get $pool running $channel] waiter log
    puts -nonewline $log [read $channel]
    if {![eof $channel]} return
    close $log
    fconfigure $channel -blocking 1
    set status [catch {close $channel}]
    dict unset pool running $channel
    after 0 [list $waiter $status]
}

# Ends every run still alive, by the process ids of its own channels
proc cedryn::reset::stop_all {} {
    variable pool
    dict for {channel run} [dict get $pool running] {
        lassign $run waiter log
        catch {exec kill {*}[pid $channel]}
        catch {close $channel}
        catch {close $log}
        catch {rename $waiter ""}
    }
    dict set pool running {}
    foreach waiter [dict get $pool waiting] {catch {rename $waiter ""}}
    dict set pool waiting {}
    foreach event [after info] {
        if {[string match "*::cedryn::reset::job*" [lindex [after info $event] 0]]} {after cancel $event}
    }
}

proc cedryn::reset::fail {problem} {
    variable pool
    if {[dict get $pool failure] eq ""} {dict set pool failure $problem}
    set [namespace current]::wake 1
}

# One job of the pool: script runs in a coroutine, and its result lands in results
proc cedryn::reset::job {key script} {
    variable pool
    variable results
    if {[catch {uplevel #0 $script} result]} {
        fail "$key: $result"
    } else {
        dict set results $key $result
    }
    dict incr pool remaining -1
    set [namespace current]::wake 1
}

# jobs is a list of key and script, and planned the number of trials expected.
# Returns the dict of key and result, or stops every run and fails with the first
# problem.
proc cedryn::reset::run_jobs {jobs workers {planned 0}} {
    variable pool
    variable results [dict create]
    variable counter
    pool_start $workers
    dict set pool planned $planned
    dict set pool remaining [expr {[llength $jobs] / 2}]
    foreach {key script} $jobs {
        incr counter
        coroutine [namespace current]::job$counter [namespace current]::job $key $script
        if {[dict get $pool failure] ne ""} break
    }
    while {[dict get $pool remaining] > 0 && [dict get $pool failure] eq ""} {
        vwait [namespace current]::wake
    }
    if {[dict get $pool failure] ne ""} {
        stop_all
        error [dict get $pool failure]
    }
    return $results
}

# MAP
# A search is a dict of corner, label, role, context (header, netlist of the base
# copy, dir, vdd), the device, and the top of the search.
proc cedryn::reset::search {search} {
    variable steps
    set top [dict get $search top]
    set result [boundary [list cedryn::reset::map_trial $search] [dict get $search device l] $top]
    set used [llength [dict get $result trials]]
    dict incr [namespace current]::pool planned [expr {$used - (2 + $steps)}]
    return $result
}

proc cedryn::reset::map_trial {search length} {
    variable pool
    variable trial_counts
    set id [dict get $search id]
    set number [incr trial_counts($id)]
    set name [format %s_%02d $id $number]
    set context [dict get $search context]
    lassign [prepare $context [dict get $search device] $name $length] folder settings parts
    set status [launch $folder]
    set result [outcome $folder $settings $status [dict get $context vdd]]
    dict set pool cpu [expr {[dict get $pool cpu] + [dict get $result cpu]}]
    dict incr pool finished
    puts [format "# %d/%d %s %s %s L %.4g %s" [dict get $pool finished] [dict get $pool planned] \
        [dict get $search corner] [dict get $search label] [string toupper [dict get $search role]] \
        $length [expr {[dict get $result pass] ? "pass" : "fail"}]]
    flush stdout
    return [dict get $result pass]
}

# A copy of source with each named device at a new W and L, in half A or in both
# halves, read back for its devices
proc cedryn::reset::base_copy {source target changes {halves a}} {
    file mkdir [file dirname $target]
    file copy -force $source $target
    foreach {role width length} $changes {
        set device [cedryn::role [cedryn::devices $target] $role]
        resize $target $target $device $length $width
        if {$halves eq "both"} {
            set devices [cedryn::devices $target]
            resize $target $target [twin $devices [cedryn::role $devices $role]] $length $width
        }
    }
    return [cedryn::devices $target]
}

# The key of a main size, as main_2x4_m1_0p5x0p5 for M2 2/4 um and M1 0.5/0.5 um
proc cedryn::reset::main_key {size} {
    lassign $size m2_w m2_l m1_w m1_l
    set parts [lmap {w l} [list $m2_w $m2_l $m1_w $m1_l] {
        string map {. p} "[cedryn::number $w]x[cedryn::number $l]"
    }]
    return main_[lindex $parts 0]_m1_[lindex $parts 1]
}

proc cedryn::reset::same_size {one other} {
    foreach a $one b $other {
        if {abs($a - $b) > 1e-9} {return 0}
    }
    return 1
}

proc cedryn::reset::label {m2 {mrn ""} {m1 ""}} {
    set text "M2 [cedryn::number [dict get $m2 w]]/[cedryn::number [dict get $m2 l]]"
    if {$m1 ne ""} {append text " M1 [cedryn::number [dict get $m1 w]]/[cedryn::number [dict get $m1 l]]"}
    if {$mrn ne ""} {append text " MRN W [cedryn::number [dict get $mrn w]]"}
    return $text
}

# The searches of the map. headers holds the model header file of each corner,
# and corners the corner dicts. main holds main sizes as main_sizes does.
proc cedryn::reset::plan {netlist headers corners dir {main ""} {roles {mrn mrp}} {with_reference 1}} {
    variable main_sizes
    variable map_longest
    variable references
    if {$main eq ""} {set main $main_sizes}
    set devices [cedryn::devices $netlist]
    set searches {}
    foreach name [dict keys $corners] {
        set corner [dict get $corners $name]
        set points {}
        foreach size $main {
            lassign $size m2_w m2_l m1_w m1_l
            set key [main_key $size]
            set changes [list m2 $m2_w $m2_l m1 $m1_w $m1_l]
            set copied [base_copy $netlist [file join $dir $name $key stage.spice] $changes]
            lappend points $key $copied [label [cedryn::role $copied m2] "" [cedryn::role $copied m1]] $roles
            if {"mrp" in $roles} {
                base_copy $netlist [file join $dir $name $key ring_stage.spice] $changes both
            }
        }
        if {$with_reference} {
            set mrn [cedryn::role $devices mrn]
            foreach {key sizes} $references {
                set changes {}
                if {[dict exists $sizes m1]} {lappend changes m1 {*}[dict get $sizes m1]}
                lappend changes m2 {*}[dict get $sizes m2] mrn [dict get $sizes mrn_w] [dict get $mrn l]
                set copied [base_copy $netlist [file join $dir $name $key stage.spice] $changes]
                lappend points $key $copied [label [cedryn::role $copied m2] [cedryn::role $copied mrn] \
                    [cedryn::role $copied m1]] {mrn}
            }
        }
        foreach {key copied label point_roles} $points {
            set folder [file join $dir $name $key]
            set context [dict create header [dict get $headers $name] netlist [file join $folder stage.spice] \
                dir $folder vdd [dict get $corner vdd]]
            foreach role $point_roles {
                set search_context $context
                if {$role eq "mrp"} {
                    set search_context [dict replace $context netlist [file join $folder ring_stage.spice] \
                        ring [file join $cedryn::root $cedryn::ring_netlist]]
                }
                lappend searches [dict create id ${name}_${key}_$role corner $name point $key label $label \
                    role $role context $search_context device [cedryn::role $copied $role] \
                    m2 [cedryn::role $copied m2] m1 [cedryn::role $copied m1] top $map_longest]
            }
        }
    }
    return $searches
}

# Runs every search over the pool and returns the map's points, keyed by corner,
# point and role
proc cedryn::reset::map_searches {searches workers} {
    variable steps
    variable mrp_steps
    variable trial_counts
    array unset trial_counts
    set jobs {}
    set planned 0
    foreach search $searches {
        if {[dict get $search role] eq "mrp"} {
            lappend jobs [dict get $search id] [list cedryn::reset::period_job $search]
            incr planned [expr {2 * (2 + $mrp_steps)}]
        } else {
            lappend jobs [dict get $search id] [list cedryn::reset::search $search]
            incr planned [expr {2 + $steps}]
        }
    }
    set started [clock milliseconds]
    set outcome [catch {
        set results [run_jobs $jobs $workers $planned]
    } problem]
    if {$outcome} {error "the reset map stopped: $problem"}
    set points [dict create]
    foreach search $searches {
        set result [dict get $results [dict get $search id]]
        set entry [expr {[dict get $search role] eq "mrp" ? [period_entry $search $result]
            : [point_entry $search $result]}]
        dict set points [dict get $search corner] [dict get $search point] [dict get $search role] $entry
    }
    return [dict create points $points wall_s [expr {([clock milliseconds] - $started) / 1000.0}] \
        cpu_s [pool_get cpu] trials [pool_get finished] workers $workers]
}

# The boundary as L, W/L, ratio to M2 where the role is MRN, and its kind
proc cedryn::reset::point_entry {search result} {
    set device [dict get $search device]
    set m2 [dict get $search m2]
    set m1 [expr {[dict exists $search m1] ? [dict get $search m1] : ""}]
    set length [dict get $result length]
    set width [dict get $device w]
    set entry [dict create kind [dict get $result kind] l $length w $width \
        w_over_l [expr {$width / $length}] m2_w [dict get $m2 w] m2_l [dict get $m2 l] \
        trials [dict get $result trials]]
    if {$m1 ne ""} {set entry [dict merge $entry [dict create m1_w [dict get $m1 w] m1_l [dict get $m1 l]]]}
    if {[dict get $search role] eq "mrn"} {
        dict set entry ratio [expr {($width / $length) / ([dict get $m2 w] / [dict get $m2 l])}]
    }
    return $entry
}

# MRP PERIOD RULE
# An MRP too weak to recharge QB within the half period leaves the next firing short
# of its threshold swing, so the ring runs fast instead of stopping (DR11). The rule
# compares the ring's period at Ictrl,max with that of the same ring whose QB nodes
# are also tied to VDD by an ideal switch while the input is low. The switch adds no
# capacitance, where a wider reference MRP slowed the ring by its own load (DR16).
# Both rings are built of the stage as drawn, with Cedryn's junction and wiring
# estimate, because the schematic ring's shorter half period flags an MRP that is
# fine after extraction.

# The device of half B that plays role, found by mapping half A's nets onto half B's
proc cedryn::reset::twin {devices device} {
    set map {qb_a qb_b q_a q_b rn_a rn_b s_a s_b in inb}
    set wanted [lmap net [dict get $device nodes] {
        set key [string tolower $net]
        expr {[dict exists $map $key] ? [dict get $map $key] : $key}
    }]
    set matches {}
    foreach other $devices {
        if {[dict get $other type] ne [dict get $device type]} continue
        lassign [string tolower [dict get $other nodes]] drain gate source
        lassign $wanted want_drain want_gate want_source
        if {$gate eq $want_gate && [lsort [list $drain $source]] eq [lsort [list $want_drain $want_source]]} {
            lappend matches $other
        }
    }
    if {[llength $matches] != 1} {
        error "half B holds [llength $matches] devices that match [dict get $device name] of half A, not one"
    }
    return [lindex $matches 0]
}

# The ring netlist of a trial: the drawn stage, with the switches in the reference
proc cedryn::reset::period_netlist {stage ring vdd reference target} {
    variable switch_level
    set lines [cedryn::drawn_stage [cedryn::stage $stage] thyristor_stage]
    if {$reference} {
        set lines [linsert $lines end-1 "SREFA qb_a VDD VDD IN recharge" "SREFB qb_b VDD VDD INB recharge"]
        lappend lines [format ".model recharge sw vt=%.6g vh=%.6g ron=1k roff=1e12" \
            [expr {(1 - $switch_level) * $vdd}] [expr {0.02 * $vdd}]]
    }
    set handle [open $ring]
    lappend lines "" [read $handle]
    close $handle
    set handle [open $target w]
    puts $handle [join $lines \n]
    close $handle
}

# The trial passes when its period lies within the band of the reference's. A trial
# that is no valid ring fails. A reference that is no valid ring leaves nothing to
# compare with, so it is an error.
proc cedryn::reset::period_decide {trial reference} {
    variable period_band
    if {![dict get $reference valid]} {
        error "the reference ring is no valid ring: [dict get $reference reason]"
    }
    set result [dict create reference [dict get $reference period]]
    if {![dict get $trial valid]} {
        return [dict merge $result [dict create pass 0 reason [dict get $trial reason]]]
    }
    set change [expr {[dict get $trial period] / [dict get $reference period] - 1}]
    return [dict merge $result [dict create pass [expr {abs($change) <= $period_band}] \
        period [dict get $trial period] change $change]]
}

# One ring run of a trial, with the netlist written into the run's folder
proc cedryn::reset::period_run {context name reference} {
    variable ictrl
    set settings [cedryn::ring::settings $ictrl reset]
    set result [period_attempt $context $name $reference $settings]
    set cpu [dict get $result cpu]

    # A main size slower than the expected delay runs out of time while it still runs,
    # so it is run once more at the length its own period asks, as the benches do
    set longer [cedryn::ring::longer $settings $result reset]
    if {$longer ne ""} {
        set result [period_attempt $context $name $reference $longer]
        set cpu [expr {$cpu + [dict get $result cpu]}]
        dict set result rerun 1
    }
    dict incr [namespace current]::pool finished
    dict set [namespace current]::pool cpu [expr {[pool_get cpu] + $cpu}]
    return $result
}

proc cedryn::reset::period_attempt {context name reference settings} {
    set netlist [file join [dict get $context dir] $name netlist.spice]
    set folder [cedryn::ring::prepare [dict replace $context netlist $netlist] $name $settings {} ring.sp]
    period_netlist [dict get $context stage] [dict get $context ring] [dict get $context vdd] $reference $netlist
    set data [cedryn::ring::finish $folder $settings [launch $folder]]
    return [cedryn::ring::analyse $data $settings [dict get $context vdd]]
}

# The trial ring and its reference at one MRP size, each resized in both halves
proc cedryn::reset::period_trial {search width length} {
    variable trial_counts
    set id [dict get $search id]
    set name [format %s_%02d $id [incr trial_counts($id)]]
    set context [dict get $search context]
    set stage [file join [dict get $context dir] $name.spice]
    base_copy [dict get $context netlist] $stage [list mrp $width $length] both
    set context [dict replace $context stage $stage]
    set trial [period_run $context $name 0]
    set reference [period_run $context ${name}_reference 1]
    set result [dict merge [dict create w $width l $length] [period_decide $trial $reference]]
    puts [format "# %d/%d %s %s MRP %s/%s %s" [pool_get finished] [pool_get planned] \
        [dict get $search corner] [dict get $search label] [cedryn::number [format %.4g $width]] \
        [cedryn::number [format %.4g $length]] [period_text $result]]
    flush stdout
    return $result
}

proc cedryn::reset::period_text {result} {
    if {![dict exists $result change]} {return "fail, [dict get $result reason]"}
    return [format "%s, %+.2f %% against the reference" [expr {[dict get $result pass] ? "pass" : "fail"}] \
        [expr {100 * [dict get $result change]}]]
}

# The search starts at the least MRP of the grid. Where it passes, MRP is lengthened
# at that W to the longest passing L. Where it fails, MRP is widened at L = 2 um to
# the least passing W, because a shorter MRP leaks past the bound at ff.
proc cedryn::reset::period_search {search} {
    variable mrp_width
    variable mrp_length
    variable mrp_widest
    variable mrp_longest
    variable mrp_steps
    set start [period_trial $search $mrp_width $mrp_length]
    set mode [expr {[dict get $start pass] ? "l" : "w"}]
    set size [dict create w $mrp_width l $mrp_length]
    dict set size $mode [expr {$mode eq "l" ? $mrp_longest : $mrp_widest}]
    set top [period_trial $search [dict get $size w] [dict get $size l]]
    set trials [list $start $top]
    if {$mode eq "l"} {
        if {[dict get $top pass]} {
            return [dict create mode l kind beyond w $mrp_width l $mrp_longest trials $trials]
        }
        set pass $mrp_length
        set fail $mrp_longest
    } else {
        if {![dict get $top pass]} {
            return [dict create mode w kind none w $mrp_widest l $mrp_length trials $trials]
        }
        set pass $mrp_widest
        set fail $mrp_width
    }
    for {set step 0} {$step < $mrp_steps} {incr step} {
        set middle [expr {sqrt($pass * $fail)}]
        dict set size $mode $middle
        set result [period_trial $search [dict get $size w] [dict get $size l]]
        lappend trials $result
        if {[dict get $result pass]} {set pass $middle} else {set fail $middle}
    }
    set found [least_passing_mrp $trials $mode]
    return [dict create mode $mode kind found w [dict get $found w] l [dict get $found l] trials $trials]
}

proc cedryn::reset::period_job {search} {
    variable mrp_steps
    set result [period_search $search]
    dict incr [namespace current]::pool planned [expr {2 * ([llength [dict get $result trials]] - (2 + $mrp_steps))}]
    return $result
}

# The least passing W/L: the longest passing L in a search in L, the narrowest
# passing W in a search in W. A fail beyond it leaves the boundary undecided.
proc cedryn::reset::least_passing_mrp {trials mode} {
    set sense [expr {$mode eq "l" ? 1 : -1}]
    set passing ""
    foreach trial $trials {
        set value [dict get $trial $mode]
        if {[dict get $trial pass] && ($passing eq "" || $sense * $value > $sense * [dict get $passing $mode])} {
            set passing $trial
        }
    }
    if {$passing eq ""} {error "no MRP trial passed"}
    foreach trial $trials {
        set value [dict get $trial $mode]
        if {![dict get $trial pass] && $sense * $value < $sense * [dict get $passing $mode]} {
            error [format "the MRP boundary is undecided: a fail at %s = %.4g um inside a pass at %.4g um" \
                [string toupper $mode] $value [dict get $passing $mode]]
        }
    }
    return $passing
}

# The boundary as W, L and W/L, with the search's mode and kind
proc cedryn::reset::period_entry {search result} {
    set m2 [dict get $search m2]
    set m1 [dict get $search m1]
    set trials [lmap trial [dict get $result trials] {
        set kept [list [cedryn::number [dict get $trial w]] [cedryn::number [dict get $trial l]] [dict get $trial pass]]
        if {[dict exists $trial change]} {
            lappend kept [format %.5f [dict get $trial change]]
        } else {
            lappend kept invalid
        }
    }]
    return [dict create mode [dict get $result mode] kind [dict get $result kind] \
        w [dict get $result w] l [dict get $result l] \
        w_over_l [expr {[dict get $result w] / [dict get $result l]}] \
        m2_w [dict get $m2 w] m2_l [dict get $m2 l] m1_w [dict get $m1 w] m1_l [dict get $m1 l] trials $trials]
}

# The stage's MRP W/L over the boundary W/L. A search in L that passes at its top
# bounds the margin from below, and a search in W that fails at its top from above.
proc cedryn::reset::period_margin {entry own} {
    set margin [expr {([dict get $own w] / [dict get $own l]) / [dict get $entry w_over_l]}]
    set bound [dict get {found exact beyond at_least none at_most} [dict get $entry kind]]
    return [dict create margin $margin bound $bound]
}

proc cedryn::reset::mrp_rule {} {
    variable period_band
    variable mrp_width
    variable mrp_length
    variable mrp_widest
    variable mrp_longest
    variable mrp_steps
    variable switch_level
    return [dict create band $period_band width $mrp_width length $mrp_length widest $mrp_widest \
        longest $mrp_longest steps $mrp_steps switch_level $switch_level]
}

# MAP FILE
proc cedryn::reset::write_map {path map} {
    set lines [list "# Written by cedryn resetmap from [dict get $map netlist], MRN on the schematic stage and MRP\
        on the drawn ring; run it again after any resize." "set reset_map \{"]
    foreach key {netlist budget_ns ictrl_a steps longest_um published_ratio mrp_rule today wall_s cpu_s trials workers} {
        lappend lines "    $key [list [dict get $map $key]]"
    }
    foreach key {stage corners margins} {
        lappend lines "    $key \{"
        dict for {name value} [dict get $map $key] {lappend lines "        $name [list $value]"}
        lappend lines "    \}"
    }
    lappend lines "    points \{"
    dict for {corner points} [dict get $map points] {
        lappend lines "        $corner \{"
        dict for {point roles} $points {
            lappend lines "            $point \{"
            dict for {role entry} $roles {lappend lines "                $role [list $entry]"}
            lappend lines "            \}"
        }
        lappend lines "        \}"
    }
    lappend lines "    \}" "\}"
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# A generated file is sourced in a safe interpreter of its own and must set name to a dict
proc cedryn::reset::read_generated {path name command} {
    if {![file readable $path]} {error "$path can't be read; $command writes it"}
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![string match "# Written by $command *" [lindex [split $text \n] 0]]} {
        error "$path was not written by $command"
    }
    set child [interp create -safe]
    set failed [catch {
        interp eval $child $text
        interp eval $child [list set $name]
    } value]
    interp delete $child
    if {$failed} {error "$path does not source cleanly: $value"}
    if {[catch {dict size $value}]} {error "$path sets $name to something that is not a dict"}
    return $value
}

proc cedryn::reset::read_map {path} {
    set map [read_generated $path reset_map "cedryn resetmap"]
    foreach key {netlist stage corners points margins today published_ratio mrp_rule} {
        if {![dict exists $map $key]} {error "$path holds no $key"}
    }
    return $map
}

# MARGINS OF THE STAGE
# The margin is the own W/L over the boundary W/L at the same W, so the boundary L
# over the own L. A boundary past the end of the search bounds it, and kind says so.
proc cedryn::reset::margin {entry own} {
    set margin [expr {[dict get $entry l] / [dict get $own l]}]
    set bound [dict get {found exact beyond at_least none at_most} [dict get $entry kind]]
    return [dict create margin $margin bound $bound]
}

proc cedryn::reset::stage_sizes {netlist} {
    set devices [cedryn::devices $netlist]
    set sizes [dict create]
    foreach role {m1 m2 mrn mrp} {
        set device [cedryn::role $devices $role]
        dict set sizes $role [dict create w [dict get $device w] l [dict get $device l]]
    }
    return $sizes
}

# MODEL HEADERS
proc cedryn::reset::headers {names dir} {
    set headers [dict create]
    set corners [dict create]
    foreach name $names {
        set corner [cedryn::corner $name]
        dict set corners $name $corner
        set path [file join $dir $name header.spice]
        file mkdir [file dirname $path]
        set handle [open $path w]
        puts $handle [cedryn::header $corner]
        close $handle
        dict set headers $name $path
    }
    return [list $headers $corners]
}

# THE MAP
# The main sizes of the map with the stage's own among them, and the key of the own
proc cedryn::reset::main_points {stage} {
    variable main_sizes
    set own [lmap {role key} {m2 w m2 l m1 w m1 l} {dict get $stage $role $key}]
    foreach size $main_sizes {
        if {[same_size $size $own]} {return [list $main_sizes [main_key $size]]}
    }
    return [list [concat $main_sizes [list $own]] [main_key $own]]
}

proc cedryn::reset::make_map {netlist dir workers} {
    variable corners
    variable map_longest
    variable steps
    variable published
    variable ictrl
    variable mrp_steps
    lassign [headers $corners $dir] headers corner_dicts
    set stage [stage_sizes $netlist]
    lassign [main_points $stage] sizes today
    set searches [plan $netlist $headers $corner_dicts $dir $sizes]
    set periods 0
    foreach search $searches {
        if {[dict get $search role] eq "mrp"} {incr periods}
    }
    puts [format "# %d MRN searches of %d runs at most and %d MRP searches of %d ring runs at most, %d workers" \
        [expr {[llength $searches] - $periods}] [expr {2 + $steps}] $periods [expr {2 * (2 + $mrp_steps)}] $workers]
    set made [map_searches $searches $workers]

    set margins [dict create]
    dict for {name point} [dict get $made points] {
        dict set margins $name mrn [margin [dict get $point $today mrn] [dict get $stage mrn]]
        dict set margins $name mrp [period_margin [dict get $point $today mrp] [dict get $stage mrp]]
    }
    set corner_table [dict create]
    dict for {name corner} $corner_dicts {
        dict set corner_table $name [dict create process [dict get $corner process] \
            vdd [dict get $corner vdd] temp [dict get $corner temp]]
    }
    return [dict create netlist [cedryn::relative $netlist] budget_ns [expr {[budget] * 1e9}] \
        ictrl_a $ictrl steps $steps longest_um $map_longest published_ratio $published \
        mrp_rule [mrp_rule] today $today \
        wall_s [dict get $made wall_s] cpu_s [format %.1f [dict get $made cpu_s]] \
        trials [dict get $made trials] workers $workers \
        stage $stage corners $corner_table margins $margins points [dict get $made points]]
}

# RING CHECK
# The whole ring at Ictrl,max with the reset device of half A resized in every stage,
# just inside and just outside its boundary at today's main size.
proc cedryn::reset::ring_netlist {stage ring target} {
    set text ""
    foreach path [list $stage $ring] {
        set handle [open $path]
        append text [read $handle] \n
        close $handle
    }
    set handle [open $target w]
    puts -nonewline $handle $text
    close $handle
}

proc cedryn::reset::ring_run {context device length name} {
    variable ictrl
    set folder [cedryn::ring::folder $context $name]
    set stage [file join $folder stage.spice]
    if {$device eq ""} {
        file copy -force [dict get $context stage] $stage
        set parts 1
    } else {
        set parts [resize [dict get $context stage] $stage $device $length]
    }
    set netlist [file join $folder netlist.spice]
    ring_netlist $stage [dict get $context ring] $netlist
    set settings [cedryn::ring::settings $ictrl reset]
    cedryn::ring::write_deck $folder [file join $cedryn::ring::benches ring.sp] \
        [dict replace $context netlist $netlist] $name $settings {}
    set status [launch $folder]
    set data [cedryn::ring::finish $folder $settings $status]
    set result [cedryn::ring::analyse $data $settings [dict get $context vdd]]
    cedryn::ring::write_edges [file join $folder edges.txt] $result
    return $result
}

proc cedryn::reset::check_job {context corner case role device length} {
    variable pool
    set result [ring_run $context $device $length ${corner}_$case]
    set entry [dict create role $role l $length valid [dict get $result valid] \
        fronts [dict get $result fronts] rising [dict get $result rising] cpu [dict get $result cpu]]
    foreach key {period delay current} {
        if {[dict exists $result $key]} {dict set entry $key [dict get $result $key]}
    }
    dict set entry reason [expr {[dict exists $result reason] ? [dict get $result reason] : ""}]
    dict set pool cpu [expr {[dict get $pool cpu] + [dict get $result cpu]}]
    dict incr pool finished
    set what [expr {[dict get $result valid] ? [format "period %.4g ns" [expr {[dict get $result period] * 1e9}]] \
        : [dict get $entry reason]}]
    puts [format "# %d/%d %s %s %s" [dict get $pool finished] [dict get $pool planned] $corner $case $what]
    flush stdout
    return $entry
}

proc cedryn::reset::check_period_job {search width length} {
    set result [period_trial $search $width $length]
    set entry [dict create role mrp w $width l $length pass [dict get $result pass] reference [dict get $result reference]]
    foreach key {period change reason} {
        if {[dict exists $result $key]} {dict set entry $key [dict get $result $key]}
    }
    return $entry
}

proc cedryn::reset::make_check {map netlist ring dir workers} {
    variable inside
    variable outside
    set names [dict keys [dict get $map points]]
    lassign [headers $names $dir] headers corner_dicts
    set today [dict get $map today]
    set devices [cedryn::devices $netlist]
    set stage [stage_sizes $netlist]
    dict for {role size} $stage {
        foreach key {w l} {
            if {![dict exists $map stage $role $key] || [dict get $map stage $role $key] != [dict get $size $key]} {
                error "the map was made for other sizes than the netlist's; run cedryn resetmap again"
            }
        }
    }
    set jobs {}
    set boundaries [dict create]
    foreach name $names {
        set context [dict create header [dict get $headers $name] stage $netlist ring $ring \
            dir [file join $dir $name] vdd [dict get $corner_dicts $name vdd]]
        lappend jobs $name/nominal [list cedryn::reset::check_job $context $name nominal "" "" ""]
        foreach role {mrn mrp} {
            set entry [dict get $map points $name $today $role]
            if {[dict get $entry kind] ne "found"} {
                error "the $role boundary at $name lies outside the map's search, so the ring check has no point there"
            }
            dict set boundaries $name $role [dict get $entry [expr {$role eq "mrn" ? "l" : "w_over_l"}]]
        }
        set entry [dict get $map points $name $today mrn]
        set device [cedryn::role $devices mrn]
        foreach case {inside outside} factor [list $inside $outside] {
            lappend jobs $name/mrn_$case [list cedryn::reset::check_job $context $name mrn_$case mrn $device \
                [expr {[dict get $entry l] * $factor}]]
        }

        # MRP's W/L divided by the same factors, in the map's own mode
        set entry [dict get $map points $name $today mrp]
        set search [dict create id ${name}_mrp corner $name label check \
            context [dict replace $context netlist $netlist dir [file join $dir $name]]]
        foreach case {inside outside} factor [list $inside $outside] {
            set size [dict create w [dict get $entry w] l [dict get $entry l]]
            if {[dict get $entry mode] eq "l"} {
                dict set size l [expr {[dict get $entry l] * $factor}]
            } else {
                dict set size w [expr {[dict get $entry w] / $factor}]
            }
            lappend jobs $name/mrp_$case [list cedryn::reset::check_period_job \
                [dict set search id ${name}_mrp_$case] [dict get $size w] [dict get $size l]]
        }
    }
    set started [clock milliseconds]
    if {[catch {run_jobs $jobs $workers [expr {[llength $jobs] / 2 + 2 * [llength $names]}]} results]} {
        error "the ring check stopped: $results"
    }
    set runs [dict create]
    dict for {key entry} $results {
        lassign [split $key /] name case
        dict set runs $name $case $entry
    }
    set ordered [dict create]
    foreach name $names {
        foreach case {nominal mrn_inside mrn_outside mrp_inside mrp_outside} {
            dict set ordered $name $case [dict get $runs $name $case]
        }
    }
    return [dict create map_boundaries $boundaries inside $inside outside $outside ictrl_a [dict get $map ictrl_a] \
        wall_s [expr {([clock milliseconds] - $started) / 1000.0}] cpu_s [format %.1f [pool_get cpu]] \
        workers $workers runs $ordered]
}

proc cedryn::reset::write_check {path check} {
    set lines [list "# Written by cedryn resetmap --check from design/reset_map.tcl;\
        run it again after the map." "set reset_check \{"]
    foreach key {map_boundaries inside outside ictrl_a wall_s cpu_s workers} {
        lappend lines "    $key [list [dict get $check $key]]"
    }
    lappend lines "    runs \{"
    dict for {corner runs} [dict get $check runs] {
        lappend lines "        $corner \{"
        dict for {case entry} $runs {lappend lines "            $case [list $entry]"}
        lappend lines "        \}"
    }
    lappend lines "    \}" "\}"
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

proc cedryn::reset::read_check {path} {
    set check [read_generated $path reset_check "cedryn resetmap --check"]
    foreach key {map_boundaries runs} {
        if {![dict exists $check $key]} {error "$path holds no $key"}
    }
    return $check
}

# The check belongs to the map when it was made from the map's boundaries
proc cedryn::reset::check_matches {map check} {
    set today [dict get $map today]
    dict for {name roles} [dict get $check map_boundaries] {
        dict for {role value} $roles {
            set key [expr {$role eq "mrn" ? "l" : "w_over_l"}]
            if {![dict exists $map points $name $today $role $key]
                    || [dict get $map points $name $today $role $key] != $value} {
                return 0
            }
        }
    }
    return [expr {[dict size [dict get $check map_boundaries]] == [dict size [dict get $map points]]}]
}

# NOTE
proc cedryn::reset::length_text {entry} {
    set length [cedryn::number [format %.3g [dict get $entry l]]]
    switch -- [dict get $entry kind] {
        found {return $length}
        beyond {return "above $length"}
        none {return "below $length"}
    }
}

proc cedryn::reset::bounded {entry value} {
    set text [format %.3g $value]
    switch -- [dict get $entry kind] {
        found {return $text}
        beyond {return "< $text"}
        none {return "> $text"}
    }
}

proc cedryn::reset::size_text {w l} {
    return "[cedryn::number $w]/[cedryn::number $l]"
}

# How the check's run compares with what the two failure modes predict
proc cedryn::reset::check_verdict {case entry} {
    switch -- $case {
        nominal - mrn_inside {
            return [expr {[dict get $entry valid] ? "valid ring, as expected" : "not a valid ring, against expectation"}]
        }
        mrn_outside {
            return [expr {[dict get $entry valid] ? "still a valid ring, against expectation" : "ring stopped, as expected"}]
        }
        mrp_inside - mrp_outside {
            set text [expr {[dict exists $entry change]
                ? [format "%+.2f %% against the reference" [expr {100 * [dict get $entry change]}]]
                : "not a valid ring"}]
            set expected [expr {$case eq "mrp_inside"}]
            set within [expr {[dict get $entry pass] ? "within the band" : "outside the band"}]
            set verdict [expr {[dict get $entry pass] == $expected ? "as expected" : "against expectation"}]
            return "$text, $within, $verdict"
        }
    }
    error "no check case $case"
}

# The main points of one corner, by M1 W and L, then M2 L, then M2 W
proc cedryn::reset::main_order {points} {
    set rows {}
    dict for {point roles} $points {
        if {![string match main_* $point]} continue
        set entry [dict get $roles mrn]
        lappend rows [list $point {*}[lmap key {m1_w m1_l m2_l m2_w} {dict get $entry $key}]]
    }
    foreach index {4 3 2 1} {set rows [lsort -real -index $index $rows]}
    return [lmap row $rows {lindex $row 0}]
}

# The main sizes of the map in words, grouped by M1 and M2 L
proc cedryn::reset::main_text {map} {
    set points [dict get $map points [lindex [dict keys [dict get $map points]] 0]]
    set groups [dict create]
    foreach point [main_order $points] {
        set entry [dict get $points $point mrn]
        dict lappend groups [size_text [dict get $entry m1_w] [dict get $entry m1_l]] \
            [dict get $entry m2_l] [cedryn::number [dict get $entry m2_w]]
    }
    set sentences {}
    dict for {m1 pairs} $groups {
        set lengths [dict create]
        foreach {length width} $pairs {dict lappend lengths $length $width}
        set parts [lmap {length widths} $lengths {
            format "%s um at L = %s um" [words $widths] [cedryn::number $length]
        }]
        lappend sentences "With M1 at $m1 um, M2 takes W of [words $parts]."
    }
    return "The map holds [llength [main_order $points]] main sizes. [join $sentences " "]"
}

proc cedryn::reset::words {items} {
    if {[llength $items] < 2} {return [join $items]}
    return "[join [lrange $items 0 end-1] ", "] and [lindex $items end]"
}

proc cedryn::reset::note {map check} {
    set stage [dict get $map stage]
    set today [dict get $map today]
    set published [dict get $map published_ratio]
    set rule [dict get $map mrp_rule]
    set band [cedryn::number [expr {100 * [dict get $rule band]}]]
    set own_ratio [expr {([dict get $stage mrn w] / [dict get $stage mrn l]) \
        / ([dict get $stage m2 w] / [dict get $stage m2 l])}]
    set command "`cedryn resetmap --workers [dict get $map workers]`"
    set lines {}
    lappend lines "# Reset map" ""
    lappend lines "The reset map gives, for a range of main-device sizes, the smallest reset devices of the stage that still reset a half at 0.9 V and -40 C in the ss, sf and fs corners. It is a pre-layout tool. Every point runs on a copy of the stage ([dict get $map netlist]) in which only the named devices are resized, so the extracted stage may differ. The sign-off figures of the reset are those of the reset bench in the datasheet (Reset margin)." ""
    lappend lines "## How the map is made" ""
    lappend lines "The two devices fail in different ways (DR11). Below the MRN boundary the half hangs with Q between the rails and the ring stops, so that boundary is given as the ratio of MRN W/L to M2 W/L. The published ratio of $published (Properties and Design of CMOS Thyristor Delay Elements, Section IV.D) stands beside it for comparison and is never a pass mark. MRP only recharges QB once MRN has broken the loop. An MRP too weak leaves QB short of VDD at the next rising input, and the ring then runs fast instead of stopping, so its boundary is a bound on the period and a least MRP W/L." ""
    lappend lines [format "An MRN point runs one schematic stage with its sinks at Ictrl,max (%s uA) through the bench mirror and the 2/4 um bias diode, as the reset bench does (benches/reset.sp). IN rises, half A fires and latches, and IN then falls. The point passes when Q has fallen to 10 %% of VDD (and QB risen to 90 %%) within %s ns of the falling edge, half a ring period at Ictrl,max taken as four stage delays of 80 ns. M2 and M1 take each main size of the tables, and every other device keeps its netlist size. MRN is lengthened at its netlist W (%s um) by %d bisection steps on log L, between its own L and %s um, or down to the kit's shortest L when the own size fails. A device longer than 20 um is a series stack of equal parts, because the kit's models end there. The boundary is the longest passing L." \
        [cedryn::number [expr {[dict get $map ictrl_a] * 1e6}]] [cedryn::number [dict get $map budget_ns]] \
        [cedryn::number [dict get $stage mrn w]] [dict get $map steps] [cedryn::number [dict get $map longest_um]]] ""
    lappend lines [format "An MRP point runs the whole ring (cells/thyristor_ring.spice) at Ictrl,max through the bench mirror of benches/ring.sp, built of the stage as drawn: every device with its own diffusion stripes and Cedryn's wiring estimate on QB, Q, OUT and OUTB. MRP, M2 and M1 are resized in both halves of every stage. The trial passes when its period lies within %s %% of the period of the same ring whose QB nodes are also tied to VDD by an ideal switch while the input is low (DR16). The switch adds no capacitance to QB. It is closed while IN is below %s %% of VDD, with a hysteresis of 2 %% of VDD either side, so it does not hold QB through the input's rising edge. A trial that is no valid ring fails, and a reference that is no valid ring stops the map. The search starts at MRP %s/%s um, the least of the sizing grid. Where that passes, MRP is lengthened at W = %s um up to %s um, and where it fails, it is widened at L = %s um up to %s um, because a shorter MRP leaks past the 10 %% bound at ff. Each search takes %d bisection steps on log L or log W, and the boundary is the least passing W/L." \
        $band [cedryn::number [expr {100 * [dict get $rule switch_level]}]] \
        [cedryn::number [dict get $rule width]] [cedryn::number [dict get $rule length]] \
        [cedryn::number [dict get $rule width]] [cedryn::number [dict get $rule longest]] \
        [cedryn::number [dict get $rule length]] [cedryn::number [dict get $rule widest]] [dict get $rule steps]] ""
    lappend lines [format "The map made %d runs in %.0f s of wall time and %s s of ngspice transient analysis time, on %d workers with one thread each. The searches run in parallel, and each search runs its steps in turn." \
        [dict get $map trials] [dict get $map wall_s] [dict get $map cpu_s] [dict get $map workers]] ""

    lappend lines "## Boundaries" ""
    lappend lines "[main_text $map] `cedryn rows` reads a candidate's boundaries from the points of its own M2 L and M1, interpolated linearly in M2 W, and refuses any main size that falls outside them." ""
    lappend lines "The row of today's stage is marked. Its own MRN ratio is [format %.3g $own_ratio] (MRN [size_text [dict get $stage mrn w] [dict get $stage mrn l]] um against M2 [size_text [dict get $stage m2 w] [dict get $stage m2 l]] um). Lengths and widths are in um. The tables are from $command." ""
    dict for {name points} [dict get $map points] {
        set corner [dict get $map corners $name]
        lappend lines "### $name, [cedryn::number [dict get $corner vdd]] V, [cedryn::number [dict get $corner temp]] C" ""
        lappend lines "| M1 W/L | M2 W/L | MRN boundary L | MRN W/L over M2 W/L | published | MRP boundary W/L | MRP boundary size | search |" \
            "|---|---|---|---|---|---|---|---|"
        foreach point [main_order $points] {
            set mrn [dict get $points $point mrn]
            set mrp [dict get $points $point mrp]
            set size [size_text [dict get $mrn m2_w] [dict get $mrn m2_l]]
            if {$point eq $today} {append size " (today's stage)"}
            lappend lines [format "| %s | %s | %s | %s | %s | %s | %s | %s |" \
                [size_text [dict get $mrn m1_w] [dict get $mrn m1_l]] $size [length_text $mrn] \
                [bounded $mrn [dict get $mrn ratio]] $published [bounded $mrp [dict get $mrp w_over_l]] \
                [size_text [format %.3g [dict get $mrp w]] [format %.3g [dict get $mrp l]]] \
                [dict get {l "in L" w "in W"} [dict get $mrp mode]]]
        }
        lappend lines ""
    }

    lappend lines "## Today's stage" ""
    lappend lines "The MRN margin is the stage's own W/L over the boundary W/L at the same W, and the MRP margin the stage's own W/L over the boundary W/L under the period rule. From $command:" ""
    lappend lines "| corner | MRN boundary ratio | MRN margin | own ratio over 0.6 | MRP boundary W/L | MRP margin |" \
        "|---|---|---|---|---|---|"
    set least_mrn ""
    set least_mrp ""
    dict for {name margins} [dict get $map margins] {
        set mrn [dict get $map points $name $today mrn]
        set mrp [dict get $map points $name $today mrp]
        set mrn_margin [dict get $margins mrn margin]
        set mrp_margin [dict get $margins mrp margin]
        lappend lines [format "| %s | %s | %s | %.3g | %s | %s |" $name [bounded $mrn [dict get $mrn ratio]] \
            [bounded $mrn $mrn_margin] [expr {$own_ratio / $published}] [bounded $mrp [dict get $mrp w_over_l]] \
            [margin_text [dict get $margins mrp]]]
        if {$least_mrn eq "" || $mrn_margin < [lindex $least_mrn 1]} {set least_mrn [list $name $mrn_margin]}
        if {$least_mrp eq "" || $mrp_margin < [lindex $least_mrp 1]} {set least_mrp [list $name $mrp_margin]}
    }
    lappend lines "" [format "The least MRN margin is %.3g, at %s, and the least MRP margin is %.3g, at %s." \
        [lindex $least_mrn 1] [lindex $least_mrn 0] [lindex $least_mrp 1] [lindex $least_mrp 0]] ""
    lappend lines {![MRN boundary ratio and MRP boundary W/L against the main size](reset_map.png)} ""
    lappend lines "The plot (doc/reset_map.png) is drawn from design/reset_map.tcl by `python3 tools/plot_reset_map.py`." ""

    lappend lines "## Against runs R2-1a and R2-1e" ""
    lappend lines "Runs R2-1a and R2-1e of the design review (doc/design_review.rst) shrank a reset NMOS of W = 0.42 um with M2 at 1/2 um, in the stage of that time, whose M1 was 1/1 um. At ss it cleared at L = 8.5 um and hung from 9 um, at fs it hung at 9 um and cleared at 4 um, and at sf it cleared at 9 um and hung only at 20 um. The map runs those sizes as two extra points, one with M1 at 1/1 um as in R2-1 and one with today's M1. The boundary is the longest passing L, and the shortest failing L of the search stands beside it. A point agrees with R2-1 when its boundary is at or above R2-1's clearing L and its shortest failing L is at or below R2-1's hanging L. From $command:" ""
    lappend lines "| corner | M1 W/L | MRN boundary L | shortest failing L | MRN W/L over M2 W/L | R2-1 | agrees |" "|---|---|---|---|---|---|---|"
    set quoted {ss {8.5 9} sf {9 20} fs {4 9}}
    dict for {name points} [dict get $map points] {
        foreach key {reference reference_m1} {
            if {![dict exists $points $key]} continue
            set mrn [dict get $points $key mrn]
            set m1 [expr {[dict exists $mrn m1_w] ? [size_text [dict get $mrn m1_w] [dict get $mrn m1_l]] : "not recorded"}]
            set failing [lmap trial [dict get $mrn trials] {
                expr {[lindex $trial 1] ? [continue] : [lindex $trial 0]}
            }]
            set shortest [expr {[llength $failing] ? [tcl::mathfunc::min {*}$failing] : ""}]
            set run "no run"
            set agrees "no run"
            if {[dict exists $quoted $name]} {
                lassign [dict get $quoted $name] clears hangs
                set run "clears at [cedryn::number $clears], hangs at [cedryn::number $hangs]"
                set agrees [expr {[dict get $mrn kind] eq "found" && [dict get $mrn l] >= $clears
                    && $shortest ne "" && $shortest <= $hangs ? "yes" : "no"}]
            }
            lappend lines [format "| %s | %s | %s | %s | %s | %s | %s |" $name $m1 [length_text $mrn] \
                [expr {$shortest eq "" ? "none" : [format %.3g $shortest]}] \
                [bounded $mrn [dict get $mrn ratio]] $run $agrees]
        }
    }
    lappend lines ""

    lappend lines "## Ring check" ""
    if {$check eq "" || ![check_matches $map $check]} {
        lappend lines "The ring check has not been run on this map. `cedryn resetmap --check` runs it." ""
    } else {
        lappend lines [format "The check runs whole rings at Ictrl,max with today's main size, just inside and just outside each boundary. For MRN, the schematic ring (cells/thyristor_ring.spice) through the bench mirror of benches/ring.sp has MRN of half A at %s and %s times its boundary L, in every stage, and is expected to run inside and to stop outside. For MRP, the drawn ring of the map has MRP's W/L at the boundary's divided by %s (inside) and by %s (outside), in the map's own mode and in both halves of every stage. It is expected to stay within %s %% of its reference inside and to leave that band outside. The table is from `cedryn resetmap --check --workers %d`, %.0f s of wall time and %s s of ngspice transient analysis time." \
            [cedryn::number [dict get $check inside]] [cedryn::number [dict get $check outside]] \
            [cedryn::number [dict get $check inside]] [cedryn::number [dict get $check outside]] \
            $band [dict get $check workers] [dict get $check wall_s] [dict get $check cpu_s]] ""
        lappend lines "| corner | case | reset device | period (ns) | reference (ns) | result |" "|---|---|---|---|---|---|"
        dict for {name runs} [dict get $check runs] {
            dict for {case entry} $runs {
                if {$case eq "nominal"} {
                    set device "netlist sizes"
                } elseif {[dict get $entry role] eq "mrn"} {
                    set device "MRN L [format %.3g [dict get $entry l]] um"
                } else {
                    set device "MRP [size_text [format %.3g [dict get $entry w]] [format %.3g [dict get $entry l]]] um"
                }
                set period [expr {[dict exists $entry period] ? [format %.4g [expr {[dict get $entry period] * 1e9}]] : "none"}]
                set reference [expr {[dict exists $entry reference] ? [format %.4g [expr {[dict get $entry reference] * 1e9}]] : "-"}]
                set result [check_verdict $case $entry]
                if {[dict exists $entry reason] && [dict get $entry reason] ne ""} {append result " ([dict get $entry reason])"}
                lappend lines [format "| %s | %s | %s | %s | %s | %s |" $name [string map {_ " "} $case] \
                    $device $period $reference $result]
            }
        }
        lappend lines ""
    }
    lappend lines "This note is written by `cedryn resetmap --note` from design/reset_map.tcl and design/reset_check.tcl, so it changes only with them." ""
    return [join $lines \n]
}

proc cedryn::reset::margin_text {margin} {
    set text [format %.3g [dict get $margin margin]]
    switch -- [dict get $margin bound] {
        exact {return $text}
        at_least {return "> $text"}
        at_most {return "< $text"}
    }
}

proc cedryn::reset::write_note {path map check} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle [note $map $check]
    close $handle
}

# ENTRY
# Options --workers N, --check to run the ring check on the map, and --note to write
# doc/reset_map.md again from the map and the check alone.
proc cedryn::resetmap {args} {
    variable root
    variable stage_netlist
    variable ring_netlist
    set workers $cedryn::reset::workers
    set mode map
    for {set k 0} {$k < [llength $args]} {incr k} {
        set option [lindex $args $k]
        switch -- $option {
            --workers {
                set workers [lindex $args [incr k]]
                if {![string is integer -strict $workers] || $workers < 1} {
                    error "--workers takes a count of at least 1, not '$workers'"
                }
            }
            --check {set mode check}
            --note {set mode note}
            default {error "cedryn resetmap has no option $option"}
        }
    }
    set map_path [file join $root $cedryn::reset::map_file]
    set check_path [file join $root $cedryn::reset::check_file]
    set note_path [file join $root $cedryn::reset::note_file]
    set dir [file join $root $cedryn::reset::run_folder]
    set netlist [file join $root $stage_netlist]
    set written {}
    switch -- $mode {
        map {
            set map [cedryn::reset::make_map $netlist [file join $dir map] $workers]
            cedryn::reset::write_map $map_path $map
            lappend written $map_path
        }
        check {
            set map [cedryn::reset::read_map $map_path]
            set check [cedryn::reset::make_check $map $netlist [file join $root $ring_netlist] \
                [file join $dir check] $workers]
            cedryn::reset::write_check $check_path $check
            lappend written $check_path
        }
        note {}
    }
    set map [cedryn::reset::read_map $map_path]
    set check [expr {[file exists $check_path] ? [cedryn::reset::read_check $check_path] : ""}]
    cedryn::reset::write_note $note_path $map $check
    lappend written $note_path
    return [lmap path $written {cedryn::relative $path}]
}
