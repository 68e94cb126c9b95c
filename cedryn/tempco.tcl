namespace eval cedryn {
    variable temperatures {-40 0 27 60 85}   ;# points of tempco.ppm_per_c, C
    variable reference_temperature 27
}

# DELAY SLOPE OVER TEMPERATURE
# delays holds temperature -> delay, one at each point of the row. Each slope runs
# between neighbouring points, in ppm of the delay at the reference temperature per
# degree, and keeps its sign. The figure is the largest magnitude among them.
proc cedryn::tempco {delays} {
    variable temperatures
    variable reference_temperature
    set points [dict create]
    dict for {temperature delay} $delays {
        if {![string is double -strict $temperature]} {
            error "temperature '$temperature' is not a number"
        }
        dict set points [expr {double($temperature)}] $delay
    }
    foreach temperature $temperatures {
        set key [expr {double($temperature)}]
        if {![dict exists $points $key]} {error "no delay at $temperature C"}
        set delay [dict get $points $key]
        if {![string is double -strict $delay] || [string match -nocase *nan* $delay]
                || [string match -nocase *inf* $delay] || $delay <= 0} {
            error "the delay at $temperature C is not a positive number: '$delay'"
        }
    }
    if {[dict size $points] != [llength $temperatures]} {
        error "delays at [join [dict keys $delays] {, }] C, where the row takes [join $temperatures {, }] C"
    }

    set reference [dict get $points [expr {double($reference_temperature)}]]
    set slopes {}
    set figure -1.0
    set where {}
    foreach from [lrange $temperatures 0 end-1] to [lrange $temperatures 1 end] {
        set rise [expr {[dict get $points [expr {double($to)}]] - [dict get $points [expr {double($from)}]]}]
        set slope [expr {1e6 * $rise / ($to - $from) / $reference}]
        lappend slopes [list $from $to $slope]
        if {abs($slope) > $figure} {
            set figure [expr {abs($slope)}]
            set where [list $from $to]
        }
    }
    return [dict create slopes $slopes ppm_per_c $figure between $where]
}
