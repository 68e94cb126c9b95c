package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root cedryn]
package require cedryn
set cases [file join $root tests cases]
set stage_path [file join $root cells thyristor_stage.spice]
# The fit cases of the DR14 tests were written against the stage found by hand
set by_hand [file join $root tests cases stage_by_hand.spice]
set ring_path [file join $root cells thyristor_ring.spice]

proc near {value expected share} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# CORNER TABLE
test corner-table {the locked table gives five corners, res and cap nom where it names none} -body {
    set rows {}
    dict for {name corner} [cedryn::corners] {
        lappend rows [list $name {*}[dict values [dict remove $corner name]]]
    }
    set rows
} -result {{tt tt 1.0 27 nom nom} {ss ss 0.9 -40 high high} {ff ff 1.2 85 low low} {sf sf 0.9 -40 nom nom} {fs fs 0.9 -40 nom nom}}

test corner-missing {a corner that the table does not hold fails} -body {
    cedryn::fit xx
} -returnCodes error -result {no corner xx in the corner table; it holds tt, ss, ff, sf, fs}

test corner-missing-command {the command line fails on it too} -body {
    list [catch {exec tclsh [file join $root bin cedryn] fit xx} problem] $problem
} -match glob -result {1 {cedryn: no corner xx in the corner table*}}

test corner-garbled {a supply that is not a plain number fails} -body {
    cedryn::corners [file join $cases cedryn_corners_garbled.toml]
} -returnCodes error -match glob -result {*line 5: vdd is not a number: 1.0V}

test corner-no-temp {a corner without a temperature fails} -body {
    cedryn::corners [file join $cases cedryn_corners_no_temp.toml]
} -returnCodes error -match glob -result {*line 8: a corner without temp}

test corner-typical {a res or cap level other than high or low fails} -body {
    cedryn::corners [file join $cases cedryn_corners_typical.toml]
} -returnCodes error -match glob -result {*corner tt has res typical, not high or low}

# MOVED TEMPERATURE
test corner-moved {NAME@T is the corner with only its name and temperature changed} -body {
    list [cedryn::corner tt@-40] [cedryn::corner ss@12.5]
} -result {{name tt@-40 process tt vdd 1.0 temp -40 res nom cap nom} {name ss@12.5 process ss vdd 0.9 temp 12.5 res high cap high}}

test corner-moved-garbled {a temperature that is not a number fails} -body {
    lmap name {tt@hot tt@85C tt@ tt@-40@0 tt@nan} {
        catch {cedryn::corner $name} problem
        set problem
    }
} -result {{temperature 'hot' of corner tt@hot is not a number} {temperature '85C' of corner tt@85C is not a number}\
    {temperature '' of corner tt@ is not a number} {temperature '-40@0' of corner tt@-40@0 is not a number}\
    {temperature 'nan' of corner tt@nan is not a number}}

test corner-moved-own {the corner's own temperature fails and names the plain corner, however it is written} -body {
    lmap name {tt@27 tt@27.0 ss@-40 ff@85} {
        catch {cedryn::corner $name} problem
        set problem
    }
} -result {{corner tt is at 27 C already; use tt, not tt@27} {corner tt is at 27 C already; use tt, not tt@27.0}\
    {corner ss is at -40 C already; use ss, not ss@-40} {corner ff is at 85 C already; use ff, not ff@85}}

test corner-moved-written {a temperature written otherwise than plainly fails, so a fit has one name} -body {
    lmap name {tt@85.0 tt@+85 tt@8.5e1 tt@-0} {
        catch {cedryn::corner $name} problem
        set problem
    }
} -result {{temperature '85.0' of corner tt@85.0 must be written 85; use tt@85}\
    {temperature '+85' of corner tt@+85 must be written 85; use tt@85}\
    {temperature '8.5e1' of corner tt@8.5e1 must be written 85; use tt@85}\
    {temperature '-0' of corner tt@-0 must be written 0; use tt@0}}

test corner-moved-unknown {a moved corner that the table does not hold fails} -body {
    cedryn::corner xx@85
} -returnCodes error -result {no corner xx in the corner table; it holds tt, ss, ff, sf, fs}

test corner-moved-fit {the command line refuses tt@27 before any run and writes no fit} -body {
    list [catch {exec tclsh [file join $root bin cedryn] fit tt@27} problem] $problem \
        [file exists [file join $root design fit tt@27.tcl]] [file exists [file join $root build cedryn fit tt@27]]
} -result {1 {cedryn: corner tt is at 27 C already; use tt, not tt@27} 0 0}

# MODEL HEADER
proc included {header} {
    set files {}
    foreach line [split $header \n] {
        if {[string match ".include *" $line]} {
            lappend files [file join {*}[lrange [file split [lindex $line 1]] end-1 end]]
        }
    }
    return $files
}

test header-ss {the ss header takes the slow models, high res and cap, -40 C and 0.9 V} -body {
    set header [cedryn::header [cedryn::corner ss]]
    list [included $header] [lrange [split $header \n] end-2 end]
} -result {{continuous/parameters_fet_ss.spice continuous/parameters_res_high.spice\
    continuous/parameters_cap_high.spice continuous/models_global.spice continuous/models_fet.spice\
    continuous/models_bjt.spice continuous/models_diodes.spice continuous/models_resistors.spice\
    continuous/models_capacitors.spice corners/ss.spice ss/specialized_cells.spice\
    rescap/res_high__cap_high.spice rescap/res_high__cap_high__lin.spice}\
    {{.option seed=1} {.temp -40} {.param vdd=0.9}}}

test header-moved {a moved corner takes its corner's files at its own temperature} -body {
    set header [cedryn::header [cedryn::corner tt@-40]]
    list [lindex [split $header \n] 0] [expr {[included $header] eq [included [cedryn::header [cedryn::corner tt]]]}] \
        [lrange [split $header \n] end-2 end]
} -result {{* tt@-40} 1 {{.option seed=1} {.temp -40} {.param vdd=1.0}}}

test header-tt {the tt header takes the typical res and cap files} -body {
    lrange [included [cedryn::header [cedryn::corner tt]]] 1 2
} -result {continuous/parameters_res_nom.spice continuous/parameters_cap_nom.spice}

test header-tt-rescap {and the kit's typical rescap pair} -body {
    lrange [included [cedryn::header [cedryn::corner tt]]] end-1 end
} -result {rescap/res_typical__cap_typical.spice rescap/res_typical__cap_typical__lin.spice}

test header-no-pdk {no PDK_ROOT fails} -setup {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
} -body {
    cedryn::header [cedryn::corner tt]
} -cleanup {
    set env(PDK_ROOT) $saved
} -returnCodes error -result {PDK_ROOT is not set; it must name the folder that holds sky130A}

test header-nokit {a PDK_ROOT without sky130A fails} -setup {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [makeDirectory nokit]
} -body {
    cedryn::header [cedryn::corner tt]
} -cleanup {
    set env(PDK_ROOT) $saved
    removeDirectory nokit
} -returnCodes error -match glob -result {no sky130A kit under PDK_ROOT (*nokit)*}

test header-missing-file {a kit without a corner's model file fails} -setup {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [makeDirectory empty_kit]
    file mkdir [file join $env(PDK_ROOT) sky130A libs.tech combined]
} -body {
    cedryn::header [cedryn::corner ff]
} -cleanup {
    set env(PDK_ROOT) $saved
    removeDirectory empty_kit
} -returnCodes error -result {the sky130A kit has no continuous/parameters_fet_ff.spice for corner ff}

# NGSPICE OUTPUT ON A STAND-IN NGSPICE
# A script named ngspice, first on the path, writes the given log and results.txt
# lines, copies a case to the data files of the threshold run, and exits with code.
proc stand_in {folder log results {sweep ""} {code 0}} {
    set script "#!/bin/sh\n"
    append script "printf '%s\\n' '$log'\n"
    if {$results ne ""} {append script "printf '%s\\n' [join [lmap line $results {string cat ' $line '}]] > results.txt\n"}
    if {$sweep ne ""} {
        foreach file {n_half n_full p_half p_full} {append script "cp '$sweep' $file.txt\n"}
    }
    append script "exit $code\n"
    set path [makeFile $script ngspice $folder]
    file attributes $path -permissions 0755
}

proc on_stand_in {name log results body {sweep ""} {code 0}} {
    global env
    set folder [makeDirectory $name]
    stand_in $folder $log $results $sweep $code
    set saved $env(PATH)
    set env(PATH) $folder:$env(PATH)
    set failed [catch {uplevel 1 [list apply [list {folder} $body] $folder]} result]
    set env(PATH) $saved
    removeDirectory $name
    return -code [expr {$failed ? "error" : "ok"}] $result
}

proc stand_in_run {folder names} {
    cedryn::run [file join $folder run] title "* header" {} {} $names
}

test run-good {a results file of name = number lines is read} -body {
    on_stand_in stand_in_good "Note: done" {{a = 1.5E-09} {b = -2}} {stand_in_run $folder {a b}}
} -result {a 1.5E-09 b -2}

test run-garbled {a figure that is no number fails} -body {
    on_stand_in stand_in_garbled "Note: done" {{a = 1.5x} {b = 2}} {stand_in_run $folder {a b}}
} -returnCodes error -match glob -result {ngspice in *: results.txt line 1 is not 'name = number': a = 1.5x}

test run-unparsed {a line that is not a figure fails} -body {
    on_stand_in stand_in_unparsed "Note: done" {{a = 1} {meas failed}} {stand_in_run $folder {a}}
} -returnCodes error -match glob -result {ngspice in *: results.txt line 2 is not 'name = number': meas failed}

test run-nan {a nan figure fails} -body {
    on_stand_in stand_in_nan "Note: done" {{a = nan}} {stand_in_run $folder {a}}
} -returnCodes error -match glob -result {*line 1 is not 'name = number': a = nan}

test run-missing-figure {a figure the deck never wrote fails} -body {
    on_stand_in stand_in_missing "Note: done" {{a = 1}} {stand_in_run $folder {a b}}
} -returnCodes error -match glob -result {ngspice in * gave no b}

test run-no-results {a run that writes no results fails} -body {
    on_stand_in stand_in_empty "Note: done" {} {stand_in_run $folder {a}}
} -returnCodes error -match glob -result {ngspice in * wrote no results.txt}

test run-log-error {an error in the log fails the run} -body {
    on_stand_in stand_in_error "Error: no such vector qb_after" {{a = 1}} {stand_in_run $folder {a}}
} -returnCodes error -match glob -result {ngspice in *: Error: no such vector qb_after}

test run-exit {ngspice's own error exit fails the run} -body {
    on_stand_in stand_in_exit "Note: done" {{a = 1}} {stand_in_run $folder {a}} "" 1
} -returnCodes error -match glob -result {ngspice in * exited with an error*}

test fit-garbled {a garbled sweep fails the whole fit, and no fit file is written} -body {
    on_stand_in stand_in_sweep "Note: done" {} {
        set target [file join $folder tt.tcl]
        set code [catch {cedryn::fit tt -target $target -runs [file join $folder runs]} problem]
        list $code $problem [file exists $target]
    } [file join $cases cedryn_sweep_garbled.txt]
} -match glob -result {1 {*n_half.txt line 3: '-1.0x000000e-12' is not a number} 0}

test sweep-read {a dc sweep is read by its v-sweep scale} -body {
    set path [makeFile " v-sweep i(vdn)\n 0 -1e-12\n 0.001 -2e-12" sweep.txt]
    set data [cedryn::read_data $path i(vdn) v-sweep]
    removeFile sweep.txt
    set data
} -result {v-sweep {0 0.001} i(vdn) {-1e-12 -2e-12}}

# ROLES
test roles-stage {roles, load, latch and its inputs of the stage netlist} -body {
    set stage [cedryn::stage $stage_path]
    set names {}
    dict for {role device} [dict get $stage roles] {lappend names $role [dict get $device name]}
    list $names [dict get $stage load name] [llength [dict get $stage latch]] [dict get $stage q_b] \
        [lmap device [dict get $stage nor_q] {dict get $device name}]
} -result {{mrn XMRNA mrp XMRPA m2 XM2A m1 XM1A men XMENA mcs XMCSA invn XINVNA invp XINVPA} XCLA 10 q_b {XNOR2N1 XNOR2P1}}

test roles-no-men {a netlist without the sink enable NMOS fails before any run} -body {
    cedryn::fit tt -netlist [file join $cases cedryn_no_men.spice] -target [file join $cases never.tcl]
} -returnCodes error -result {no sink enable NMOS of half A in the netlist: no nfet with gate IN between qb_a and s_a}

test bias-ring {the ring's bias diode and the net it drives} -body {
    set diode [cedryn::bias_diode [file join $root cells thyristor_ring.spice] $stage_path]
    list [dict get $diode device name] [dict get $diode net] [dict get $diode device w] [dict get $diode device l]
} -result {XBIAS ictrl 2.0 4.0}

test bias-missing {a ring netlist without the bias diode fails} -body {
    cedryn::bias_diode [file join $cases cedryn_ring_no_bias.spice] $stage_path
} -returnCodes error -result {no bias diode in the ring netlist: no nfet with gate ictrl between ictrl and VSS}

test bias-missing-fit {and the fit fails on it before any run} -body {
    cedryn::fit tt -ring [file join $cases cedryn_ring_no_bias.spice] -target [file join $cases never.tcl]
} -returnCodes error -result {no bias diode in the ring netlist: no nfet with gate ictrl between ictrl and VSS}

test bias-two {a bias diode split in two is ambiguous} -body {
    cedryn::bias_diode [file join $cases cedryn_ring_two_bias.spice] $stage_path
} -returnCodes error -result {the bias diode of the ring is ambiguous: XBIAS1, XBIAS2 are each a nfet with gate ictrl between ictrl and VSS}

test sink-reversed {a sink that draws current backwards at one current fails} -body {
    on_stand_in stand_in_sink "Note: done" {{sink_1 = 1.1e-9} {sink_2 = -1e-12}} {
        set stage [cedryn::stage $::stage_path]
        set diode [cedryn::bias_diode [file join $::root cells thyristor_ring.spice] $::stage_path]
        cedryn::sink_run [file join $folder run] "* header" $stage $diode 1.0 {current {1e-9 2e-9} vgs {0.3 0.32}}
    }
} -returnCodes error -result {the sink draws -1e-12 A at a diode current of 2e-09 A}

test sink-ratio {the ratio is the sink's current over the diode's} -body {
    on_stand_in stand_in_sink "Note: done" {{sink_1 = 1.1e-9} {sink_2 = 1.9e-9}} {
        set stage [cedryn::stage $::stage_path]
        set diode [cedryn::bias_diode [file join $::root cells thyristor_ring.spice] $::stage_path]
        cedryn::sink_run [file join $folder run] "* header" $stage $diode 1.0 {current {1e-9 2e-9} vgs {0.3 0.32}}
    }
} -result {current {1e-9 2e-9} ratio {1.1 0.95}}

test roles-two-loads {a load split in two is ambiguous} -body {
    cedryn::stage [file join $cases cedryn_two_loads.spice]
} -returnCodes error -result {the load capacitor of half A is ambiguous: XCLA1, XCLA2 are each a capacitor between qb_a and VSS}

test roles-latch-inputs {a latch that does not take Q of half A fails} -body {
    cedryn::stage [file join $cases cedryn_latch_inputs.spice]
} -returnCodes error -result {the latch takes its inputs from q_b, qb_a, rst, where cedryn expects q_a, RST and Q of half B}

# CONSTANT-CURRENT THRESHOLD AND SQUARE LAW
test current-targets {21 currents, five a decade from 1 nA to 10 uA} -body {
    set targets [cedryn::targets]
    list [llength $targets] [lindex $targets 0] [lindex $targets 5] [lindex $targets end]
} -result {21 1e-09 1e-08 1e-05}

test current-interpolated {the threshold is interpolated in log current} -body {
    near [cedryn::at_current {0 0.1 0.2} {1e-9 1e-8 1e-7} [expr {sqrt(10) * 1e-9}] M2] 0.05 1e-9
} -result 1

test current-sign {a negative source current counts by its size} -body {
    near [cedryn::at_current {0 0.1 0.2} {-1e-9 -1e-8 -1e-7} 1e-8 M1] 0.1 1e-9
} -result 1

test current-leak-first {a leakage peak at the low end before the rise is passed over} -body {
    near [cedryn::at_current {-0.1 0 0.1 0.2} {5e-9 1e-9 1e-8 1e-7} 2e-9 M2] [expr {0.1 * log10(2)}] 1e-9
} -result 1

test current-dip-later {a dip after the first crossing moves the threshold to the last crossing} -body {
    near [cedryn::at_current {0 0.1 0.2 0.3} {1e-9 3e-9 1e-9 1e-8} 2e-9 M2] [expr {0.2 + 0.1 * log10(2)}] 1e-9
} -result 1

test current-short {a current the sweep never reaches fails} -body {
    cedryn::at_current {0 0.1 1.8} {1e-9 1e-8 9.99e-6} 1e-5 "XM2A at |Vds| = VDD/2"
} -returnCodes error -result {XM2A at |Vds| = VDD/2 carries only 9.99e-06 A at |Vgs| = 1.8 V, short of 1e-05 A}

test threshold-cut {a device short of the top currents keeps the table below its reach} -body {
    set table [cedryn::threshold_table {-0.5 0 1.8} {1e-12 1e-9 9.144e-6} "XM2A at |Vds| = VDD/2"]
    list [lindex [dict get $table current] end] [llength [dict get $table current]] [llength [dict get $table vgs]]
} -result {6.30957e-06 20 20}

test threshold-too-short {a device short of the table's second current fails} -body {
    cedryn::threshold_table {-0.5 0 1.8} {1e-12 1e-10 1.2e-9} "XM2A at |Vds| = VDD/2"
} -returnCodes error -result {XM2A at |Vds| = VDD/2 carries only 1.2e-09 A at |Vgs| = 1.8 V, short of the threshold table's second current}

test current-above {a current already passed at the low end fails} -body {
    cedryn::at_current {-0.5 0 0.1} {1.01e-9 2e-9 1e-8} 1e-9 "XM1A at |Vds| = VDD/2"
} -returnCodes error -result {XM1A at |Vds| = VDD/2 carries 1.01e-09 A already at |Vgs| = -0.5 V, above 1e-09 A}

test square-law {k and Vt come back from a square-law device} -body {
    set volts {}
    set currents {}
    for {set k 0} {$k <= 100} {incr k} {
        set volt [expr {0.5 + 0.01 * $k}]
        lappend volts $volt
        lappend currents [expr {-1e-4 * ($volt - 0.4) ** 2}]
    }
    lassign [cedryn::square_law $volts $currents 1.0 M1] k vt
    list [near $k 2e-4 1e-9] [near $vt 0.4 1e-9]
} -result {1 1}

# FITS AGAINST NGSPICE AT TT
# The fitted |Vgs| at 100 nA, put back on the device in a direct operating point,
# must give 100 nA within 1 %. ngspice's own vth at the same bias is printed beside
# it, because the two thresholds differ by definition (at tt, M2 0.502 V against
# 0.421 V and M1 0.459 V against 0.516 V when the fits were written).
set tt_fit [cedryn::read_fit [file join $root design fit tt.tcl]]

proc fitted_vgs {fit key current} {
    set index [lsearch -real [dict get $fit $key current] $current]
    if {$index < 0} {error "no $current A point in the $key table"}
    return [lindex [dict get $fit $key vgs] $index]
}

proc direct_op {folder fit} {
    set stage [cedryn::stage $::stage_path]
    set vdd [dict get $fit vdd]
    set half [expr {$vdd / 2.0}]
    set circuit [list \
        [cedryn::place [dict get $stage roles m1] {qb_a dn q_a gn vss 0}] \
        "VGN gn 0 [fitted_vgs $fit vth_n 1e-07]" "VDN dn 0 $half" \
        [cedryn::place [dict get $stage roles m2] {q_a dp qb_a gp vdd sp}] \
        "VSP sp 0 $vdd" "VSGP sp gp [fitted_vgs $fit vth_p 1e-07]" "VDP dp 0 $half" \
        ".options gmin=1e-15"]
    set m1 [string tolower [dict get $stage roles m1 name]]
    set m2 [string tolower [dict get $stage roles m2 name]]
    set control [list op "let id_n = abs(i(vdn))" "let id_p = abs(i(vdp))" \
        "let bsim_n = @m.$m1.msky130_fd_pr__nfet_01v8_lvt\[vth\]" \
        "let bsim_p = @m.$m2.msky130_fd_pr__pfet_01v8_lvt\[vth\]"]
    foreach name {id_n id_p bsim_n bsim_p} {lappend control [cedryn::figure $name $name]}
    cedryn::run $folder "M1 and M2 at their fitted 100 nA thresholds" \
        [cedryn::header [cedryn::corner tt]] $circuit $control {id_n id_p bsim_n bsim_p}
}

test vth-direct {the fitted thresholds at 100 nA give 100 nA in a direct operating point} -setup {
    set folder [makeDirectory vth_direct]
} -body {
    set results [direct_op [file join $folder op] $tt_fit]
    puts [format "# tt at 100 nA: M2 |Vgs| %.4g V (ngspice vth %.4g V), M1 Vgs %.4g V (ngspice vth %.4g V)" \
        [fitted_vgs $tt_fit vth_p 1e-07] [expr {abs([dict get $results bsim_p])}] \
        [fitted_vgs $tt_fit vth_n 1e-07] [dict get $results bsim_n]]
    list [near [dict get $results id_p] 1e-7 0.01] [near [dict get $results id_n] 1e-7 0.01]
} -cleanup {
    removeDirectory vth_direct
} -result {1 1}

# The node is ramped over the swing by one source, with the other nodes as in the
# fit, and the charge is the integral of the source current less the sink's DC
# current. QB falls from VDD by the given drop and Q rises from 0 to VDD/2, in 1 ns each.
proc ramped_capacitance {folder fit node {drop 0.5}} {
    set stage [cedryn::stage $::stage_path]
    set vdd [dict get $fit vdd]
    if {$node eq "qb"} {
        set circuit [cedryn::qb_circuit $stage]
        set parts {gate_m2 drain_m1 drain_mrp drain_men load}
        lassign [list $vdd [expr {$vdd - $drop}]] from to
    } else {
        set circuit [cedryn::q_circuit $stage]
        set parts {gate_m1 drain_m2 drain_mrn gate_nor}
        lassign [list 0 [expr {$vdd / 2.0}]] from to
    }
    lappend circuit "VDD vdd 0 $vdd" "VRAMP ramp 0 pwl(0 $from 2e-9 $from 3e-9 $to)"
    foreach part $parts {lappend circuit "V[string toupper ${node}_$part] ${node}_$part ramp 0"}
    set control [list "tran 10e-12 23e-9 0 10e-12" \
        "meas tran charge integ i(vramp) from=2e-9 to=23e-9" \
        "meas tran start find i(vramp) at=2e-9" "meas tran end find i(vramp) at=23e-9" \
        "let capacitance = (charge - (start + end) / 2 * 21e-9) / ($to - $from)"]
    lappend control [cedryn::figure capacitance capacitance]
    set results [cedryn::run $folder "ramped $node" [cedryn::header [cedryn::corner tt]] $circuit $control capacitance]
    return [expr {-[dict get $results capacitance]}]
}

test cg2-ramped {the fitted QB capacitance within 10 % of a ramped charge measurement} -setup {
    set folder [makeDirectory cg2_ramped]
} -body {
    set measured [ramped_capacitance [file join $folder qb] $tt_fit qb]
    puts [format "# tt QB: fitted %.4g fF, ramped %.4g fF" [expr {[dict get $tt_fit cg2 total] * 1e15}] [expr {$measured * 1e15}]]
    near [dict get $tt_fit cg2 total] $measured 0.1
} -cleanup {
    removeDirectory cg2_ramped
} -result 1

test cg1-ramped {and the fitted Q capacitance} -setup {
    set folder [makeDirectory cg1_ramped]
} -body {
    set measured [ramped_capacitance [file join $folder q] $tt_fit q]
    puts [format "# tt Q: fitted %.4g fF, ramped %.4g fF" [expr {[dict get $tt_fit cg1 total] * 1e15}] [expr {$measured * 1e15}]]
    near [dict get $tt_fit cg1 total] $measured 0.1
} -cleanup {
    removeDirectory cg1_ramped
} -result 1

# The QB charge at a drop near Vth,p of M2 at 8 nA, against the same ramp
test qb-charge-ramped {the fitted QB charge at a drop of 0.35 V within 10 % of a ramped charge measurement} -setup {
    set folder [makeDirectory charge_ramped]
} -body {
    set index [lsearch -real [dict get $tt_fit qb_charge drop] 0.35]
    if {$index < 0} {error "no 0.35 V point in the QB charge table"}
    set fitted [lindex [dict get $tt_fit qb_charge charge] $index]
    set measured [expr {0.35 * [ramped_capacitance [file join $folder qb] $tt_fit qb 0.35]}]
    puts [format "# tt QB charge at 0.35 V: fitted %.4g fC, ramped %.4g fC" [expr {$fitted * 1e15}] [expr {$measured * 1e15}]]
    near $fitted $measured 0.1
} -cleanup {
    removeDirectory charge_ramped
} -result 1

# The ring's diode carries 100 nA and the sink draws from QB held at VDD - Vth,p/2,
# with the threshold of the fit at 100 nA
test sink-direct {the fitted sink ratio at 100 nA within 1 % of a direct operating point} -setup {
    set folder [makeDirectory sink_direct]
} -body {
    set stage [cedryn::stage $stage_path]
    set diode [cedryn::bias_diode [file join $root cells thyristor_ring.spice] $stage_path]
    set vdd [dict get $tt_fit vdd]
    set level [expr {$vdd - [fitted_vgs $tt_fit vth_p 1e-07] / 2.0}]
    set circuit [list "VDD vdd 0 $vdd" "IREF vdd ref 100n" \
        [cedryn::place [dict get $diode device] {ictrl ref vss 0}] \
        [cedryn::place [dict get $stage roles men] {qb_a qb in vdd s_a s vss 0}] \
        [cedryn::place [dict get $stage roles mcs] {s_a s bn ref vss 0}] \
        "VQB qb 0 $level"]
    set control [list op "let sink = -i(vqb)" [cedryn::figure sink sink]]
    set results [cedryn::run [file join $folder op] "sink at 100 nA" [cedryn::header [cedryn::corner tt]] \
        $circuit $control sink]
    set index [lsearch -real [dict get $tt_fit sink current] 1e-07]
    if {$index < 0} {error "no 100 nA point in the sink table"}
    set fitted [lindex [dict get $tt_fit sink ratio] $index]
    set direct [expr {[dict get $results sink] / 100e-9}]
    puts [format "# tt sink ratio at 100 nA: fitted %.5g, direct %.5g" $fitted $direct]
    near $fitted $direct 0.01
} -cleanup {
    removeDirectory sink_direct
} -result 1

# SIZES IN THE FITS (DR14)
test dr14-fits {every corner's fit holds the sizes of the stage netlist} -body {
    set found {}
    foreach path [lsort [glob -directory [file join $root design fit] *.tcl]] {
        lappend found [file rootname [file tail $path]] [cedryn::size_differences $path $stage_path $ring_path]
    }
    set found
} -result {ff {} fs {} sf {} ss {} tt {} tt@-40 {} tt@0 {} tt@60 {} tt@85 {}}

test dr14-resized {a fit with one size changed is reported} -body {
    cedryn::size_differences [file join $cases cedryn_fit_resized.tcl] $by_hand $ring_path
} -result {{XM2A has l 4.0 in the netlist and 5 in the fit}}

test dr14-missing {a fit without a device of the netlist is reported} -body {
    cedryn::size_differences [file join $cases cedryn_fit_no_xclb.tcl] $by_hand $ring_path
} -result {{XCLB is in the netlist but not in the fit}}

test dr14-extra {a device only the fit holds is reported} -body {
    cedryn::size_differences [file join $cases cedryn_fit_resized.tcl] [file join $cases cedryn_no_men.spice] \
        $ring_path
} -result {{XM2A has l 4.0 in the netlist and 5 in the fit} {XMENA is in the fit but not in the netlist}}

test dr14-close {a size off in the sixth digit is reported, and the same size written otherwise is not} -body {
    set text [read_text [file join $cases cedryn_fit_resized.tcl]]
    set off [makeFile [string map {"XM2A {w 2 l 5}" "XM2A {w 2 l 4.00001}"} $text] off.tcl]
    set same [makeFile [string map {"XM2A {w 2 l 5}" "XM2A {w 2.000 l 4.0}"} $text] same.tcl]
    set found [list [cedryn::size_differences $off $by_hand $ring_path] \
        [cedryn::size_differences $same $by_hand $ring_path]]
    removeFile off.tcl
    removeFile same.tcl
    set found
} -result {{{XM2A has l 4.0 in the netlist and 4.00001 in the fit}} {}}

# The ring's bias diode sets the sink ratio, so its size is part of the fit too
proc bias_case {{from ""} {to ""}} {
    set text [read_text [file join $::cases cedryn_fit_resized.tcl]]
    set text [string map {"XM2A {w 2 l 5}" "XM2A {w 2 l 4}"} $text]
    if {$from ne ""} {
        set changed [string map [list $from $to] $text]
        if {$changed eq $text} {error "the case holds no '$from'"}
        set text $changed
    }
    return [makeFile $text bias_case.tcl]
}

test dr14-bias-resized {a fit whose bias diode differs from the ring netlist is reported, with the device and both sizes} -body {
    set path [bias_case "        l 4\n    \}\n    vth_p" "        l 2\n    \}\n    vth_p"]
    cedryn::size_differences $path $by_hand $ring_path
} -cleanup {
    removeFile bias_case.tcl
} -result {{bias diode XBIAS has l 4.0 in the ring netlist and 2 in the fit}}

test dr14-bias-ring-resized {and so is a ring netlist whose bias diode was resized after the fit} -body {
    set ring [makeFile [string map {"w=2 l=4" "w=2 l=2"} [read_text $ring_path]] ring_resized.spice]
    cedryn::size_differences [bias_case] $by_hand $ring
} -cleanup {
    removeFile bias_case.tcl
    removeFile ring_resized.spice
} -result {{bias diode XBIAS has l 2.0 in the ring netlist and 4 in the fit}}

test dr14-bias-missing {a fit without a recorded bias diode is reported} -body {
    set path [bias_case "    bias \{\n        device XBIAS\n        net ictrl\n        w 2\n        l 4\n    \}\n" ""]
    cedryn::size_differences $path $by_hand $ring_path
} -cleanup {
    removeFile bias_case.tcl
} -result {{the fit records no bias diode, where the ring netlist has XBIAS}}

test dr14-bias-other {a fit made against another device or net is reported} -body {
    set found {}
    foreach {from to} {"device XBIAS" "device XBIAS2" "net ictrl" "net bn"} {
        lappend found [cedryn::size_differences [bias_case $from $to] $by_hand $ring_path]
    }
    set found
} -cleanup {
    removeFile bias_case.tcl
} -result {{{the bias diode is XBIAS in the ring netlist and XBIAS2 in the fit}} {{bias diode XBIAS serves ictrl in the ring netlist and bn in the fit}}}

test dr14-bias-same {the same bias size written otherwise is not reported} -body {
    set path [bias_case "        w 2\n        l 4\n    \}\n    vth_p" "        w 2.000\n        l 4.0e0\n    \}\n    vth_p"]
    cedryn::size_differences $path $by_hand $ring_path
} -cleanup {
    removeFile bias_case.tcl
} -result {}

test dr14-broken {a fit that does not source fails} -body {
    cedryn::size_differences [file join $cases cedryn_fit_broken.tcl] $by_hand $ring_path
} -returnCodes error -match glob -result {fit * does not source cleanly: *}

# FIT FILES
# The five corners of the table and tt at the other points of the tempco row
set fit_names {tt ss ff sf fs tt@-40 tt@0 tt@60 tt@85}

test fit-first-line {each fit says which command wrote it} -body {
    set lines {}
    foreach corner $fit_names {
        lappend lines [lindex [split [read_text [file join $root design fit $corner.tcl]] \n] 0]
    }
    lsort -unique [lmap line $lines {regsub { fit (tt|ss|ff|sf|fs)(@-?[0-9]+)? } $line { fit CORNER }}]
} -result {{# Written by cedryn fit CORNER from cells/thyristor_stage.spice and the bias diode of cells/thyristor_ring.spice; run it again after any resize.}}

test fit-keys {each fit holds every key of the agreed format, its own name and its corner's conditions} -body {
    set rows {}
    foreach corner $fit_names {
        set fit [cedryn::read_fit [file join $root design fit $corner.tcl]]
        set table [cedryn::corner $corner]
        set same 1
        foreach key {process vdd temp res cap} {
            if {[dict get $fit $key] ne [dict get $table $key]} {set same 0}
        }
        set drops [dict get $fit qb_charge drop]
        set spans_vdd [expr {[lindex $drops 0] == 0 && abs([lindex $drops end] - [dict get $fit vdd]) < 1e-9
            && [llength $drops] == round([dict get $fit vdd] / 0.025) + 1
            && [llength [dict get $fit qb_charge charge]] == [llength $drops]}]
        lappend rows [list [dict keys $fit] [expr {[dict get $fit corner] eq $corner}] $same [llength [dict get $fit vth_p vgs]] \
            [llength [dict get $fit vth_n vgs]] [dict keys [dict get $fit cg2 parts]] \
            [dict keys [dict get $fit cg1 parts]] [dict keys [dict get $fit off]] [dict keys [dict get $fit qin]] \
            [expr {[dict get $fit sink current] eq [dict get $fit vth_p current]}] [llength [dict get $fit sink ratio]] \
            $spans_vdd [dict keys [dict get $fit qb_charge parts]] [dict get $fit tail supply] \
            [llength [dict get $fit tail current]] \
            [lsort -unique [lmap key {rise fall to_q} {llength [dict get $fit tail $key]}]] \
            [lsort -unique [lmap row [concat [dict get $fit tail rise] [dict get $fit tail fall]] {llength $row}]] \
            [dict keys [dict get $fit cycle]] [dict get $fit cycle period] \
            [lsort -unique [lmap key {stage reset recharge pull_up quiet} {
                expr {[llength [dict get $fit cycle $key]] == [llength [dict get $fit cycle current]]}
            }]]]
    }
    lsort -unique $rows
} -result {{{corner process vdd temp res cap sizes bias vth_p vth_n kp_p kvt_p kp_n kvt_n cg2 cg1 sink qb_charge off ileak_qb ileak_q qin qin_vdd_slope latch tail cycle runs} 1 1 21 21 {gate_m2 drain_m1 drain_mrp drain_men load} {gate_m1 drain_m2 drain_mrn gate_nor} {mrp m1 men mcs m2 mrn} {0.9 1.2} 1 21 1 {gate_m2 drain_m1 drain_mrp drain_men load} {0.9 1.0 1.1 1.2} 6 4 6 {period current stage reset recharge pull_up quiet} 1e-6 1}}

# COMMAND LINE
test cli-usage {no command fails with the usage} -body {
    list [catch {exec tclsh [file join $root bin cedryn]} problem] $problem
} -result {1 {cedryn: usage: cedryn fit CORNER[@T] | cedryn fit --devices CORNER[@T] | cedryn predict CORNER[@T] ICTRL... | cedryn predict --tempco CORNER ICTRL... | cedryn rows [--sizes FILE] | cedryn resetmap [--workers N] [--check | --note] | cedryn size [--objective area|current|tempco] [--apply] | cedryn pll}}

# Two hundred rows are more than the pipe holds once head has gone, so the write fails
test cli-broken-pipe {a reader that goes away ends cedryn quietly, with status 0} -setup {
    set errors [makeFile {} cli_errors.txt]
} -body {
    set currents [lmap k [lrepeat 200 0] {format %.4g [expr {1e-8 * pow(1.02, [incr count])}]}]
    set status [exec bash -c "tclsh [file join $root bin cedryn] predict tt $currents 2>$errors | head -1 >/dev/null; echo \${PIPESTATUS\[0\]}"]
    set handle [open $errors]
    set complaint [read $handle]
    close $handle
    list $status $complaint
} -cleanup {
    removeFile cli_errors.txt
    unset -nocomplain count
} -result {0 {}}

test cli-no-model {predict without cedryn/model.tcl fails clearly} -setup {
    set copy [makeDirectory cli_copy]
    file mkdir [file join $copy bin] [file join $copy cedryn]
    file copy [file join $root bin cedryn] [file join $copy bin cedryn]
    foreach file {pkgIndex.tcl spice.tcl fit.tcl} {
        file copy [file join $root cedryn $file] [file join $copy cedryn $file]
    }
} -body {
    list [catch {exec tclsh [file join $copy bin cedryn] predict tt 1e-7} problem] $problem
} -cleanup {
    removeDirectory cli_copy
} -result {1 {cedryn: cedryn predict needs cedryn/model.tcl, which this tree does not hold}}

# INPUT CHARGE, A SECOND MEASUREMENT (DR2)
# The fit reads Qin as the step of a floating QB times the node's capacitance. Here
# QB is held at VDD by a source instead, and the charge that the input edge pushes
# into the source is integrated over the same window, at 0.9 V and 1.2 V.
proc held_qin {folder supply} {
    set stage [cedryn::stage $::stage_path]
    set start 2e-9
    set circuit [cedryn::half_circuit $stage $supply]
    lappend circuit "VQB qb_a 0 $supply" "VIN in 0 pwl(0 0 $start 0 [expr {$start + 100e-12}] $supply)"
    set control [list "tran 10p 8n 0 10p" \
        "meas tran held integ i(vqb) from=[expr {$start - 100e-12}] to=[expr {$start + 5.1e-9}]" \
        [cedryn::figure held held]]
    dict get [cedryn::run $folder "input edge on half A, QB held, $supply V" \
        [cedryn::header [dict replace [cedryn::corner tt] vdd $supply]] $circuit $control {held}] held
}

test qin-held {the fitted Qin within 20 % of the charge into a held QB, at 0.9 V and 1.2 V} -setup {
    set folder [makeDirectory qin_held]
} -body {
    set fit [cedryn::read_fit [file join $root design fit tt.tcl]]
    set result {}
    foreach supply {0.9 1.2} {
        set held [held_qin [file join $folder $supply] $supply]
        puts [format "# tt at %s V: fitted Qin %.4g fC, held QB %.4g fC" $supply \
            [expr {[dict get $fit qin $supply] * 1e15}] [expr {$held * 1e15}]]
        lappend result [near $held [dict get $fit qin $supply] 0.2]
    }
    set result
} -cleanup {
    removeDirectory qin_held
} -result {1 1}

cleanupTests
