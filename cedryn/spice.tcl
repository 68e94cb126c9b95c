package require Tcl 8.6

namespace eval cedryn {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable limits signoff/thyristor_ring.limits.toml
    variable processes {tt ss ff sf fs}
    variable levels {high low}
    namespace export read_data ngspice devices role

    # Cedryn's own wiring estimate, a wire load per device terminal on the node. The
    # first extraction of the stage put 8.3 fF on QB over its five terminals. OUT and
    # OUTB count the inputs of the next stage too.
    variable wire_per_terminal 1.6e-15
    variable terminals {qb 5 q 5 out 10 outb 9}

    # Each role of half A is a device type, its gate and the two nets of its channel,
    # in either order because extraction may swap drain and source.
    variable roles {
        mrn {nfet rn_a {q_a VSS} "reset NMOS"}
        mrp {pfet IN {qb_a VDD} "reset PMOS"}
        m2 {pfet qb_a {q_a VDD} "main PMOS M2"}
        m1 {nfet q_a {qb_a VSS} "main NMOS M1"}
        men {nfet IN {qb_a s_a} "sink enable NMOS"}
        mcs {nfet BN {s_a VSS} "sink mirror NMOS"}
        invn {nfet IN {rn_a VSS} "inverter NMOS"}
        invp {pfet IN {rn_a VDD} "inverter PMOS"}
    }
}

source [file join $cedryn::root layout netlist.tcl]

proc cedryn::wiring {node} {
    variable wire_per_terminal
    variable terminals
    return [expr {$wire_per_terminal * [dict get $terminals $node]}]
}

# TOML TABLES
# Line numbers and trimmed lines inside the [[table]] blocks of a TOML file, with an
# empty line where each block starts. Comments, blank lines and other tables are
# passed over.
proc cedryn::table_lines {path table} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines {}
    set inside 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[string index $line 0] eq "\["} {
            set inside [expr {$line eq "\[\[$table\]\]"}]
            if {$inside} {lappend lines $number ""}
            continue
        }
        if {$inside} {lappend lines $number $line}
    }
    return $lines
}

# CORNER TABLE
# The [[corner]] blocks of the locked TOML table. Other tables are passed over, and
# a line inside a corner block that is not a known key with a plain value fails.
proc cedryn::corners {{path ""}} {
    variable root
    variable limits
    variable processes
    variable levels
    if {$path eq ""} {set path [file join $root $limits]}
    if {![file readable $path]} {error "corner table $path can't be read"}
    set blocks {}
    foreach {number line} [cedryn::table_lines $path corner] {
        if {$line eq ""} {
            lappend blocks [dict create line $number]
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*("[^"]*"|[^\s#"]+)\s*(#.*)?$} $line -> key value]} {
            error "$path line $number: not a corner key with a plain value: $line"
        }
        if {$key ni {name process vdd temp res cap}} {
            error "$path line $number: corner key $key is not one that cedryn knows"
        }
        set quoted [expr {[string index $value 0] eq "\""}]
        if {$quoted} {set value [string range $value 1 end-1]}
        if {$key in {vdd temp}} {
            if {$quoted || ![string is double -strict $value]} {
                error "$path line $number: $key is not a number: $value"
            }
        } elseif {!$quoted} {
            error "$path line $number: $key is not a quoted string: $value"
        }
        set block [lindex $blocks end]
        if {[dict exists $block $key]} {error "$path line $number: $key given twice in one corner"}
        dict set block $key $value
        lset blocks end $block
    }

    set corners [dict create]
    foreach block $blocks {
        set where "$path line [dict get $block line]"
        foreach key {name process vdd temp} {
            if {![dict exists $block $key]} {error "$where: a corner without $key"}
        }
        set name [dict get $block name]
        if {[dict get $block process] ni $processes} {
            error "$where: corner $name has process [dict get $block process], not one of [join $processes {, }]"
        }
        foreach key {res cap} {
            if {![dict exists $block $key]} {
                dict set block $key nom
            } elseif {[dict get $block $key] ni $levels} {
                error "$where: corner $name has $key [dict get $block $key], not high or low"
            }
        }
        if {[dict exists $corners $name]} {error "$where: corner $name appears twice"}
        dict unset block line
        dict set corners $name $block
    }
    if {[dict size $corners] == 0} {error "$path holds no \[\[corner\]\] block"}
    return $corners
}

# NAME@T is corner NAME with its temperature moved to T C. T must be written as a
# plain decimal and differ from the corner's own temperature, so that each fit file
# has one name.
proc cedryn::corner {name {path ""}} {
    set corners [cedryn::corners $path]
    set base $name
    set moved [regexp {^([^@]*)@(.*)$} $name -> base temperature]
    if {![dict exists $corners $base]} {
        error "no corner $base in the corner table; it holds [join [dict keys $corners] {, }]"
    }
    set corner [dict get $corners $base]
    if {!$moved} {return $corner}

    if {![string is double -strict $temperature] || [string match -nocase *nan* $temperature]
            || [string match -nocase *inf* $temperature]} {
        error "temperature '$temperature' of corner $name is not a number"
    }
    set own [dict get $corner temp]
    if {$temperature == $own} {
        error "corner $base is at $own C already; use $base, not $name"
    }
    set plain [format %.10g $temperature]
    if {$plain ne $temperature} {
        error "temperature '$temperature' of corner $name must be written $plain; use $base@$plain"
    }
    return [dict replace $corner name $name temp $temperature]
}

# MODEL HEADER
# The lines signoff puts before a deck at a corner. The kit names the typical
# res-and-cap file "typical" where its parameter files say "nom".
proc cedryn::kit {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set; it must name the folder that holds sky130A"
    }
    set combined [file join $env(PDK_ROOT) sky130A libs.tech combined]
    if {![file isdirectory $combined]} {
        error "no sky130A kit under PDK_ROOT ($env(PDK_ROOT)): $combined is missing"
    }
    return $combined
}

proc cedryn::header {corner} {
    set combined [cedryn::kit]
    set process [dict get $corner process]
    set res [dict get $corner res]
    set cap [dict get $corner cap]
    set rescap [string map {nom typical} "res_${res}__cap_$cap"]
    set files [list \
        continuous/parameters_fet_$process.spice \
        continuous/parameters_res_$res.spice \
        continuous/parameters_cap_$cap.spice]
    foreach part {global fet bjt diodes resistors capacitors} {
        lappend files continuous/models_$part.spice
    }
    lappend files corners/$process.spice corners/$process/specialized_cells.spice \
        rescap/$rescap.spice rescap/${rescap}__lin.spice

    set lines [list "* [dict get $corner name]"]
    foreach switch {MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1} {
        lappend lines ".param $switch"
    }
    foreach file $files {
        set path [file join $combined $file]
        if {![file readable $path]} {
            error "the sky130A kit has no $file for corner [dict get $corner name]"
        }
        lappend lines ".include $path"
    }
    lappend lines ".option seed=1" ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
    return [join $lines \n]
}

# NGSPICE RUNS
proc cedryn::ngspice {folder} {
    set previous [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.sp >& run.log}]
    cd $previous
    return $status
}

proc cedryn::check_log {folder status} {
    set log [file join $folder run.log]
    if {![file readable $log]} {error "ngspice in $folder left no log"}
    set handle [open $log]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|\maborted\M|timestep too small|singular matrix} $line]} {
            error "ngspice in $folder: [string trim $line]"
        }
    }
    if {$status} {error "ngspice in $folder exited with an error; see its run.log"}
    return $text
}

# wrdata with wr_singlescale and wr_vecnames: one line of names, then one row of numbers
# a point of the scale, which is time for a transient and v-sweep for a dc sweep
proc cedryn::read_data {path names {scale time}} {
    if {![file readable $path]} {
        error "no ngspice data in $path"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $header 0] ne $scale} {
        error "$path: first line is not a header of vector names"
    }
    set columns {}
    foreach name $names {
        set index [lsearch -exact $header $name]
        if {$index < 0} {error "$path: no vector $name"}
        lappend columns $index
    }
    set data [dict create $scale {}]
    foreach name $names {dict set data $name {}}
    set number 1
    set last -Inf
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $header]} {
            error "$path line $number: [llength $fields] fields, the header has [llength $header]"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field]
                    || [string match -nocase *inf* $field]} {
                error "$path line $number: '$field' is not a number"
            }
        }
        set point [lindex $fields 0]
        if {$point < $last} {error "$path line $number: $scale runs backwards"}
        set last $point
        dict lappend data $scale $point
        foreach name $names index $columns {
            dict lappend data $name [lindex $fields $index]
        }
    }
    if {[llength [dict get $data $scale]] < 2} {
        error "$path: fewer than two $scale points"
    }
    return $data
}

# Figures a deck writes to results.txt, one "name = number" a line. Every line must
# parse and every name must be there.
proc cedryn::read_results {folder names} {
    set path [file join $folder results.txt]
    if {![file readable $path]} {error "ngspice in $folder wrote no results.txt"}
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set results [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value] || ![string is double -strict $value]
                || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "ngspice in $folder: results.txt line $number is not 'name = number': [string trim $line]"
        }
        if {[dict exists $results $name]} {
            error "ngspice in $folder: results.txt gives $name twice"
        }
        dict set results $name $value
    }
    foreach name $names {
        if {![dict exists $results $name]} {error "ngspice in $folder gave no $name"}
    }
    return $results
}

# One deck in its own folder: title, model header, circuit lines, then a control
# block on one thread. Figures go to results.txt through "echo ... >> results.txt",
# and a run that names none leaves its data in files of its own.
proc cedryn::run {folder title header circuit control names} {
    file delete -force $folder
    file mkdir $folder
    set deck [list $title $header {*}$circuit .control "set num_threads=1" {*}$control .endc .end]
    set handle [open [file join $folder deck.sp] w]
    puts $handle [join $deck \n]
    close $handle
    cedryn::check_log $folder [cedryn::ngspice $folder]
    if {[llength $names] == 0} {return {}}
    return [cedryn::read_results $folder $names]
}

# Echo line for a figure of a control block
proc cedryn::figure {name vector} {
    return "echo \"$name = \$&$vector\" >> results.txt"
}

# DEVICES OF THE STAGE
# Extracted and schematic netlists alike: kit MOS devices of the cell, by their
# terminals and sizes. Capacitors and other elements are left alone.
proc cedryn::devices {path {cell thyristor_stage}} {
    if {![file readable $path]} {error "netlist $path can't be read"}
    set handle [open $path]
    set text [read $handle]
    close $handle

    set devices {}
    set inside 0
    set found 0
    foreach entry [netlist::logical_lines $text] {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            set inside [string equal -nocase [lindex $words 1] $cell]
            if {$inside} {set found 1}
            continue
        }
        if {$keyword eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![string match x* $keyword]} continue

        set name [lindex $words 0]
        set positional {}
        set params {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                lappend params [string tolower $key] $value
            } elseif {[llength $params] > 0} {
                error "line $number: garbled line for $name, '$word' after its parameters"
            } else {
                lappend positional $word
            }
        }
        set model [lindex $positional end]
        if {[string match -nocase *nfet* $model]} {
            set type nfet
        } elseif {[string match -nocase *pfet* $model]} {
            set type pfet
        } else {
            continue
        }
        set nodes [lrange $positional 0 end-1]
        if {[llength $nodes] != 4} {
            error "line $number: $name has [llength $nodes] nodes, a MOS device has 4"
        }
        foreach key {w l} {
            if {![dict exists $params $key]} {error "line $number: $name has no $key"}
            set value [dict get $params $key]
            if {![string is double -strict $value] || $value <= 0} {
                error "line $number: $key of $name is not a plain number of microns: $value"
            }
        }
        set width [expr {double([dict get $params w])}]
        set length [expr {double([dict get $params l])}]
        lappend devices [dict create name $name type $type nodes $nodes model $model \
            params $params w $width l $length line $number]
    }
    if {!$found} {error "netlist $path holds no .subckt $cell"}
    return $devices
}

proc cedryn::role {devices role} {
    variable roles
    lassign [dict get $roles $role] type gate ends what
    set channel [lsort [string tolower $ends]]
    set matches {}
    foreach device $devices {
        lassign [dict get $device nodes] drain device_gate source
        if {[dict get $device type] ne $type || ![string equal -nocase $device_gate $gate]} continue
        if {[lsort [string tolower [list $drain $source]]] eq $channel} {
            lappend matches $device
        }
    }
    set where "$type with gate $gate between [join $ends { and }]"
    if {[llength $matches] == 0} {
        error "no $what of half A in the netlist: no $where"
    }
    if {[llength $matches] > 1} {
        set names {}
        foreach device $matches {lappend names [dict get $device name]}
        error "the $what of half A is ambiguous: [join $names {, }] are each a $where"
    }
    return [lindex $matches 0]
}
