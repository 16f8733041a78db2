# One finger placed by the centre of its gate, drain to the left. With flip the
# gate contact is below the gate instead of above it.
proc difference_mirror_fet {model w l x y {flip 0} {extra {}}} {
    if {[string match pfet* $model]} {
        set contact 0.32
        set lift 0.18 ;# the generator centres the device on its box, rounded to the grid
    } else {
        set contact 0.275
        set lift 0.155
    }
    set parameters [dict merge [sky130::sky130_fd_pr__${model}_defaults] \
        [list w $w l $l nf 1 guard 0 topc 1 botc 0] $extra]
    set draw [list sky130::sky130_fd_pr__${model}_draw $parameters]
    set reach [expr {$l / 2.0 + 0.145}]
    set pad [expr {$w / 2.0 + $contact}]
    if {$flip} {
        column_place difference_mirror $draw $x [expr {$y - $lift}] v
        set pad [expr {-$pad}]
    } else {
        column_place difference_mirror $draw $x [expr {$y + $lift}]
    }
    return [dict create \
        drain [list [expr {$x - $reach}] $y] \
        source [list [expr {$x + $reach}] $y] \
        gate [list $x [expr {$y + $pad}]]]
}

proc difference_mirror_ring {type x1 y1 x2 y2 vias} {
    if {$type eq "p"} {
        set ring {plus_diff_type psd plus_contact_type psc sub_type psub}
    } else {
        set ring {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    }
    set parameters [dict merge $sky130::ruleset $ring $vias]
    column_place difference_mirror [list sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] $parameters] \
        [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
}

# metal1 stub from a terminal to a metal2 track, with the via at the track
proc difference_mirror_drop {terminal y} {
    lassign $terminal x from
    column_wire metal1 0.23 $x $from $x $y
    column_via1 $x $y
}

# Twin rows of tracks: in the upper row each net sits at y_up plus its slot, in the lower
# row at y_down minus its twin's slot, so both nets of a twin pair meet the same neighbours.
proc difference_mirror_rows {tracks_name up down nets slots twin y_up y_down} {
    upvar $tracks_name tracks
    foreach net $nets {
        dict set tracks $up $net [expr {$y_up + [dict get $slots $net]}]
        dict set tracks $down $net [expr {$y_down - [dict get $slots [dict get $twin $net]]}]
    }
}

# metal2 lines from each net's tap at x to the east end (cell side) or the west end
proc difference_mirror_lines {row side cell_side east west} {
    dict for {net y} $row {
        set x [dict get $side $net]
        column_wire metal2 0.32 $x $y [expr {$net in $cell_side ? $east : $west}] $y
        column_via1 $x $y
    }
}

proc draw_difference_mirror {} {
    # SIZES
    set mirror_w 4.0   ;# XP1 to XP6, W 8 each in two fingers
    set mirror_l 2.0
    set cascode_w 6.0  ;# XP1C to XP6C, W 12 each in two fingers
    set cascode_l 0.5
    set sink_w 2.0     ;# XN3, XN4, XN6, XN7, W 4 each in two fingers
    set sink_l 2.0
    set short_w 1.0    ;# XNS and XPS
    set short_nl 0.15
    set short_pl 0.25
    set small_w 0.42   ;# XPUC, XPUR, XPI, XNI
    set small_nl 0.15
    set small_pl 0.25

    column_clear difference_mirror

    # NETS
    # The cell side (dc, a, nc, sc1 to sc3) is wired as the mirror image of the
    # reference side. Rows and track stacks mirror about a horizontal axis with
    # every net swapped for its twin, and the lines down the sides mirror about x 20.
    set twin {dc dr dr dc a b b a nc nr nr nc sc1 sr1 sr1 sc1 sc2 sr2 sr2 sc2 sc3 sr3 sr3 sc3}
    set cell_side {dc a nc sc1 sc2 sc3}
    set gate_net {1 dc 2 dc 3 dc 4 dr 5 dr 6 dr}
    set out_net {1 dc 2 a 3 nc 4 dr 5 b 6 nr}
    set sc_net {1 sc1 2 sc2 3 sc3 4 sr1 5 sr2 6 sr3}
    set top_order {dummy 3 2 1 4 5 6 dummy}
    set bottom_order {dummy 6 5 4 1 2 3 dummy}

    # Track offsets from the centre of the upper row of each pair. The lower row
    # puts the twin at the same offset on the other side of its own centre.
    set out_slot {a 2.25 b 1.35 dc 0.45 dr -0.45 nc -1.35 nr -2.25}
    set sc_slot {sc1 1.6 sr1 0.96 sc2 0.32 sr2 -0.32 sc3 -0.96 sr3 -1.6}
    set sink_slot {a 0.75 nc 0.25 nr -0.25 b -0.75}

    # A link at gap g and its twin's at gap 5 - g face the drains of the same two devices.
    set sc_gap {sc1 0 sr1 5 sc2 1 sr2 4 sc3 2 sr3 3}

    # Lines down the sides, the reference side at 40 - x
    set side {nc 4.2 a 4.8 dc 6.0 nr 35.8 b 35.2 dr 34.0}
    set vcasp_side {5.4 34.6}

    # VERTICAL PLAN
    set sink_ring_bottom 0.92 ;# keeps the implant 0.7 from the edge
    set sink_low [expr {$sink_ring_bottom + 0.785 + $sink_w / 2.0}]
    set sink_tap [expr {$sink_low + $sink_w / 2.0 + 0.615}]
    set sink_high [expr {$sink_tap + 0.615 + $sink_w / 2.0}]
    set sink_ring_top [expr {$sink_high + $sink_w / 2.0 + 0.785}]
    set rdn_y [expr {$sink_ring_top + 0.55}]
    set nswitch_ring [expr {$rdn_y + 0.53}]
    set switch_y [expr {$nswitch_ring + 0.785 + $short_w + 0.475 + 0.54}]
    set pswitch_ring [expr {$switch_y + 0.5}]
    set rd_y [expr {$pswitch_ring + 0.475 + $short_w + 0.835 + 0.49}]
    set pdn_y [expr {$rd_y + 0.46}]
    set pmos_ring_bottom [expr {$pdn_y + 0.54}]
    set cb_y [expr {$pmos_ring_bottom + 0.345 + 0.485 + $cascode_w / 2.0}]
    set m2_y [expr {$cb_y + ($cascode_w + $mirror_w) / 2.0 + 0.5}]
    set m1_y [expr {$m2_y + $mirror_w + 4.0}] ;# room for the gate buses and their shield
    set ct_y [expr {$m1_y + ($mirror_w + $cascode_w) / 2.0 + 0.5}]
    set pmos_ring_top [expr {$ct_y + $cascode_w / 2.0 + 0.485 + 0.345}]
    set height [expr {$pmos_ring_top + 1.0}]
    set m1_pad [expr {$m1_y - $mirror_w / 2.0 - 0.32}]
    set m2_pad [expr {$m2_y + $mirror_w / 2.0 + 0.32}]
    # Half the pads beside each gate bus belong to the other input, so the buses keep
    # well away from both pad rows.
    set bus [dict create dc [expr {$m1_pad - 1.2}] dr [expr {$m2_pad + 1.2}]]
    set bus_shield [expr {($m1_pad + $m2_pad) / 2.0}]

    # PMOS ARRAY
    # Rows from the top: cascodes, mirrors, mirrors, cascodes. The lower pair repeats
    # the upper pair in reverse column order, and the lower rows of each kind have
    # their gate contacts turned away from the rows they face.
    set pitch 3.3
    set columns {}
    for {set c 0} {$c < 8} {incr c} {
        lappend columns [expr {20.0 + ($c - 3.5) * $pitch}]
    }
    set array_left [expr {[lindex $columns 0] - $mirror_l / 2.0 - 0.29}]
    set array_right [expr {[lindex $columns end] + $mirror_l / 2.0 + 0.29}]
    foreach x $columns {
        dict set ct $x [difference_mirror_fet pfet_01v8_lvt $cascode_w $cascode_l $x $ct_y]
        dict set m1 $x [difference_mirror_fet pfet_01v8_lvt $mirror_w $mirror_l $x $m1_y 1 {viagate 60}]
        dict set m2 $x [difference_mirror_fet pfet_01v8_lvt $mirror_w $mirror_l $x $m2_y 0 {viagate 60}]
        dict set cb $x [difference_mirror_fet pfet_01v8_lvt $cascode_w $cascode_l $x $cb_y 1]
    }
    difference_mirror_ring n [expr {$array_left - 0.425}] $pmos_ring_bottom \
        [expr {$array_right + 0.425}] $pmos_ring_top {viagt 100 viagb 90}

    # Mirror sources to the ring, top and bottom alike. The dummies tie on their outer
    # side, so nothing of theirs lies under the dc track.
    foreach x $columns outward [list -1 1 1 1 1 1 1 1] {
        set strap [expr {$x + $outward * ($mirror_l / 2.0 + 0.145)}]
        column_wire metal1 0.23 $strap $pmos_ring_bottom $strap $pmos_ring_top
    }

    # dummies
    set ct_top [expr {$ct_y + $cascode_w / 2.0}]
    set cb_bottom [expr {$cb_y - $cascode_w / 2.0}]
    set m1_bottom [expr {$m1_y - $mirror_w / 2.0}]
    set m2_top [expr {$m2_y + $mirror_w / 2.0}]
    foreach x [list [lindex $columns 0] [lindex $columns end]] {
        column_paint metal1 [expr {$x - 0.51}] [expr {$ct_top - 0.3}] [expr {$x + 0.51}] $pmos_ring_top
        column_paint metal1 [expr {$x - 0.51}] $pmos_ring_bottom [expr {$x + 0.51}] [expr {$cb_bottom + 0.3}]
        column_paint metal1 [expr {$x - 1.26}] [expr {$m1_pad - 0.115}] [expr {$x + 1.26}] [expr {$m1_bottom + 0.3}]
        column_paint metal1 [expr {$x - 1.26}] [expr {$m2_top - 0.3}] [expr {$x + 1.26}] [expr {$m2_pad + 0.115}]
    }

    # cascode sources to mirror drains
    set m1_top [expr {$m1_y + $mirror_w / 2.0}]
    set m2_bottom [expr {$m2_y - $mirror_w / 2.0}]
    set ct_bottom [expr {$ct_y - $cascode_w / 2.0}]
    set cb_top [expr {$cb_y + $cascode_w / 2.0}]
    foreach x [lrange $columns 1 6] {
        set drain [expr {$x - $mirror_l / 2.0 - 0.145}]
        set source [expr {$x + $cascode_l / 2.0 + 0.145}]
        column_paint metal1 [expr {$drain - 0.115}] $m1_top [expr {$source + 0.115}] [expr {$m1_top + 0.23}]
        column_paint metal1 [expr {$source - 0.115}] $m1_top [expr {$source + 0.115}] $ct_bottom
        column_paint metal1 [expr {$drain - 0.115}] [expr {$m2_bottom - 0.23}] [expr {$source + 0.115}] $m2_bottom
        column_paint metal1 [expr {$source - 0.115}] $cb_top [expr {$source + 0.115}] $m2_bottom
    }

    # track stacks over the rows
    set array_west [expr {$array_left - 0.01}]
    set array_east [expr {$array_right + 0.01}]
    difference_mirror_rows track ct cb {dc dr a b nc nr} $out_slot $twin $ct_y $cb_y
    difference_mirror_rows track m1 m2 {sc1 sr1 sc2 sr2 sc3 sr3} $sc_slot $twin $m1_y $m2_y
    foreach row {ct cb} {
        difference_mirror_lines [dict get $track $row] $side $cell_side $array_east $array_west
    }
    foreach row {m1 m2} {
        dict for {net y} [dict get $track $row] {
            column_wire metal2 0.32 $array_west $y $array_east $y
        }
    }

    # sc links between the mirror rows
    dict for {net gap} $sc_gap {
        set x [expr {[lindex $columns $gap] + $pitch / 2.0}]
        set y1 [dict get $track m2 $net]
        set y2 [dict get $track m1 $net]
        column_wire metal1 0.26 $x $y1 $x $y2
        column_via1 $x $y1
        column_via1 $x $y2
    }

    # drains onto their tracks
    foreach x $columns top $top_order bottom $bottom_order {
        if {$top eq "dummy"} continue
        set cascode_drain [expr {$x - $cascode_l / 2.0 - 0.145}]
        set mirror_drain [expr {$x - $mirror_l / 2.0 - 0.145}]
        column_via1 $cascode_drain [dict get $track ct [dict get $out_net $top]]
        column_via1 $cascode_drain [dict get $track cb [dict get $out_net $bottom]]
        column_via1 $mirror_drain [dict get $track m1 [dict get $sc_net $top]]
        column_via1 $mirror_drain [dict get $track m2 [dict get $sc_net $bottom]]
    }

    # mirror gates
    # Every column has one dc and one dr finger. Each device gets one short and one long stub.
    column_wire metal2 0.32 [dict get $side dc] [dict get $bus dc] $array_east [dict get $bus dc]
    column_via1 [dict get $side dc] [dict get $bus dc]
    column_wire metal2 0.32 $array_west [dict get $bus dr] [dict get $side dr] [dict get $bus dr]
    column_via1 [dict get $side dr] [dict get $bus dr]
    foreach x $columns top $top_order bottom $bottom_order {
        if {$top eq "dummy"} continue
        difference_mirror_drop [list [expr {$x - 0.4}] $m1_pad] [dict get $bus [dict get $gate_net $top]]
        difference_mirror_drop [list [expr {$x + 0.4}] $m2_pad] [dict get $bus [dict get $gate_net $bottom]]
    }

    # vdda shields between dc and dr, tied to the outer source straps
    foreach y [list $ct_y $bus_shield $cb_y] {
        column_wire metal2 0.28 [expr {[dict get $side dc] + 0.3}] $y [expr {[dict get $side dr] - 0.3}] $y
        foreach x [list [lindex $columns 0] [lindex $columns end]] outward {-1 1} {
            column_via1_turn [expr {$x + $outward * ($mirror_l / 2.0 + 0.145)}] $y
        }
    }
    # In half the columns both gate drops cross the bus shield side by side, so a
    # vdda stub off the shield runs between the drops of every column.
    foreach x [lrange $columns 1 6] {
        column_wire metal1 0.14 $x [expr {$m2_pad + 0.45}] $x [expr {$m1_pad - 0.45}]
        column_via1_turn $x $bus_shield
    }

    # cascode gates
    set ct_pad [lindex [dict get [dict get $ct [lindex $columns 1]] gate] 1]
    set cb_pad [lindex [dict get [dict get $cb [lindex $columns 1]] gate] 1]
    foreach y [list $ct_pad $cb_pad] {
        column_wire metal2 0.32 [lindex $vcasp_side 0] $y [lindex $vcasp_side 1] $y
        foreach x $vcasp_side {
            column_via1 $x $y
        }
        foreach x [lrange $columns 1 6] {
            column_gate_via1 $x $y
        }
    }

    # SINK ARRAY
    # Two rows, D 3 4 7 6 D above D 6 7 4 3 D, every drain to the left. Sources meet
    # on a tap between the rows, and the gate contacts face out.
    set sink_pitch 3.27 ;# puts the ring's left side midway between the dc and dr tracks
    set sink_rows [list high $sink_high {dummy 3 4 7 6 dummy} 0 low $sink_low {dummy 6 7 4 3 dummy} 1]
    set sink_drain {3 nc 4 b 6 nr 7 a}
    set sink_left [expr {20.0 - 2.5 * $sink_pitch - $sink_l / 2.0 - 0.29}]
    set sink_right [expr {20.0 + 2.5 * $sink_pitch + $sink_l / 2.0 + 0.29}]
    set sink_ring_left [expr {$sink_left - 0.425}]
    set sink_ring_right [expr {$sink_right + 0.425}]
    difference_mirror_ring p $sink_ring_left $sink_ring_bottom $sink_ring_right $sink_ring_top \
        {viagb 100 viagt 90 viagl 60 viagr 60}
    column_tap psd $sink_ring_left [expr {$sink_tap - 0.225}] $sink_ring_right [expr {$sink_tap + 0.225}]
    column_paint metal1 $sink_ring_left [expr {$sink_tap - 0.225}] $sink_ring_right [expr {$sink_tap + 0.225}]

    # sink tracks, run past the array to the same length on both sides
    set sink_west 8.5
    set sink_east [expr {40.0 - $sink_west}]
    difference_mirror_rows track high low {a nc nr b} $sink_slot $twin $sink_high $sink_low
    foreach row {high low} {
        difference_mirror_lines [dict get $track $row] $side $cell_side $sink_east $sink_west
    }

    foreach {row y order flip} $sink_rows {
        set sign [expr {$flip ? -1 : 1}]
        set fingers {}
        for {set i 0} {$i < 6} {incr i} {
            set x [expr {20.0 + ($i - 2.5) * $sink_pitch}]
            lappend fingers [difference_mirror_fet nfet_01v8 $sink_w $sink_l $x $y $flip {viagate 60}]
        }
        set inner [expr {$y - $sign * $sink_w / 2.0}]
        set outer [expr {$y + $sign * $sink_w / 2.0}]
        set pad [lindex [dict get [lindex $fingers 1] gate] 1]

        # sources to the middle tap, drains onto their tracks
        foreach finger $fingers device $order {
            lassign [dict get $finger source] x
            column_wire metal1 0.23 $x $sink_tap $x $inner
            if {$device eq "dummy"} continue
            set net [dict get $sink_drain $device]
            column_via1 [lindex [dict get $finger drain] 0] [dict get $track $row $net]
        }

        # diodes, drain to its own gate
        foreach finger $fingers device $order {
            if {$device ni {3 6}} continue
            lassign [dict get $finger drain] x
            column_paint metal1 [expr {$x - 0.115}] [expr {$outer - $sign * 0.2}] \
                [expr {$x + 0.7}] [expr {$pad + $sign * 0.115}]
        }

        # gate straps, one per half
        foreach {first last} {1 2 3 4} {
            set x1 [lindex [dict get [lindex $fingers $first] gate] 0]
            set x2 [lindex [dict get [lindex $fingers $last] gate] 0]
            column_wire metal1 0.23 $x1 $pad $x2 $pad
        }

        # dummies to the ring
        set x [lindex [dict get [lindex $fingers 0] gate] 0]
        column_paint metal1 [expr {$sink_ring_left - 0.115}] [expr {$y + $sign * 0.7}] \
            [expr {$x + 1.26}] [expr {$pad + $sign * 0.115}]
        set x [lindex [dict get [lindex $fingers end] gate] 0]
        column_paint metal1 [expr {$x - 1.26}] [expr {$y + $sign * 0.7}] \
            [expr {$sink_ring_right + 0.115}] [expr {$pad + $sign * 0.115}]
    }

    # SWITCHES
    # The input short sits on x 20 with dc to its left and dr to its right, and the
    # pull-ups mirror each other about it. Each switch has its own ring. The NMOS row
    # has its gate contacts below and its other contacts up, the PMOS row the reverse,
    # so both rows reach dc and dr on one line between them.
    set rail_x 0.245 ;# dc and dr land either side of x 20
    set nshort [difference_mirror_fet nfet_01v8 $short_w $short_nl 20.0 \
        [expr {$nswitch_ring + 0.785 + $short_w / 2.0}] 1 {guard 1 viagl 100 viagr 100}]
    set ninverter [difference_mirror_fet nfet_01v8 $small_w $small_nl 24.6 \
        [expr {$nswitch_ring + 0.475 + $small_w / 2.0}] 0 {guard 1 viagl 100 viagr 100}]
    set pshort [difference_mirror_fet pfet_01v8 $short_w $short_pl 20.0 \
        [expr {$pswitch_ring + 0.475 + $short_w / 2.0}] 0 {guard 1 viagl 100 viagr 100}]
    foreach name {pull_dc pull_dr pinverter} x {17.0 23.0 27.0} {
        set $name [difference_mirror_fet pfet_01v8 $small_w $small_pl $x \
            [expr {$pswitch_ring + 0.475 + $small_w / 2.0}] 0 {guard 1 viagl 100 viagr 100}]
    }

    # dc and dr
    foreach switch [list $nshort $pshort] {
        lassign [dict get $switch drain] x y
        column_wire metal1 0.23 $x $y $x $switch_y
        lassign [dict get $switch source] x y
        column_wire metal1 0.23 $x $y $x $switch_y
    }
    column_via1 [expr {20.0 - $rail_x}] $switch_y
    column_via1 [expr {20.0 + $rail_x}] $switch_y
    difference_mirror_drop [dict get $pull_dc drain] $switch_y
    difference_mirror_drop [dict get $pull_dr source] $switch_y
    column_wire metal2 0.32 [dict get $side dc] $switch_y [expr {20.0 - $rail_x}] $switch_y
    column_wire metal2 0.32 [expr {20.0 + $rail_x}] $switch_y [dict get $side dr] $switch_y
    column_via1 [dict get $side dc] $switch_y
    column_via1 [dict get $side dr] $switch_y

    # A dr spur out to its column track, so neither input track reaches the PMOS array.
    # A dc spur of the same length runs the other way under it. Each spur runs between
    # two vssa shields, which keep it off the other input's lines.
    set spur_y [expr {$switch_y - 0.92}]
    set x [lindex [dict get $nshort source] 0]
    column_wire metal2 0.32 [expr {2.4 + 1.4 * 6}] $spur_y $x $spur_y
    column_via1 $x $spur_y
    set x [lindex [dict get $nshort drain] 0]
    column_wire metal2 0.32 $x [expr {$spur_y - 0.92}] [expr {40.0 - (2.4 + 1.4 * 6)}] [expr {$spur_y - 0.92}]
    column_via1 $x [expr {$spur_y - 0.92}]

    # spur shields, tied to the sides of the XNS ring
    foreach step {1 3 5} {
        set y [expr {$switch_y - 0.46 * $step}]
        column_wire metal2 0.32 10.0 $y 30.0 $y
        foreach sign {-1 1} {
            column_via1 [expr {20.0 + $sign * ($short_nl / 2.0 + 0.715)}] $y
        }
    }

    # rd_n below the NMOS row
    difference_mirror_drop [dict get $nshort gate] $rdn_y
    difference_mirror_drop [dict get $ninverter drain] $rdn_y
    difference_mirror_drop [dict get $pinverter drain] $rdn_y
    column_wire metal2 0.32 20.0 $rdn_y [lindex [dict get $pinverter drain] 0] $rdn_y

    # rd and pd_n above the PMOS row
    foreach switch [list $pshort $ninverter $pinverter] {
        difference_mirror_drop [dict get $switch gate] $rd_y
    }
    difference_mirror_drop [dict get $pull_dc gate] $pdn_y
    difference_mirror_drop [dict get $pull_dr gate] $pdn_y
    column_wire metal2 0.32 [expr {40.0 - 27.6}] $rd_y 27.6 $rd_y
    column_wire metal2 0.32 [expr {2.4 + 1.4 * 7}] $pdn_y [lindex [dict get $pull_dr gate] 0] $pdn_y

    # rd crosses the dr line on its way to XNI, so a dead end of it crosses the dc line
    # at the mirror place
    set x [expr {40.0 - [lindex [dict get $ninverter gate] 0]}]
    column_wire metal1 0.23 $x $rd_y $x [expr {$switch_y - 0.15}]
    column_via1 $x $rd_y

    # supplies to the rings
    foreach {switch terminal length sign} [list $ninverter source $small_nl 1 $pull_dc source $small_pl 1 \
            $pull_dr drain $small_pl -1 $pinverter source $small_pl 1] {
        lassign [dict get $switch $terminal] x y
        set edge [expr {[lindex [dict get $switch gate] 0] + $sign * ($length / 2.0 + 0.715)}]
        column_paint metal1 [expr {min($x, $edge) - 0.115}] [expr {$y - 0.15}] \
            [expr {max($x, $edge) + 0.115}] [expr {$y + 0.15}]
    }

    # NMOS rings down to the sink ring, PMOS rings up to the PMOS ring
    foreach {switch length pmos sides} [list $nshort $short_nl 0 {-1 1} $ninverter $small_nl 0 {-1} \
            $pshort $short_pl 1 {-1 1} $pull_dc $small_pl 1 {-1} $pull_dr $small_pl 1 {1} \
            $pinverter $small_pl 1 {1}] {
        set x [lindex [dict get $switch gate] 0]
        set y [lindex [dict get $switch drain] 1]
        foreach sign $sides {
            set edge [expr {$x + $sign * ($length / 2.0 + 0.715)}]
            if {$pmos} {
                column_paint metal1 [expr {$edge - 0.115}] $y [expr {$edge + 0.115}] $pmos_ring_bottom
            } else {
                column_paint metal1 [expr {$edge - 0.115}] $sink_ring_top [expr {$edge + 0.115}] $y
            }
        }
    }

    # one n-well with the PMOS array
    column_paint nwell 15.9 [expr {$pswitch_ring - 0.265}] 28.1 $pmos_ring_bottom

    # SIDE LINES
    set top [dict get $track ct a]
    foreach net {nc a b nr} {
        set x [dict get $side $net]
        column_wire metal1 0.23 $x [dict get $track low b] $x $top
    }
    foreach net {dc dr} {
        set x [dict get $side $net]
        column_wire metal1 0.23 $x $switch_y $x $top
    }
    foreach x $vcasp_side {
        column_wire metal1 0.23 $x $cb_pad $x $ct_pad
    }

    # RAILS
    column_rails 40 $height centre

    # PORT PADS
    column_pad pd_n 7 $pdn_y
    column_pad rd 18 $rd_y
    column_pad vcasp 8 $cb_pad
    column_pad dc 5 $switch_y
    column_pad dr 6 $spur_y
    column_pad a 14 [dict get $track ct a]
    column_pad b 15 [dict get $track ct b]
    foreach {net track_number} {sc1 10 sc2 11 sr1 12 sr2 13} {
        column_pad $net $track_number [dict get $track m1 $net]
    }

    # The diode legs' nets, for the headroom probes. Each pad sits on a row line of its net,
    # and its twin's pad on the image of that line through the array's centre, 0.2 west of
    # the image because the tracks repeat about x 19.9. The nc and nr pads lie just past the
    # ends of their lines, beyond the side lines, where no other net runs.
    foreach {net track_number row} {nc 1 ct nr 24 cb} {
        set y [dict get $track $row $net]
        column_wire metal2 0.32 [dict get $side $net] $y [expr {2.4 + 1.4 * $track_number}] $y
        column_pad $net $track_number $y
    }
    foreach {net track_number row} {sc3 4 m1 sr3 21 m2} {
        column_pad $net $track_number [dict get $track $row $net]
    }
}
