package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout netlist.tcl]

# The reader refuses m=, short channels and devices outside the project's list
set pfd_cells [netlist::read [file join $root cells pfd.spice]]

# PORTS AND CELLS
test pfd-ports {the detector's ports} -body {
    dict get $pfd_cells pfd ports
} -result {REF FB UP UPB DN DNB VDD VSS}

test pfd-flops {two flops, each a repeated instance} -body {
    set flops {}
    foreach device [dict get $pfd_cells pfd devices] {
        if {[dict get $device kind] eq "cell"} {
            lappend flops [dict get $device name] [dict get $device model]
        }
    }
    set flops
} -result {XREF pfd_flop XFB pfd_flop}

# DEVICES
test pfd-models {lvt transistors alone, at least 0.35 um long} -body {
    set seen {}
    dict for {cell content} $pfd_cells {
        foreach device [dict get $content devices] {
            if {[dict get $device kind] eq "cell"} continue
            dict set seen [dict get $device model] 1
            if {[dict get $device l] < 0.35} {
                error "[dict get $device name] in $cell is [dict get $device l] um long"
            }
        }
    }
    lsort [dict keys $seen]
} -result {sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8_lvt}

test pfd-multiplier {m= on a flop instance is refused} -body {
    netlist::parse_device 1 {XREF REF rn q_up VDD VSS pfd_flop m=2} \
        [dict create pfd_flop [dict get $pfd_cells pfd_flop ports]]
} -returnCodes error -match glob -result {*repeat the instance instead}

cleanupTests
