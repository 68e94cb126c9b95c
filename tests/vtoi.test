package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout netlist.tcl]
set vtoi_path [file join $root cells vtoi.spice]

proc vtoi_devices {} {
    dict get [netlist::read $::vtoi_path] vtoi devices
}

# NETLIST TEXT
test vtoi-ports {the cell's ports, in order} -body {
    dict get [netlist::read $vtoi_path] vtoi ports
} -result {VCTRL IOUT IBIAS VDD VSS}

test vtoi-models {every device is an lvt nfet or pfet} -body {
    set models {}
    foreach device [vtoi_devices] {
        lappend models [dict get $device model]
    }
    lsort -unique $models
} -result {sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8_lvt}

test vtoi-lengths {no channel is shorter than 0.35 um} -body {
    set short {}
    foreach device [vtoi_devices] {
        if {[dict get $device l] < 0.35 - 1e-9} {lappend short [dict get $device name]}
    }
    list [llength [vtoi_devices]] $short
} -result {13 {}}

test vtoi-no-multiplier {no instance line carries m=} -body {
    set handle [open $vtoi_path]
    set text [read $handle]
    close $handle
    regexp -all -nocase -line {^\s*x\S*\s.*\s(m|mult)\s*=} $text
} -result 0

test vtoi-mirror-matched {the output mirror repeats the diode's units one for one} -body {
    set diode {}
    set output {}
    foreach device [vtoi_devices] {
        lassign [dict get $device nodes] drain gate
        if {$gate ne "pd"} continue
        if {$drain eq "pd"} {
            lappend diode [list [dict get $device w] [dict get $device l]]
        } else {
            lappend output [list [dict get $device w] [dict get $device l]]
        }
    }
    list [llength $diode] [expr {$diode eq $output}]
} -result {4 1}

cleanupTests
