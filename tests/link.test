package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout draw.tcl]

# Magic's box and paint, recorded in um
proc box {args} {
    set ::box_now {}
    foreach value $args {lappend ::box_now [expr {[string trimright $value i] * $draw::grid}]}
}
proc paint {layer} {
    set shape [list $layer]
    foreach value $::box_now {lappend shape [format %.3f $value]}
    lappend ::painted $shape
}

# LINKS
test link-forward {a riser between the two stubs} -body {
    set ::painted {}
    draw::link 10.0 3.74 11.0 7.24 12.0
    set ::painted
} -result {{met1 10.000 3.610 11.160 3.870} {via1 10.870 3.610 11.130 3.870}\
    {met1 10.840 7.110 12.000 7.370} {via1 10.870 7.110 11.130 7.370}\
    {met2 10.870 3.580 11.130 7.400}}

test link-turn {a riser left of both stubs} -body {
    set ::painted {}
    draw::link 20.0 16.82 19.0 6.74 20.0
    set ::painted
} -result {{met1 18.840 16.690 20.000 16.950} {via1 18.870 16.690 19.130 16.950}\
    {met1 18.840 6.610 20.000 6.870} {via1 18.870 6.610 19.130 6.870}\
    {met2 18.870 6.580 19.130 16.980}}

rename box ""
rename paint ""
cleanupTests
