source [file join [file dirname [info script]] draw.tcl]

namespace eval core {
    namespace path ::draw

    # rppd string and r1, counted in units from VSS
    variable string_units 82
    variable tap_units 70
    variable r1_units 50
    variable unit_w 1
    variable unit_l 7
    variable string_rows 3

    # va array
    variable va_units 16
    variable va_columns 4

    # mim capacitors, side in um
    array set cap_side {CINP 18 CVA 40 CRDY 26}

    # mos sizes in um
    array set size {
        w_unit       10
        w_sense      9.8
        l_mirror     10
        l_cascode    2
        w_hysteresis 2.95
        w_pair       3
        l_pair       5
        w_load       4
        l_load       16
        w_second     2
        l_second     2
        w_enable     1
        l_enable     0.5
        l_switch     0.5
        w_switch     1
        w_up         2
        w_down       1
        w_input_p    0.5
        l_input_p    8
        w_input_n    0.5
        l_input_n    32
        l_ready      20
        w_hold_p     0.5
        l_hold_p     40
        w_hold_n     2
        w_hot_cap    2
        l_hot_cap    2
        w_store      10
        l_store      10
        l_dip        10
        w_boost      4
        w_trim_big   2.5
        w_trim_mid   1.25
        w_trim_small 0.5
        l_trim       30
        l_trim_2     60
        l_trim_1     52
        l_trim_0     104
        l_dump       1
        w_test       6.25
        w_test_switch 2
    }

    # trim bits; the switches of bit 5 take TRB5, the others TRI0 to TRI4
    variable trim_bits {5 4 3 2 1 0}

    # rppd generator: unit spacing, contact pad offset and size, pSD beyond the poly body
    variable res_space 0.48
    variable pad_offset 0.24
    variable pad_half 0.145
    variable pad_reach 0.48
    variable psd_over 0.61

    # array routing
    variable track 0.6
    variable stub 0.3

    # pins of the mos part
    variable mos_pins {VDD VSS EN RSEL TEST TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0]
        VPB VPC STARTUP TSD_N X1 VB T1 INP VA RDY}

    # top level: space between parts, channel columns from the arrays to the mos part
    variable part_gap 1.5
    variable channel_nets {VSS E2 INP RDY VB STARTUP EN RSEL TSD_N X1 VDD VPB VPC
        TEST TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0]}
    variable ports {VDD VSS EN RSEL TEST TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0]
        VPB VPC STARTUP E2 TSD_N X1}
}

# mos devices: name type w l drain gate source bulk

proc core::mirror_rows {} {
    variable size
    set unit [list $size(w_unit) $size(l_mirror)]
    set sense [list $size(w_sense) $size(l_mirror)]
    set test [list $size(w_test) $size(l_mirror)]
    set big [list $size(w_trim_big) $size(l_trim)]
    set mid [list $size(w_trim_mid) $size(l_trim)]
    # mp2 at the centroid of the sense units, of mp1's eight, of the test units and of the
    # larger trim units, which sit beside the sense units
    set units [list DMIR0 VDD DCAS0 VDD $unit \
        MT DT MTC TAIL $unit \
        MPD DD MPDC CD $unit \
        MPT_0 DT3 MPTC_0 CT3 $test \
        MPT_1 DT3 MPTC_1 CT3 $test]
    for {set k 0} {$k < 4} {incr k} {
        lappend units MP1_$k D1 MPC1_$k X1 $unit
    }
    lappend units MTR5_0 DR5 MTRC5_0 CR5 $big \
        MPS1 DS MPSC1 VB $sense \
        MTR4 DR4 MTRC4 CR4 $big \
        MP2 D2 MPC2 VPB $unit \
        MTR3 DR3 MTRC3 CR3 $mid \
        MPS0 DS MPSC0 VB $sense \
        MTR5_1 DR5 MTRC5_1 CR5 $big
    for {set k 4} {$k < 8} {incr k} {
        lappend units MP1_$k D1 MPC1_$k X1 $unit
    }
    lappend units MPT_2 DT3 MPTC_2 CT3 $test \
        MPT_3 DT3 MPTC_3 CT3 $test \
        MPH DH MPHC CH [list $size(w_hysteresis) $size(l_mirror)] \
        M6 HOT DCAS1 VDD $unit \
        DMIR1 VDD DCAS2 VDD $unit
    return [cascoded $units]
}

# the fractional trim units too long for the mirror row
proc core::trim_rows {} {
    variable size
    set units [list \
        MTR2 DR2 MTRC2 CR2 [list $size(w_trim_mid) $size(l_trim_2)] \
        MTR1 DR1 MTRC1 CR1 [list $size(w_trim_small) $size(l_trim_1)] \
        MTR0 DR0 MTRC0 CR0 [list $size(w_trim_small) $size(l_trim_0)]]
    return [cascoded $units]
}

# mirror units on VPB and their cascodes on VPC: name drain cascode cascode_drain {w l}
proc core::cascoded {units} {
    variable size
    set mirror {}
    set cascode {}
    foreach {name drain cascode_name cascode_drain dims} $units {
        lassign $dims w l
        set gate [expr {$drain eq "VDD" ? "VDD" : "VPB"}]
        lappend mirror [list $name p $w $l $drain $gate VDD VDD]
        if {$cascode_drain eq "VDD"} {
            lappend cascode [list $cascode_name p $w $size(l_cascode) VDD VDD VDD VDD]
        } else {
            lappend cascode [list $cascode_name p $w $size(l_cascode) $cascode_drain VPC $drain VDD]
        }
    }
    return [list $mirror $cascode]
}

proc core::comparator_rows {} {
    variable size
    set pair [list \
        [list DPAIR0 p $size(w_pair) $size(l_pair) TAIL TAIL TAIL TAIL] \
        [list M1_1 p $size(w_pair) $size(l_pair) N2 INP TAIL TAIL] \
        [list M2_1 p $size(w_pair) $size(l_pair) N1 VA TAIL TAIL] \
        [list M2_0 p $size(w_pair) $size(l_pair) N1 VA TAIL TAIL] \
        [list M1_0 p $size(w_pair) $size(l_pair) N2 INP TAIL TAIL] \
        [list DPAIR1 p $size(w_pair) $size(l_pair) TAIL TAIL TAIL TAIL]]
    set load [list \
        [list DLOAD0 n $size(w_load) $size(l_load) VSS VSS VSS VSS] \
        [list M3_1 n $size(w_load) $size(l_load) N1 N1 VSS VSS] \
        [list M4_1 n $size(w_load) $size(l_load) N2 N1 VSS VSS] \
        [list M4_0 n $size(w_load) $size(l_load) N2 N1 VSS VSS] \
        [list M3_0 n $size(w_load) $size(l_load) N1 N1 VSS VSS] \
        [list DLOAD1 n $size(w_load) $size(l_load) VSS VSS VSS VSS] \
        [list M5 n $size(w_second) $size(l_second) HOT N2 VSS VSS] \
        [list MEN n $size(w_enable) $size(l_enable) HOT ENB VSS VSS]]
    return [list $pair $load]
}

# the trim units' drain switches to VB or VSS, and the test current's switches
proc core::switch_rows {} {
    variable size
    variable trim_bits
    set p {}
    set n {}
    foreach k $trim_bits {
        set gate [expr {$k == 5 ? "TRB5" : "TRI$k"}]
        lappend p [list MTRS$k p $size(w_switch) $size(l_switch) VB $gate CR$k VDD]
        lappend n [list MTRD$k n $size(w_switch) $size(l_dump) CR$k $gate VSS VSS]
    }
    lappend p [list MTSW p $size(w_test_switch) $size(l_dump) VB TSTB CT3 VDD] \
        [list MTPU p $size(w_switch) $size(l_switch) CT3 TSTI VDD VDD] \
        [list MPDT p $size(w_switch) $size(l_switch) VB TSTB CD VDD]
    lappend n [list MNDS n $size(w_switch) $size(l_switch) CD TSTB VA VSS]
    return [list $p $n]
}

proc core::logic_rows {} {
    variable size
    set p [list \
        [list MOP p $size(w_up) $size(l_switch) TSD_N HOT VDD VDD] \
        [list MHIP p $size(w_switch) $size(l_switch) HOTB HOT VDD VDD] \
        [list MPHS p $size(w_switch) $size(l_switch) T1 HOTB CH VDD] \
        [list MPHD p $size(w_switch) $size(l_switch) VSS HOTA CH VDD] \
        [list MT0P p $size(w_switch) $size(l_switch) VB RSELI INP VDD] \
        [list MT1P p $size(w_switch) $size(l_switch) T1 RSELB INP VDD] \
        [list MRPE p $size(w_switch) $size(l_switch) RSELX ENI VDD VDD] \
        [list MRPR p $size(w_up) $size(l_switch) RSELI RSELX VDD VDD] \
        [list MRPB p $size(w_up) $size(l_switch) RSELB RSELI VDD VDD] \
        [list MEPR p $size(w_up) $size(l_switch) ENI ENX VDD VDD] \
        [list MEPB p $size(w_up) $size(l_switch) ENB ENI VDD VDD] \
        [list MRDP p $size(w_switch) $size(l_ready) RDY VPB VDD VDD] \
        [list MHTP p $size(w_switch) $size(l_switch) HN TSTI VDD VDD] \
        [list MHP p $size(w_hold_p) $size(l_hold_p) HOLD RDY HN VDD] \
        [list MHB p $size(w_boost) $size(w_boost) VDD HOLD VDD VDD] \
        [list MHAP p $size(w_switch) $size(l_switch) HOTB ARMED VDD VDD] \
        [list MHDP p $size(w_switch) $size(l_switch) HOTA HOTB VDD VDD]]
    set n [list \
        [list MON n $size(w_down) $size(l_switch) TSD_N HOT VSS VSS] \
        [list MHIN n $size(w_switch) $size(l_switch) HOTB HOT HS VSS] \
        [list MHAN n $size(w_switch) $size(l_switch) HS ARMED VSS VSS] \
        [list MHOLD n $size(w_switch) $size(l_switch) HOT HOLD VSS VSS] \
        [list MT0N n $size(w_switch) $size(l_switch) VB RSELB INP VSS] \
        [list MT1N n $size(w_switch) $size(l_switch) T1 RSELI INP VSS] \
        [list MRNE n $size(w_switch) $size(l_switch) RSELN ENI VSS VSS] \
        [list MRNR n $size(w_down) $size(l_switch) RSELI RSELX VSS VSS] \
        [list MRNB n $size(w_down) $size(l_switch) RSELB RSELI VSS VSS] \
        [list MENR n $size(w_down) $size(l_switch) ENI ENX VSS VSS] \
        [list MENB n $size(w_down) $size(l_switch) ENB ENI VSS VSS] \
        [list MRDR n $size(w_switch) $size(l_switch) RDY ENB VSS VSS] \
        [list MRDS n $size(w_switch) $size(l_switch) RDY STARTUP VSS VSS] \
        [list MRDT n $size(w_switch) $size(l_switch) RDY TSTI VSS VSS] \
        [list MHN n $size(w_hold_n) $size(l_switch) HOLD RDY VSS VSS] \
        [list MHTN n $size(w_switch) $size(l_switch) HOLD TSTI VSS VSS] \
        [list MCH n $size(w_hot_cap) $size(l_hot_cap) VSS HOT VSS VSS] \
        [list MHDN n $size(w_switch) $size(l_switch) HOTA HOTB VSS VSS]]
    return [list $p $n]
}

# the hysteresis arming delay after the hold
proc core::arm_rows {} {
    variable size
    set p [list \
        [list MRAP p $size(w_switch) $size(l_ready) ARM VPB VDD VDD] \
        [list MCAR p $size(w_store) $size(l_store) VDD ARM VDD VDD] \
        [list MARP p $size(w_hold_p) $size(l_hold_p) ARMB ARM VDD VDD] \
        [list MAEP p $size(w_switch) $size(l_switch) ARMED ARMB VDD VDD]]
    set n [list \
        [list MRAR n $size(w_switch) $size(l_switch) ARM HOLD VSS VSS] \
        [list MARN n $size(w_hold_n) $size(l_switch) ARMB ARM VSS VSS] \
        [list MAEN n $size(w_switch) $size(l_switch) ARMED ARMB VSS VSS]]
    return [list $p $n]
}

# inverters after the trim and test input stages: TRX to TRI (and TRB5), TSTX to TSTI and TSTB
proc core::buffer_rows {} {
    variable size
    variable trim_bits
    set p {}
    set n {}
    foreach k $trim_bits {
        lappend p [list MTPR$k p $size(w_switch) $size(l_switch) TRI$k TRX$k VDD VDD]
        lappend n [list MTNR$k n $size(w_switch) $size(l_switch) TRI$k TRX$k VSS VSS]
    }
    foreach {name out in} {B5 TRB5 TRI5 SR TSTI TSTX SB TSTB TSTI} {
        set prefix [expr {$name eq "B5" ? "MT" : "MS"}]
        lappend p [list ${prefix}P$name p $size(w_switch) $size(l_switch) $out $in VDD VDD]
        lappend n [list ${prefix}N$name n $size(w_switch) $size(l_switch) $out $in VSS VSS]
    }
    return [list $p $n]
}

# the input stages of EN, RSEL, TEST and TRIM; the NMOS in two rows
proc core::input_rows {} {
    variable size
    variable trim_bits
    set p [list \
        [list MEPI p $size(w_input_p) $size(l_input_p) ENX EN VDD VDD] \
        [list MRPI p $size(w_input_p) $size(l_input_p) RSELX RSEL VDD VDD] \
        [list MSIP p $size(w_input_p) $size(l_input_p) TSTX TEST VDD VDD]]
    set n [list \
        [list MENI n $size(w_input_n) $size(l_input_n) ENX EN VSS VSS] \
        [list MRNI n $size(w_input_n) $size(l_input_n) RSELX RSEL RSELN VSS] \
        [list MSIN n $size(w_input_n) $size(l_input_n) TSTX TEST VSS VSS]]
    foreach k $trim_bits {
        lappend p [list MTIP$k p $size(w_input_p) $size(l_input_p) TRX$k TRIM\[$k\] VDD VDD]
        lappend n [list MTIN$k n $size(w_input_n) $size(l_input_n) TRX$k TRIM\[$k\] VSS VSS]
    }
    return [list $p [lrange $n 0 4] [lrange $n 5 end]]
}

# the dip inverter's n-well sits on STORED, so it gets a block of its own
proc core::dip_rows {} {
    variable size
    set p [list [list MDIPP p $size(w_switch) $size(l_switch) DIP VDD STORED STORED]]
    set n [list \
        [list MSTD n $size(w_switch) $size(l_switch) VDD VDD STORED VSS] \
        [list MCST_0 n $size(w_store) $size(l_store) VSS STORED VSS VSS] \
        [list MCST_1 n $size(w_store) $size(l_store) VSS STORED VSS VSS] \
        [list MCST_2 n $size(w_store) $size(l_store) VSS STORED VSS VSS] \
        [list MDIPN n $size(w_input_n) $size(l_dip) DIP VDD VSS VSS] \
        [list MRDD n $size(w_switch) $size(l_switch) RDY DIP VSS VSS]]
    return [list $p $n]
}

# mos part: mirror, trim, comparator, switch, logic, buffer, input and dip blocks with a bus
# and pins on the left edge

proc core::draw_mos {} {
    variable mos_pins
    set trx {TRX5 TRX4 TRX3 TRX2 TRX1 TRX0}
    set tri {TRI5 TRI4 TRI3 TRI2 TRI1 TRI0}
    set cr {CR5 CR4 CR3 CR2 CR1 CR0}
    set trim {TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0]}

    # blocks, top to bottom
    lassign [mirror_rows] mirror cascode
    lappend blocks [list tsd_core_mirror [block tsd_core_mirror [list \
        [list channel top {VPB VDD}] \
        [list row mirror $mirror] \
        [list channel middle {D1 D2 DS DD DH DT DT3 DR5 DR4 DR3 HOT VPC}] \
        [list row cascode $cascode] \
        [list channel bottom {VPB X1 VB CD CT3 CR5 CR4 CR3 CH TAIL VDD}]] 1]]

    lassign [trim_rows] mirror cascode
    lappend blocks [list tsd_core_trim [block tsd_core_trim [list \
        [list channel top {VPB VDD}] \
        [list row mirror $mirror] \
        [list channel middle {DR2 DR1 DR0 VPC}] \
        [list row cascode $cascode] \
        [list channel bottom {CR2 CR1 CR0 VDD}]] 1]]

    lassign [comparator_rows] pair load
    lappend blocks [list tsd_core_comp [block tsd_core_comp [list \
        [list channel top {INP VA TAIL}] \
        [list row pair $pair] \
        [list channel drains {N1 N2}] \
        [list channel gates {N1 N2}] \
        [list row load $load] \
        [list channel bottom {HOT ENB VSS}]]]]

    lassign [switch_rows] p n
    lappend blocks [list tsd_core_switch [block tsd_core_switch [list \
        [list channel top {VDD VB}] \
        [list row p $p] \
        [list channel p_side [concat $cr CT3 CD TRB5 [lrange $tri 1 end] TSTB TSTI]] \
        [list channel n_side [concat $cr CD TRB5 [lrange $tri 1 end] TSTB VA]] \
        [list row n $n] \
        [list channel bottom {VSS}]]]]

    lassign [logic_rows] p n
    lappend blocks [list tsd_core_logic [block tsd_core_logic [list \
        [list channel top {VSS VPB VDD}] \
        [list row p $p] \
        [list channel p_side {CH T1 TSD_N HOTB HOTA HOT VB INP RSELX RSELI RSELB ENX ENI ENB RDY HOLD HN TSTI ARMED}] \
        [list channel n_side {TSD_N HOTB HOTA HS HOT HOLD VB T1 INP RSELX RSELN RSELI RSELB ENX ENI ENB RDY STARTUP TSTI ARMED}] \
        [list row n $n] \
        [list channel bottom {VSS}]]]]

    lassign [buffer_rows] p n
    set nets [concat $tri $trx TRB5 TSTX TSTI TSTB]
    lappend blocks [list tsd_core_buffer [block tsd_core_buffer [list \
        [list channel top {VDD}] \
        [list row p $p] \
        [list channel p_side $nets] \
        [list channel n_side $nets] \
        [list row n $n] \
        [list channel bottom {VSS}]]]]

    # the first NMOS row takes every net from the channel above it, the second from the one
    # between them, so that no straps meet there
    lassign [input_rows] p n_first n_second
    lappend blocks [list tsd_core_input [block tsd_core_input [list \
        [list channel top {VDD}] \
        [list row p $p] \
        [list channel p_side [concat ENX EN RSELX RSEL TSTX TEST $trx $trim]] \
        [list channel n_side [concat ENX EN RSELX RSEL RSELN TSTX TEST [lrange $trx 0 1] [lrange $trim 0 1] VSS]] \
        [list row n_first $n_first] \
        [list channel n_middle [concat [lrange $trx 2 end] [lrange $trim 2 end] VSS]] \
        [list row n_second $n_second]]]]

    lassign [dip_rows] p n
    lappend blocks [list tsd_core_dip [block tsd_core_dip [list \
        [list channel top {VDD}] \
        [list row p $p] \
        [list channel p_side {DIP STORED}] \
        [list channel n_side {DIP STORED VDD RDY}] \
        [list row n $n] \
        [list channel bottom {VSS}]]]]

    lassign [arm_rows] p n
    lappend blocks [list tsd_core_arm [block tsd_core_arm [list \
        [list channel top {VPB VDD}] \
        [list row p $p] \
        [list channel p_side {ARM ARMB ARMED}] \
        [list channel n_side {ARM ARMB ARMED HOLD}] \
        [list row n $n] \
        [list channel bottom {VSS}]]]]

    stack_blocks tsd_core_mos $blocks $mos_pins
}

# rppd string and r1

# one letter per unit and row: a runs from the tap down to VSS, b from VB to the tap,
# c is r1 and d a dummy; every group is mirrored through the array centre
proc core::string_plan {} {
    variable string_units
    variable tap_units
    variable r1_units
    variable string_rows
    set rows $string_rows
    set counts [dict create a $tap_units b [expr {$string_units - $tap_units}] c $r1_units]
    set total [expr {$string_units + $r1_units}]
    set cols [expr {($total + $rows - 1) / $rows}]
    if {($rows * $cols - $total) % 2} {incr cols}
    if {($rows * $cols - $total) % 2} {
        error "an odd number of units needs an odd number of rows"
    }
    set last [expr {$rows * $cols - 1}]
    set centre [expr {($rows * $cols) % 2 ? $last / 2 : -1}]

    # fillers at the row ends, in mirrored pairs
    set order {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            lappend order [list [expr {min($c, $cols - 1 - $c)}] $r [expr {$r * $cols + $c}]]
        }
    }
    set fill [expr {$rows * $cols - $total}]
    foreach item [lsort -integer -index 0 [lsort -integer -index 1 $order]] {
        if {$fill == 0} break
        set i [lindex $item 2]
        if {$i == $centre || [info exists slot($i)]} continue
        set slot($i) d
        set slot([expr {$last - $i}]) d
        incr fill -2
    }

    # an odd group takes the centre, two more share a mirrored pair
    set odd {}
    dict for {g n} $counts {
        if {$n % 2} {lappend odd $g}
        dict set pairs $g [expr {$n / 2}]
    }
    if {$centre >= 0} {
        set slot($centre) [lindex $odd 0]
        set odd [lrange $odd 1 end]
    }
    set splits {}
    foreach {g h} $odd {lappend splits [list $g $h]}
    if {[llength $splits]} {dict set pairs s [llength $splits]}

    # one slot of each pair, in serpentine order
    set heads {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set k 0} {$k < $cols} {incr k} {
            set c [expr {$r % 2 ? $cols - 1 - $k : $k}]
            set i [expr {$r * $cols + $c}]
            if {$i < $last - $i && ![info exists slot($i)]} {lappend heads $i}
        }
    }

    # spread the groups evenly along that order
    set length [llength $heads]
    dict for {g n} $pairs {dict set given $g 0}
    set k 0
    foreach i $heads {
        incr k
        set most -1e9
        dict for {g n} $pairs {
            if {[dict get $given $g] >= $n} continue
            set need [expr {double($n) * $k / $length - [dict get $given $g]}]
            if {$need > $most + 1e-9} {
                set most $need
                set best $g
            }
        }
        dict incr given $best
        if {$best eq "s"} {
            lassign [lindex $splits 0] g h
            set splits [lrange $splits 1 end]
        } else {
            lassign [list $best $best] g h
        }
        set slot($i) $g
        set slot([expr {$last - $i}]) $h
    }

    set plan {}
    for {set r 0} {$r < $rows} {incr r} {
        set row d
        for {set c 0} {$c < $cols} {incr c} {append row $slot([expr {$r * $cols + $c}])}
        lappend plan ${row}d
    }
    return $plan
}

# {channel x row column side}: channel r lies below row r
proc core::terminal {r c side} {
    variable pitch
    variable x_first
    variable stub
    set x [expr {$x_first + $c * $pitch}]
    if {$side eq "bottom"} {
        return [list $r [expr {$x + $stub}] $r $c bottom]
    }
    return [list [expr {$r + 1}] [expr {$x - $stub}] $r $c top]
}

proc core::add_piece {channel ends} {
    variable pieces
    set xs {}
    foreach end $ends {lappend xs [lindex $end 1]}
    lappend pieces [list $channel [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $ends]
    return [expr {[llength $pieces] - 1}]
}

proc core::link {from to} {
    variable jumpers
    variable pitch
    variable x_first
    if {[lindex $from 0] > [lindex $to 0]} {lassign [list $to $from] from to}
    lassign $from low x_from
    lassign $to high x_to
    if {$low == $high} {
        add_piece $low [list [list stub $x_from $from] [list stub $x_to $to]]
        return
    }

    # metal3 jumper across the rows between, in a gap between two columns
    set column [lindex $to 3]
    foreach step {0 -1 1 -2 2 -3 3} {
        set x [expr {$x_first + ($column + $step + 0.5) * $pitch}]
        set free 1
        foreach jumper $jumpers {
            lassign $jumper other bottom top
            if {abs($other - $x) < 0.1 && $bottom < $high && $top > $low} {set free 0}
        }
        if {$free} break
    }
    if {!$free} {error "no free gap for a jumper near column $column"}
    set first [add_piece $low [list [list stub $x_from $from] [list via2 $x]]]
    set second [add_piece $high [list [list via2 $x] [list stub $x_to $to]]]
    lappend jumpers [list $x $low $high $first $second]
}

proc core::to_pin {terminal net} {
    variable width
    add_piece [lindex $terminal 0] [list [list stub [lindex $terminal 1] $terminal] [list edge $width $net]]
}

# VSS: straight down or up to the ring where possible, else along a channel to its right side
proc core::to_ground {terminal} {
    variable grounds
    variable string_rows
    variable width
    variable ::draw::ring
    set channel [lindex $terminal 0]
    if {$channel == 0 || $channel == $string_rows} {
        lappend grounds $terminal
    } else {
        add_piece $channel [list [list stub [lindex $terminal 1] $terminal] [list ring [expr {$width - $ring / 2.0}]]]
    }
}

proc core::draw_string {} {
    variable unit_w
    variable unit_l
    variable string_rows
    variable res_space
    variable pad_offset
    variable pad_half
    variable pad_reach
    variable psd_over
    variable ::draw::ring
    variable track
    variable pitch
    variable x_first
    variable width
    variable pieces {}
    variable jumpers {}
    variable grounds {}

    set plan [string_plan]
    set columns [string length [lindex $plan 0]]
    set pitch [expr {$unit_w + $res_space}]
    set x_first [expr {$ring + 1.3}]
    set width [expr {2 * $x_first + ($columns - 1) * $pitch}]

    # chains in serpentine order; every unit is entered where the last one left
    foreach {group start finish} {a VSS T1 b VB T1 c VSS E2} {
        set units {}
        for {set r 0} {$r < $string_rows} {incr r} {
            set line [lindex $plan $r]
            for {set k 0} {$k < $columns} {incr k} {
                set c [expr {$r % 2 ? $columns - 1 - $k : $k}]
                if {[string index $line $c] eq $group} {lappend units [list $r $c]}
            }
        }
        set side bottom
        set row -1
        set exit {}
        foreach unit $units {
            lassign $unit r c
            if {$r != $row && $exit ne ""} {set side bottom}
            set entry [terminal $r $c $side]
            if {$exit eq ""} {
                set head $entry
            } else {
                link $exit $entry
            }
            set side [expr {$side eq "bottom" ? "top" : "bottom"}]
            set exit [terminal $r $c $side]
            set row $r
        }
        set chain($group) [list $head $exit]
        foreach {net terminal} [list $start $head $finish $exit] {
            if {$net eq "VSS"} {
                to_ground $terminal
            } elseif {$net ne "T1" || $group eq "a"} {
                to_pin $terminal $net
            }
        }
    }
    link [lindex $chain(a) 1] [lindex $chain(b) 1]

    # tracks, first fit along each channel
    set count [lrepeat [expr {$string_rows + 1}] 0]
    set index 0
    set sorted {}
    foreach piece $pieces {
        lappend sorted [list $index {*}[lrange $piece 0 2]]
        incr index
    }
    foreach item [lsort -real -index 2 $sorted] {
        lassign $item index channel low high
        set low [expr {$low - 0.15}]
        if {$high < $width - 0.01} {set high [expr {$high + 0.15}]}
        set t 0
        while {[info exists used($channel,$t)] && $used($channel,$t) + 0.3 > $low} {incr t}
        set used($channel,$t) $high
        set tracks($index) $t
        if {$t + 1 > [lindex $count $channel]} {lset count $channel [expr {$t + 1}]}
    }

    # rows and channels from the bottom up
    set half [expr {$unit_l / 2.0 + $psd_over}]
    set y $ring
    for {set k 0} {$k <= $string_rows} {incr k} {
        set bottom($k) $y
        set y [expr {$y + 0.3 + max(1, [lindex $count $k]) * $track}]
        if {$k < $string_rows} {
            set middle($k) [expr {$y + $half}]
            set y [expr {$y + 2 * $half}]
        }
    }
    set height [expr {$y + $ring}]

    load tsd_core_string
    set x_mid [expr {$x_first + ($columns - 1) * $pitch / 2.0}]
    for {set r 0} {$r < $string_rows} {incr r} {
        box values [snap $x_mid]um [snap $middle($r)]um [snap $x_mid]um [snap $middle($r)]um
        magic::gencell sg13g2::rppd row$r w $unit_w l $unit_l nx $columns m 1 bar 0 guard 0 doports 0
        centre row$r $x_mid $middle($r)
    }
    tie_ring 0 0 $width $height

    # dummies tie to the ring on metal1
    set pad [expr {$unit_l / 2.0 + $pad_offset}]
    for {set r 0} {$r < $string_rows} {incr r} {
        set line [lindex $plan $r]
        regexp {^d+} $line left
        regexp {d+$} $line right
        set inner_left [expr {$x_first + ([string length $left] - 1) * $pitch + $pad_reach}]
        set inner_right [expr {$x_first + ($columns - [string length $right]) * $pitch - $pad_reach}]
        foreach y [list [expr {$middle($r) - $pad}] [expr {$middle($r) + $pad}]] {
            rect metal1 0.1 [expr {$y - $pad_half}] $inner_left [expr {$y + $pad_half}]
            rect metal1 $inner_right [expr {$y - $pad_half}] [expr {$width - 0.1}] [expr {$y + $pad_half}]
        }
    }

    # metal2 tracks, metal1 stubs to the contacts
    set index 0
    foreach piece $pieces {
        lassign $piece channel low high ends
        set y [expr {$bottom($channel) + 0.45 + $tracks($index) * $track}]
        set level($index) $y
        set right [expr {$high < $width - 0.01 ? $high + 0.15 : $high}]
        rect metal2 [expr {$low - 0.15}] [expr {$y - 0.15}] $right [expr {$y + 0.15}]
        foreach end $ends {
            lassign $end kind x what
            switch $kind {
                stub {
                    lassign $what - - r - side
                    set contact [expr {$middle($r) + ($side eq "top" ? $pad : -$pad)}]
                    rect metal1 [expr {$x - 0.15}] [expr {min($y, $contact) - $pad_half}] \
                        [expr {$x + 0.15}] [expr {max($y, $contact) + $pad_half}]
                    via via1 $x $y
                }
                via2 {via via2 $x $y}
                ring {via via1 $x $y}
                edge {pin $what metal2 [expr {$width - 0.4}] [expr {$y - 0.15}] $width [expr {$y + 0.15}]}
            }
        }
        incr index
    }
    foreach jumper $jumpers {
        lassign $jumper x - - first second
        rect metal3 [expr {$x - 0.15}] [expr {$level($first) - 0.15}] [expr {$x + 0.15}] [expr {$level($second) + 0.15}]
    }
    foreach terminal $grounds {
        lassign $terminal channel x r - side
        set contact [expr {$middle($r) + ($side eq "top" ? $pad : -$pad)}]
        set edge [expr {$channel == 0 ? $ring / 2.0 : $height - $ring / 2.0}]
        rect metal1 [expr {$x - 0.15}] [expr {min($edge, $contact) - $pad_half}] \
            [expr {$x + 0.15}] [expr {max($edge, $contact) + $pad_half}]
    }

    # VSS at the lower right corner
    via via1 [expr {$width - $ring / 2.0}] [expr {$ring / 2.0}]
    pin VSS metal2 [expr {$width - 1.0}] [expr {$ring / 2.0 - 0.15}] $width [expr {$ring / 2.0 + 0.15}]
    return $plan
}

# va array, with VA taken out on the right edge at height tap

proc core::draw_va {tap} {
    variable va_units
    variable va_columns
    variable ::draw::npn_box
    variable ::draw::npn_bars
    variable ::draw::ring

    lassign $npn_box left bottom right top
    set pitch_x [expr {$right - $left}]
    set pitch_y [expr {$top - $bottom}]
    set rows [expr {($va_units + $va_columns - 1) / $va_columns}]
    set x0 [expr {$ring + 0.5 - $left}]
    set y0 [expr {$ring + 0.5 - $bottom}]
    set bus [expr {$y0 + ($rows - 1) * $pitch_y + $top + 0.4}]
    set width [expr {2 * ($ring + 0.5) + $va_columns * $pitch_x}]
    set height [expr {$bus + 0.3 + 0.5 + $ring}]
    # a tap above the array lifts the array to it
    if {$tap < $y0} {error "VA tap at $tap lies below the array"}
    set tap [expr {min($tap, $bus - 1.0)}]

    load tsd_core_va
    for {set k 0} {$k < $va_units} {incr k} {
        set x [expr {$x0 + ($k % $va_columns) * $pitch_x}]
        set y [expr {$y0 + ($k / $va_columns) * $pitch_y}]
        box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
        set name [getcell npn13G2]
        centre $name [expr {$x + ($left + $right) / 2.0}] [expr {$y + ($bottom + $top) / 2.0}]
    }
    tie_ring 0 0 $width $height

    # base and collector to a metal1 strap per column, emitters down to the ring on metal2
    for {set c 0} {$c < $va_columns} {incr c} {
        set x [expr {$x0 + $c * $pitch_x}]
        set used [expr {min($rows, ($va_units - $c + $va_columns - 1) / $va_columns)}]
        set last [expr {$y0 + ($used - 1) * $pitch_y}]
        rect metal1 [expr {$x + 1.25}] [expr {$y0 - 1.26}] [expr {$x + 1.55}] [expr {$bus + 0.3}]
        for {set r 0} {$r < $used} {incr r} {
            set y [expr {$y0 + $r * $pitch_y}]
            foreach bar $npn_bars {
                lassign $bar reach low high
                rect metal1 [expr {$x + $reach - 0.05}] [expr {$y + $low}] [expr {$x + 1.55}] [expr {$y + $high}]
            }
        }
        rect metal2 [expr {$x - 0.15}] [expr {$ring / 2.0 - 0.15}] [expr {$x + 0.15}] $last
        via via1 $x [expr {$ring / 2.0}]
    }
    rect metal1 [expr {$x0 + 1.25}] $bus [expr {$x0 + ($va_columns - 1) * $pitch_x + 1.55}] [expr {$bus + 0.3}]

    # VA from the last strap to the right edge on metal3, VSS at the bottom edge
    set x [expr {$x0 + ($va_columns - 1) * $pitch_x + 1.4}]
    via via1 $x $tap
    rect metal2 [expr {$x - 0.2}] [expr {$tap - 0.2}] [expr {$x + 0.2}] [expr {$tap + 0.2}]
    via via2 $x $tap
    pin VA metal3 [expr {$x - 0.15}] [expr {$tap - 0.15}] $width [expr {$tap + 0.15}]
    set x [expr {$x0 + ($va_columns - 1) * $pitch_x}]
    pin VSS metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [expr {$ring / 2.0 + 0.15}]
}

# tsd_core: the arrays on the left, a channel, the mos part on the right

proc core::draw_top {} {
    variable part_gap
    variable channel_nets
    variable ports
    variable cap_side
    variable ::draw::rule

    load tsd_core

    # string and channel columns; psd grows by 0.03 um in the GDS, so the string
    # starts there to keep the core at the origin
    place tsd_core_string 0.03 0
    set edge [lindex [label_box tsd_core_string T1] 2]
    set x [expr {$edge + 1.2}]
    foreach net $channel_nets {
        set column($net) $x
        set x [expr {$x + $rule(track_pitch)}]
    }

    # mos part, with T1 straight across to the string
    set mos_x [expr {$x + 0.2}]
    place tsd_core_mos $mos_x 0
    foreach net [concat [lsearch -all -inline -not $ports E2] T1 INP VB VA RDY] {
        lassign [label_box tsd_core_mos $net] - y1 - y2
        set mos($net) [expr {($y1 + $y2) / 2.0}]
    }
    set mos_pin [expr {$mos_x + 0.3}]
    lassign [label_box tsd_core_string T1] - y1 - y2
    shift tsd_core_string 0 [expr {$mos(T1) - ($y1 + $y2) / 2.0}]
    lassign [bounds tsd_core_string] - - - string_top

    # va array above the string, its VA tap level with the mos pin
    set va_bottom [expr {$string_top + $part_gap}]
    draw_va [expr {$mos(VA) - $va_bottom}]
    load tsd_core
    place tsd_core_va 0 $va_bottom
    lassign [bounds tsd_core_va] - - x2
    shift tsd_core_va [expr {$edge - $x2}] 0
    lassign [label_box tsd_core_va VA] - y1 - y2
    shift tsd_core_va 0 [expr {$mos(VA) - ($y1 + $y2) / 2.0}]
    lassign [bounds tsd_core_va] - va_bottom

    # CINP, CRDY and CVA stacked over the va array on one bottom plate, which is split by
    # 0.2 um to keep their top plates 1.64 um apart (TM1.b)
    set cinp [capacitor CINP $cap_side(CINP) [expr {$edge - [plate $cap_side(CINP)]}] $va_bottom]
    set crdy [capacitor CRDY $cap_side(CRDY) [expr {$edge - [plate $cap_side(CRDY)]}] \
        [expr {[lindex $cinp 3] + 0.2}]]
    set cva [capacitor CVA $cap_side(CVA) [expr {$edge - [plate $cap_side(CVA)]}] \
        [expr {[lindex $crdy 3] + 0.2}]]
    rect metal5 [lindex $cinp 0] [lindex $cinp 3] [lindex $cinp 2] [lindex $crdy 1]
    rect metal5 [lindex $crdy 0] [lindex $crdy 3] [lindex $crdy 2] [lindex $cva 1]

    # VA from the west side of CVA down beside CINP and CRDY, then over the va array to the
    # mos part
    set x [expr {[lindex $cva 0] - 2.2}]
    set y [expr {([lindex $cva 1] + [lindex $cva 3]) / 2.0}]
    plate_tap $cva $x $y
    run_y $x $y $mos(VA)
    via via2 $x $mos(VA)
    run_x $x $mos_pin $mos(VA)

    # T1, VB, E2 and VSS from the string
    lassign [label_box tsd_core_string T1] x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2.0}]
    rect metal2 $x1 $y1 [expr {$x2 + 0.45}] $y2
    via via2 [expr {$x2 + 0.3}] $y
    run_x [expr {$x2 + 0.3}] $mos_pin $y
    run_y $column(VB) [to_column tsd_core_string VB $column(VB)] $mos(VB)
    run_y $column(E2) 0.15 [to_column tsd_core_string E2 $column(E2)]
    to_column tsd_core_string VSS $column(VSS)

    # VSS of the va array through the gap below it
    lassign [label_box tsd_core_va VSS] x1 y1 x2
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {($string_top + $va_bottom) / 2.0}]
    run_y $x $y $y1
    via via2 $x $y
    run_x $x $column(VSS) $y
    via via2 $column(VSS) $y

    # capacitor plates down their columns
    set y [expr {([lindex $cinp 1] + [lindex $cinp 3]) / 2.0}]
    plate_tap $cinp $column(INP) $y
    run_y $column(INP) $y $mos(INP)
    set y [expr {([lindex $crdy 1] + [lindex $crdy 3]) / 2.0}]
    plate_tap $crdy $column(RDY) $y
    run_y $column(RDY) $y $mos(RDY)
    set y [expr {[lindex $crdy 3] - 2.0}]
    rect metal5 [lindex $crdy 2] [expr {$y - 0.8}] [expr {$column(VSS) + 0.8}] [expr {$y + 0.8}]
    stack $column(VSS) $y
    run_y $column(VSS) 0.15 $y

    # mos pins, and the ports at the bottom edge
    foreach net [lsearch -all -inline -not $channel_nets E2] {
        if {$net in $ports && $net ne "VSS"} {run_y $column($net) 0.15 $mos($net)}
        via via2 $column($net) $mos($net)
        run_x $column($net) $mos_pin $mos($net)
    }
    foreach net $ports {
        pin $net metal2 [expr {$column($net) - 0.15}] 0 [expr {$column($net) + 0.15}] 0.3 s
    }
}

drc off
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
if {[catch {
    core::draw_mos
    core::draw_string
    core::draw_top
    load tsd_core
    gds write tsd_core
}]} {
    puts stderr "tsd_core.tcl: $::errorInfo"
    exit 1
}
quit -noprompt
