package require tcltest 2
namespace import tcltest::*

# Every test file runs in one interpreter and test bodies run at the global level, so
# the variables this file makes are removed at its end
set devices_globals [info globals]

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root cedryn]
package require cedryn
set cases [file join $root tests cases]
set stage_path [file join $root cells thyristor_stage.spice]
set stage [cedryn::stage $stage_path]
set tables [file join $root design fit devices]
set table_names {tt ss ff sf fs tt@-40 tt@0 tt@60 tt@85}
set corners {tt ss ff sf fs}

proc share {value expected} {
    expr {abs($value - $expected) / abs($expected)}
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc role_size {role} {
    list [dict get $::stage roles $role w] [dict get $::stage roles $role l]
}

proc at_drop {table drop} {
    set index [lsearch -exact -real [dict get $table drop] $drop]
    if {$index < 0} {error "no $drop V point in the QB charge table"}
    return [lindex [dict get $table charge] $index]
}

# TABLE FILES
test devices-first-line {each table says which command wrote it} -body {
    set lines {}
    foreach corner $table_names {
        set line [lindex [split [read_text [file join $tables $corner.tcl]] \n] 0]
        lappend lines [regsub { --devices \S+ } $line { --devices CORNER }]
    }
    lsort -unique $lines
} -result {{# Written by cedryn fit --devices CORNER from the kit's models alone; run it again after a change of kit or of the device grid.}}

test devices-tables {each table loads with its own corner, the corner's conditions, the grid and a swing to VDD} -body {
    set rows {}
    foreach corner $table_names {
        set table [cedryn::devices::load $corner]
        set conditions [cedryn::corner $corner]
        set same 1
        foreach key {process vdd temp res cap} {
            if {[dict get $table $key] ne [dict get $conditions $key]} {set same 0}
        }
        set swing [dict get $table swing]
        lappend rows [list [dict get $table corner] $same [dict get $table widths] [dict get $table lengths] \
            [llength [dict get $table vds]] [lindex [dict get $table vds] end] \
            [expr {[llength $swing] == round([dict get $table vdd] / 0.025) + 1}] \
            [dict keys [dict get $table nfet 0.42 0.35]] [dict keys [dict get $table pfet 2 8]]]
    }
    lsort -unique [lmap row $rows {lrange $row 1 end}]
} -result {{1 {0.42 0.63 1 2} {0.35 0.5 1 2 4 8} 25 1.2 1 {density vgs kp off gate_m1 gate_nor drain_off junction drain_sink drain_enable source_enable} {density vgs kp off gate_m2 gate_nor drain_off junction}}}

# NODE CAPACITANCES AGAINST THE STAGE FIT
# At the netlist's sizes the tables' cg2, cg1 and QB charge must match the direct fit
# of design/fit within 3 %
foreach corner $corners {
    test devices-nodes-$corner "cg2, cg1 and the QB charge at $corner from the tables within 3 % of the stage fit" -body {
        set table [cedryn::devices::load $corner]
        set fit [cedryn::read_fit [file join $root design fit $corner.tcl]]
        set nodes [cedryn::devices::nodes $table $stage]
        set vdd [dict get $table vdd]
        set figures [dict create \
            cg2 [list [dict get $nodes cg2 total] [dict get $fit cg2 total]] \
            cg1 [list [dict get $nodes cg1 total] [dict get $fit cg1 total]]]
        foreach drop [list 0.25 0.5 $vdd] {
            dict set figures "QB charge at $drop V" \
                [list [at_drop [dict get $nodes qb_charge] $drop] [at_drop [dict get $fit qb_charge] $drop]]
        }
        set printed {}
        set misses {}
        dict for {name pair} $figures {
            lassign $pair value expected
            lappend printed [format "%s %+.2f %%" $name [expr {100 * ($value / $expected - 1)}]]
            if {[share $value $expected] > 0.03} {lappend misses $name}
        }
        puts "# $corner, tables against the stage fit: [join $printed {, }]"
        set misses
    } -result {}
}

test devices-nodes-parts {the structures carry the parts and drops of cap_run and charge_run} -body {
    set table [cedryn::devices::load tt]
    set fit [cedryn::read_fit [file join $root design fit tt.tcl]]
    set nodes [cedryn::devices::nodes $table $stage]
    list [expr {[dict keys [dict get $nodes cg2 parts]] eq [dict keys [dict get $fit cg2 parts]]}] \
        [expr {[dict keys [dict get $nodes cg1 parts]] eq [dict keys [dict get $fit cg1 parts]]}] \
        [expr {[dict keys [dict get $nodes qb_charge parts]] eq [dict keys [dict get $fit qb_charge parts]]}] \
        [expr {[dict get $nodes qb_charge drop] eq [dict get $fit qb_charge drop]}]
} -result {1 1 1 1}

# THRESHOLD, KP AND LEAKAGE AGAINST THE STAGE FIT
# A factor of 2 in current moves |Vgs| by 18 mV or more in weak inversion at -40 C, so
# the tables must give the fit's threshold within 10 mV. kp must agree within 10 %.
test devices-vgs {M2 and M1 from the tables at 10 nA, 100 nA and 1 uA within 10 mV of vth_p and vth_n} -body {
    set misses {}
    foreach corner $corners {
        set table [cedryn::devices::load $corner]
        set fit [cedryn::read_fit [file join $root design fit $corner.tcl]]
        set worst 0.0
        foreach {type key role} {pfet vth_p m2 nfet vth_n m1} {
            foreach current {1e-08 1e-07 1e-06} {
                set index [lsearch -exact -real [dict get $fit $key current] $current]
                set fitted [lindex [dict get $fit $key vgs] $index]
                set difference [expr {[cedryn::devices::vgs $table $type {*}[role_size $role] $current] - $fitted}]
                if {abs($difference) > abs($worst)} {set worst $difference}
                if {abs($difference) > 0.010} {lappend misses "$corner $role $current"}
            }
        }
        puts [format "# %s: |Vgs| of M2 and M1 from the tables, largest difference %+.1f mV" $corner [expr {1000 * $worst}]]
    }
    set misses
} -result {}

test devices-kp {kp of M2 and M1 from the tables within 10 % of kp_p and kp_n} -body {
    set misses {}
    foreach corner $corners {
        set table [cedryn::devices::load $corner]
        set fit [cedryn::read_fit [file join $root design fit $corner.tcl]]
        set p [cedryn::devices::kp $table pfet {*}[role_size m2]]
        set n [cedryn::devices::kp $table nfet {*}[role_size m1]]
        puts [format "# %s: kp_p %+.2f %%, kp_n %+.2f %%" $corner \
            [expr {100 * ($p / [dict get $fit kp_p] - 1)}] [expr {100 * ($n / [dict get $fit kp_n] - 1)}]]
        if {[share $p [dict get $fit kp_p]] > 0.1} {lappend misses "$corner kp_p"}
        if {[share $n [dict get $fit kp_n]] > 0.1} {lappend misses "$corner kp_n"}
    }
    set misses
} -result {}

# The fit holds QB at VDD - qb_leak_drop with IN high and Q low, where MRP pushes QB up
# and M1 pulls it down, and Q at 0 with QB high, where M2 alone pushes it up
test devices-leakage-ff {the leakage onto QB and into Q at ff from the off tables within 5 % of the fit} -body {
    set table [cedryn::devices::load ff]
    set fit [cedryn::read_fit [file join $root design fit ff.tcl]]
    set vdd [dict get $table vdd]
    set drop $cedryn::qb_leak_drop
    set qb [expr {[cedryn::devices::off $table pfet {*}[role_size mrp] $drop]
        - [cedryn::devices::off $table nfet {*}[role_size m1] [expr {$vdd - $drop}]]}]
    set q [cedryn::devices::off $table pfet {*}[role_size m2] $vdd]
    puts [format "# ff: leakage onto QB %.4g A against %.4g A, into Q %.4g A against %.4g A" \
        $qb [dict get $fit ileak_qb] $q [dict get $fit ileak_q]]
    list [expr {[share $qb [dict get $fit ileak_qb]] <= 0.05}] [expr {[share $q [dict get $fit ileak_q]] <= 0.05}]
} -result {1 1}

# M1 and MRN lie between the grid's widths, where the off current per um is read in
# 1/W across the kit's bin edge at 1 um, so each device is held to 15 %
test devices-off-ff {each device's off current at VDD at ff within 15 % of the fit} -body {
    set table [cedryn::devices::load ff]
    set fit [cedryn::read_fit [file join $root design fit ff.tcl]]
    set vdd [dict get $table vdd]
    set printed {}
    set misses {}
    foreach role {mrp m1 men mcs m2 mrn} {
        set type [dict get $stage roles $role type]
        set value [cedryn::devices::off $table $type {*}[role_size $role] $vdd]
        set expected [dict get $fit off $role]
        lappend printed [format "%s %+.1f %%" $role [expr {100 * ($value / $expected - 1)}]]
        if {[share $value $expected] > 0.15} {lappend misses $role}
    }
    puts "# ff off currents from the tables: [join $printed {, }]"
    set misses
} -result {}

# MISSING AND GARBLED TABLES
proc table_tree {name text} {
    set folder [makeDirectory $name]
    set handle [open [file join $folder tt.tcl] w]
    puts $handle $text
    close $handle
    return $folder
}

proc garbled {change} {
    set table [cedryn::devices::load tt]
    set table [apply [list {table} $change] $table]
    set folder [table_tree garbled "set devices [list $table]"]
    set failed [catch {cedryn::devices::load tt $folder} problem]
    removeDirectory garbled
    return [list $failed $problem]
}

test devices-missing {a corner without tables fails, naming it and the command that writes it} -setup {
    set folder [makeDirectory no_tables]
} -body {
    list [catch {cedryn::devices::load tt@50 $folder} problem] $problem
} -cleanup {
    removeDirectory no_tables
} -match glob -result {1 {no device tables for corner tt@50: *tt@50.tcl is missing; run cedryn fit --devices tt@50}}

test devices-missing-default {and so does one missing from design/fit/devices} -body {
    cedryn::devices::load ss@10
} -returnCodes error -result {no device tables for corner ss@10: design/fit/devices/ss@10.tcl is missing; run cedryn fit --devices ss@10}

test devices-not-dict {a table that is not a dict fails} -body {
    set folder [table_tree not_dict "set devices {corner tt process}"]
    list [catch {cedryn::devices::load tt $folder} problem] $problem
} -cleanup {
    removeDirectory not_dict
} -match glob -result {1 {*tt.tcl sets devices to something that is not a dict}}

test devices-not-sourced {a table that does not source fails} -body {
    set folder [table_tree not_sourced "set devices \{corner tt"]
    list [catch {cedryn::devices::load tt $folder} problem] $problem
} -cleanup {
    removeDirectory not_sourced
} -match glob -result {1 {*tt.tcl does not source cleanly: *}}

test devices-garbled-key {a table without the MIM load fails} -body {
    garbled {dict remove $table mim}
} -match glob -result {1 {*tt.tcl has no mim}}

test devices-garbled-poly {a table without the poly resistor fails} -body {
    garbled {dict remove $table poly}
} -match glob -result {1 {*tt.tcl has no poly}}

test devices-garbled-poly-key {a poly entry without its part per um fails} -body {
    garbled {dict set table poly {fixed -213}; set table}
} -match glob -result {1 {*tt.tcl: poly has no length}}

test devices-garbled-poly-number {a poly part that is not a number fails} -body {
    garbled {dict set table poly length 7375.9x; set table}
} -match glob -result {1 {*tt.tcl: poly length holds '7375.9x', which is not a number}}

test devices-garbled-poly-sign {a poly resistance per um that is not positive fails} -body {
    garbled {dict set table poly length -7375.9; set table}
} -match glob -result {1 {*tt.tcl: poly length -7375.9 Ohm per um is not positive}}

test devices-garbled-point {a table without a point of its grid fails} -body {
    garbled {dict unset table nfet 2 8; set table}
} -match glob -result {1 {*tt.tcl has no nfet at W = 2 um, L = 8 um}}

test devices-garbled-part {a point without its gate charge as M2 fails} -body {
    garbled {dict unset table pfet 0.42 4 gate_m2; set table}
} -match glob -result {1 {*tt.tcl: pfet at W = 0.42 um, L = 4 um has no gate_m2}}

test devices-garbled-number {a value that is not a number fails} -body {
    garbled {dict set table nfet 2 1 kp 1.2e-4x; set table}
} -match glob -result {1 {*tt.tcl: kp of nfet at W = 2 um, L = 1 um holds '1.2e-4x', which is not a number}}

test devices-garbled-nan {a nan in a charge table fails} -body {
    garbled {dict set table pfet 2 2 drain_off [lreplace [dict get $table pfet 2 2 drain_off] 3 3 nan]; set table}
} -match glob -result {1 {*tt.tcl: drain_off of pfet at W = 2 um, L = 2 um holds 'nan', which is not a number}}

test devices-garbled-short {an off table short of a point fails} -body {
    garbled {dict set table nfet 0.42 1 off [lrange [dict get $table nfet 0.42 1 off] 1 end]; set table}
} -match glob -result {1 {*tt.tcl: off of nfet at W = 0.42 um, L = 1 um holds 24 values, where it takes 25}}

test devices-garbled-corner {a table of another corner fails} -body {
    garbled {dict set table corner ss; set table}
} -match glob -result {1 {*tt.tcl holds the tables of corner ss, not tt}}

# LIMITS OF THE LOOKUPS
proc refusal {script} {
    set table [cedryn::devices::load tt]
    if {[catch {apply [list {table} $script] $table} problem]} {return $problem}
    return ok
}

test devices-short-l {an L just below 0.35 um fails, and 0.35 um is read} -body {
    list [refusal {cedryn::devices::kp $table nfet 1 0.3499}] [refusal {cedryn::devices::kp $table nfet 1 0.35}] \
        [refusal {cedryn::devices::vgs $table pfet 2 0.34 1e-7}]
} -result {{L = 0.3499 um lies outside the device tables, which run from 0.35 to 8 um} ok {L = 0.34 um lies outside the device tables, which run from 0.35 to 8 um}}

test devices-long-l {an L just above 8 um fails, and 8 um is read} -body {
    list [refusal {cedryn::devices::off $table pfet 1 8.001 0.5}] [refusal {cedryn::devices::off $table pfet 1 8 0.5}]
} -result {{L = 8.001 um lies outside the device tables, which run from 0.35 to 8 um} ok}

test devices-narrow-w {a W just below 0.42 um fails, and 0.42 um is read} -body {
    list [refusal {cedryn::devices::gate $table nfet m1 0.419 1}] [refusal {cedryn::devices::gate $table nfet m1 0.42 1}]
} -result {{W = 0.419 um lies outside the device tables, which run from 0.42 to 4 um (past 2 um in 1/W)} ok}

test devices-wide-w {a W just above 4 um fails, and 4 um is read} -body {
    list [refusal {cedryn::devices::drain $table nfet off 4.001 1}] [refusal {cedryn::devices::drain $table nfet off 4 1}]
} -result {{W = 4.001 um lies outside the device tables, which run from 0.42 to 4 um (past 2 um in 1/W)} ok}

test devices-density {a current past what a neighbour of the grid reaches fails, naming it} -body {
    refusal {cedryn::devices::vgs $table pfet 0.42 8 1e-5}
} -result {pfet W/L = 0.42/8 um at 1e-05 A needs 0.0001905 A per square, outside the 6.31e-11 to 2.512e-05 of sky130_fd_pr__pfet_01v8_lvt at W = 0.42 um, L = 8 um in the table}

test devices-vds {an off current above 1.2 V fails} -body {
    refusal {cedryn::devices::off $table nfet 1 1 1.25}
} -result {|Vds| (V) 1.25 lies outside the table's 0 to 1.2}

test devices-type {a type other than nfet or pfet fails} -body {
    refusal {cedryn::devices::kp $table nmos 1 1}
} -result {device type nmos is neither nfet nor pfet}

test devices-nodes-latch-bias {a latch input on Q biased otherwise than the tables fails} -body {
    set inputs [lmap device [dict get $stage nor_q] {
        if {[dict get $device type] eq "pfet"} {dict set device nodes {OUT q_a VDD VDD}}
        set device
    }]
    cedryn::devices::nodes [cedryn::devices::load tt] [dict replace $stage nor_q $inputs]
} -returnCodes error -result {latch input XNOR2P1 is biased otherwise than the gate_nor table of its type}

test devices-nodes-multiplier {a role with a multiplier fails} -body {
    set multiplied $stage
    dict set multiplied roles m2 params {w 2 l 4 m 2}
    cedryn::devices::nodes [cedryn::devices::load tt] $multiplied
} -returnCodes error -result {XM2A has m=2; the device tables hold single devices of W and L alone}

# INTERPOLATION
# A hand-made table of two widths and two lengths whose per-unit values follow
# a + b/L + c/W + d/(WL), scaled along each list, and whose |Vgs| is linear in 1/W,
# log L, their product and log density. Every lookup between and past the points must
# give the form back.
proc form {width length {a 3.0} {b 0.7} {c -0.4} {d 0.25}} {
    expr {$a + $b / $length + $c / $width + $d / ($width * $length)}
}

proc form_vgs {width length density} {
    expr {0.5 + 0.03 / $width + 0.02 * log($length) - 0.01 * log($length) / $width + 0.04 * log($density / 1e-9)}
}

proc form_table {} {
    set swing {0 0.5 1}
    set vds {0 0.6 1.2}
    set densities {1e-10 1e-8 1e-6 1e-4}
    set table [dict create corner tt process tt vdd 1.0 temp 27 res nom cap nom widths {0.42 2} \
        lengths {0.35 8} vds $vds swing $swing mim {area 2e-15 perimeter 1.5e-16} poly {fixed -200 length 7000}]
    foreach type {nfet pfet} {
        foreach width {0.42 2} {
            foreach length {0.35 8} {
                set value [form $width $length]
                set point [dict create density $densities \
                    vgs [lmap density $densities {form_vgs $width $length $density}] \
                    kp [expr {1e-5 * $value}] off [lmap volt $vds {expr {1e-12 * $value * $volt}}]]
                set parts [expr {$type eq "nfet" ? {gate_m1 gate_nor drain_off junction drain_sink drain_enable}
                    : {gate_m2 gate_nor drain_off junction}}]
                foreach part $parts {
                    dict set point $part [lmap volt $swing {expr {1e-15 * $value * $volt * $volt}}]
                }
                if {$type eq "nfet"} {dict set point source_enable [lmap volt $swing {expr {$value * $volt}}]}
                dict set table $type $width $length $point
            }
        }
    }
    return $table
}

test devices-form {lookups of a table in the form a + b/L + c/W + d/(WL) give the form back} -setup {
    set folder [table_tree form "set devices [list [form_table]]"]
} -body {
    set table [cedryn::devices::load tt $folder]
    set checks {}
    foreach {width length} {1 3 4 0.5 0.42 8 0.7 1.4} {
        set value [form $width $length]
        set kp [expr {1e-5 * $value * $width / $length}]
        set off [expr {1e-12 * $value * 0.45 * $width}]
        set gate [expr {1e-15 * $value * 0.5 * 0.5 * $width * $length}]
        set drain [expr {1e-15 * $value * 0.5 * 0.5 * $width}]
        set vgs [form_vgs $width $length [expr {3e-7 * $length / $width}]]
        lappend checks \
            [expr {[share [cedryn::devices::kp $table pfet $width $length] $kp] < 1e-9}] \
            [expr {[share [cedryn::devices::off $table nfet $width $length 0.45] $off] < 1e-9}] \
            [expr {[share [lindex [dict get [cedryn::devices::gate $table pfet m2 $width $length] charge] 1] $gate] < 1e-9}] \
            [expr {[share [lindex [dict get [cedryn::devices::drain $table nfet off $width $length] charge] 1] $drain] < 1e-9}] \
            [expr {abs([cedryn::devices::vgs $table nfet $width $length 3e-7] - $vgs) < 1e-9}]
    }
    lsort -unique $checks
} -cleanup {
    removeDirectory form
} -result 1

test devices-form-area {the charge of the two devices that are on is kept per um2 and read back as such} -setup {
    set folder [table_tree form "set devices [list [form_table]]"]
} -body {
    set table [cedryn::devices::load tt $folder]
    set value [form 1 3]
    list [expr {[share [lindex [dict get [cedryn::devices::drain $table nfet sink 1 3] charge] 2] \
        [expr {1e-15 * $value * 3}]] < 1e-9}] \
        [expr {[share [lindex [dict get [cedryn::devices::drain $table nfet enable 1 3] source] 2] $value] < 1e-9}]
} -cleanup {
    removeDirectory form
} -result {1 1}

test devices-mim {the MIM load against the kit's formula, ca (w + dw)(l + dw), at tt and ff} -body {
    # ca and dw of the kit's nominal and low cap corners
    set result {}
    foreach {corner ca dw} {tt 2e-15 0.15 ff 1.78e-15 0.055} {
        set table [cedryn::devices::load $corner]
        foreach {w l} {3.7 3.7 2 6} {
            set hand [expr {$ca * ($w + $dw) * ($l + $dw)}]
            lappend result [expr {[share [cedryn::devices::mim $table $w $l] $hand] < 0.005}]
        }
    }
    set result
} -result {1 1 1 1}

# The kit's 0.35 um poly resistor is two heads of 188.2 / (weff - 0.0672 (0.69 - w) +
# 1.41) Ohm and a body of rs (l - 0.0592) / (weff - 0.0672 (0.69 - w)) Ohm, with weff =
# w - 0.056 = 0.294 um, so 0.27115 um under the body and 111.95 Ohm a head at 25 C. rs
# is 2000, 2300 and 1700 Ohm/sq and the heads are scaled by 1, 1.125 and 0.875 in the
# nominal, high and low res corners, and the heads take tc1 = -4.3e-4 and tc2 =
# -1.3e-5 from 25 C. The body's resistor holds v() in its expression, and ngspice
# drops its temperature coefficients, so it is taken at its 25 C value at every
# temperature. At L = 80 um, tt: 2 x 111.84 + 2000 x 79.9408 / 0.27115 = 589862 Ohm.
test devices-poly {the poly resistor against the kit's formula at 80 um, at tt, ss, ff and tt@85, within 1 %} -body {
    set body [expr {0.294 - 0.0672 * 0.34}]
    set result {}
    foreach {corner sheet scale temperature} {tt 2000 1.0 27 ss 2300 1.125 -40 ff 1700 0.875 85 tt@85 2000 1.0 85} {
        set rise [expr {$temperature - 25.0}]
        set head [expr {188.2 / ($body + 1.41) * $scale * (1 - 4.3e-4 * $rise - 1.3e-5 * $rise * $rise)}]
        set hand [expr {2 * $head + $sheet * (80 - 0.0592) / $body}]
        lappend result [expr {[share [cedryn::devices::poly [cedryn::devices::load $corner] 80] $hand] < 0.01}]
    }
    set result
} -result {1 1 1 1}

test devices-poly-short {a poly length just under the kit's least of 0.5 um fails, and 0.5 um is read} -body {
    list [refusal {cedryn::devices::poly $table 0.49}] [refusal {cedryn::devices::poly $table 0.5}] \
        [refusal {cedryn::devices::poly $table 5u}]
} -result {{sky130_fd_pr__res_xhigh_po_0p35 L = 0.49 um is under the kit's least drawn length of 0.5 um} ok {sky130_fd_pr__res_xhigh_po_0p35 L = 5u um is not a number}}

test devices-poly-corners {every table holds the poly resistor, with the body of its res corner} -body {
    lsort -unique [lmap corner $table_names {
        set table [cedryn::devices::load $corner]
        list [dict get $table res] [format %.5g [dict get $table poly length]]
    }]
} -result {{high 8482.3} {low 6269.5} {nom 7375.9}}

# FIT
test devices-fit-refused {a size the kit refuses fails the fit, naming the device and size, and writes no table} -setup {
    set folder [makeDirectory refused]
    set saved [list $cedryn::devices::widths $cedryn::devices::lengths]
    set cedryn::devices::widths {0.42 0.55}
    set cedryn::devices::lengths {2}
} -body {
    set target [file join $folder ff.tcl]
    set code [catch {cedryn::fit_devices ff -target $target -runs [file join $folder runs]} problem]
    list $code $problem [file exists $target]
} -cleanup {
    lassign $saved cedryn::devices::widths cedryn::devices::lengths
    removeDirectory refused
} -match glob -result {1 {sky130_fd_pr__pfet_01v8_lvt at W = 0.55 um, L = 2 um: ngspice in *vgs: *} 0}

test devices-fit-no-data {an ngspice that writes no data fails the fit, and no table is written} -setup {
    set folder [makeDirectory no_data]
    set path [makeFile "#!/bin/sh\necho 'Note: done'\nexit 0\n" ngspice $folder]
    file attributes $path -permissions 0755
    set saved $env(PATH)
    set env(PATH) $folder:$env(PATH)
} -body {
    set target [file join $folder tt.tcl]
    set code [catch {cedryn::fit_devices tt -target $target -runs [file join $folder runs]} problem]
    list $code $problem [file exists $target]
} -cleanup {
    set env(PATH) $saved
    removeDirectory no_data
} -match glob -result {1 {no ngspice data in *n_half.txt} 0}

test devices-cli {the command line takes one corner after --devices and refuses tt@27 before any run} -body {
    set command [file join $root bin cedryn]
    list [catch {exec tclsh $command fit --devices} problem] [string match {cedryn: usage: *} $problem] \
        [catch {exec tclsh $command fit --devices tt@27} problem] $problem \
        [file exists [file join $root build cedryn devices tt@27]]
} -result {1 1 1 {cedryn: corner tt is at 27 C already; use tt, not tt@27} 0}

# SECOND SIMULATIONS
# Off the grid the tables are read between bins of the kit, so the stage of
# tests/cases with every node device, the load and the latch inputs resized is held
# to 5 % against cap_run and charge_run on it at tt
test devices-off-grid {node capacitances of a resized stage within 5 % of a direct run at tt} -setup {
    set folder [makeDirectory off_grid]
} -body {
    set resized [cedryn::stage [file join $cases devices_resized_stage.spice]]
    set corner [cedryn::corner tt]
    set header [cedryn::header $corner]
    set vdd [dict get $corner vdd]
    set direct [cedryn::cap_run [file join $folder cap] $header $resized $vdd]
    dict set direct qb_charge [cedryn::charge_run [file join $folder charge] $header $resized $vdd]
    set nodes [cedryn::devices::nodes [cedryn::devices::load tt] $resized]
    set figures [dict create cg2 [list [dict get $nodes cg2 total] [dict get $direct cg2 total]] \
        cg1 [list [dict get $nodes cg1 total] [dict get $direct cg1 total]]]
    foreach drop [list 0.25 0.5 $vdd] {
        dict set figures "QB charge at $drop V" \
            [list [at_drop [dict get $nodes qb_charge] $drop] [at_drop [dict get $direct qb_charge] $drop]]
    }
    set printed {}
    set misses {}
    dict for {name pair} $figures {
        lassign $pair value expected
        lappend printed [format "%s %+.2f %%" $name [expr {100 * ($value / $expected - 1)}]]
        if {[share $value $expected] > 0.05} {lappend misses $name}
    }
    puts "# resized stage at tt, tables against a direct run: [join $printed {, }]"
    set misses
} -cleanup {
    removeDirectory off_grid
} -result {}

# The drain of an off nfet of 1/1 um with the layout's diffusion, ramped from 0 to VDD
# in 1 ns, takes the charge of the off and junction tables together. The junction is
# about half of it, so a table that lost it would miss by far more than 5 %.
test devices-junction-ramped {drain charge with drawn junctions within 5 % of a ramped transient at tt} -setup {
    set folder [makeDirectory junction_ramped]
} -body {
    set table [cedryn::devices::load tt]
    set vdd [dict get $table vdd]
    set width 1
    set area [expr {0.29 * $width}]
    set perimeter [expr {2 * ($width + 0.29)}]
    set circuit [list "XN d 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=$width l=1 ad=$area as=$area pd=$perimeter ps=$perimeter" \
        "VRAMP d 0 pwl(0 0 2e-9 0 3e-9 $vdd)"]
    set control [list "tran 10e-12 23e-9 0 10e-12" "meas tran charge integ i(vramp) from=2e-9 to=23e-9" \
        "meas tran start find i(vramp) at=2e-9" "meas tran end find i(vramp) at=23e-9" \
        "let taken = -(charge - (start + end) / 2 * 21e-9)" [cedryn::figure taken taken]]
    set ramped [dict get [cedryn::run [file join $folder ramp] "ramped drain" [cedryn::header [cedryn::corner tt]] \
        $circuit $control taken] taken]
    set off [lindex [dict get [cedryn::devices::drain $table nfet off $width 1] charge] end]
    set junction [lindex [dict get [cedryn::devices::drain $table nfet junction $width 1] charge] end]
    puts [format "# tt nfet 1/1 um drain to VDD: tables %.4g fC (junction %.4g fC), ramped %.4g fC" \
        [expr {($off + $junction) * 1e15}] [expr {$junction * 1e15}] [expr {$ramped * 1e15}]]
    list [expr {[share [expr {$off + $junction}] $ramped] < 0.05}] [expr {$junction > 0.3 * $ramped}]
} -cleanup {
    removeDirectory junction_ramped
} -result {1 1}

foreach devices_name [info globals] {
    if {$devices_name ni $devices_globals && $devices_name ne "devices_globals"} {unset ::$devices_name}
}
unset devices_name devices_globals
cleanupTests
