# Writes yield_slow.data: OUT and OUTB of a ring 1.5 times slower than the expected
# delay at 8 nA, whose half period is 1.5 x 4 x 5.045 us = 30.27 us, with edges of
# 40 ns, a first rise at 80.70 us and a constant current. Run: tclsh tests/cases/yield_slow.tcl
set here [file dirname [file normalize [info script]]]
set vdd 0.9
set half 30.27e-6
set edge 40e-9
set first 80.70e-6
set rows [list [list 0 0 $vdd]]
set level 0
for {set k 0} {$k < 10} {incr k} {
    set at [expr {$first + $k * $half}]
    lappend rows [list $at $level [expr {$vdd - $level}]]
    set level [expr {$vdd - $level}]
    lappend rows [list [expr {$at + $edge}] $level [expr {$vdd - $level}]]
}
lappend rows [list 358.195e-6 $level [expr {$vdd - $level}]]
set handle [open [file join $here yield_slow.data] w]
puts $handle [format "%-20s%-20s%-20s%-20s%-20s" time v(out) v(outb) i(vdd) i(vsense)]
foreach row $rows {
    lassign $row time out outb
    puts $handle [format " %.12e %.12e %.12e %.12e %.12e" $time $out $outb -3e-8 [expr {8e-9 * 2 / 3.0}]]
}
close $handle
