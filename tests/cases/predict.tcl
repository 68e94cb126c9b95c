lassign $argv command corner
if {$command ne "predict"} {
    puts stderr "unknown command $command"
    exit 2
}
if {$corner ne "tt"} {
    puts stderr "no fit for corner $corner"
    exit 1
}

puts "# stand-in prediction at $corner"
puts "# run from [pwd]"
puts "ictrl_a t_lin_s t_sat_s tail_s delay_s"
foreach current [lrange $argv 2 end] {
    set t_lin [expr {28e-15 / $current}]
    set t_sat [expr {pow(1e-36 / ($current * $current), 1.0 / 3)}]
    set tail 6e-9
    puts [format "%.3g %.6g %.6g %.6g %.6g" $current $t_lin $t_sat $tail [expr {$t_lin + $t_sat + $tail}]]
}
