package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches ring.tcl]

# A RING WITH ICTRL AT ZERO
# The schematic ring at tt, run through the bench's own deck and measurement, with
# the reference current at zero and the run lengths of 300 nA.
proc dead_context {folder} {
    global env root
    if {![info exists env(PDK_ROOT)]} {error "PDK_ROOT is not set"}
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $library]} {error "no sky130A models in PDK_ROOT"}
    set header [file join $folder header.spice]
    set handle [open $header w]
    puts $handle ".lib \"$library\" tt\n.temp 27\n.param vdd=1.0"
    close $handle
    set netlist [file join $folder cells.spice]
    set handle [open $netlist w]
    foreach cell {thyristor_stage thyristor_ring} {
        set source [open [file join $root cells $cell.spice]]
        puts $handle [read $source]
        close $source
    }
    close $handle
    return [dict create header $header netlist $netlist dir $folder vdd 1.0 corner tt]
}

proc dead_run {context ictrl step} {
    set settings [dict replace [cedryn::ring::settings 300e-9 reset] ictrl 0]
    set data [cedryn::ring::simulate $context dead$step $settings]
    return [cedryn::ring::analyse $data $settings [dict get $context vdd]]
}

test dead-current {the current bench gives no figure for a ring with ICTRL at zero} -setup {
    set folder [makeDirectory dead_ring]
} -body {
    ring::search [list dead_run [dead_context $folder]] 300e-9
} -cleanup {
    removeDirectory dead_ring
} -returnCodes error -match glob -result {no valid ring at 3e-07 A: dead: *}

test dead-tuning {the tuning ratio of a ring with ICTRL at zero is 0} -setup {
    set folder [makeDirectory dead_ring]
} -body {
    set dead [dead_run [dead_context $folder] 0 1]
    ring::ratio $dead {valid 1 delay 80e-9}
} -cleanup {
    removeDirectory dead_ring
} -result 0

# The supply bench runs its own deck, with the mirror on its own 1.0 V source
proc dead_supply_run {context supply ictrl name} {
    set settings [dict replace [cedryn::ring::settings 300e-9 reset] ictrl 0 supply $supply]
    set data [cedryn::ring::simulate $context $name $settings {} supply.sp]
    return [cedryn::ring::analyse $data $settings $supply]
}

test dead-supply {the supply bench gives no figure for a ring with ICTRL at zero} -setup {
    set folder [makeDirectory dead_ring]
} -body {
    ring::supply_bench [list dead_supply_run [dead_context $folder]]
} -cleanup {
    removeDirectory dead_ring
} -returnCodes error -match glob -result {no valid ring at 3e-07 A: dead: *}

# The model bench stops at its first point, before predict is called
proc dead_model_run {context name ictrl} {
    set settings [dict replace [cedryn::ring::settings 300e-9 reset] ictrl 0]
    set data [cedryn::ring::simulate $context $name $settings]
    return [cedryn::ring::analyse $data $settings [dict get $context vdd]]
}

proc no_predict {currents} {
    error "cedryn predict was called"
}

test dead-model {the model bench gives no figure for a ring with ICTRL at zero} -setup {
    set folder [makeDirectory dead_ring]
} -body {
    ring::model_bench [list dead_model_run [dead_context $folder]] no_predict
} -cleanup {
    removeDirectory dead_ring
} -returnCodes error -match glob -output {*point0_valid = 0*} -result {no valid ring at 8e-09 A: dead: *}

cleanupTests
