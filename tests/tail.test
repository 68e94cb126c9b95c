package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root cedryn]
package require cedryn::model

proc within {value expected share} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

# "name = value" lines of a bench's output, comments aside
proc printed {path} {
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set values [dict create]
    foreach line $lines {
        if {[string index $line 0] eq "#"} continue
        if {![regexp {^(\S+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "$path: '$line' is not 'name = number'"
        }
        dict set values $name $value
    }
    return $values
}

# TAIL AGAINST THE PARTS DECK
# The parts deck ran the extracted stage at ss, driven by a second and loaded by a
# third, at the mirror's 488.6 nA. Its tail is the mean of q_a to OUT through OUTB on
# the rising edge and q_b to OUT on the falling one, at 11.06 ns at 0.9 V and 6.05 ns
# at 1.2 V, against 11.18 and 5.97 ns from the fit's drawn stage.
test tail-parts-ss {the fitted tail at ss against the parts deck at every supply, within 15 %} -body {
    set parts [printed [file join $root tests fixtures parts_ss.txt]]
    set fit [cedryn::model::load ss]
    set current [expr {[dict get $parts mirrored_na_10] * 1e-9}]
    set results {}
    foreach label {09 10 11 12} supply {0.9 1.0 1.1 1.2} {
        set rise [expr {[dict get $parts rise_q_outb_ns_$label] + [dict get $parts rise_outb_out_ns_$label]}]
        set measured [expr {($rise + [dict get $parts fall_q_out_ns_$label]) / 2.0 * 1e-9}]
        lappend results [within [cedryn::model::tail $fit $supply $current] $measured 0.15]
    }
    set results
} -result {1 1 1 1}

test tail-parts-sense {at ss the tail shrinks as the supply rises, as in the parts deck} -body {
    set fit [cedryn::model::load ss]
    set tails [lmap supply {0.9 1.0 1.1 1.2} {cedryn::model::tail $fit $supply 481e-9}]
    lsort -unique [lmap before [lrange $tails 0 end-1] after [lrange $tails 1 end] {expr {$after < $before}}]
} -result 1

# T_LIN AND T_SAT AGAINST THE FIT'S OWN TRANSIENT
# Each fit times the drawn stage from its input edge to Q's mid-rail crossing (to_q)
# at the corner's supply. t_lin + t_sat is held to it within 25 % at every corner and
# every current of the control range, which catches a factor of 2 in either term.
test to-q-second {t_lin + t_sat against the drawn stage's time to Q at every corner} -body {
    set misses {}
    foreach corner {tt ss ff sf fs} {
        set fit [cedryn::model::load $corner]
        set index [lsearch -real [dict get $fit tail supply] [dict get $fit vdd]]
        foreach current [dict get $fit tail current] measured [lindex [dict get $fit tail to_q] $index] {
            if {$current < 8e-9 || $current > 1e-6} continue
            set terms [cedryn::model::terms $fit $current]
            if {![within [expr {[dict get $terms t_lin] + [dict get $terms t_sat]}] $measured 0.25]} {
                lappend misses "$corner $current"
            }
        }
    }
    set misses
} -result {}

cleanupTests
