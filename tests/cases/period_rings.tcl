# Writes the ring waveforms of the MRP period tests: period_running.data, a ring of
# four stages with one front and a period of 600 ns, period_slow.data, the same ring
# at 1300 ns, slower than the expected delay at Ictrl,max, and period_dead.data, a
# ring whose outputs never leave their rails. All run to 8 us, past the stop time of
# a ring run at Ictrl,max. Run with tclsh from this folder.
set vdd 0.9
set stop 8e-6
set header "time v(xdut.o1) v(xdut.o2) v(xdut.o3) v(xdut.o4) i(vdd) i(vsense)"

proc level {edges time vdd} {
    set value 0.0
    foreach {at sense} $edges {
        if {$time >= $at + 1e-9} {
            set value [expr {$sense > 0 ? $vdd : 0.0}]
        } elseif {$time > $at} {
            set share [expr {($time - $at) / 1e-9}]
            set value [expr {$sense > 0 ? $share * $vdd : (1 - $share) * $vdd}]
        }
    }
    return $value
}

proc write {name lines} {
    set handle [open $name w]
    puts $handle [join $lines \n]
    close $handle
}

# RUNNING RINGS
proc running {name period stop vdd header} {
    set delay [expr {$period / 8}]
    set stages {}
    foreach stage {0 1 2 3} {
        set edges {}
        for {set start 500e-9} {$start < $stop} {set start [expr {$start + $period}]} {
            lappend edges [expr {$start + $stage * $delay}] 1 [expr {$start + ($stage + 4) * $delay}] -1
        }
        lappend stages $edges
    }
    set times {0.0}
    foreach edges $stages {
        foreach {at sense} $edges {lappend times $at [expr {$at + 1e-9}]}
    }
    lappend times $stop
    set lines [list $header]
    foreach time [lsort -real -unique $times] {
        set row [list [format %.12g $time]]
        foreach edges $stages {lappend row [format %.6g [level $edges $time $vdd]]}
        lappend row -2e-06 1e-06
        lappend lines [join $row]
    }
    write $name $lines
}

running period_running.data 600e-9 $stop $vdd $header
running period_slow.data 1300e-9 $stop $vdd $header

# DEAD RING
set lines [list $header]
foreach time [list 0.0 1e-6 4e-6 $stop] {
    lappend lines "[format %.12g $time] $vdd 0 $vdd 0 -1e-07 1e-06"
}
write period_dead.data $lines
