package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout netlist.tcl]
set cases [file join $root tests cases]

proc read_case {name} {
    netlist::read [file join $::cases $name.spice]
}

# READING THE CELLS
test netlist-stage {the stage netlist holds 28 devices} -body {
    llength [dict get [netlist::read [file join $root cells thyristor_stage.spice]] thyristor_stage devices]
} -result 28

test netlist-sizes {sizes come through as numbers} -body {
    set cells [netlist::read [file join $root cells thyristor_stage.spice]]
    set device [netlist::device $cells thyristor_stage XMCSA]
    list [dict get $device model] [dict get $device w] [dict get $device l] [dict get $device nodes]
} -result {sky130_fd_pr__nfet_01v8_lvt 2.0 4.0 {s_a BN VSS VSS}}

test netlist-ring {the ring places four stages of the stage cell} -body {
    set stage [netlist::read [file join $root cells thyristor_stage.spice]]
    set ring [netlist::read [file join $root cells thyristor_ring.spice] $stage]
    set count 0
    foreach device [dict get $ring thyristor_ring devices] {
        if {[dict get $device model] eq "thyristor_stage"} {incr count}
    }
    set count
} -result 4

test netlist-continued {continuation lines and trailing comments} -body {
    set device [netlist::device [read_case continued] continued XM1]
    list [dict get $device w] [dict get $device l]
} -result {0.42 0.5}

test netlist-suffix {a size with a unit suffix fails, because the kit reads microns} -body {
    read_case suffix
} -returnCodes error -result {line 3: parameter w of XM1 is not a plain number of microns: 420n}

# FAULTY NETLISTS
test netlist-no-w {a device with no w fails} -body {
    read_case no_w
} -returnCodes error -result {line 3: XM1 has no w}

test netlist-garbled {a broken parameter fails} -body {
    read_case garbled
} -returnCodes error -match glob -result {line 3: garbled parameter 'l==1' on XM1}

test netlist-garbled-order {a node after the parameters fails} -body {
    read_case garbled_order
} -returnCodes error -match glob -result {line 3: garbled line for XM1*}

test netlist-nokit {a device of a kit that is not on this machine fails} -body {
    read_case nokit
} -returnCodes error -result {line 3: XM1 uses nokit__nfet_01v8_lvt, which is not a device of the sky130A kit on this machine}

test netlist-other-device {a kit device outside the project's list fails} -body {
    netlist::parse_device 7 {XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1} {}
} -returnCodes error -match glob -result {line 7: XM1 uses sky130_fd_pr__nfet_01v8, which is not one of*}

test netlist-short-l {a channel just below 0.35 um fails} -body {
    read_case short_l
} -returnCodes error -result {line 3: XM1 has l = 0.34, below 0.35 um}

test netlist-least-l {a channel of exactly 0.35 um is read} -body {
    dict get [netlist::parse_device 1 {XM1 A B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35} {}] l
} -result 0.35

test netlist-multiplier {m= on a device fails} -body {
    read_case multiplier
} -returnCodes error -match glob -result {line 3: XM1 sets m, mult or nf*}

test netlist-unfinished {a .subckt with no .ends fails} -body {
    read_case unfinished
} -returnCodes error -match glob -result {*ends inside .subckt unfinished}

test netlist-missing {a missing file fails} -body {
    netlist::read [file join $cases no_such_netlist.spice]
} -returnCodes error -match glob -result {netlist * can't be read}

test netlist-node-count {a cell placed with the wrong node count fails} -body {
    set stage [netlist::read [file join $root cells thyristor_stage.spice]]
    netlist::parse_device 4 {XS1 a b c thyristor_stage} [dict create thyristor_stage {IN INB OUT OUTB BN RST VDD VSS}]
} -returnCodes error -result {line 4: XS1 has 3 nodes, thyristor_stage has 8 ports}

test netlist-unknown-device {an absent device name fails} -body {
    netlist::device [netlist::read [file join $root cells thyristor_stage.spice]] thyristor_stage XM9A
} -returnCodes error -result {cell thyristor_stage has no device XM9A}

cleanupTests
