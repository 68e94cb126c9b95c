namespace eval draw {
    variable grid 0.005
    variable stub 0.26        ;# met2 stub and met1 track width
    variable pitch 0.50       ;# track pitch, also the least distance between stubs of two nets
    variable reach 0.16       ;# metal past a via centre, covers the one-direction enclosure
    variable via_pitch 0.32   ;# via1 of 0.26 um and Magic's 0.06 um between them (via.2)
    variable pins {}          ;# net -> list of {x y side}
    variable dry 0            ;# record shapes only, with no Magic
    variable shapes {}        ;# {what x1 y1 x2 y2} in grid units, paint and cell extents
    variable labels {}        ;# port -> {x1 y1 x2 y2} in um
}

# A plan starts with no pins and no shapes, and either draws in Magic or only records
proc draw::start {mode} {
    variable dry
    variable shapes
    variable labels
    variable pins
    if {$mode ni {magic dry}} {error "draw mode $mode is neither magic nor dry"}
    set dry [expr {$mode eq "dry"}]
    set shapes {}
    set labels {}
    set pins {}
}

# Pins that a script adds, from a dry run that leaves the plan as it was
proc draw::probe {script} {
    variable dry
    variable shapes
    variable labels
    variable pins
    set saved [list $dry $shapes $labels $pins]
    set dry 1
    set shapes {}
    set pins {}
    try {
        uplevel 1 $script
        set probed $pins
    } finally {
        lassign $saved dry shapes labels pins
    }
    return $probed
}

# GEOMETRY
proc draw::i {value} {
    variable grid
    return "[expr {round($value / $grid)}]i"
}

proc draw::rect {layer x1 y1 x2 y2} {
    variable dry
    set corners [draw::record $layer $x1 $y1 $x2 $y2]
    if {$dry} {return $corners}
    box {*}[lmap corner $corners {string cat $corner i}]
    paint $layer
    return $corners
}

# SHAPES
# Every painted box and every cell's extent, on the grid as Magic draws them.
# Comparisons stand in for min() and max(), which cost ten times as much in a dry run.
proc draw::record {what x1 y1 x2 y2} {
    variable grid
    variable shapes
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    set corners [list [expr {round($x1 / $grid)}] [expr {round($y1 / $grid)}] \
        [expr {round($x2 / $grid)}] [expr {round($y2 / $grid)}]]
    lappend shapes [list $what {*}$corners]
    return $corners
}

# Magic's selection cuts paint at the box edge, so a shape across it fails
proc draw::move_down {x1 y1 x2 y2 distance} {
    variable dry
    variable grid
    variable shapes
    if {!$dry} {
        select clear
        box [draw::i $x1] [draw::i $y1] [draw::i $x2] [draw::i $y2]
        select area
        move s [draw::i $distance]
        select clear
    }
    lassign [list [expr {round($x1 / $grid)}] [expr {round($y1 / $grid)}] \
        [expr {round($x2 / $grid)}] [expr {round($y2 / $grid)}]] low_x low_y high_x high_y
    set step [expr {round($distance / $grid)}]
    set moved {}
    foreach shape $shapes {
        lassign $shape what sx1 sy1 sx2 sy2
        if {$sx1 >= $low_x && $sx2 <= $high_x && $sy1 >= $low_y && $sy2 <= $high_y} {
            set shape [list $what $sx1 [expr {$sy1 - $step}] $sx2 [expr {$sy2 - $step}]]
        } elseif {$sx1 < $high_x && $sx2 > $low_x && $sy1 < $high_y && $sy2 > $low_y} {
            error "$what crosses the edge of the moved box"
        }
        lappend moved $shape
    }
    set shapes $moved
}

# Bounding box of every shape so far, in um
proc draw::bounds {} {
    variable grid
    variable shapes
    if {[llength $shapes] == 0} {error "no shapes drawn"}
    lassign [lindex $shapes 0] what low_x low_y high_x high_y
    foreach shape $shapes {
        lassign $shape what x1 y1 x2 y2
        if {$x1 < $low_x} {set low_x $x1}
        if {$y1 < $low_y} {set low_y $y1}
        if {$x2 > $high_x} {set high_x $x2}
        if {$y2 > $high_y} {set high_y $y2}
    }
    lmap value [list $low_x $low_y $high_x $high_y] {expr {$value * $grid}}
}

proc draw::square {layer x y size} {
    set half [expr {$size / 2.0}]
    draw::rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Via1 between a met1 shape and a met2 stub, both already long enough on one axis
proc draw::via1 {x y} {
    draw::square via1 $x $y 0.26
}

proc draw::via2 {x y} {
    draw::rect met2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    draw::square met3 $x $y 0.5
    draw::square via2 $x $y 0.28
}

proc draw::via3 {x y} {
    draw::square met3 $x $y 0.5
    draw::square met4 $x $y 0.5
    draw::square via3 $x $y 0.32
}

# DEVICES
# The generator draws gate length along x, with source and drain stripes on met1
# at either side, gate pads on met1 and a guard ring of its own on li.
# Where two guard rings abut, only the taller device keeps its tap contacts on the
# shared side, because two columns of contacts at different pitches break licon.2.
proc draw::footprint {device row} {
    set width [expr {[dict get $device l] + 1.43}]
    set height [expr {[dict get $device w] + ($row eq "n" ? 1.26 : 1.31)}]
    return [list $width $height]
}

# The drawn cell reaches past its footprint by the guard ring's p+ implant (nfet, 0.21 um)
# or by its n-well (pfet, 0.265 um) on every side. The GDS of the generator's cells at
# several W and L under Magic gave these, whatever the contacts on the ring.
proc draw::extent {device row} {
    lassign [draw::footprint $device $row] width height
    set margin [expr {[string match *pfet* [dict get $device model]] ? 0.265 : 0.21}]
    return [list [expr {-$margin}] [expr {-$margin}] [expr {$width + $margin}] [expr {$height + $margin}]]
}

proc draw::device {device x y row left_contacts right_contacts} {
    variable dry
    set model [dict get $device model]
    set w [dict get $device w]
    set l [dict get $device l]
    set options [list viagb 0 viagt 0 glc $left_contacts grc $right_contacts]
    if {$row eq "n"} {
        lappend options topc 1 botc 0
    } else {
        lappend options topc 0 botc 1
    }
    if {!$dry} {
        set cell [magic::gencell_makecell sky130::$model w $w l $l nf 1 m 1 guard 1 {*}$options]
        box [draw::i $x] [draw::i $y] [draw::i $x] [draw::i $y]
        getcell $cell
        identify [dict get $device name]
    }
    lassign [draw::extent $device $row] x1 y1 x2 y2
    draw::record [dict get $device name] [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]
    lassign [draw::footprint $device $row] width height
    if {$row eq "n"} {
        set diff_low [expr {$y + 0.475}]
        set gate_y [expr {$y + 0.475 + $w + 0.275}]
    } else {
        set diff_low [expr {$y + 0.835}]
        set gate_y [expr {$y + 0.515}]
    }
    return [dict create x $x y $y width $width height $height diff_low $diff_low \
        diff_high [expr {$diff_low + $w}] gate_y $gate_y \
        left [expr {$x + 0.57}] right [expr {$x + $width - 0.57}] \
        centre [expr {$x + $width / 2.0}] pad_left [expr {$x + 0.735}] \
        pad_right [expr {$x + $width - 0.735}]]
}

proc draw::add_pin {net x y side} {
    variable pins
    dict lappend pins $net [list $x $y $side]
}

# A row of devices placed side by side from x0, bottom-aligned (n) or top-aligned (p).
# Each entry is {instance left_net right_net}. A stripe on a supply goes to the rail, a
# stripe that shares its net with the neighbouring stripe is bridged, and any other gets a stub.
proc draw::row {cells cell row x0 y_edge entries supplies} {
    set widths {}
    foreach entry $entries {
        lappend widths [dict get [netlist::device $cells $cell [lindex $entry 0]] w]
    }
    set x $x0
    set placed {}
    set index 0
    foreach entry $entries {
        lassign $entry name left right
        set device [netlist::device $cells $cell $name]
        lassign [dict get $device nodes] drain gate source
        if {[lsort [list $drain $source]] ne [lsort [list $left $right]]} {
            error "$name: layout stripes $left/$right differ from netlist drain/source $drain/$source"
        }
        set w [dict get $device w]
        if {$row eq "n"} {
            set y $y_edge
        } else {
            set y [expr {$y_edge - [lindex [draw::footprint $device p] 1]}]
        }
        set left_contacts [expr {$index == 0 || [lindex $widths $index-1] < $w}]
        set right_contacts [expr {$index == [llength $entries] - 1 || [lindex $widths $index+1] <= $w}]
        set geometry [draw::device $device $x $y $row $left_contacts $right_contacts]
        incr index
        dict set geometry name $name
        dict set geometry gate $gate
        dict set geometry left_net $left
        dict set geometry right_net $right
        lappend placed $geometry
        set x [expr {$x + [dict get $geometry width]}]
    }

    # Stripes: rail, bridge or stub
    set count [llength $placed]
    for {set k 0} {$k < $count} {incr k} {
        set geometry [lindex $placed $k]
        set stubbed {}
        foreach side {left right} {
            set net [dict get $geometry ${side}_net]
            set stripe_x [dict get $geometry $side]
            if {$net in $supplies} {
                if {$row eq "n"} {
                    draw::rect met1 [expr {$stripe_x - 0.115}] $y_edge \
                        [expr {$stripe_x + 0.115}] [expr {[dict get $geometry diff_low] + 0.1}]
                } else {
                    draw::rect met1 [expr {$stripe_x - 0.115}] [expr {[dict get $geometry diff_high] - 0.1}] \
                        [expr {$stripe_x + 0.115}] $y_edge
                }
                continue
            }
            set neighbour [expr {$side eq "left" ? $k - 1 : $k + 1}]
            set other [expr {$side eq "left" ? "right" : "left"}]
            if {$neighbour >= 0 && $neighbour < $count
                    && [dict get [lindex $placed $neighbour] ${other}_net] eq $net} {
                if {$side eq "right"} {
                    set next [lindex $placed $neighbour]
                    set low [expr {max([dict get $geometry diff_low], [dict get $next diff_low])}]
                    set high [expr {min([dict get $geometry diff_high], [dict get $next diff_high])}]
                    set middle [expr {($low + $high) / 2.0}]
                    draw::rect met1 [expr {$stripe_x - 0.115}] [expr {$middle - 0.115}] \
                        [expr {[dict get $next left] + 0.115}] [expr {$middle + 0.115}]
                }
                # A bridged pair needs one stub from its left device, and none when
                # the pair holds every terminal of its net
                if {$side eq "left" || [draw::terminals $cells $cell $net] == 2} continue
            }
            set middle [expr {([dict get $geometry diff_low] + [dict get $geometry diff_high]) / 2.0}]
            draw::rect met1 [expr {$stripe_x - 0.13}] [expr {$middle - 0.16}] \
                [expr {$stripe_x + 0.13}] [expr {$middle + 0.16}]
            draw::via1 $stripe_x $middle
            draw::add_pin $net $stripe_x $middle $row
            lappend stubbed $side
        }

        # Gate via, moved off-centre away from a stubbed stripe
        set gate_y [dict get $geometry gate_y]
        if {[llength $stubbed] == 2} {
            error "[dict get $geometry name]: both stripes and the gate need stubs"
        } elseif {$stubbed eq "right"} {
            set gate_x [dict get $geometry left]
            draw::rect met1 [expr {$gate_x - 0.16}] [expr {$gate_y - 0.13}] \
                [expr {[dict get $geometry pad_left] + 0.05}] [expr {$gate_y + 0.13}]
        } elseif {$stubbed eq "left"} {
            set gate_x [dict get $geometry right]
            draw::rect met1 [expr {[dict get $geometry pad_right] - 0.05}] [expr {$gate_y - 0.13}] \
                [expr {$gate_x + 0.16}] [expr {$gate_y + 0.13}]
        } else {
            set gate_x [dict get $geometry centre]
            draw::rect met1 [expr {$gate_x - 0.16}] [expr {$gate_y - 0.13}] \
                [expr {$gate_x + 0.16}] [expr {$gate_y + 0.13}]
        }
        draw::via1 $gate_x $gate_y
        draw::add_pin [dict get $geometry gate] $gate_x $gate_y $row
    }

    # Guard rings to the rail, by contacts on their outer side
    for {set contact [expr {$x0 + 0.3}]} {$contact < $x - 0.3} {set contact [expr {$contact + 0.5}]} {
        draw::square mcon $contact $y_edge 0.17
    }
    return $placed
}

# Device terminals on a net, bulk aside, counting a port as one more
proc draw::terminals {cells cell net} {
    set count [expr {$net in [dict get $cells $cell ports] ? 1 : 0}]
    foreach device [dict get $cells $cell devices] {
        set nodes [dict get $device nodes]
        if {[dict get $device kind] eq "mos"} {set nodes [lrange $nodes 0 2]}
        foreach node $nodes {if {$node eq $net} {incr count}}
    }
    return $count
}

# CHANNEL
# A p-side stub comes down to its track and an n-side stub comes up to its own, so where
# the two lie closer than a pitch the p-side net must take the higher track. Returns
# lower net -> the nets that must lie above it.
proc draw::above {pins} {
    variable pitch
    set above [dict create]
    set p_side {}
    set n_side {}
    dict for {net list} $pins {
        dict set above $net {}
        foreach pin $list {
            lassign $pin x y side
            if {$side eq "p"} {lappend p_side $net $x} else {lappend n_side $net $x}
        }
    }
    foreach {upper x} $p_side {
        foreach {lower other} $n_side {
            if {$lower ne $upper && abs($other - $x) < $pitch - 1e-6} {
                dict lappend above $lower $upper
            }
        }
    }
    dict map {lower uppers} $above {lsort -unique $uppers}
}

# Nets of pins, bottom nets aside, whose vertical constraints form a cycle; none when
# the channel can be routed without a dogleg
proc draw::cycle {pins {bottom {}}} {
    set above [draw::above $pins]
    set left {}
    dict for {net uppers} $above {
        if {$net ni $bottom} {dict set left $net $uppers}
    }
    while {1} {
        set free {}
        dict for {net uppers} $left {
            set ready 1
            foreach upper $uppers {
                if {[dict exists $left $upper]} {set ready 0; break}
            }
            if {$ready} {lappend free $net}
        }
        if {[llength $free] == 0} break
        foreach net $free {dict unset left $net}
    }
    return [lsort [dict keys $left]]
}

# Left-edge track assignment with the vertical constraints of draw::above. A cycle is an
# error, never a dogleg. Nets listed in bottom take one track each under all others, in the
# order given, and no two nets listed in apart share a track.
proc draw::assign_tracks {spans {bottom {}} {apart {}}} {
    variable pins
    variable pitch
    set nets [dict keys $pins]
    set above [draw::above $pins]

    if {[llength [lsort -unique $bottom]] != [llength $bottom]} {
        error "channel: bottom nets $bottom repeat a net"
    }
    foreach net $bottom {
        if {$net ni $nets} {error "channel: bottom net $net has no pins"}
    }
    set ordered [lsort -command [list draw::compare_spans $spans] $nets]
    set track_of [dict create]
    set track 0
    while {[dict size $track_of] < [llength $nets] - [llength $bottom]} {
        set end -1e9
        set taken {}
        set apart_taken 0
        foreach net $ordered {
            if {[dict exists $track_of $net] || $net in $bottom} continue
            if {$apart_taken && $net in $apart} continue
            set ready 1
            foreach upper [dict get $above $net] {
                if {![dict exists $track_of $upper] && $upper ni $bottom} {set ready 0; break}
            }
            if {!$ready} continue
            lassign [dict get $spans $net] low high
            if {$low > $end + $pitch} {
                lappend taken $net
                set end $high
                if {$net in $apart} {set apart_taken 1}
            }
        }
        if {[llength $taken] == 0} {
            set left {}
            foreach net $nets {
                if {![dict exists $track_of $net] && $net ni $bottom} {lappend left $net}
            }
            error "channel: vertical constraints form a cycle among $left"
        }
        foreach net $taken {dict set track_of $net $track}
        incr track
    }

    # Bottom nets
    foreach net $bottom {
        dict set track_of $net $track
        incr track
    }
    dict for {lower uppers} $above {
        foreach upper $uppers {
            if {[dict get $track_of $upper] > [dict get $track_of $lower]} {
                error "channel: bottom net $upper has a p-side pin close to n-side $lower below it"
            }
        }
    }
    return [list $track $track_of]
}

# Levels set by hand must keep the same rules: a p-side net lies above a close
# n-side net, and nets on one level keep a pitch between their spans
proc draw::check_levels {spans levels} {
    variable pins
    variable pitch
    dict for {upper list} $pins {
        foreach pin $list {
            lassign $pin x y side
            if {$side ne "p"} continue
            dict for {lower others} $pins {
                if {$lower eq $upper} continue
                foreach other $others {
                    lassign $other ox oy oside
                    if {$oside eq "n" && abs($ox - $x) < $pitch - 1e-6
                            && [dict get $levels $upper] < [dict get $levels $lower] + $pitch - 1e-6} {
                        error "levels: p-side $upper at x = $x must lie a pitch above n-side $lower"
                    }
                }
            }
        }
    }
    foreach first [dict keys $levels] {
        foreach second [dict keys $levels] {
            if {[string compare $first $second] >= 0} continue
            if {abs([dict get $levels $first] - [dict get $levels $second]) > $pitch - 1e-6} continue
            lassign [dict get $spans $first] low high
            lassign [dict get $spans $second] other_low other_high
            if {$other_low <= $high + $pitch && $low <= $other_high + $pitch} {
                error "levels: $first and $second share a level and come within a pitch"
            }
        }
    }
}

proc draw::compare_spans {spans a b} {
    set difference [expr {[lindex [dict get $spans $a] 0] - [lindex [dict get $spans $b] 0]}]
    if {$difference < 0} {return -1}
    if {$difference > 0} {return 1}
    return [string compare $a $b]
}

# Least distance between stubs of different nets on the same side
proc draw::check_stubs {} {
    variable pins
    variable pitch
    set all {}
    dict for {net list} $pins {
        foreach pin $list {lappend all [list [lindex $pin 0] $net [lindex $pin 2]]}
    }
    set all [lsort -real -index 0 $all]
    set count [llength $all]
    for {set first 0} {$first < $count} {incr first} {
        lassign [lindex $all $first] x net side
        for {set second [expr {$first + 1}]} {$second < $count} {incr second} {
            lassign [lindex $all $second] ox other oside
            if {$ox - $x >= $pitch - 1e-6} break
            if {$net ne $other && $side eq $oside} {
                error [format "stubs of %s and %s lie %.3f um apart at x = %.3f" $net $other [expr {$ox - $x}] $x]
            }
        }
    }
}

# Spans of every net, with the ends that ports must reach
proc draw::spans {extend} {
    variable pins
    variable reach
    set spans [dict create]
    dict for {net list} $pins {
        set xs {}
        foreach pin $list {lappend xs [lindex $pin 0]}
        set low [expr {[tcl::mathfunc::min {*}$xs] - $reach}]
        set high [expr {[tcl::mathfunc::max {*}$xs] + $reach}]
        if {[dict exists $extend $net]} {
            lassign [dict get $extend $net] to_low to_high
            if {$to_low ne ""} {set low [expr {min($low, $to_low)}]}
            if {$to_high ne ""} {set high [expr {max($high, $to_high)}]}
        }
        if {$high - $low < 0.5} {set high [expr {$low + 0.5}]}
        dict set spans $net [list $low $high]
    }
    return $spans
}

# Tracks from y_top downwards, stubs from each pin to its track
proc draw::route {spans track_of y_top} {
    variable pins
    variable pitch
    variable stub
    variable reach
    variable via_pitch
    set half [expr {$stub / 2.0}]
    set levels [dict create]
    dict for {net track} $track_of {
        set y [expr {$y_top - $track * $pitch}]
        dict set levels $net $y
        lassign [dict get $spans $net] low high
        draw::rect met1 $low [expr {$y - $half}] $high [expr {$y + $half}]
        foreach pin [dict get $pins $net] {
            lassign $pin x pin_y side
            if {$pin_y eq ""} {
                # A via stack that lands on the track itself
            } elseif {abs($pin_y - $y) > 1e-6} {
                if {$pin_y < $y} {
                    draw::rect met2 [expr {$x - $half}] [expr {$pin_y - $reach}] [expr {$x + $half}] [expr {$y + $reach}]
                } else {
                    draw::rect met2 [expr {$x - $half}] [expr {$y - $reach}] [expr {$x + $half}] [expr {$pin_y + $reach}]
                }
            }
        }

        # Stubs closer than a via and its spacing share one cut area, which Magic fills with
        # legal cuts, because two vias would break via.2
        set xs [lsort -real [lmap pin [dict get $pins $net] {lindex $pin 0}]]
        set start [lindex $xs 0]
        set previous $start
        foreach x [concat [lrange $xs 1 end] Inf] {
            if {$x - $previous < $via_pitch - 1e-6} {
                set previous $x
                continue
            }
            draw::rect via1 [expr {$start - $half}] [expr {$y - $half}] [expr {$previous + $half}] [expr {$y + $half}]
            set start $x
            set previous $x
        }

        # Stubs of one net closer than a pitch are filled between, so no narrow gap is left
        foreach first [dict get $pins $net] {
            foreach second [dict get $pins $net] {
                lassign $first x1 y1
                lassign $second x2 y2
                if {!($x1 < $x2 && $x2 - $x1 < $pitch)} continue
                if {$y1 eq ""} {set y1 $y}
                if {$y2 eq ""} {set y2 $y}
                set low [expr {max(min($y1, $y), min($y2, $y)) - $reach}]
                set high [expr {min(max($y1, $y), max($y2, $y)) + $reach}]
                draw::rect met2 $x1 $low $x2 $high
            }
        }
    }
    return $levels
}

# LINKS
# Met1 from one port stub to a met2 riser at x_riser, and met1 from the riser into the other
proc draw::link {x_from y_from x_riser y_to x_to} {
    variable stub
    variable reach
    set half [expr {$stub / 2.0}]
    foreach {x y} [list $x_from $y_from $x_to $y_to] {
        if {$x < $x_riser} {
            draw::rect met1 $x [expr {$y - $half}] [expr {$x_riser + $reach}] [expr {$y + $half}]
        } else {
            draw::rect met1 [expr {$x_riser - $reach}] [expr {$y - $half}] $x [expr {$y + $half}]
        }
        draw::via1 $x_riser $y
    }
    draw::rect met2 [expr {$x_riser - $half}] [expr {min($y_from, $y_to) - $reach}] \
        [expr {$x_riser + $half}] [expr {max($y_from, $y_to) + $reach}]
}

# MIM CAPACITORS
# The generator puts the bottom plate on met3, with a met4 strip beside it, and the
# top plate on met4 over capm. The cell's GDS spans w + 1.86 by l + 0.4 um from the
# corner where it is placed, as measured under Magic at several sizes.
proc draw::mim_extent {device} {
    list 0 0 [expr {[dict get $device w] + 1.86}] [expr {[dict get $device l] + 0.4}]
}

proc draw::mim {device x y} {
    variable dry
    set w [dict get $device w]
    set l [dict get $device l]
    if {!$dry} {
        set cell [magic::gencell_makecell sky130::[dict get $device model] w $w l $l nx 1 ny 1]
        box [draw::i $x] [draw::i $y] [draw::i $x] [draw::i $y]
        getcell $cell
        identify [dict get $device name]
    }
    lassign [draw::mim_extent $device] x1 y1 x2 y2
    draw::record [dict get $device name] [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]
    return [dict create x $x y $y width $x2 \
        top_low [expr {$x + 0.395}] top_middle [expr {$y + 0.2 + $l / 2.0}]]
}

# CELLS OF OUR OWN
# Placed by their origin, turned by 180 degrees about it when orientation is 180.
# Bounds is the cell's bounding box in um, recorded in place.
proc draw::instance {cell name orientation x y bounds} {
    variable dry
    if {!$dry} {
        getcell $cell {*}$orientation child 0 0 parent [draw::i $x] [draw::i $y]
        identify $name
    }
    lassign $bounds x1 y1 x2 y2
    if {$orientation eq ""} {
        draw::record $name [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]
    } elseif {$orientation eq "180"} {
        draw::record $name [expr {$x - $x2}] [expr {$y - $y2}] [expr {$x - $x1}] [expr {$y - $y1}]
    } else {
        error "$name: orientation $orientation is neither none nor 180"
    }
}

# PORTS
proc draw::port_label {name x1 y1 x2 y2 index} {
    variable dry
    variable grid
    variable labels
    set corners [draw::rect met1 $x1 $y1 $x2 $y2]
    dict set labels $name [lmap corner $corners {expr {$corner * $grid}}]
    if {$dry} return
    box [draw::i $x1] [draw::i $y1] [draw::i $x2] [draw::i $y2]
    label $name c met1
    port make $index
}
