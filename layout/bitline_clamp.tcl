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

# MOSFET with metal on every contact and its gate contacts on one side, placed by the
# centre of its diffusion
proc bitline_clamp_fet {device w l nf x y side {extra {}}} {
    set parameters [column_onesided_parameters $device $w $l $nf $side \
        [dict merge {viasrc 100 viadrn 100 full_metal 1} $extra]]
    column_place_onesided bitline_clamp $device $parameters $x $y
    set reach [dict get $parameters gate_to_polycont]
    set gate_y [expr {$side eq "top" ? $y + $w / 2.0 + $reach : $y - $w / 2.0 - $reach}]
    set pitch [expr {$l + ($nf > 1 ? 0.33 : 0.29)}]  ;# the generator's, with metal on the contacts
    return [dict create {*}[column_fingers $x $nf $pitch] y $y gate_y $gate_y \
        left [expr {$x - $nf * $pitch / 2.0 - 0.145}] right [expr {$x + $nf * $pitch / 2.0 + 0.145}] \
        low [expr {$y - $w / 2.0}] high [expr {$y + $w / 2.0}]]
}

# mcon field over a resistor head, with metal1 on top
proc bitline_clamp_head {x1 y1 x2 y2} {
    column_paint metal1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    column_paint mcon [expr {$x1 + 0.17}] [expr {$y1 + 0.17}] [expr {$x2 - 0.17}] [expr {$y2 - 0.17}]
}

# One reference segment from the kit's generator, legs along x: drawn upright and turned a
# quarter clockwise, which puts the first head at the upper left. The last head is at the
# lower left after an even number of legs and at the lower right after an odd one. Placed
# by its left end and the bottom of its guard ring.
proc bitline_clamp_segment {l legs left bottom} {
    set resistor [dict merge [sky130::sky130_fd_pr__res_high_po_1p41_defaults] \
        [list l $l nx $legs snake 1 guard 1 viagl 100 viagr 100 res_spacing 0.49]]
    set length [expr {$l + ($legs % 2 ? 7.02 : 4.34)}]
    set offset [expr {($legs - 1) * 1.9 / 2.0}]  ;# legs 1.41 wide at a pitch of 1.9
    set y [expr {$bottom + $offset + 1.27}]
    column_place bitline_clamp [list sky130::sky130_fd_pr__res_high_po_1p41_draw $resistor] \
        [expr {$left + $length / 2.0}] $y 90
    set right [expr {$left + $length}]
    set first [list [expr {$left + 0.83}] [expr {$y + $offset - 0.705}] \
        [expr {$left + 2.99}] [expr {$y + $offset + 0.705}]]
    if {$legs % 2} {
        set last [list [expr {$right - 2.99}] [expr {$y - $offset - 0.705}] \
            [expr {$right - 0.83}] [expr {$y - $offset + 0.705}]]
    } else {
        set last [list [expr {$left + 0.83}] [expr {$y - $offset - 0.705}] \
            [expr {$left + 2.99}] [expr {$y - $offset + 0.705}]]
    }
    bitline_clamp_head {*}$first
    bitline_clamp_head {*}$last
    return [dict create first [bitline_clamp_centre $first] last [bitline_clamp_centre $last] \
        bottom [expr {$y - $offset - 1.27}] top [expr {$y + $offset + 1.27}] right $right]
}

proc bitline_clamp_centre {box} {
    lassign $box x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

proc bitline_clamp_ring {x1 y1 x2 y2 vias} {
    set ring [dict merge $sky130::ruleset {plus_diff_type psd plus_contact_type psc \
        sub_type psub viagl 100 viagr 100} $vias]
    column_place bitline_clamp [list sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] $ring] \
        [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
}

# metal1 bars between two guard rings
proc bitline_clamp_ties {xs y1 y2} {
    foreach x $xs {
        column_paint metal1 [expr {$x - 0.5}] $y1 [expr {$x + 0.5}] $y2
    }
}

proc draw_bitline_clamp {} {
    # SIZES
    set clamp_w 4.0       ;# XNC and XNR, W 16 each in four fingers
    set clamp_l 0.5
    set access_w 2.0      ;# XNA
    set access_l 0.15
    set switch_w 4.0      ;# XSL W 4 in one finger, XSN W 28 in seven
    set switch_l 0.15
    set xsl_fingers 1
    set xsn_fingers 7
    set inverter_pw 2.0   ;# XPH, W 4 in two fingers
    set inverter_pl 0.25
    set inverter_nw 2.0   ;# XNH, W 4 in two fingers
    set inverter_nl 0.15
    set inverter_fingers 2
    set segment_l 21.06   ;# XRF1 and XRF2, two legs each
    set segment_legs 2
    set reference_l 28.88 ;# XRF3, three legs
    set reference_legs 3

    set height 25.5

    column_clear bitline_clamp

    # REFERENCE SEGMENTS
    # XRF3 at the bottom, then XRF2 and XRF1, each ring 0.505 above the one below, all with
    # their first heads at the same x. XRF1's rl head then sits under the clamp row where
    # the single resistor's did, so rl keeps its route and the bl load still matches it.
    # Magic measures a two-leg segment as 2 l + 0.28 and a three-leg one as 3 l - 0.64, and
    # both are held to the schematic's lengths. The legs are 0.49 apart, 0.01 over the kit's
    # spacing, because at 0.48 no length on the 0.01 grid measures 42.4 or 86.0.
    set left 2.05
    set reference [bitline_clamp_segment $reference_l $reference_legs $left 0.955]
    set lower [bitline_clamp_segment $segment_l $segment_legs $left [expr {[dict get $reference top] + 0.505}]]
    set upper [bitline_clamp_segment $segment_l $segment_legs $left [expr {[dict get $lower top] + 0.505}]]

    # CLAMP ROW
    # Order D A B B A A B B A D, A = XNC and B = XNR, every drain to the left. The drains
    # keep the x of the first drawing, so the pads and the bl load stay where they were.
    set row_y 20.475
    set access_y 19.475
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
    bitline_clamp_ring $ring_left $ring_bottom $ring_right $ring_top {viagb 70 viagt 70}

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

    # rl down to XRF1
    lassign [dict get $upper first] rl_x rl_y
    column_via1 $rl_x $rl_y
    column_wire metal2 0.26 $rl_x $rl_y $rl_x [dict get $bus_y rl]

    # MARGIN SWITCHES
    # XSL left and XSN right in one ring, gate contacts on top. Three metal2 lines cross
    # the fingers: rm2 lowest over XSN, rm1 over XSL, rx on top over both. The gate
    # contacts stand 0.465 off the diffusion, so a via fits over a gate.
    set switch_y 11.0
    set xsl_x [expr {2.4 + 1.4 * 20}]  ;# a gate under the mlo track
    set lift {gate_to_polycont 0.465}
    set xsl [bitline_clamp_fet sky130_fd_pr__nfet_01v8 $switch_w $switch_l $xsl_fingers $xsl_x $switch_y top $lift]
    # The ring keeps room for seven XSL fingers, so the routes and ties around it keep their
    # places; XSL's one finger sits under the mlo track.
    set frame 7
    set xsn_x [expr {$xsl_x + $frame * ($switch_l + 0.33) + 0.29 + 0.6}]
    set xsn [bitline_clamp_fet sky130_fd_pr__nfet_01v8 $switch_w $switch_l $xsn_fingers $xsn_x $switch_y top $lift]
    set switch_gate_y [dict get $xsl gate_y]
    foreach device [list $xsl $xsn] {
        set gates [dict get $device gates]
        column_wire locali 0.17 [lindex $gates 0] $switch_gate_y [lindex $gates end] $switch_gate_y
        column_wire poly 0.33 [lindex $gates 0] $switch_gate_y [lindex $gates end] $switch_gate_y
    }
    set switch_ring [list [expr {$xsl_x - $frame * ($switch_l + 0.33) / 2.0 - 0.145 - 0.425}] [expr {[dict get $xsl low] - 0.785}] \
        [expr {[dict get $xsn right] + 0.425}] [expr {$switch_gate_y + 0.51}]]
    bitline_clamp_ring {*}$switch_ring {viagb 70 viagt 90}
    lassign $switch_ring switch_left switch_bottom switch_right switch_top

    set line_y [dict create rm2 [expr {$switch_y - 1.31}] rm1 [expr {$switch_y + 0.09}] \
        rx [expr {$switch_y + 1.49}]]
    foreach device [list $xsl $xsn] nets {{rm1 rx} {rm2 rx}} {
        set k 0
        foreach x [dict get $device contacts] {
            set net [lindex $nets [expr {$k % 2}]]
            column_via1_turn $x [dict get $line_y $net]
            incr k
        }
    }
    set xsl_contacts [dict get $xsl contacts]
    set xsn_contacts [dict get $xsn contacts]
    # rx reaches left to the replica's drain, 29.22, whatever the width of XSL
    set rx_x 37.9
    set rx_left 29.22
    set y [dict get $line_y rx]
    column_wire metal2 0.4 $rx_left $y $rx_x $y
    column_label rx metal2 $rx_left [expr {$y - 0.2}] $rx_x [expr {$y + 0.2}]
    set y [dict get $line_y rm2]
    column_wire metal2 0.4 [lindex $xsn_contacts 0] $y [lindex $xsn_contacts end-1] $y
    column_label rm2 metal2 [lindex $xsn_contacts 0] [expr {$y - 0.2}] [lindex $xsn_contacts end-1] [expr {$y + 0.2}]

    # rm1 from between XRF1 and XRF2
    lassign [dict get $upper last] x y_from
    lassign [dict get $lower first] x y_to
    set rm1_y [expr {[dict get $lower top] + 0.25}]
    set rm1_x [expr {$switch_left + 0.2}]
    column_via1 $x $y_from
    column_via1 $x $y_to
    column_wire metal2 0.3 $x $y_from $x $y_to
    column_wire metal2 0.3 $x $rm1_y $rm1_x $rm1_y
    column_wire metal2 0.3 $rm1_x $rm1_y $rm1_x [dict get $line_y rm1]
    set y [dict get $line_y rm1]
    column_wire metal2 0.4 $rm1_x $y [lindex $xsl_contacts end-1] $y
    column_label rm1 metal2 $rm1_x [expr {$y - 0.2}] [lindex $xsl_contacts end-1] [expr {$y + 0.2}]

    # rm2 from between XRF2 and XRF3
    lassign [dict get $lower last] x y_from
    lassign [dict get $reference first] x y_to
    set rm2_y [expr {[dict get $reference top] + 0.25}]
    set rm2_x [lindex $xsn_contacts 0]
    column_via1 $x $y_from
    column_via1 $x $y_to
    column_wire metal2 0.3 $x $y_from $x $y_to
    column_wire metal2 0.3 $x $rm2_y $rm2_x $rm2_y
    column_wire metal2 0.3 $rm2_x $rm2_y $rm2_x [dict get $line_y rm2]

    # rx up the right side from XRF3
    lassign [dict get $reference last] x y
    column_via1 $x $y
    column_wire metal2 0.3 $x $y $rx_x $y
    column_wire metal2 0.3 $rx_x $y $rx_x [dict get $line_y rx]

    # mlo on an XSL gate
    set mlo_pad_y [expr {$switch_gate_y + 0.64}]
    column_mcon $xsl_x $switch_gate_y
    column_gate_via1 $xsl_x $switch_gate_y
    column_wire metal2 0.3 $xsl_x $switch_gate_y $xsl_x $mlo_pad_y

    # MHI INVERTER
    # Over XSN, its NMOS drain, the middle contact, above the XSN gate that takes mhi_n.
    # The NMOS sources tap the switch ring; the PMOS has a well and tap of its own, tied up
    # to the vdda rail. The gate contacts of both face each other and join in one block.
    set inverter_x [lindex [dict get $xsn gates] 4]
    set xnh_y [expr {$switch_gate_y + 1.125 + $inverter_nw / 2.0}]
    set xph_y [expr {$xnh_y + $inverter_nw / 2.0 + 0.98 + $inverter_pw / 2.0}]
    set xnh [bitline_clamp_fet sky130_fd_pr__nfet_01v8 $inverter_nw $inverter_nl $inverter_fingers $inverter_x $xnh_y top]
    set xph [bitline_clamp_fet sky130_fd_pr__pfet_01v8 $inverter_pw $inverter_pl $inverter_fingers $inverter_x $xph_y bottom]
    foreach device [list $xnh $xph] {
        set gates [dict get $device gates]
        set y [dict get $device gate_y]
        column_wire locali 0.17 [lindex $gates 0] $y [lindex $gates end] $y
        column_wire poly 0.33 [lindex $gates 0] $y [lindex $gates end] $y
    }
    set gates [dict get $xnh gates]
    column_wire poly 0.33 [lindex $gates 0] [dict get $xnh gate_y] [lindex $gates end] [dict get $xph gate_y]
    column_wire locali 0.17 [lindex $gates 0] [dict get $xnh gate_y] [lindex $gates end] [dict get $xph gate_y]
    set mhi_y [dict get $xnh gate_y]
    set mhi_via [expr {$inverter_x + 1.3}]
    set mhi_x [expr {2.4 + 1.4 * 25}]
    column_wire locali 0.17 [lindex $gates end] $mhi_y $mhi_via $mhi_y
    column_mcon $mhi_via $mhi_y
    column_via1 $mhi_via $mhi_y
    column_wire metal2 0.3 $mhi_via $mhi_y $mhi_x $mhi_y

    lassign [dict get $xnh contacts] n_left n_drain n_right
    lassign [dict get $xph contacts] p_left p_drain p_right
    column_wire metal1 0.23 $n_drain [dict get $xnh y] $n_drain [dict get $xph y]
    column_via1 $n_drain [dict get $xnh y]
    column_wire metal2 0.3 $n_drain [dict get $xnh y] $n_drain $switch_gate_y
    column_mcon $n_drain $switch_gate_y
    column_gate_via1 $n_drain $switch_gate_y
    foreach x [list $n_left $n_right] {
        column_wire locali 0.17 $x [dict get $xnh y] $x $switch_top
    }

    # the well from where the generator's own starts, 0.505 under the PMOS diffusion
    set tap_bottom [expr {[dict get $xph high] + 0.54}]
    set tap_top [expr {$tap_bottom + 0.45}]
    column_paint nwell [expr {$inverter_x - 1.1}] [expr {[dict get $xph low] - 0.505}] \
        [expr {$inverter_x + 1.75}] [expr {$tap_top + 0.2}]
    column_tap nsd [expr {$inverter_x - 0.8}] $tap_bottom [expr {$inverter_x + 1.5}] $tap_top
    column_paint metal1 [expr {$inverter_x - 0.8}] $tap_bottom [expr {$inverter_x + 1.5}] $tap_top
    foreach x [list $p_left $p_right] {
        column_wire locali 0.17 $x [dict get $xph y] $x $tap_bottom
    }
    column_paint metal1 [expr {$inverter_x + 0.5}] $tap_bottom [expr {$inverter_x + 1.4}] $height

    # ACCESS DEVICE
    # ref_source leaves from the left contact and rx from the right one, so rx comes
    # straight up from the switch lines.
    set access_x 29.0
    set access [bitline_clamp_nfet $access_w $access_l $access_x $access_y \
        {guard 1 viagb 100}]
    set access_gate_y [lindex [dict get $access gate] 1]
    column_gate_via1 $access_x $access_gate_y
    lassign [dict get $access drain] access_left
    lassign [dict get $access source] access_right

    # rx up from the switch lines
    set rx_route_y [expr {$access_y - 0.5}]
    column_via1 $access_right $rx_route_y
    column_wire metal2 0.3 $access_right [dict get $line_y rx] $access_right $rx_route_y

    # ref_source over the clamp ring to its pad
    set source_route_y [expr {$access_y + 0.5}]
    set turn_x 25.0
    set source_pad_y 24.1
    column_via1 $access_left $source_route_y
    column_wire metal2 0.3 $turn_x $source_route_y $access_left $source_route_y
    column_wire metal2 0.3 $turn_x $source_route_y $turn_x $source_pad_y
    column_wire metal2 0.3 5.2 $source_pad_y $turn_x $source_pad_y

    # RING TIES
    set ties {6.0 12.0 18.0}
    bitline_clamp_ties $ties [dict get $reference top] [dict get $lower bottom]
    bitline_clamp_ties $ties [dict get $lower top] [dict get $upper bottom]
    bitline_clamp_ties $ties [dict get $upper top] $ring_bottom
    bitline_clamp_ties {31.0 35.0} [dict get $reference top] $switch_bottom
    # The replica's ring ties down narrow, where the metal of both rings' edges overlaps.
    column_paint metal1 $access_x $switch_top [expr {$access_x + 0.6}] $ring_bottom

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
    column_pad mlo 20 $mlo_pad_y
    column_pad mhi 25 $mhi_y
}
