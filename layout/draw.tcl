namespace eval draw {
    variable ring 0.5

    # kit npn13G2 outline (pSD) and its base and collector bars
    variable npn_box {-3.35 -3.33 3.35 3.78}
    variable npn_bars {{0.975 -1.26 -1.02} {0.925 1.01 1.25}}

    # mos routing; the rings of neighbouring devices stand 0.76 apart so that their
    # thick-oxide layers merge (TGO.e) while NMOS pSD keeps its 0.31 space (pSD.b)
    array set rule {
        ring_gap     0.76
        track_pitch  0.8
        track_width  0.3
        strap_width  0.2
        track_margin 1.0
        bus_width    0.3
        block_gap    2.0
    }
}

# shapes and instances

proc draw::snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc draw::rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc draw::via {layer x y {size 0.2}} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc draw::pin {name layer x1 y1 x2 y2 {side c}} {
    rect $layer $x1 $y1 $x2 $y2
    label $name $side $layer
    select area label
    port make
    select clear
}

proc draw::shift {instance dx dy} {
    select cell $instance
    if {$dx > 0} {move e [snap $dx]um} elseif {$dx < 0} {move w [snap [expr {-$dx}]]um}
    if {$dy > 0} {move n [snap $dy]um} elseif {$dy < 0} {move s [snap [expr {-$dy}]]um}
    select clear
}

proc draw::place {cell x y} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    getcell $cell
    identify $cell
}

proc draw::bounds {instance} {
    select cell $instance
    set found [box values]
    select clear
    return $found
}

proc draw::centre {instance x y} {
    lassign [bounds $instance] x1 y1 x2 y2
    shift $instance [expr {$x - ($x1 + $x2) / 2.0}] [expr {$y - ($y1 + $y2) / 2.0}]
}

# a label of an instance, as its box in the current cell
proc draw::label_box {instance name} {
    findlabel $instance/$name
    return [box values]
}

# metal2 from (x, y1) to a metal3 track at y2
proc draw::strap {x y1 y2} {
    variable rule
    set half [expr {$rule(strap_width) / 2.0}]
    rect metal2 [expr {$x - $half}] [expr {min($y1, $y2) - 0.15}] [expr {$x + $half}] [expr {max($y1, $y2) + 0.15}]
    via via2 $x $y2
}

# substrate tie ring inside the given outline
proc draw::tie_ring {x1 y1 x2 y2} {
    variable ring
    set c [expr {($ring - 0.3) / 2.0}]
    set e [expr {$c + 0.05}]
    foreach {a b p q} [list $x1 $y1 $x2 [expr {$y1 + $ring}] \
                            $x1 [expr {$y2 - $ring}] $x2 $y2 \
                            $x1 $y1 [expr {$x1 + $ring}] $y2 \
                            [expr {$x2 - $ring}] $y1 $x2 $y2] {
        rect psd $a $b $p $q
        rect metal1 [expr {$a + $c}] [expr {$b + $c}] [expr {$p - $c}] [expr {$q - $c}]
        rect psc [expr {$a + $e}] [expr {$b + $e}] [expr {$p - $e}] [expr {$q - $e}]
    }
}

# a block is a stack, from the top, of {channel NAME NETS} and {row NAME DEVICES}; every
# terminal is strapped on metal2 to its net's metal3 track in the channel above or below
# its row, and aligned rows share one column pitch. returns the tracks {net y xmin xmax}
# and the bounding box

proc draw::block {cell stack {aligned 0}} {
    variable rule

    load $cell
    box values 0 0 0 0

    # generate side by side, since magic refuses two equal cells in one place
    set extent [dict create]
    set x 0.0
    foreach item $stack {
        lassign $item kind name contents
        if {$kind ne "row"} continue
        foreach device $contents {
            lassign $device instance type w l
            box values [snap $x]um 0 [snap $x]um 0
            magic::gencell sg13g2::sg13_hv_${type}mos $instance w $w l $l nf 1 m 1 \
                guard 1 viagate 0
            lassign [instance list abutment $instance] x1 y1 x2 y2
            dict set extent $instance [list [expr {($x2 - $x1) / 2.0}] [expr {($y2 - $y1) / 2.0}]]
            set x [expr {$x2 + 2.0}]
        }
    }

    # columns
    set columns {}
    if {$aligned} {
        foreach item $stack {
            lassign $item kind name contents
            if {$kind ne "row"} continue
            set index 0
            foreach device $contents {
                set half [lindex [dict get $extent [lindex $device 0]] 0]
                if {$index >= [llength $columns]} {
                    lappend columns $half
                } elseif {$half > [lindex $columns $index]} {
                    lset columns $index $half
                }
                incr index
            }
        }
    }

    # rows and tracks, bottom up
    set track_y [dict create]
    set cursor 0.0
    set after_row 0
    for {set index [expr {[llength $stack] - 1}]} {$index >= 0} {incr index -1} {
        lassign [lindex $stack $index] kind name contents
        if {$kind eq "channel"} {
            set first [expr {$cursor + ($after_row ? $rule(track_margin) : $rule(track_pitch))}]
            set count [llength $contents]
            for {set k 0} {$k < $count} {incr k} {
                dict set track_y $name [lindex $contents $k] \
                    [expr {$first + ($count - 1 - $k) * $rule(track_pitch)}]
            }
            set cursor [expr {$first + ($count - 1) * $rule(track_pitch)}]
            set after_row 0
            continue
        }
        set height 0.0
        foreach device $contents {
            set height [expr {max($height, [lindex [dict get $extent [lindex $device 0]] 1])}]
        }
        set center [snap [expr {$cursor + $rule(track_margin) + $height}]]
        set x 0.0
        set column 0
        foreach device $contents {
            lassign [dict get $extent [lindex $device 0]] half_x half_y
            set pitch_half [expr {$aligned ? [lindex $columns $column] : $half_x}]
            set x_center [snap [expr {$x + $pitch_half}]]
            lassign [instance list abutment [lindex $device 0]] x1 y1
            shift [lindex $device 0] [expr {$x_center - $half_x - $x1}] [expr {$center - $half_y - $y1}]
            set x [expr {$x + 2 * $pitch_half + $rule(ring_gap)}]
            incr column
        }
        set cursor [expr {$center + $height}]
        set after_row 1
    }

    # straps
    set reach [dict create]
    set landed {}
    for {set index 0} {$index < [llength $stack]} {incr index} {
        lassign [lindex $stack $index] kind name contents
        if {$kind ne "row"} continue
        set above [lindex $stack [expr {$index - 1}] 1]
        set below [lindex $stack [expr {$index + 1}] 1]
        foreach device $contents {
            lassign $device instance type w l drain gate source bulk
            lassign [instance list abutment $instance] x1 y1 x2 y2
            set center_x [expr {($x1 + $x2) / 2.0}]

            # the gate contact bars are too narrow for a via and too small for the
            # metal1 area rule, so both get a pad grown toward the channel region,
            # away from the guard ring
            set gate_top [lindex [label_box $instance G] 1]
            set gate_bottom [expr {2 * [lindex [label_box $instance D] 1] - $gate_top}]
            rect metal1 [expr {$center_x - 0.15}] [expr {$gate_top - 0.14}] \
                [expr {$center_x + 0.15}] [expr {$gate_top + 0.08}]
            rect metal1 [expr {$center_x - 0.15}] [expr {$gate_bottom - 0.08}] \
                [expr {$center_x + 0.15}] [expr {$gate_bottom + 0.14}]
            foreach terminal {D G S B} net [list $drain $gate $source $bulk] {
                if {[dict exists $track_y $above $net]} {
                    set channel $above
                    set up 1
                } elseif {[dict exists $track_y $below $net]} {
                    set channel $below
                    set up 0
                } else {
                    error "$cell: no track for $net at $instance/$terminal"
                }
                set y_track [dict get $track_y $channel $net]
                switch $terminal {
                    D - S {
                        lassign [label_box $instance $terminal] x y
                    }
                    G {
                        set x $center_x
                        set y [expr {$up ? $gate_top - 0.03 : $gate_bottom + 0.03}]
                        via via1 $x $y
                    }
                    B {
                        set x $x1
                        set y [expr {$up ? $y2 : $y1}]
                        rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] \
                            [expr {$x + 0.15}] [expr {$y + 0.15}]
                        via via1 $x $y
                    }
                }
                strap $x $y $y_track
                lappend landed [list $channel $x $y $y_track]
                set xs {}
                if {[dict exists $reach $channel $net]} {set xs [dict get $reach $channel $net]}
                dict set reach $channel $net [lappend xs $x]
            }
        }
    }

    # straps that meet in a shared channel must not overlap
    foreach first $landed {
        foreach second $landed {
            lassign $first channel_a x_a y_a track_a
            lassign $second channel_b x_b y_b track_b
            if {$channel_a ne $channel_b || $y_a <= $y_b} continue
            if {abs($x_a - $x_b) >= $rule(strap_width) + 0.21} continue
            if {$track_a < $track_b + 0.51} {
                error "$cell: straps at x $x_a and $x_b overlap in channel $channel_a"
            }
        }
    }

    # tracks
    set half [expr {$rule(track_width) / 2.0}]
    set tracks {}
    dict for {channel nets} $reach {
        dict for {net xs} $nets {
            set xmin [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
            set xmax [expr {max([tcl::mathfunc::max {*}$xs] + 0.15, $xmin + 1.0)}]
            set y [dict get $track_y $channel $net]
            rect metal3 $xmin [expr {$y - $half}] $xmax [expr {$y + $half}]
            lappend tracks [list $net $y $xmin $xmax]
        }
    }
    dict for {channel nets} $track_y {
        dict for {net y} $nets {
            if {![dict exists $reach $channel $net]} {
                error "$cell: track $net in $channel has no strap"
            }
        }
    }

    select top cell
    set bbox [box values]
    select clear
    return [list $tracks $bbox]
}

# blocks stacked in the given cell, top block first, each given as {cell {tracks bbox}};
# a bus on the left joins the nets with more than one track and takes the pins to the
# left edge

proc draw::stack_blocks {cell blocks pins} {
    variable rule

    # stack the blocks from the bottom
    load $cell
    set y 0.0
    set placed {}
    foreach block [lreverse $blocks] {
        lassign $block part result
        lassign $result tracks bbox
        lassign $bbox x1 y1 x2 y2
        box values 0 [snap $y]um 0 [snap $y]um
        getcell $part
        identify $part
        lassign [bounds $part] placed_x placed_y
        lappend placed [list $part [expr {$placed_x - $x1}] [expr {$placed_y - $y1}] $tracks]
        set y [expr {$placed_y + ($y2 - $y1) + $rule(block_gap)}]
    }

    # the bus takes pins and nets with more than one track
    set ends [dict create]
    foreach block $placed {
        lassign $block part dx dy tracks
        foreach track $tracks {
            lassign $track net y xmin xmax
            dict lappend ends $net [list [expr {$y + $dy}] [expr {$xmin + $dx}]]
        }
    }
    foreach pin $pins {
        if {![dict exists $ends $pin]} {error "$cell: pin $pin has no track"}
    }
    set bus_nets {}
    dict for {net list} $ends {
        if {[llength $list] > 1 || $net in $pins} {
            set ys [lmap end $list {lindex $end 0}]
            lappend bus_nets [list $net [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
        }
    }

    # columns packed by interval, the first next to the blocks
    set column_end {}
    set column_of [dict create]
    foreach entry [lsort -real -index 1 $bus_nets] {
        lassign $entry net low high
        set found -1
        for {set k 0} {$k < [llength $column_end]} {incr k} {
            if {[lindex $column_end $k] + $rule(track_pitch) <= $low} {set found $k; break}
        }
        if {$found < 0} {
            set found [llength $column_end]
            lappend column_end $high
        } else {
            lset column_end $found $high
        }
        dict set column_of $net $found
    }
    set block_x [snap [expr {2.0 + [llength $column_end] * $rule(track_pitch)}]]
    foreach block $placed {
        shift [lindex $block 0] $block_x 0
    }

    # bus and pins on the left edge
    set half [expr {$rule(bus_width) / 2.0}]
    foreach entry $bus_nets {
        lassign $entry net low high
        set x [expr {$block_x - 1.0 - ([dict get $column_of $net] + 0.5) * $rule(track_pitch)}]
        if {$high > $low} {
            rect metal2 [expr {$x - $half}] [expr {$low - 0.15}] [expr {$x + $half}] [expr {$high + 0.15}]
        }
        set is_pin [expr {$net in $pins}]
        foreach end [dict get $ends $net] {
            lassign $end y xmin
            set start [expr {$is_pin ? 0.0 : $x - 0.15}]
            rect metal3 $start [expr {$y - 0.15}] [expr {$xmin + $block_x + 0.3}] [expr {$y + 0.15}]
            if {$high > $low} {via via2 $x $y}
            if {$is_pin} {
                pin $net metal3 0 [expr {$y - 0.15}] 0.3 [expr {$y + 0.15}] w
                set is_pin 0
            }
        }
    }
}

# wiring: metal3 along x, metal2 along y, via2 where they meet

proc draw::run_x {x1 x2 y} {
    rect metal3 [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.15}]
}

proc draw::run_y {x y1 y2} {
    rect metal2 [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.15}]
}

# a metal2 pin on the right edge of a part, on metal3 over to the column at x
proc draw::to_column {instance name x} {
    lassign [label_box $instance $name] x1 y1 x2 y2
    set exit [expr {$x2 + 0.3}]
    set y [expr {($y1 + $y2) / 2.0}]
    rect metal2 $x1 [expr {$y - 0.15}] [expr {$exit + 0.15}] [expr {$y + 0.15}]
    via via2 $exit $y
    run_x $exit $x $y
    via via2 $x $y
    return $y
}

# metal5 down to metal3, or on to metal2
proc draw::stack {x y {bottom metal2}} {
    via via4 $x $y 0.6
    rect metal4 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    via via3 $x $y 0.6
    rect metal3 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    if {$bottom eq "metal2"} {via via2 $x $y}
}

# side of the metal5 bottom plate, which encloses the mim by 0.6
proc draw::plate {side} {
    return [expr {$side + 1.2}]
}

# a square cmim with its bottom plate from x1 y1; returns the plate
proc draw::capacitor {name side x1 y1} {
    set x [expr {$x1 + [plate $side] / 2.0}]
    set y [expr {$y1 + [plate $side] / 2.0}]
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um

    # the generator clamps a side to 30 um unless its limits are raised; MIM.g allows 5625 um2
    magic::gencell sg13g2::cap_cmim $name w $side l $side wmax $side lmax $side doports 0
    centre $name $x $y
    return [list $x1 $y1 [expr {$x1 + [plate $side]}] [expr {$y1 + [plate $side]}]]
}

# top plate out to the east or west on topmetal1, down to metal3 or metal2 at x y
proc draw::plate_tap {plate x y {bottom metal2}} {
    lassign $plate x1 y1 x2 y2
    if {$x > $x2} {
        rect metal6 [expr {$x2 - 2.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    } else {
        rect metal6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x1 + 2.0}] [expr {$y + 1.0}]
    }
    via via5 $x $y 1.0
    rect metal5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    stack $x $y $bottom
}
