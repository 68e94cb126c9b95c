namespace eval netlist {
    # Kit devices a cell may hold, with their terminal counts
    variable kit sky130A
    variable devices {
        sky130_fd_pr__nfet_01v8_lvt 4
        sky130_fd_pr__pfet_01v8_lvt 4
        sky130_fd_pr__cap_mim_m3_1  2
    }
    variable min_length 0.35
}

# SPICE LINES
proc netlist::logical_lines {text} {
    set lines {}
    set number 0
    foreach raw [split $text \n] {
        incr number
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set cut [string first " \$" $line]
        if {$cut >= 0} {set line [string trimright [string range $line 0 $cut]]}
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "line $number: continuation with nothing before it"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }
    return $lines
}

# DEVICE LINES
proc netlist::parse_device {number line subckts} {
    variable devices
    variable kit
    variable min_length
    set words [regexp -all -inline {\S+} $line]
    set name [lindex $words 0]
    if {![regexp -nocase {^x} $name]} {
        error "line $number: $name is not a subcircuit instance; only kit devices and own cells may be placed"
    }
    set params {}
    set positional {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=([^=]+)$} $word -> key value]} {
                error "line $number: garbled parameter '$word' on $name"
            }
            # The kit's sizes are plain microns, so 420n would mean 420 fm
            if {![string is double -strict $value]} {
                error "line $number: parameter $key of $name is not a plain number of microns: $value"
            }
            set parsed [expr {double($value)}]
            dict set params [string tolower $key] $parsed
        } else {
            if {[dict size $params] > 0} {
                error "line $number: garbled line for $name, '$word' after its parameters"
            }
            lappend positional $word
        }
    }
    if {[llength $positional] < 2} {
        error "line $number: garbled line for $name, no nodes and model"
    }
    set model [lindex $positional end]
    set nodes [lrange $positional 0 end-1]

    if {[dict exists $subckts $model]} {
        set expected [llength [dict get $subckts $model]]
        if {[llength $nodes] != $expected} {
            error "line $number: $name has [llength $nodes] nodes, $model has $expected ports"
        }
        if {[dict size $params] > 0} {
            error "line $number: $name passes parameters to own cell $model; repeat the instance instead"
        }
        return [dict create name $name model $model nodes $nodes kind cell line $number]
    }
    if {![dict exists $devices $model]} {
        if {[string match sky130_fd_pr__* $model]} {
            error "line $number: $name uses $model, which is not one of the devices this project allows"
        }
        error "line $number: $name uses $model, which is not a device of the $kit kit on this machine"
    }
    set expected [dict get $devices $model]
    if {[llength $nodes] != $expected} {
        error "line $number: $name has [llength $nodes] nodes, $model needs $expected"
    }
    foreach key {w l} {
        if {![dict exists $params $key]} {
            error "line $number: $name has no $key"
        }
        if {[dict get $params $key] <= 0} {
            error "line $number: $name has $key = [dict get $params $key]"
        }
    }
    if {[dict exists $params m] || [dict exists $params mult] || [dict exists $params nf]} {
        error "line $number: $name sets m, mult or nf; draw each device as its own instance"
    }
    set kind [expr {$expected == 4 ? "mos" : "cap"}]
    if {$kind eq "mos" && [dict get $params l] < $min_length - 1e-9} {
        error "line $number: $name has l = [dict get $params l], below $min_length um"
    }
    return [dict create name $name model $model nodes $nodes kind $kind \
        w [dict get $params w] l [dict get $params l] line $number]
}

# SUBCIRCUITS
proc netlist::read {path {known {}}} {
    if {![file readable $path]} {
        error "netlist $path can't be read"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle

    set cells [dict create]
    set subckts [dict create]
    dict for {name cell} $known {dict set subckts $name [dict get $cell ports]}
    set current ""
    foreach entry [netlist::logical_lines $text] {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        switch -glob -- $keyword {
            .subckt {
                if {$current ne ""} {error "line $number: .subckt inside $current"}
                if {[llength $words] < 3} {error "line $number: garbled .subckt line"}
                set current [lindex $words 1]
                set ports [lrange $words 2 end]
                dict set cells $current [dict create ports $ports devices {}]
                dict set subckts $current $ports
            }
            .ends {
                if {$current eq ""} {error "line $number: .ends with no .subckt"}
                set current ""
            }
            .* {
                error "line $number: unexpected control line '$keyword' in a cell netlist"
            }
            default {
                if {$current eq ""} {error "line $number: device outside a .subckt"}
                set device [netlist::parse_device $number $line $subckts]
                set name [dict get $device name]
                foreach other [dict get $cells $current devices] {
                    if {[string equal -nocase [dict get $other name] $name]} {
                        error "line $number: $name appears twice in $current"
                    }
                }
                dict with cells $current {lappend devices $device}
            }
        }
    }
    if {$current ne ""} {error "netlist $path ends inside .subckt $current"}
    if {[dict size $cells] == 0} {error "netlist $path holds no .subckt"}
    return $cells
}

proc netlist::device {cells cell name} {
    if {![dict exists $cells $cell]} {error "no cell $cell in the netlist"}
    foreach device [dict get $cells $cell devices] {
        if {[dict get $device name] eq $name} {return $device}
    }
    error "cell $cell has no device $name"
}
