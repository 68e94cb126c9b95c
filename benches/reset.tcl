source [file join [file dirname [file normalize [info script]]] ring.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] layout netlist.tcl]

namespace eval reset {
    variable here [file dirname [file normalize [info script]]]
    variable delay 80e-9         ;# stage delay at Ictrl,max, just above the ss figure of the tuning bench (76.6 ns)
    variable ictrl 1e-6          ;# Ictrl,max
    variable low 0.1             ;# Q must fall to 10 % of VDD
    variable high 0.9            ;# and QB rise to 90 %, within the budget
    variable longest 40.0        ;# top of the search in L, um
    variable steps 8             ;# bisection steps on log L
    variable model_length 20.0   ;# longest part of a trial device, um
    variable published 0.6       ;# MRN over M2 in W/L, Section IV.D
    variable vectors {v(in) v(xdut.q_a) v(xdut.qb_a)}
    variable roles {mrn mrp m2 m1}   ;# half-A roles of the search, from cedryn::roles
    namespace import ::cedryn::devices ::cedryn::role
}

proc reset::find_roles {devices} {
    variable roles
    set found [dict create]
    foreach role $roles {
        dict set found $role [reset::role $devices $role]
    }
    return $found
}

# TRIAL NETLIST
# The copy differs from the netlist only in the device's L. The kit's lvt models end
# at L = 20.2 um, so a longer device is written as a series stack of equal parts no
# longer than model_length. At ss and -40 C a stack of two 10 um parts carried 1 to 2 %
# less current than one 20 um nfet, and 2 to 4 % more than one 20 um pfet.
proc reset::resize {source target device length} {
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
proc reset::value_at {times values time} {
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

proc reset::peak {times values from to} {
    set peak [expr {max([reset::value_at $times $values $from], [reset::value_at $times $values $to])}]
    foreach time $times value $values {
        if {$time > $from && $time < $to} {set peak [expr {max($peak, $value)}]}
    }
    return $peak
}

# The time at which a node last entered its band (below or above level) before to,
# or "" when it is outside the band at to.
proc reset::settled {times values level sense from to} {
    set points [list [list $from [reset::value_at $times $values $from]]]
    foreach time $times value $values {
        if {$time > $from && $time < $to} {lappend points [list $time $value]}
    }
    lappend points [list $to [reset::value_at $times $values $to]]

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
proc reset::decide {times q qb vdd rise fall budget} {
    variable low
    variable high
    set end [expr {$fall + $budget}]
    if {[lindex $times end] < $end} {
        error "the run ends at [lindex $times end] s, before the end of the budget at $end s"
    }
    set peak [reset::peak $times $q $rise $fall]
    if {$peak < $high * $vdd} {
        error [format "half A never latched: Q rose only to %.3g V while IN was high" $peak]
    }
    set q_time [reset::settled $times $q [expr {$low * $vdd}] below $fall $end]
    set qb_time [reset::settled $times $qb [expr {$high * $vdd}] above $fall $end]
    set result [dict create pass [expr {$q_time ne "" && $qb_time ne ""}] \
        q_end [reset::value_at $times $q $end] qb_end [reset::value_at $times $qb $end]]
    dict set result q_delay [expr {$q_time eq "" ? "" : $q_time - $fall}]
    dict set result qb_delay [expr {$qb_time eq "" ? "" : $qb_time - $fall}]
    return $result
}

# ONE TRIAL
# IN rises after the preset, stays high for the budget as in a ring at Ictrl,max,
# then falls, and the run goes on for two budgets more.
proc reset::budget {} {
    variable delay
    return [expr {4 * $delay}]
}

proc reset::settings {} {
    variable delay
    variable ictrl
    set budget [reset::budget]
    set rise [expr {6 * $delay}]
    set fall [expr {$rise + $budget}]
    return [dict create ictrl $ictrl ramp [expr {2 * $delay}] release [expr {4 * $delay}] \
        rise $rise fall $fall stop [expr {$fall + 2 * $budget}] step [expr {$delay / 100}]]
}

proc reset::outcome {folder settings status vdd} {
    variable vectors
    set data [ring::finish $folder $settings $status reset.data $vectors]
    set result [reset::decide [dict get $data time] [dict get $data v(xdut.q_a)] \
        [dict get $data v(xdut.qb_a)] $vdd [dict get $settings rise] [dict get $settings fall] [reset::budget]]
    dict set result cpu [dict get $data cpu]
    return $result
}

proc reset::trial {context device name length} {
    variable here
    set folder [file join [dict get $context dir] $name]
    file delete -force $folder
    file mkdir $folder
    set copy [file join $folder stage.spice]
    set parts [reset::resize [dict get $context netlist] $copy $device $length]
    set settings [reset::settings]
    ring::write_deck $folder [file join $here reset.sp] [dict replace $context netlist $copy] \
        $name $settings {}
    set result [reset::outcome $folder $settings [ring::ngspice $folder] [dict get $context vdd]]
    dict set result parts $parts
    return $result
}

# BOUNDARY SEARCH
# runner is called with a length and returns 1 for a pass and 0 for a fail. The
# search brackets the boundary between the stage's own L and the top of the search,
# or between the kit's shortest L and the own L when the own size fails, and halves
# the bracket in log L a fixed number of times.
proc reset::boundary {runner own} {
    variable longest
    variable steps
    set shortest $netlist::min_length
    set trials {}
    set own_pass [{*}$runner $own]
    lappend trials [list $own $own_pass]
    if {$own_pass} {
        set top [{*}$runner $longest]
        lappend trials [list $longest $top]
        if {$top} {return [dict create kind beyond length $longest trials $trials]}
        set pass $own
        set fail $longest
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
    return [dict create kind found length [reset::least_passing $trials] trials $trials]
}

# The least passing W/L is the longest passing L. A fail at a shorter L than a pass
# leaves the boundary undecided.
proc reset::least_passing {trials} {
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

# RUNNER
proc reset::run {context device role length} {
    variable count
    variable cpu
    incr count
    set name [format %s_%02d $role $count]
    set result [reset::trial $context $device $name $length]
    set cpu [expr {$cpu + [dict get $result cpu]}]

    set line [format "# %s L = %.4g um, W/L = %.4g" $name $length [expr {[dict get $device w] / $length}]]
    if {[dict get $result parts] > 1} {append line ", drawn as [dict get $result parts] parts in series"}
    foreach node {q qb} label {{Q 10 %} {QB 90 %}} {
        if {[dict get $result ${node}_delay] eq ""} {
            append line [format ", %s not reached (%.3g V at the end)" $label [dict get $result ${node}_end]]
        } else {
            append line [format ", %s after %.4g ns" $label [expr {[dict get $result ${node}_delay] * 1e9}]]
        }
    }
    append line [expr {[dict get $result pass] ? ": pass" : ": fail"}]
    append line [format " (%.2f s)" [dict get $result cpu]]
    puts $line
    flush stdout
    return [dict get $result pass]
}

# REPORT
# The margin is the own W/L over the boundary W/L at the same W. A boundary past
# either end of the search gives a bound, under a name that says which.
proc reset::report {prefix device result {main ""}} {
    variable published
    set own [dict get $device l]
    set length [dict get $result length]
    set kind [dict get $result kind]
    switch -- $kind {
        found {lassign {"" "" ""} at ratio_at margin_at}
        beyond {
            lassign {_min _max _min} at ratio_at margin_at
            puts [format "# %s: the boundary lies beyond the search, at an L above %.4g um" $prefix $length]
        }
        none {
            lassign {_max _min _max} at ratio_at margin_at
            puts [format "# %s: no L down to %.4g um passes, so the boundary lies below it" $prefix $length]
        }
    }
    set margin [expr {$length / $own}]
    if {$kind ne "beyond" && $margin < 1} {
        puts "# $prefix: the stage's own size fails, its margin is below 1"
    }
    ring::value ${prefix}_boundary_l_um$at $length
    if {$main ne ""} {
        set ratio [expr {([dict get $device w] / $length) / ([dict get $main w] / [dict get $main l])}]
        ring::value ${prefix}_boundary_ratio$ratio_at $ratio
        puts "# published_ratio is the MRN over M2 ratio of Section IV.D, beside it for comparison only"
        ring::value published_ratio $published
    }
    ring::value ${prefix}_margin$margin_at $margin
}

proc reset::describe {role device} {
    puts [format "# %s %s: %s W/L = %s/%s um, nodes %s" $role [dict get $device name] \
        [dict get $device type] [dict get $device w] [dict get $device l] [dict get $device nodes]]
}

# ENTRY
proc reset::main {} {
    variable count 0
    variable cpu 0.0
    set context [ring::environment]
    set roles [reset::find_roles [reset::devices [dict get $context netlist]]]
    dict for {role device} $roles {reset::describe $role $device}
    puts [format "# budget %.4g ns after the falling IN edge" [expr {[reset::budget] * 1e9}]]

    set results {}
    foreach role {mrn mrp} {
        set device [dict get $roles $role]
        dict set results $role [reset::boundary [list reset::run $context $device $role] [dict get $device l]]
    }
    reset::report mrn [dict get $roles mrn] [dict get $results mrn] [dict get $roles m2]
    reset::report mrp [dict get $roles mrp] [dict get $results mrp]
    ring::value trials $count
    ring::value cpu_s $cpu
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {reset::main} problem]} {
        puts stderr "reset bench: $problem"
        exit 1
    }
}
