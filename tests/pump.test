package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout netlist.tcl]

proc pump_devices {} {
    dict get [netlist::read [file join $::root cells charge_pump.spice]] charge_pump devices
}

# NETLIST
# netlist::read refuses m, mult and nf, a size with a unit, and L under 0.35 um.
test pump-ports {the pump has the ports the PLL wires} -body {
    dict get [netlist::read [file join $root cells charge_pump.spice]] charge_pump ports
} -result {UP DN OUT IREF VDD VSS}

test pump-models {only the two lvt devices, each with L of at least 0.35 um} -body {
    set found {}
    foreach device [pump_devices] {
        if {[dict get $device l] < 0.35} {lappend found "[dict get $device name] short"}
        lappend found [dict get $device model]
    }
    lsort -unique $found
} -result {sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8_lvt}

test pump-switches {every device with a drain or source on OUT is at least 3 um long} -body {
    set short {}
    foreach device [pump_devices] {
        lassign [dict get $device nodes] drain gate source
        if {"OUT" in [list $drain $source] && [dict get $device l] < 3} {
            lappend short [dict get $device name]
        }
    }
    set short
} -result {}

# BENCH
test pump-bench {the deck instantiates the pump and prints the leakage and the range} -body {
    set handle [open [file join $root benches pump.sp]]
    set text [read $handle]
    close $handle
    list [regexp -line {^X\S+( \S+){6} charge_pump$} $text] \
        [regexp {echo "leak_max_pa = } $text] \
        [regexp {echo "range_low_mv = } $text] \
        [regexp -line {^\.temp} $text]
} -result {1 1 1 0}

cleanupTests
