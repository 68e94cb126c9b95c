source [file join [file dirname [file normalize [info script]]] ring.tcl]
package require cedryn::resetmap

namespace eval reset {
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

# RUNNER
proc reset::run {context device role length} {
    variable count
    variable cpu
    incr count
    set name [format %s_%02d $role $count]
    set result [cedryn::reset::trial $context $device $name $length]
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
    set published $cedryn::reset::published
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
    puts [format "# budget %.4g ns after the falling IN edge" [expr {[cedryn::reset::budget] * 1e9}]]

    set results {}
    foreach role {mrn mrp} {
        set device [dict get $roles $role]
        dict set results $role [cedryn::reset::boundary [list reset::run $context $device $role] [dict get $device l]]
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
