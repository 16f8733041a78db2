# nfet of one finger with its gate contact on top, placed by the centre of its gate
proc bitline_clamp_nfet {w l x y {extra {}}} {
    set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
        [list w $w l $l nf 1 guard 0 topc 1 botc 0] $extra]
    column_place bitline_clamp [list sky130::sky130_fd_pr__nfet_01v8_draw $parameters] \
        $x [expr {$y + 0.155}]
    set reach [expr {$l / 2.0 + 0.145}]
    return [dict create \
        drain [list [expr {$x - $reach}] $y] \
        source [list [expr {$x + $reach}] $y] \
        gate [list $x [expr {$y + $w / 2.0 + 0.275}]]]
}

# mcon field over a resistor head, with metal1 on top
proc bitline_clamp_head {x1 y1 x2 y2} {
    column_paint metal1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    column_paint mcon [expr {$x1 + 0.17}] [expr {$y1 + 0.17}] [expr {$x2 - 0.17}] [expr {$y2 - 0.17}]
}

proc draw_bitline_clamp {} {
    # SIZES
    set clamp_w 4.0       ;# XNC and XNR, W 16 each in four fingers
    set clamp_l 0.5
    set access_w 2.0      ;# XNA
    set access_l 0.15
    set reference_l 28.89 ;# XRF, three legs of one serpentine
    set reference_legs 3

    set height 15.6

    column_clear bitline_clamp

    # REFERENCE RESISTOR
    # Legs run along x, so the serpentine is drawn upright and turned a quarter clockwise,
    # which puts the rl head at the upper left and the rx head at the lower right.
    # Magic measures the centre line, 3 * (l - 0.16) - 0.18, and that is held to the 86 um of the
    # schematic. The generator's own value, which counts every leg in full and a square for each
    # bend, reads 4 % higher.
    set resistor [dict merge [sky130::sky130_fd_pr__res_high_po_1p41_defaults] \
        [list l $reference_l nx $reference_legs snake 1 guard 1 viagl 100 viagr 100]]
    column_place bitline_clamp [list sky130::sky130_fd_pr__res_high_po_1p41_draw $resistor] 20.0 4.125 90
    set resistor_left [expr {20.0 - ($reference_l + 7.02) / 2.0}]
    set resistor_right [expr {20.0 + ($reference_l + 7.02) / 2.0}]
    set rl_head [list [expr {$resistor_left + 0.83}] 5.31 [expr {$resistor_left + 2.99}] 6.72]
    set rx_head [list [expr {$resistor_right - 2.99}] 1.53 [expr {$resistor_right - 0.83}] 2.94]
    bitline_clamp_head {*}$rl_head
    bitline_clamp_head {*}$rx_head

    # CLAMP ROW
    # Order D A B B A A B B A D, A = XNC and B = XNR, every drain to the left. The drains
    # keep the x of the first drawing, so the pads and the bl load stay where they were.
    set row_y 10.575
    set access_y 9.575
    set pitch 2.0
    set first 3.75
    set order {dummy xnc xnr xnr xnc xnc xnr xnr xnc dummy}
    set fingers {}
    for {set k 0} {$k < [llength $order]} {incr k} {
        lappend fingers [bitline_clamp_nfet $clamp_w $clamp_l [expr {$first + $k * $pitch}] $row_y]
    }
    set last [expr {$first + ([llength $order] - 1) * $pitch}]

    # clamp guard ring
    set ring_left [expr {$first - $clamp_l / 2.0 - 0.29 - 0.425}]
    set ring_right [expr {$last + $clamp_l / 2.0 + 0.29 + 0.425}]
    set ring_bottom [expr {$row_y - $clamp_w / 2.0 - 0.44 - 0.345}]
    set ring_top [expr {$row_y + $clamp_w / 2.0 + 0.44 + 0.345}]
    set ring [dict merge $sky130::ruleset {plus_diff_type psd plus_contact_type psc \
        sub_type psub viagb 70 viagt 70 viagl 100 viagr 100}]
    column_place bitline_clamp [list sky130::guard_ring [expr {$ring_right - $ring_left}] \
        [expr {$ring_top - $ring_bottom}] $ring] \
        [expr {($ring_left + $ring_right) / 2.0}] [expr {($ring_bottom + $ring_top) / 2.0}]

    # dummies to the ring, above and below the row alike
    foreach sign {1 -1} {
        set strap_inner [expr {$row_y + $sign * 0.7}]
        set strap_outer [expr {$row_y + $sign * ($clamp_w / 2.0 + 0.39)}]
        column_paint metal1 [expr {$ring_left - 0.115}] $strap_inner [expr {$first + 0.76}] $strap_outer
        column_paint metal1 [expr {$last - 0.76}] $strap_inner [expr {$ring_right + 0.115}] $strap_outer
    }

    # Buses rl, dr, dc, bl from the bottom, so each sees its twin's neighbours. rl is
    # lowest because it comes up from the resistor. A vssa shield on the row centre
    # keeps dr and dc apart. The buses are narrow to fit five lines between the gate
    # strap and the vclamp strip.
    set bus_y [dict create rl [expr {$row_y - 0.84}] dr [expr {$row_y - 0.42}] \
        dc [expr {$row_y + 0.42}] bl [expr {$row_y + 0.84}]]
    set bus_left [expr {$ring_left - 0.3}]
    set bus_right [expr {$ring_right + 0.3}]
    foreach y [list {*}[dict values $bus_y] $row_y] {
        column_wire metal2 0.26 $bus_left $y $bus_right $y
    }
    column_via1_turn $ring_left $row_y
    column_via1_turn $ring_right $row_y

    foreach finger $fingers device $order {
        switch $device {
            xnc {set drain dc; set source bl}
            xnr {set drain dr; set source rl}
            default {continue}
        }
        column_via1_turn [lindex [dict get $finger drain] 0] [dict get $bus_y $drain]
        column_via1_turn [lindex [dict get $finger source] 0] [dict get $bus_y $source]
    }

    # clamp gate strap
    set gate_y [lindex [dict get [lindex $fingers 1] gate] 1]
    column_wire metal1 0.23 [expr {$first + $pitch - 0.365}] $gate_y [expr {$last - $pitch + 0.365}] $gate_y
    column_gate_via1 [expr {2.4 + 1.4 * 4}] $gate_y
    column_via2 [expr {2.4 + 1.4 * 4}] $gate_y

    # A vclamp strip under the row stands in for the gate strap over it, so the top and
    # bottom buses have the same neighbours. It joins the strap in metal3. The vclamp pad
    # sits on the strip, low in the block, so the column's shields start below the dc and
    # dr pads and the dc track has no vclamp neighbour that dr lacks.
    set strip_y [expr {$row_y - $clamp_w / 2.0 - 0.275}]
    column_wire metal1 0.23 [expr {$first + $pitch - 0.365}] $strip_y [expr {$last - $pitch + 0.365}] $strip_y
    column_gate_via1 [expr {2.4 + 1.4 * 4}] $strip_y
    column_via2 [expr {2.4 + 1.4 * 4}] $strip_y
    column_wire metal3 0.4 [expr {2.4 + 1.4 * 4}] $strip_y [expr {2.4 + 1.4 * 4}] $gate_y

    # ring top in metal2, between the buses and the ref_source line
    column_wire metal2 0.32 $ring_left $ring_top $ring_right $ring_top
    column_via1 $ring_left $ring_top
    column_via1 $ring_right $ring_top

    # bl LOAD
    # A metal1 plate on bl, left of the clamp ring, stands in for the head of the
    # reference resistor that rl carries down to. Its height sets the match.
    set load_x 2.3
    set load_half 1.2
    set y [dict get $bus_y bl]
    column_paint metal1 0.6 [expr {$y - $load_half}] [expr {$load_x + 0.16}] [expr {$y + $load_half}]
    column_via1_turn $load_x $y

    # rl down to the resistor
    set rl_x [expr {([lindex $rl_head 0] + [lindex $rl_head 2]) / 2.0}]
    set rl_y [expr {([lindex $rl_head 1] + [lindex $rl_head 3]) / 2.0}]
    column_via1 $rl_x $rl_y
    column_wire metal2 0.26 $rl_x $rl_y $rl_x [dict get $bus_y rl]

    # ACCESS DEVICE
    set access_x 29.0
    set access [bitline_clamp_nfet $access_w $access_l $access_x $access_y \
        {guard 1 viagb 100}]
    set access_gate_y [lindex [dict get $access gate] 1]
    column_gate_via1 $access_x $access_gate_y

    # rx from the resistor head to the drain
    set rx_x [expr {([lindex $rx_head 0] + [lindex $rx_head 2]) / 2.0}]
    set rx_y [expr {([lindex $rx_head 1] + [lindex $rx_head 3]) / 2.0}]
    set drain_x [lindex [dict get $access drain] 0]
    set rx_route_y [expr {$access_y + 0.5}]
    column_via1 $rx_x $rx_y
    column_via1 $drain_x $rx_route_y
    column_wire metal2 0.3 $rx_x $rx_y $rx_x $rx_route_y
    column_wire metal2 0.3 $drain_x $rx_route_y $rx_x $rx_route_y

    # ref_source over the clamp ring to its pad
    set source_x [lindex [dict get $access source] 0]
    set source_route_y [expr {$access_y - 0.5}]
    set turn_x 25.0
    set source_pad_y 14.2
    column_via1 $source_x $source_route_y
    column_wire metal2 0.3 $turn_x $source_route_y $source_x $source_route_y
    column_wire metal2 0.3 $turn_x $source_route_y $turn_x $source_pad_y
    column_wire metal2 0.3 5.2 $source_pad_y $turn_x $source_pad_y

    # RING TIES
    set resistor_ring_top 7.285
    foreach x [list 6.0 12.0 18.0 $access_x] {
        column_paint metal1 [expr {$x - 0.5}] $resistor_ring_top [expr {$x + 0.5}] $ring_bottom
    }

    # RAILS
    column_rails 40 $height centre

    # PORT PADS
    column_pad bl 0 [dict get $bus_y bl]
    column_pad rl 1 [dict get $bus_y rl]
    column_pad ref_source 2 $source_pad_y
    column_pad vclamp 4 $strip_y
    column_pad dc 5 [dict get $bus_y dc]
    column_pad dr 6 [dict get $bus_y dr]
    column_pad wlr 19 $access_gate_y
}
