package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches reset.tcl]
set cases [file join $root tests cases]

# ROLES
test roles-extracted {roles of the extracted stage, with M1's drain and source swapped} -body {
    set roles [reset::find_roles [reset::devices [file join $root tests fixtures thyristor_stage_extracted.spice]]]
    set names {}
    foreach role {mrn mrp m2 m1} {lappend names [dict get $roles $role name]}
    list $names [dict get $roles mrn w] [dict get $roles mrn l]
} -result {{X20 X14 X11 X22} 0.5 0.35}

test roles-schematic {roles of the stage netlist} -body {
    set roles [reset::find_roles [reset::devices [file join $root cells thyristor_stage.spice]]]
    set names {}
    foreach role {mrn mrp m2 m1} {lappend names [dict get $roles $role name]}
    set names
} -result {XMRNA XMRPA XM2A XM1A}

test roles-no-mrn {a netlist without the reset NMOS fails} -body {
    reset::find_roles [reset::devices [file join $cases reset_no_mrn.spice]]
} -returnCodes error -result {no reset NMOS of half A in the netlist: no nfet with gate rn_a between q_a and VSS}

test roles-two-mrn {a reset NMOS split in two is ambiguous} -body {
    reset::find_roles [reset::devices [file join $cases reset_two_mrn.spice]]
} -returnCodes error -result {the reset NMOS of half A is ambiguous: XMRNA1, XMRNA2 are each a nfet with gate rn_a between q_a and VSS}

test roles-no-cell {a netlist without the stage fails} -body {
    reset::devices [file join $cases garbled.spice]
} -returnCodes error -match glob -result {netlist * holds no .subckt thyristor_stage}

# REPORT
test report-own-fails {an own size that fails reads as a margin below 1} -body {
    set device {name X1 w 0.5 l 2.0}
    set main {name X2 w 1.0 l 4.0}
    reset::report mrn $device {kind found length 1.0} $main
} -output {# mrn: the stage's own size fails, its margin is below 1
mrn_boundary_l_um = 1
mrn_boundary_ratio = 2
# published_ratio is the MRN over M2 ratio of Section IV.D, beside it for comparison only
published_ratio = 0.6
mrn_margin = 0.5
}

test report-beyond {a boundary past the search is printed as bounds} -body {
    reset::report mrp {name X1 w 0.42 l 2.0} {kind beyond length 40.0}
} -output {# mrp: the boundary lies beyond the search, at an L above 40 um
mrp_boundary_l_um_min = 40
mrp_margin_min = 20
}

cleanupTests
