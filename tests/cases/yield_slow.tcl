# Writes yield_slow.data: OUT and OUTB of a ring 1.5 times slower than the expected
# delay at 8 nA, whose half period is 1.5 x 4 x 6.295 us = 37.77 us, with edges of
# 40 ns, a first rise two half periods after the release at 4 x 6.295 = 25.18 us, at
# 100.72 us, and a constant current. Run: tclsh tests/cases/yield_slow.tcl
set here [file dirname [file normalize [info script]]]
set vdd 0.9
set half 37.77e-6
set edge 40e-9
set first 100.72e-6
set rows [list [list 0 0 $vdd]]
set level 0
for {set k 0} {$k < 10} {incr k} {
    set at [expr {$first + $k * $half}]
    lappend rows [list $at $level [expr {$vdd - $level}]]
    set level [expr {$vdd - $level}]
    lappend rows [list [expr {$at + $edge}] $level [expr {$vdd - $level}]]
}
lappend rows [list 446.945e-6 $level [expr {$vdd - $level}]]
set handle [open [file join $here yield_slow.data] w]
puts $handle [format "%-20s%-20s%-20s%-20s%-20s" time v(out) v(outb) i(vdd) i(vsense)]
foreach row $rows {
    lassign $row time out outb
    puts $handle [format " %.12e %.12e %.12e %.12e %.12e" $time $out $outb -3e-8 [expr {8e-9 * 2 / 3.0}]]
}
close $handle
