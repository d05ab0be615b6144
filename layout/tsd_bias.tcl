source [file join [file dirname [info script]] draw.tcl]

namespace eval bias {
    namespace path ::draw

    # npn array: q1 and q2 units inside one ring of dummies
    variable active_rows 8
    variable active_columns 10
    variable q1_units 16
    variable q2_units 64

    # q1 in 2 x 2 groups, by the lower left unit in the active array. the groups lie
    # symmetrically about the centre, so q1 and q2 share a centroid, and these places give
    # q1 nearly the spread of q2 about it, so a curved gradient largely cancels too
    variable q1_groups {{1 1} {1 7} {5 1} {5 7}}

    # array tracks on metal3, above each unit centre, and the order of the metal4 spines
    # at the array centre
    array set track_y {VBN -1.9 E2 0 C2 1.9}
    variable spine_nets {VBN E2 C2}
    variable spine_pitch 0.8

    # mim capacitors, side in um
    array set cap_side {CDB 20 CDC 14}

    # mos sizes in um
    array set size {
        w_unit     4
        l_unit     2
        w_bias_p   10
        l_bias_p   10
        w_bias_n   4
        l_bias_n   4
        w_cascode  5
        l_cascode  20
        w_switch   1
        l_switch   0.5
        w_up       2
        w_input_p  1
        l_input_p  8
        w_input_n  0.5
        l_input_n  16
        w_start_p  0.3
        l_start_p  60
        w_start_n  8
        w_kick     1
        l_kick     2
    }

    # pins of the mos part
    variable mos_pins {VDD VSS EN VPB VPC STARTUP X1 VBN C2}

    # top level: channel columns from the array to the mos part, and the ports
    variable channel_nets {VSS E2 VBN C2 X1 STARTUP EN VPC VPB VDD}
    variable ports {VDD VSS EN VPB VPC STARTUP E2 X1}
}

# npn array

# one letter per unit, rows from the bottom: a is q1, b is q2 and d a dummy
proc bias::array_plan {} {
    variable active_rows
    variable active_columns
    variable q1_units
    variable q2_units
    variable q1_groups

    for {set r 0} {$r < $active_rows} {incr r} {
        for {set c 0} {$c < $active_columns} {incr c} {set slot($r,$c) b}
    }
    foreach group $q1_groups {
        lassign $group r c
        foreach {dr dc} {0 0 0 1 1 0 1 1} {set slot([expr {$r + $dr}],[expr {$c + $dc}]) a}
    }

    set plan [list [string repeat d [expr {$active_columns + 2}]]]
    for {set r 0} {$r < $active_rows} {incr r} {
        set row d
        for {set c 0} {$c < $active_columns} {incr c} {append row $slot($r,$c)}
        lappend plan ${row}d
    }
    lappend plan [lindex $plan 0]

    # counts and point symmetry of each group
    set text [join $plan ""]
    if {[regexp -all a $text] != $q1_units || [regexp -all b $text] != $q2_units} {
        error "array plan holds the wrong number of q1 or q2 units"
    }
    if {$text ne [string reverse $text]} {error "array plan is not symmetric about its centre"}
    return $plan
}

# one unit at x y: base and collector bars out to metal2 stubs, the emitter up to metal3
proc bias::unit_wiring {kind x y} {
    variable track_y

    lassign [lindex $::draw::npn_bars 0] - base_low base_high
    lassign [lindex $::draw::npn_bars 1] - collector_low collector_high
    set base [expr {($base_low + $base_high) / 2.0}]
    set collector [expr {($collector_low + $collector_high) / 2.0}]
    switch $kind {
        d {
            # dummy: base, collector and emitter to the unit's own tie ring
            rect metal1 [expr {$x + 0.9}] [expr {$y + $base_low}] [expr {$x + 2.8}] [expr {$y + $base_high}]
            rect metal1 [expr {$x + 0.9}] [expr {$y + $collector_low}] [expr {$x + 2.8}] [expr {$y + $collector_high}]
            rect metal1 [expr {$x - 2.8}] [expr {$y - 0.2}] [expr {$x - 0.3}] [expr {$y + 0.2}]
        }
        a {
            # q1: base to collector on the right, emitter to the tie ring on the left
            rect metal1 [expr {$x + 0.9}] [expr {$y + $base_low}] [expr {$x + 1.55}] [expr {$y + $base_high}]
            rect metal1 [expr {$x + 0.9}] [expr {$y + $collector_low}] [expr {$x + 1.55}] [expr {$y + $collector_high}]
            rect metal1 [expr {$x + 1.25}] [expr {$y + $base_low}] [expr {$x + 1.55}] [expr {$y + $collector_high}]
            rect metal1 [expr {$x - 2.8}] [expr {$y - 0.2}] [expr {$x - 0.3}] [expr {$y + 0.2}]
            stub [expr {$x + 1.4}] [expr {$y + $base}] [expr {$y + $track_y(VBN)}]
        }
        b {
            # q2: base down to VBN, collector up to C2, emitter straight up to E2
            rect metal1 [expr {$x + 0.9}] [expr {$y + $base_low}] [expr {$x + 1.55}] [expr {$y + $base_high}]
            stub [expr {$x + 1.4}] [expr {$y + $base}] [expr {$y + $track_y(VBN)}]
            rect metal1 [expr {$x - 1.55}] [expr {$y + $collector_low}] [expr {$x - 0.9}] [expr {$y + $collector_high}]
            stub [expr {$x - 1.4}] [expr {$y + $collector}] [expr {$y + $track_y(C2)}]
            via via2 $x [expr {$y + $track_y(E2)}]
        }
    }
}

# via1 at y1, metal2 to a via2 at y2
proc bias::stub {x y1 y2} {
    via via1 $x $y1
    rect metal2 [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.15}]
    via via2 $x $y2
}

# the array from the origin; every unit's p+ ring is contacted as a substrate tie, and the
# rings are joined on metal1 into one VSS grid. returns the levels of the feeds at the
# right edge
proc bias::draw_array {} {
    variable track_y
    variable spine_nets
    variable spine_pitch

    set plan [array_plan]
    lassign $::draw::npn_box left bottom right top
    set pitch_x [expr {$right - $left}]
    set pitch_y [expr {$top - $bottom}]
    set rows [llength $plan]
    set columns [string length [lindex $plan 0]]
    set width [expr {$columns * $pitch_x}]
    set height [expr {$rows * $pitch_y}]

    load tsd_bias_array
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set x [expr {-$left + $c * $pitch_x}]
            set y [expr {-$bottom + $r * $pitch_y}]
            box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
            set name [getcell npn13G2]
            centre $name [expr {$x + ($left + $right) / 2.0}] [expr {$y + ($bottom + $top) / 2.0}]

            # the kit's ring carries no contact, so it is made a tie here (LU.b)
            tie_ring [expr {$x + $left + 0.2}] [expr {$y + $bottom + 0.2}] \
                [expr {$x + $right - 0.2}] [expr {$y + $top - 0.2}]
            unit_wiring [string index [lindex $plan $r] $c] $x $y
        }
    }

    # VSS grid over the rings, with a metal2 frame
    for {set c 1} {$c < $columns} {incr c} {
        set x [expr {$c * $pitch_x}]
        rect metal1 [expr {$x - 0.6}] 0.3 [expr {$x + 0.6}] [expr {$height - 0.3}]
    }
    for {set r 1} {$r < $rows} {incr r} {
        set y [expr {$r * $pitch_y}]
        rect metal1 0.3 [expr {$y - 0.6}] [expr {$width - 0.3}] [expr {$y + 0.6}]
    }
    foreach {x1 y1 x2 y2} [list 0.3 0.3 0.6 [expr {$height - 0.3}] \
                               [expr {$width - 0.6}] 0.3 [expr {$width - 0.3}] [expr {$height - 0.3}] \
                               0.3 0.3 [expr {$width - 0.3}] 0.6 \
                               0.3 [expr {$height - 0.6}] [expr {$width - 0.3}] [expr {$height - 0.3}]] {
        rect metal2 $x1 $y1 $x2 $y2
    }
    for {set c 0} {$c <= $columns} {incr c} {
        set x [expr {min(max($c * $pitch_x, 0.45), $width - 0.45)}]
        via via1 $x 0.45
        via via1 $x [expr {$height - 0.45}]
    }
    for {set r 1} {$r < $rows} {incr r} {
        set y [expr {$r * $pitch_y}]
        via via1 0.45 $y
        via via1 [expr {$width - 0.45}] $y
    }

    # tracks along each active row, spines down the centre, feeds out to the right; every
    # row is fed from the centre, so units mirrored through it see the same wiring
    set centre_x [expr {$width / 2.0}]
    set centre_y [expr {$height / 2.0}]
    set x_low [expr {-$left + $pitch_x - 1.55}]
    set x_high [expr {-$left + ($columns - 2) * $pitch_x + 1.55}]
    set k 0
    foreach net $spine_nets {
        set spine($net) [expr {$centre_x + ($k - 1) * $spine_pitch}]
        set feed($net) [expr {$centre_y + ($k - 1) * 0.7}]
        incr k
    }
    foreach net $spine_nets {
        set levels {}
        for {set r 1} {$r < $rows - 1} {incr r} {
            set y [expr {-$bottom + $r * $pitch_y + $track_y($net)}]
            rect metal3 $x_low [expr {$y - 0.15}] $x_high [expr {$y + 0.15}]
            via via3 $spine($net) $y
            lappend levels $y
        }
        set low [tcl::mathfunc::min {*}$levels]
        set high [tcl::mathfunc::max {*}$levels]
        rect metal4 [expr {$spine($net) - 0.15}] [expr {$low - 0.15}] [expr {$spine($net) + 0.15}] [expr {$high + 0.15}]
        via via3 $spine($net) $feed($net)
        rect metal3 [expr {$spine($net) - 0.15}] [expr {$feed($net) - 0.15}] $width [expr {$feed($net) + 0.15}]
    }
    return [array get feed]
}

# mos devices: name type w l drain gate source bulk

# mn1's eight units on either side of mn2, with a dummy at each end
proc bias::pair_row {} {
    variable size
    set w $size(w_unit)
    set l $size(l_unit)
    set row [list [list DPAIR0 n $w $l VSS VSS VSS VSS]]
    for {set k 0} {$k < 8} {incr k} {
        if {$k == 4} {lappend row [list MN2 n $w $l VPB X1 C2 VSS]}
        lappend row [list MN1_$k n $w $l X1 X1 VBN VSS]
    }
    lappend row [list DPAIR1 n $w $l VSS VSS VSS VSS]
    return $row
}

proc bias::bias_rows {} {
    variable size
    set p [list \
        [list MP3 p $size(w_bias_p) $size(l_bias_p) VNB VPB VDD VDD] \
        [list MPV p $size(w_cascode) $size(l_cascode) VPC VPC VS VDD] \
        [list MPVE p $size(w_up) $size(l_switch) VS ENB VDD VDD] \
        [list MEN p $size(w_up) $size(l_switch) VPB ENI VDD VDD]]
    set n [list \
        [list MN3 n $size(w_bias_n) $size(l_bias_n) VNB VNB VSS VSS] \
        [list MN4 n $size(w_bias_n) $size(l_bias_n) VPC VNB VSS VSS] \
        [list MSN n $size(w_start_n) $size(l_bias_n) STARTUP VNB VSS VSS] \
        [list MS n $size(w_kick) $size(l_kick) VPB STARTUP X1 VSS] \
        [list MSD n $size(w_switch) $size(l_switch) STARTUP ENB VSS VSS] \
        [list MEX n $size(w_switch) $size(l_switch) X1 ENB VSS VSS] \
        [list MEB n $size(w_switch) $size(l_switch) VBN ENB VSS VSS] \
        [list MEV n $size(w_switch) $size(l_switch) VNB ENB VSS VSS] \
        [list MEC n $size(w_switch) $size(l_switch) VPC ENB VSS VSS]]
    return [list $p $n]
}

proc bias::enable_rows {} {
    variable size
    set p [list \
        [list MEPI p $size(w_input_p) $size(l_input_p) ENX EN VDD VDD] \
        [list MEPR p $size(w_up) $size(l_switch) ENI ENX VDD VDD] \
        [list MEPB p $size(w_up) $size(l_switch) ENB ENI VDD VDD] \
        [list MSP p $size(w_start_p) $size(l_start_p) STARTUP ENB VDD VDD]]
    set n [list \
        [list MENI n $size(w_input_n) $size(l_input_n) ENX EN VSS VSS] \
        [list MENR n $size(w_switch) $size(l_switch) ENI ENX VSS VSS] \
        [list MENB n $size(w_switch) $size(l_switch) ENB ENI VSS VSS]]
    return [list $p $n]
}

# mos part: pair, bias and enable blocks with a bus and pins on the left edge. every
# device has its own guard ring, a substrate tie round each nmos and an n-well tie round
# each pmos

proc bias::draw_mos {} {
    variable mos_pins

    lappend blocks [list tsd_bias_pair [block tsd_bias_pair [list \
        [list channel top {X1 VPB VSS}] \
        [list row pair [pair_row]] \
        [list channel bottom {VBN C2}]]]]

    lassign [bias_rows] p n
    lappend blocks [list tsd_bias_bias [block tsd_bias_bias [list \
        [list channel top {VPB VDD}] \
        [list row p $p] \
        [list channel p_side {VNB VPC VS ENB ENI}] \
        [list channel n_side {VNB VPC STARTUP VPB X1 VBN ENB}] \
        [list row n $n] \
        [list channel bottom {VSS}]]]]

    lassign [enable_rows] p n
    lappend blocks [list tsd_bias_enable [block tsd_bias_enable [list \
        [list channel top {VDD}] \
        [list row p $p] \
        [list channel p_side {EN ENX ENI ENB STARTUP}] \
        [list channel n_side {ENX EN ENI ENB}] \
        [list row n $n] \
        [list channel bottom {VSS}]]]]

    # msp's drain and source contacts, 0.3 um wide, fall below the metal1 area (M1.d), so
    # each gets a pad that keeps 0.19 um from the gate bars and the ring
    load tsd_bias_enable
    lassign [instance list abutment MSP] left - right
    foreach terminal {D S} {
        lassign [label_box MSP $terminal] x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        set y [expr {($y1 + $y2) / 2.0}]
        set out [expr {$x < ($left + $right) / 2.0 ? -1 : 1}]
        set a [expr {$x + $out * 0.24}]
        set b [expr {$x - $out * 0.02}]
        rect metal1 [expr {min($a, $b)}] [expr {$y - 0.45}] [expr {max($a, $b)}] [expr {$y + 0.45}]
    }

    stack_blocks tsd_bias_mos $blocks $mos_pins
}

# tsd_bias: the array on the left, a channel, the mos part on the right with the
# capacitors beside its narrower blocks; the array alone sets the height

proc bias::draw_top {feeds} {
    variable channel_nets
    variable ports
    variable cap_side
    variable ::draw::rule

    load tsd_bias
    place tsd_bias_array 0 0
    lassign [bounds tsd_bias_array] - - array_right
    set x [expr {$array_right + 1.2}]
    foreach net $channel_nets {
        set column($net) $x
        set x [expr {$x + $rule(track_pitch)}]
    }
    set mos_x [expr {$x + 0.2}]
    place tsd_bias_mos $mos_x 0
    set mos_pin [expr {$mos_x + 0.3}]
    foreach net [dict keys $feeds] {
        set feed($net) [dict get $feeds $net]
    }

    # array feeds and its VSS frame
    foreach net {VBN E2 C2} {
        run_x $array_right $column($net) $feed($net)
        via via2 $column($net) $feed($net)
    }
    rect metal2 [expr {$array_right - 0.3}] 0.3 [expr {$column(VSS) + 0.15}] 0.6

    # capacitors above the enable block's free end, beside the pair and bias blocks
    lassign [bounds tsd_bias_mos] - - mos_right mos_top
    set cap_x [expr {$mos_right - [plate $cap_side(CDB)]}]
    set cdb [capacitor CDB $cap_side(CDB) $cap_x [expr {$mos_top - [plate $cap_side(CDB)]}]]
    set cdc [capacitor CDC $cap_side(CDC) $cap_x [expr {[lindex $cdb 1] - 2.0 - [plate $cap_side(CDC)]}]]
    rect metal5 $cap_x [lindex $cdc 3] [expr {$cap_x + 2.0}] [lindex $cdb 1]
    set y_vpb [expr {([lindex $cdb 1] + [lindex $cdb 3]) / 2.0}]
    set y_vpc [expr {([lindex $cdc 1] + [lindex $cdc 3]) / 2.0}]
    set y_vdd [expr {[lindex $cdc 1] + 2.0}]
    plate_tap $cdb $column(VPB) $y_vpb
    plate_tap $cdc $column(VPC) $y_vpc
    rect metal5 [expr {$column(VDD) - 0.8}] [expr {$y_vdd - 0.8}] [expr {$cap_x + 0.1}] [expr {$y_vdd + 0.8}]
    stack $column(VDD) $y_vdd
    set reach(VPB) $y_vpb
    set reach(VPC) $y_vpc
    set reach(VDD) $y_vdd

    # mos pins across the channel, and the ports at the bottom edge
    foreach net {VSS VBN C2 X1 STARTUP EN VPC VPB VDD} {
        lassign [label_box tsd_bias_mos $net] - y1 - y2
        set y [expr {($y1 + $y2) / 2.0}]
        via via2 $column($net) $y
        run_x $column($net) $mos_pin $y
        lappend reach($net) $y
    }
    foreach net {VBN C2} {
        lappend reach($net) $feed($net)
    }
    lappend reach(E2) $feed(E2)
    foreach net $ports {
        lappend reach($net) 0.15
    }
    foreach net $channel_nets {
        run_y $column($net) [tcl::mathfunc::min {*}$reach($net)] [tcl::mathfunc::max {*}$reach($net)]
    }
    foreach net $ports {
        pin $net metal2 [expr {$column($net) - 0.15}] 0 [expr {$column($net) + 0.15}] 0.3 s
    }
}

drc off
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
if {[catch {
    set feeds [bias::draw_array]
    bias::draw_mos
    bias::draw_top $feeds
    load tsd_bias
    gds write tsd_bias
}]} {
    puts stderr "tsd_bias.tcl: $::errorInfo"
    exit 1
}
quit -noprompt
