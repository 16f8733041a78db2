# SHARED HELPERS

proc column_paint {layer x1 y1 x2 y2} {
    box values [format %.3f [expr {min($x1, $x2)}]]um [format %.3f [expr {min($y1, $y2)}]]um \
        [format %.3f [expr {max($x1, $x2)}]]um [format %.3f [expr {max($y1, $y2)}]]um
    paint $layer
}

proc column_wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    column_paint $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

proc column_label {name layer x1 y1 x2 y2} {
    box values [format %.3f $x1]um [format %.3f $y1]um [format %.3f $x2]um [format %.3f $y2]um
    label $name c $layer
}

# The kit's generators always draw at the origin of the edit cell, so every
# device is drawn into a cell of its own and then flattened in place.
proc column_place {block script x y {orientation ""}} {
    global column_devices
    incr column_devices
    set cell ${block}_device_$column_devices
    load $cell -silent
    box values 0 0 0 0
    uplevel #0 $script
    load $block -silent
    box values 0 0 0 0
    getcell $cell {*}$orientation child 0 0 parent [format %.3f $x]um [format %.3f $y]um
    flatten -doinplace
    select clear
}

# box of half-widths dx and dy about a point
proc column_square {layer x y dx dy} {
    column_paint $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

# contact stack about a point, given as layer, dx, dy triples
proc column_stack {x y stack} {
    foreach {layer dx dy} $stack {
        column_square $layer $x $y $dx $dy
    }
}

# mcon with its metal1 drawn long in y
proc column_mcon {x y} {
    column_stack $x $y {locali 0.085 0.085  metal1 0.115 0.145  mcon 0.085 0.085}
}

proc column_via1 {x y} {
    column_stack $x $y {metal1 0.16 0.16  metal2 0.16 0.16  via1 0.13 0.13}
}

# via1 onto a gate contact, kept low so it clears the source and drain strips
proc column_gate_via1 {x y} {
    column_stack $x $y {metal1 0.16 0.13  metal2 0.16 0.16  via1 0.13 0.13}
}

# via1 from a vertical metal1 stub onto a horizontal metal2 line
proc column_via1_turn {x y} {
    column_stack $x $y {metal1 0.13 0.18  metal2 0.18 0.13  via1 0.13 0.13}
}

proc column_via2 {x y} {
    column_stack $x $y {metal2 0.185 0.16  metal3 0.2 0.2  via2 0.14 0.14}
}

proc column_pad {name track y} {
    set x [expr {2.4 + 1.4 * $track}]
    column_stack $x $y {metal2 0.25 0.15  metal3 0.3 0.3  via2 0.14 0.14}
    column_label $name metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# horizontal tap strip of diffusion type psd or nsd, with mcons for its rail
proc column_tap {diffusion x1 y1 x2 y2} {
    set contact [expr {$diffusion eq "psd" ? "psc" : "nsc"}]
    set middle [expr {($y1 + $y2) / 2.0}]
    column_paint $diffusion $x1 $y1 $x2 $y2
    column_paint locali $x1 $y1 $x2 $y2
    column_paint $contact [expr {$x1 + 0.2}] [expr {$middle - 0.085}] [expr {$x2 - 0.2}] [expr {$middle + 0.085}]
    column_paint mcon [expr {$x1 + 0.3}] [expr {$middle - 0.085}] [expr {$x2 - 0.3}] [expr {$middle + 0.085}]
}

# loads a block's cell and erases what an earlier run drew in it
proc column_clear {block} {
    load $block -silent
    box values -100um -100um 100um 100um
    erase *
    erase labels
    box values 0 0 0 0
}

# vssa and vdda rails of a block, 1 um wide, labelled over the whole rail or at its centre
proc column_rails {width height label} {
    column_paint metal1 0 0 $width 1.0
    column_paint metal1 0 [expr {$height - 1.0}] $width $height
    if {$label eq "whole"} {
        column_label vssa metal1 0 0 $width 1.0
        column_label vdda metal1 0 [expr {$height - 1.0}] $width $height
    } else {
        set middle [expr {$width / 2.0}]
        column_label vssa metal1 $middle 0.5 $middle 0.5
        column_label vdda metal1 $middle [expr {$height - 0.5}] $middle [expr {$height - 0.5}]
    }
}

# Parameters of a generated MOSFET with its gate contacts on one side only (side top or
# bottom). PMOS gate contacts sit 5 nm further out than the kit's, so the placing shift
# below stays on grid.
proc column_onesided_parameters {device w l nf side extra} {
    set top [expr {$side eq "top"}]
    set reach [expr {[string match *nfet* $device] ? 0.275 : 0.325}]
    return [dict merge [sky130::${device}_defaults] \
        [list w $w l $l nf $nf guard 0 topc $top botc [expr {!$top}] viasrc 0 viadrn 0 \
             viagate 0 full_metal 0 min_allc 0 gate_to_polycont $reach] $extra]
}

# places it by the centre of its diffusion: the generator centres the outline, which is
# longer on the contact side
proc column_place_onesided {block device parameters x y} {
    set shift [expr {([dict get $parameters gate_to_polycont] + 0.035) / 2.0}]
    column_place $block [list sky130::${device}_draw $parameters] \
        $x [expr {[dict get $parameters topc] ? $y + $shift : $y - $shift}]
}

# finger pitch of a generated MOSFET, which min_effl widens
proc column_finger_pitch {l nf parameters} {
    set half_length [expr {$l / 2.0}]
    if {$nf > 1 && [dict exists $parameters min_effl]} {
        set half_length [expr {max($half_length, [dict get $parameters min_effl] / 2.0)}]
    }
    return [expr {2.0 * $half_length + 0.29}]
}

# x of every gate and every diffusion contact, left to right, of nf fingers centred on x
proc column_fingers {x nf pitch} {
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [expr {$x + ($k - ($nf - 1) / 2.0) * $pitch}]
    }
    set contacts {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend contacts [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    return [dict create gates $gates contacts $contacts]
}

# BITLINE CLAMP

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
    set clamp_w 2.0       ;# XNC and XNR, W 4 each in two fingers
    set clamp_l 1.0
    set access_w 2.0      ;# XNA
    set access_l 0.15
    set reference_l 28.89 ;# XRF, three legs of one serpentine
    set reference_legs 3

    set height 13.6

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
    # Order D A B B A D, A = XNC and B = XNR, every drain to the left.
    set row_y 9.575
    set pitch 2.0
    set first 4.0
    set order {dummy xnc xnr xnr xnc dummy}
    set fingers {}
    for {set k 0} {$k < 6} {incr k} {
        lappend fingers [bitline_clamp_nfet $clamp_w $clamp_l [expr {$first + $k * $pitch}] $row_y]
    }
    set last [expr {$first + 5 * $pitch}]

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
    column_gate_via1 [expr {2.4 + 1.4 * 4}] $gate_y ;# under the vclamp pad

    # A vclamp strip under the row stands in for the gate strap over it, so the top and
    # bottom buses have the same neighbours. It joins the pad in metal3.
    set strip_y [expr {$row_y - $clamp_w / 2.0 - 0.275}]
    column_wire metal1 0.23 [expr {$first + $pitch - 0.365}] $strip_y [expr {$last - $pitch + 0.365}] $strip_y
    column_via1 [expr {2.4 + 1.4 * 4}] $strip_y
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
    set load_half 0.8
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
    set access [bitline_clamp_nfet $access_w $access_l $access_x $row_y \
        {guard 1 viagb 100}]
    set access_gate_y [lindex [dict get $access gate] 1]
    column_gate_via1 $access_x $access_gate_y

    # rx from the resistor head to the drain
    set rx_x [expr {([lindex $rx_head 0] + [lindex $rx_head 2]) / 2.0}]
    set rx_y [expr {([lindex $rx_head 1] + [lindex $rx_head 3]) / 2.0}]
    set drain_x [lindex [dict get $access drain] 0]
    set rx_route_y [expr {$row_y + 0.5}]
    column_via1 $rx_x $rx_y
    column_via1 $drain_x $rx_route_y
    column_wire metal2 0.3 $rx_x $rx_y $rx_x $rx_route_y
    column_wire metal2 0.3 $drain_x $rx_route_y $rx_x $rx_route_y

    # ref_source over the clamp ring to its pad
    set source_x [lindex [dict get $access source] 0]
    set source_route_y [expr {$row_y - 0.5}]
    set turn_x 17.0
    set source_pad_y 12.2
    column_via1 $source_x $source_route_y
    column_wire metal2 0.3 $turn_x $source_route_y $source_x $source_route_y
    column_wire metal2 0.3 $turn_x $source_route_y $turn_x $source_pad_y
    column_wire metal2 0.3 5.2 $source_pad_y $turn_x $source_pad_y

    # RING TIES
    set resistor_ring_top 7.285
    foreach x [list 6.0 12.0 $access_x] {
        column_paint metal1 [expr {$x - 0.5}] $resistor_ring_top [expr {$x + 0.5}] $ring_bottom
    }

    # RAILS
    column_rails 40 $height centre

    # PORT PADS
    column_pad bl 0 [dict get $bus_y bl]
    column_pad rl 1 [dict get $bus_y rl]
    column_pad ref_source 2 $source_pad_y
    column_pad vclamp 4 $gate_y
    column_pad dc 5 [dict get $bus_y dc]
    column_pad dr 6 [dict get $bus_y dr]
    column_pad wlr 19 $access_gate_y
}

# BIAS MIRROR

# MOSFET by the left edge of its diffusion, gate contacts on one side only (top
# or bottom) at height y_gate. Returns the x of every gate and diffusion contact,
# left to right, the centre y, the right edge and the y of the gate contacts.
proc bias_mirror_fet {device w l nf left y_gate side {extra {}}} {
    set parameters [column_onesided_parameters $device $w $l $nf $side $extra]
    set reach [dict get $parameters gate_to_polycont]
    set pitch [column_finger_pitch $l $nf $parameters]
    set x [expr {$left + $nf * $pitch / 2.0 + 0.145}]
    set y [expr {$side eq "top" ? $y_gate - $reach - $w / 2.0 : $y_gate + $reach + $w / 2.0}]
    column_place_onesided bias_mirror $device $parameters $x $y

    return [dict create {*}[column_fingers $x $nf $pitch] y $y gate_y $y_gate \
        right [expr {$left + $nf * $pitch + 0.29}] \
        low [expr {$y - $w / 2.0 - 0.02}] high [expr {$y + $w / 2.0 + 0.02}]]
}

# metal1 stub from an mcon at (x, y) to the net's line in the channel
proc bias_mirror_stub {net x y} {
    global bias_mirror_lines bias_mirror_reach
    set y_line [dict get $bias_mirror_lines $net]
    column_mcon $x $y
    column_wire metal1 0.23 $x $y $x $y_line
    column_via1_turn $x $y_line
    dict lappend bias_mirror_reach $net $x
}

proc draw_bias_mirror {} {
    global bias_mirror_lines bias_mirror_reach
    set bias_mirror_reach {}

    # SIZES
    set inverter_pw 0.42    ;# XPI
    set inverter_pl 0.25
    set inverter_nw 0.42    ;# XNI
    set inverter_nl 0.15
    set mirror_w 8.0        ;# XPB XPR1 XPK1, two fingers each
    set mirror_l 2.0
    set copy_w 2.0          ;# XPCM
    set copy_l 2.0
    set diode_w 3.0         ;# XPCS
    set diode_l 2.0
    set cascode_w 12.0      ;# XPR1C, four fingers
    set cascode_l 0.5
    set sink_w 4.0          ;# XNK XNCS XNPC XNPR
    set sink_l 2.0
    set keep_w 0.42         ;# XNKB XNKR and their dummies
    set keep_l 2.0
    set replica_w 4.0       ;# XNR, two fingers like the clamp pair
    set replica_l 1.0
    set common_w 4.0        ;# XNCM
    set common_l 0.5
    set precharge_w 1.0     ;# XPPC XPPR
    set precharge_l 0.25
    set hold_pw 0.42        ;# XPDB XPDC
    set hold_pl 0.25
    set hold_nw 0.42        ;# XNDC XNDK
    set hold_nl 0.15
    set resistor_l 41.4     ;# XRR
    set resistor_legs 4
    set stretch {min_effl 0.5}  ;# wider finger pitch, so a gate stub fits between the contacts

    # FRAME
    set width 40.0
    set height 18.0
    set y_ptap 0.85
    set y_ngate 5.85        ;# NMOS gate contacts, all on top
    set y_pgate 11.9        ;# PMOS gate contacts, all below
    set y_ntap [expr {$height - 1.45}]
    set y_nrs 2.0
    set line_w 0.3

    # Channel lines, 0.5 apart from 6.4 up. Nets that share a level do not overlap in x,
    # and pd and rd are kept 2.0 apart for their control pads. bl and rl have no neighbour
    # on the levels next to them.
    set levels {ib 0 vcm 0 vbn 1 pd_n 2 vclamp 3 vcasp 4 pd 5 nr0 6 bl 7 npc 7 rl 8 rd 9 npr 10}
    set bias_mirror_lines {}
    foreach {net level} $levels {
        dict set bias_mirror_lines $net [expr {6.4 + 0.5 * $level}]
    }

    column_clear bias_mirror

    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8
    set plvt sky130_fd_pr__pfet_01v8_lvt

    # NMOS ROW
    # keep-alive sinks between two dummies, all drains on the left
    set x 0.9
    foreach name {dummy_left keep_bl keep_rl dummy_right} {
        set keep($name) [bias_mirror_fet $nfet $keep_w $keep_l 1 $x $y_ngate top]
        set x [expr {[dict get $keep($name) right] + 0.27}]
    }
    set x [expr {$x + 0.23}]
    set sink_k [bias_mirror_fet $nfet $sink_w $sink_l 2 $x $y_ngate top]
    set x [expr {[dict get $sink_k right] + 0.5}]
    set sink_p [bias_mirror_fet $nfet $sink_w $sink_l 2 $x $y_ngate top]
    set x [expr {[dict get $sink_p right] + 0.5}]
    set hold_n [bias_mirror_fet $nfet $hold_nw $hold_nl 2 $x $y_ngate top $stretch]
    set x [expr {[dict get $hold_n right] + 0.5}]
    set inverter_n [bias_mirror_fet $nfet $inverter_nw $inverter_nl 1 $x $y_ngate top]
    set x [expr {[dict get $inverter_n right] + 0.5}]
    set common_n [bias_mirror_fet $nfet $common_w $common_l 1 $x $y_ngate top]
    set x [expr {[dict get $common_n right] + 0.5}]
    set replica [bias_mirror_fet $nfet [expr {$replica_w / 2}] $replica_l 2 $x $y_ngate top]

    # PMOS ROW
    set x 2.1
    set hold_p [bias_mirror_fet $pfet $hold_pw $hold_pl 2 $x $y_pgate bottom $stretch]
    set x [expr {[dict get $hold_p right] + 0.5}]
    set inverter_p [bias_mirror_fet $pfet $inverter_pw $inverter_pl 1 $x $y_pgate bottom]
    set x [expr {[dict get $inverter_p right] + 0.5}]
    set diode [bias_mirror_fet $plvt $diode_w $diode_l 1 $x $y_pgate bottom]

    # The precharge pair mirrors about x 10.1, with the dc and dr contacts right under
    # their column tracks, so neither input has a line in the channel.
    set precharge_c [bias_mirror_fet $pfet $precharge_w $precharge_l 1 8.715 $y_pgate bottom]
    set precharge_r [bias_mirror_fet $pfet $precharge_w $precharge_l 1 10.655 $y_pgate bottom]
    set x [expr {[dict get $precharge_r right] + 0.5}]
    set mirror [bias_mirror_fet $plvt [expr {$mirror_w / 2}] $mirror_l 6 $x $y_pgate bottom]
    set x [expr {[dict get $mirror right] + 0.5}]
    set copy [bias_mirror_fet $plvt $copy_w $copy_l 1 $x $y_pgate bottom]
    set x [expr {[dict get $copy right] + 0.5}]
    set cascode [bias_mirror_fet $plvt [expr {$cascode_w / 4}] $cascode_l 4 $x $y_pgate bottom]

    # RESISTOR
    # One serpentine of the kit's generator. Magic measures its centre line as the legs
    # plus 0.19 um for each bend, and that is held to the schematic's length. The
    # generator's own value, which counts a square for each bend, reads 3.5 % higher.
    set rules [sky130::sky130_fd_pr__res_high_po_0p69_defaults]
    set leg [expr {round(200 * ($resistor_l - 0.19 * ($resistor_legs - 1)) / $resistor_legs) / 200.0}]
    set half_w [expr {($resistor_legs * 1.17 - 0.48) / 2.0}]
    set half_h [expr {$leg / 2.0 + 1.34}]
    set x_resistor [expr {39.0 - $half_w}]
    column_place bias_mirror [list sky130::sky130_fd_pr__res_high_po_0p69_draw \
        [dict merge $rules [list l $leg nx $resistor_legs snake 1 guard 0]]] $x_resistor [expr {1.0 + $half_h}]
    set x_head_nrs [expr {$x_resistor - $half_w + 0.345}]
    set x_head_vssa [expr {$x_resistor + $half_w - 0.345}]

    # RAILS, TAPS AND WELL
    column_rails $width $height whole
    set right_n [expr {[dict get $replica right] + 1.7}]
    column_tap psd 0.9 $y_ptap $right_n [expr {$y_ptap + 0.45}]
    column_paint metal1 0.9 1.0 $right_n [expr {$y_ptap + 0.45}]
    set right_p [expr {[dict get $cascode right] + 0.2}]
    column_paint nwell 1.9 [expr {$y_pgate - 0.3}] $right_p [expr {$height - 0.8}]
    column_tap nsd 2.2 $y_ntap [expr {$right_p - 0.3}] [expr {$y_ntap + 0.45}]
    column_paint metal1 2.2 $y_ntap [expr {$right_p - 0.3}] [expr {$height - 1.0}]

    # SOURCES TO THE TAPS
    set y_ptop [expr {$y_ptap + 0.3}]
    foreach device [list $keep(dummy_left) $keep(dummy_right)] {
        foreach x [dict get $device contacts] {
            column_wire locali 0.17 $x [dict get $device y] $x $y_ptop
        }
    }
    foreach device [list $keep(keep_bl) $keep(keep_rl) $inverter_n $common_n] k {0 1 1 1} {
        set x [lindex [dict get $device contacts] $k]
        column_wire locali 0.17 $x [dict get $device y] $x $y_ptop
    }
    foreach device [list $sink_k $sink_p $hold_n] {
        set x [lindex [dict get $device contacts] 1]
        column_wire locali 0.17 $x [dict get $device y] $x $y_ptop
    }
    set y_nbottom [expr {$y_ntap + 0.1}]
    foreach device [list $hold_p $mirror $copy $inverter_p $diode] k_list {1 {0 2 4 6} 0 1 1} {
        foreach k $k_list {
            set x [lindex [dict get $device contacts] $k]
            column_wire locali 0.17 $x [dict get $device y] $x $y_nbottom
        }
    }

    # DUMMY GATES TO VSSA
    foreach name {dummy_left dummy_right} {
        set x [lindex [dict get $keep($name) gates] 0]
        column_mcon $x $y_ngate
        column_wire metal1 0.23 $x $y_ngate $x 1.1
    }

    # GATE STRAPS ON LI
    set gates [concat [dict get $keep(keep_bl) gates] [dict get $keep(keep_rl) gates]]
    column_wire locali 0.17 [lindex $gates 0] $y_ngate [lindex $gates end] $y_ngate
    foreach device [list $sink_k $sink_p $replica $hold_p $cascode] {
        set gates [dict get $device gates]
        set y_gate [dict get $device gate_y]
        column_wire locali 0.17 [lindex $gates 0] $y_gate [lindex $gates end] $y_gate
    }
    # pd on XNDC, XNDK and XNI
    column_wire locali 0.17 [lindex [dict get $hold_n gates] 0] $y_ngate \
        [lindex [dict get $inverter_n gates] 0] $y_ngate
    # ib on the mirror fingers and XPCM
    column_wire locali 0.17 [lindex [dict get $mirror gates] 0] $y_pgate \
        [lindex [dict get $copy gates] 0] $y_pgate
    # rd on both precharge switches, taken off midway between them
    set x_rd 10.1
    column_wire locali 0.17 [lindex [dict get $precharge_c gates] 0] $y_pgate \
        [lindex [dict get $precharge_r gates] 0] $y_pgate
    set x_pd [expr {[lindex [dict get $inverter_p gates] 0] + 0.67}]
    column_wire locali 0.17 [lindex [dict get $inverter_p gates] 0] $y_pgate $x_pd $y_pgate

    # DIODES
    foreach device [list $sink_k $common_n $replica] k {0 0 1} {
        set x [lindex [dict get $device contacts] $k]
        set x_gate [lindex [dict get $device gates] 0]
        column_wire locali 0.17 $x [dict get $device y] $x $y_ngate
        column_wire locali 0.17 $x $y_ngate $x_gate $y_ngate
    }
    foreach device [list $mirror $diode] k {3 0} {
        set x [lindex [dict get $device contacts] $k]
        set x_gate [lindex [dict get $device gates] 0]
        column_wire locali 0.17 $x [dict get $device y] $x $y_pgate
        column_wire locali 0.17 $x $y_pgate $x_gate $y_pgate
    }
    # vcasp leaves XPCS well to the right of the end of rl
    set x_vcasp [expr {[lindex [dict get $diode gates] 0] + 0.5}]
    column_wire locali 0.17 [lindex [dict get $diode gates] 0] $y_pgate $x_vcasp $y_pgate

    # XPR1C
    # nr0 contacts joined on li above the device, vclamp contacts on metal1 across it
    set contacts [dict get $cascode contacts]
    set y_top [expr {[dict get $cascode high] + 0.31}]
    foreach k {0 2 4} {
        set x [lindex $contacts $k]
        column_wire locali 0.17 $x [dict get $cascode y] $x $y_top
    }
    column_wire locali 0.17 [lindex $contacts 0] $y_top [lindex $contacts 4] $y_top
    set y_middle [dict get $cascode y]
    column_mcon [lindex $contacts 1] $y_middle
    column_mcon [lindex $contacts 3] $y_middle
    column_wire metal1 0.23 [lindex $contacts 1] $y_middle [lindex $contacts 3] $y_middle

    # NMOS STUBS
    set y_small [dict get $keep(keep_bl) y]
    # bl leaves XNKB from its right contact and rl leaves XNKR from its left one, and
    # rl runs on past its pad, so both lines are 3.8 long.
    bias_mirror_stub bl [lindex [dict get $keep(keep_bl) contacts] 1] $y_small
    bias_mirror_stub rl [lindex [dict get $keep(keep_rl) contacts] 0] $y_small
    bias_mirror_stub vbn [expr {[lindex [dict get $keep(keep_bl) gates] 0] + 0.06}] $y_ngate
    bias_mirror_stub vbn [lindex [dict get $sink_k contacts] 1] $y_ngate
    set y_high [expr {[dict get $sink_k high] - 0.25}]
    bias_mirror_stub vcasp [lindex [dict get $sink_k contacts] 2] $y_high
    bias_mirror_stub npc [lindex [dict get $sink_p contacts] 0] $y_high
    bias_mirror_stub npr [lindex [dict get $sink_p contacts] 2] $y_high
    bias_mirror_stub vbn [lindex [dict get $sink_p contacts] 1] $y_ngate
    set y_small [dict get $hold_n y]
    bias_mirror_stub vbn [lindex [dict get $hold_n contacts] 0] $y_small
    bias_mirror_stub pd [lindex [dict get $hold_n contacts] 1] $y_ngate
    bias_mirror_stub vclamp [lindex [dict get $hold_n contacts] 2] $y_small
    bias_mirror_stub pd_n [lindex [dict get $inverter_n contacts] 0] $y_small
    bias_mirror_stub vcm [lindex [dict get $common_n gates] 0] $y_ngate
    bias_mirror_stub vclamp [lindex [dict get $replica contacts] 1] $y_ngate

    # nrs under the replica to the resistor head
    set y_low [expr {[dict get $replica low] + 0.25}]
    foreach k {0 2} {
        set x [lindex [dict get $replica contacts] $k]
        column_mcon $x $y_low
        column_wire metal1 0.23 $x $y_low $x $y_nrs
    }
    column_wire metal1 0.23 [lindex [dict get $replica contacts] 0] $y_nrs $x_head_nrs $y_nrs
    column_mcon $x_head_nrs $y_nrs
    column_mcon $x_head_vssa $y_nrs
    column_wire metal1 0.23 $x_head_vssa $y_nrs $x_head_vssa 0.9

    # PMOS STUBS
    set y_small [dict get $hold_p y]
    bias_mirror_stub ib [lindex [dict get $hold_p contacts] 0] $y_small
    bias_mirror_stub pd_n [lindex [dict get $hold_p contacts] 1] $y_pgate
    bias_mirror_stub vcasp [lindex [dict get $hold_p contacts] 2] $y_small
    bias_mirror_stub pd_n [lindex [dict get $inverter_p contacts] 0] $y_small
    bias_mirror_stub pd $x_pd $y_pgate
    set y_small [dict get $precharge_c y]
    bias_mirror_stub npc [lindex [dict get $precharge_c contacts] 0] $y_small
    bias_mirror_stub rd $x_rd $y_pgate
    bias_mirror_stub npr [lindex [dict get $precharge_r contacts] 1] $y_small
    set y_low [expr {[dict get $mirror low] + 0.25}]
    bias_mirror_stub vbn [lindex [dict get $mirror contacts] 1] $y_low
    bias_mirror_stub ib [lindex [dict get $mirror gates] 0] $y_pgate
    bias_mirror_stub nr0 [lindex [dict get $mirror contacts] 5] $y_low
    bias_mirror_stub vcm [lindex [dict get $copy contacts] 1] [expr {[dict get $copy low] + 0.25}]
    bias_mirror_stub nr0 [lindex [dict get $cascode contacts] 0] [expr {[dict get $cascode low] + 0.25}]
    bias_mirror_stub vclamp [lindex [dict get $cascode contacts] 1] $y_middle
    bias_mirror_stub vcasp [lindex [dict get $cascode gates] 2] $y_pgate
    bias_mirror_stub vcasp $x_vcasp $y_pgate

    # PORT PADS
    foreach {net track} {bl 0 rl 1 ib 3 vclamp 4 pd_n 7 vcasp 8 vcm 9 pd 17 rd 18} {
        dict lappend bias_mirror_reach $net [expr {2.4 + 1.4 * $track}]
        column_pad $net $track [dict get $bias_mirror_lines $net]
    }
    foreach {device k net track} [list $precharge_c 1 dc 5 $precharge_r 0 dr 6] {
        set x [lindex [dict get $device contacts] $k]
        column_mcon $x $y_small
        column_via1 $x $y_small
        column_pad $net $track $y_small
    }

    # rl runs on to the length of bl, and rd on past both input tracks
    set x_bl [lindex [dict get $keep(keep_bl) contacts] 1]
    set x_rl [lindex [dict get $keep(keep_rl) contacts] 0]
    dict lappend bias_mirror_reach rl [expr {$x_rl - ($x_bl - 2.4)}]
    dict lappend bias_mirror_reach rd 9.0

    # CHANNEL LINES
    dict for {net reach} $bias_mirror_reach {
        set y [dict get $bias_mirror_lines $net]
        column_wire metal2 $line_w [expr {[tcl::mathfunc::min {*}$reach] - 0.05}] $y \
            [expr {[tcl::mathfunc::max {*}$reach] + 0.05}] $y
    }
}

# DIFFERENCE MIRROR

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
}

# SENSE LATCH

# MOSFET with gate contacts above and below, placed by the centre of its fingers.
# Returns the x of every gate and every diffusion contact, left to right, and the
# y of the two gate contacts.
proc sense_latch_fet {device w l nf x y {extra {}}} {
    set parameters [dict merge [sky130::${device}_defaults] \
        [list w $w l $l nf $nf guard 0 topc 1 botc 1 viasrc 0 viadrn 0 viagate 0 \
             full_metal 0 min_allc 0] $extra]
    column_place sense_latch [list sky130::${device}_draw $parameters] $x $y

    set pitch [column_finger_pitch $l $nf $parameters]
    set reach [expr {[string match *nfet* $device] ? 0.275 : 0.32}]
    return [dict create {*}[column_fingers $x $nf $pitch] \
        top [expr {$y + $w / 2.0 + $reach}] bottom [expr {$y - $w / 2.0 - $reach}]]
}

# tap strip of diffusion type psd or nsd, contacted along its length
proc sense_latch_tap {diffusion x1 y1 x2 y2} {
    set contact [expr {$diffusion eq "psd" ? "psc" : "nsc"}]
    column_paint $diffusion $x1 $y1 $x2 $y2
    column_paint locali $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set middle [expr {($y1 + $y2) / 2.0}]
        column_paint $contact [expr {$x1 + 0.2}] [expr {$middle - 0.085}] [expr {$x2 - 0.2}] [expr {$middle + 0.085}]
    } else {
        set middle [expr {($x1 + $x2) / 2.0}]
        column_paint $contact [expr {$middle - 0.085}] [expr {$y1 + 0.2}] [expr {$middle + 0.085}] [expr {$y2 - 0.2}]
    }
}

proc draw_sense_latch {} {
    # SIZES
    set pair_w 2.0      ;# XNA XNB
    set pair_l 0.5
    set ppair_w 2.0     ;# XPA XPB
    set ppair_l 0.5
    set tail_w 4.0      ;# XNT, two fingers
    set tail_l 0.15
    set header_w 4.0    ;# XPH, two fingers
    set header_l 0.25
    set nswitch_w 1.0   ;# XNEQ XNCA XNCB XDNA XDNB
    set nswitch_l 0.15
    set pswitch_w 1.0   ;# XPEQ XPCA XPCB XDPA XDPB
    set pswitch_l 0.25

    # FRAME
    set width 40.0
    set height 17.05
    set axis 22.7       ;# between the a and b tracks
    set span 12.3       ;# half length of the control lines, so both sides carry the same metal

    # ROWS AND LINES
    set y_pair 2.9                ;# pair and tail
    set y_switch 5.9              ;# equalise switches
    set y_eq 7.25
    set y_vcm 7.8
    set y_a 8.35
    set y_b 8.9
    set y_shield 9.45             ;# second vcm line, so a and b see the same neighbours
    set y_eq_n 10.0
    set y_pswitch 11.15
    set y_ppair 13.95
    set y_ntap [expr {$height - 1.45}]
    set line_w 0.3

    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8
    set plvt sky130_fd_pr__pfet_01v8_lvt

    column_clear sense_latch

    # NMOS ROW 1
    # Stretched finger pitch lets both gate contacts of the short tail sit side by side.
    set tail [sense_latch_fet $nfet [expr {$tail_w / 2}] $tail_l 2 $axis $y_pair {min_effl 0.33}]
    set y_sae [dict get $tail top]
    foreach side {-1 1} {
        set pair($side) [sense_latch_fet $nfet $pair_w $pair_l 1 [expr {$axis + $side * 2.0}] $y_pair]
    }

    # NMOS ROW 2
    set neq [sense_latch_fet $nfet $nswitch_w $nswitch_l 1 $axis $y_switch]
    foreach side {-1 1} {
        set ndummy($side) [sense_latch_fet $nfet $nswitch_w $nswitch_l 1 [expr {$axis + $side * 1.05}] $y_switch]
        set ncm($side) [sense_latch_fet $nfet $nswitch_w $nswitch_l 1 [expr {$axis + $side * 3.2}] $y_switch]
    }

    # PMOS ROW 2
    set peq [sense_latch_fet $pfet $pswitch_w $pswitch_l 1 $axis $y_pswitch]
    foreach side {-1 1} {
        set pdummy($side) [sense_latch_fet $pfet $pswitch_w $pswitch_l 1 [expr {$axis + $side * 1.45}] $y_pswitch]
        set pcm($side) [sense_latch_fet $pfet $pswitch_w $pswitch_l 1 [expr {$axis + $side * 3.2}] $y_pswitch]
    }

    # PMOS ROW 1
    set header [sense_latch_fet $pfet [expr {$header_w / 2}] $header_l 2 $axis $y_ppair]
    foreach side {-1 1} {
        set ppair($side) [sense_latch_fet $plvt $ppair_w $ppair_l 1 [expr {$axis + $side * 2.0}] $y_ppair]
    }

    # RAILS AND WELLS
    column_rails $width $height whole
    column_paint metal1 [expr {$axis - 4.9}] 1.0 [expr {$axis + 4.9}] 1.3
    column_paint metal1 [expr {$axis - 4.9}] $y_ntap [expr {$axis + 4.9}] [expr {$height - 1.0}]

    # p+ guard ring round the NMOS
    set left [expr {$axis - 4.9}]
    set right [expr {$axis + 4.9}]
    sense_latch_tap psd $left 0.85 $right 1.3
    sense_latch_tap psd $left 7.05 $right 7.45
    sense_latch_tap psd $left 1.3 [expr {$left + 0.5}] 7.05
    sense_latch_tap psd [expr {$right - 0.5}] 1.3 $right 7.05
    column_paint mcon [expr {$left + 0.3}] 0.99 [expr {$right - 0.3}] 1.16

    # n-well and its taps
    column_paint nwell $left 7.6 $right [expr {$height - 0.8}]
    sense_latch_tap nsd [expr {$left + 0.3}] $y_ntap [expr {$right - 0.3}] [expr {$y_ntap + 0.45}]
    column_paint mcon [expr {$left + 0.6}] [expr {$y_ntap + 0.14}] [expr {$right - 0.6}] [expr {$y_ntap + 0.31}]

    # TAIL AND HEADER
    # vssa and vdda from the middle contacts
    set tail_contacts [dict get $tail contacts]
    column_mcon $axis [expr {$y_pair - 0.8}]
    column_wire metal1 0.23 $axis 1.1 $axis [expr {$y_pair - 0.7}]
    set header_contacts [dict get $header contacts]
    column_mcon $axis [expr {$y_ppair + 0.8}]
    column_wire metal1 0.23 $axis [expr {$y_ppair + 0.7}] $axis [expr {$y_ntap + 0.05}]

    # sae and sae_n on the gate contacts facing the switches
    set gates [dict get $tail gates]
    column_wire locali 0.17 [lindex $gates 0] $y_sae [lindex $gates 1] $y_sae
    column_mcon $axis $y_sae
    column_via1_turn $axis $y_sae
    set gates [dict get $header gates]
    set y_sae_n [dict get $header bottom]
    column_wire locali 0.17 [lindex $gates 0] $y_sae_n [lindex $gates 1] $y_sae_n
    column_mcon $axis $y_sae_n
    column_via1_turn $axis $y_sae_n

    # The outer contacts of tail and header are bridged in metal2 over their middle contacts.
    column_wire metal2 $line_w [lindex $tail_contacts 0] $y_pair [lindex $tail_contacts 2] $y_pair
    column_wire metal2 $line_w [lindex $header_contacts 0] $y_ppair [lindex $header_contacts 2] $y_ppair

    # CONTROL LINES
    foreach y [list $y_sae $y_eq $y_vcm $y_shield $y_eq_n $y_sae_n] {
        column_wire metal2 $line_w [expr {$axis - $span}] $y [expr {$axis + $span}] $y
    }

    # A AND B BUSES
    foreach y [list $y_a $y_b] {
        column_wire metal2 $line_w [expr {$axis - 2.6}] $y [expr {$axis + 2.6}] $y
    }

    # MIRRORED HALVES
    # Side -1 holds node a and side 1 node b, every shape reflected about the axis.
    foreach side {-1 1} own {y_a y_b} other {y_b y_a} {
        set y_own [set $own]
        set y_other [set $other]

        # nt and ph from the pair to the outer contacts of tail and header
        set outer [expr {$side < 0 ? 0 : 2}]
        set inner [expr {$side < 0 ? 1 : 0}]
        set drain [expr {$side < 0 ? 0 : 1}]
        set x_inner [lindex [dict get $pair($side) contacts] $inner]
        column_wire locali 0.17 $x_inner $y_pair [lindex $tail_contacts $outer] $y_pair
        set x_inner [lindex [dict get $ppair($side) contacts] $inner]
        column_wire locali 0.17 $x_inner $y_ppair [lindex $header_contacts $outer] $y_ppair
        column_mcon [lindex $tail_contacts $outer] $y_pair
        column_via1_turn [lindex $tail_contacts $outer] $y_pair
        column_mcon [lindex $header_contacts $outer] $y_ppair
        column_via1_turn [lindex $header_contacts $outer] $y_ppair

        # drain trunk, from the NMOS drain up to the PMOS drain
        set x_drain [lindex [dict get $pair($side) contacts] $drain]
        set y_low [expr {$y_pair + 0.75}]
        set y_high [expr {$y_ppair - 0.8}]
        column_mcon $x_drain $y_low
        column_mcon $x_drain $y_high
        column_wire metal1 0.23 $x_drain $y_low $x_drain $y_high
        column_via1_turn $x_drain $y_own

        # gate trunk, to the opposite node
        set x_gate [lindex [dict get $pair($side) gates] 0]
        set y_low [dict get $pair($side) top]
        set y_high [dict get $ppair($side) bottom]
        column_mcon $x_gate $y_low
        column_mcon $x_gate $y_high
        column_wire metal1 0.23 $x_gate $y_low $x_gate $y_high
        column_via1_turn $x_gate $y_other

        # switch row chains: common-mode switch, dummy and equaliser on one li strip
        foreach row {n p} y_row [list $y_switch $y_pswitch] {
            set switch [set ${row}cm($side)]
            set equaliser [set ${row}eq]
            set x_near [lindex [dict get $switch contacts] [expr {$side < 0 ? 1 : 0}]]
            set x_far [lindex [dict get $switch contacts] [expr {$side < 0 ? 0 : 1}]]
            set x_middle [lindex [dict get $equaliser contacts] [expr {$side < 0 ? 0 : 1}]]
            column_wire locali 0.17 $x_near $y_row $x_middle $y_row
            column_mcon $x_drain $y_row

            # vcm jogs outward on li to clear the gate stub
            set x_vcm [expr {$axis + $side * 3.9}]
            column_wire locali 0.17 $x_far $y_row $x_vcm $y_row
            column_mcon $x_vcm $y_row
            column_wire metal1 0.23 $x_vcm $y_row $x_vcm $y_vcm
            column_via1_turn $x_vcm $y_vcm
        }
        column_via1_turn $x_vcm $y_shield

        # switch and dummy gates, each dummy on the phase opposite to its switch row
        foreach device [list $ncm($side) $pcm($side) $ndummy($side) $pdummy($side)] \
                end {top bottom top bottom} y_line [list $y_eq $y_eq_n $y_eq_n $y_eq] {
            set x_stub [lindex [dict get $device gates] 0]
            set y_stub [dict get $device $end]
            column_mcon $x_stub $y_stub
            column_wire metal1 0.23 $x_stub $y_stub $x_stub $y_line
            column_via1_turn $x_stub $y_line
        }
    }

    # EQUALISER GATES
    foreach device [list $neq $peq] end {top bottom} y_line [list $y_eq $y_eq_n] {
        set y_stub [dict get $device $end]
        column_mcon $axis $y_stub
        column_wire metal1 0.23 $axis $y_stub $axis $y_line
        column_via1_turn $axis $y_line
    }

    # PORT PADS
    column_pad vcm 9 $y_vcm
    column_pad a 14 $y_a
    column_pad b 15 $y_b
    column_pad eq 20 $y_eq
    column_pad eq_n 21 $y_eq_n
    column_pad sae 22 $y_sae
    column_pad sae_n 23 $y_sae_n
}

# OUTPUT LATCH

# MOSFET with its gate contacts on one side only (side top or bottom), placed by
# the centre of its fingers. Returns the x of every gate and diffusion contact,
# left to right, and the y of the gate contacts.
proc output_latch_fet {device w l nf x y side {extra {}}} {
    set parameters [column_onesided_parameters $device $w $l $nf $side $extra]
    column_place_onesided output_latch $device $parameters $x $y

    set reach [dict get $parameters gate_to_polycont]
    set pitch [column_finger_pitch $l $nf $parameters]
    set y_contact [expr {$side eq "top" ? $y + $w / 2.0 + $reach : $y - $w / 2.0 - $reach}]
    return [dict create {*}[column_fingers $x $nf $pitch] gate_y $y_contact \
        low [expr {$y - $w / 2.0 - 0.02}] high [expr {$y + $w / 2.0 + 0.02}]]
}

# NMOS and PMOS drains up to a metal1 line at y_line, which runs on from the PMOS drain to x_to
proc output_latch_join {x_n y_n x_p y_p y_line x_to} {
    column_mcon $x_n $y_n
    column_wire metal1 0.23 $x_n $y_n $x_n $y_line
    column_mcon $x_p $y_p
    column_wire metal1 0.23 $x_p $y_p $x_p $y_line
    column_wire metal1 0.23 $x_p $y_line $x_to $y_line
}

proc draw_output_latch {} {
    # SIZES
    set gate_pw 0.42     ;# XPS1 XPS2 XPR1 XPR2
    set gate_pl 0.25
    set gate_nw 0.84     ;# XNS1 XNS2 XNR1 XNR2
    set gate_nl 0.15
    set q_pw 0.84        ;# XPQ1 XPQ2
    set qb_pw 0.42       ;# XPB1 XPB2
    set latch_pl 0.25
    set latch_nw 0.84    ;# XNQ1 XNQ2 XNB1 XNB2
    set latch_nl 0.15
    set stretch {min_effl 0.5}  ;# wider finger pitch, so a via clears the output strap between the gates

    # FRAME
    set width 40.0
    set height 8.95
    set axis 22.7
    set span 10.9       ;# half length of the sae line, equal on both sides

    # LEVELS
    set y_ptap 0.9
    set y_n 2.05         ;# NMOS gate centre
    set y_sae 3.1
    set y_input 3.6
    set y_dout 4.1
    set y_dout_n 4.6
    set y_gate_out 5.1   ;# set_n and clr_n straps in metal1
    set y_latch_out 5.6  ;# dout and dout_n straps in metal1
    set y_pdiff 6.27     ;# lower edge of every PMOS
    set y_ntap [expr {$height - 1.45}]
    set line_w 0.3

    column_clear output_latch

    # DEVICES
    # Side -1 is the reset gate and the dout_n half of the latch, side 1 the set
    # gate and the dout half, each a reflection of the other about the axis.
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8
    foreach side {-1 1} latch_pw [list $qb_pw $q_pw] {
        set x [expr {$axis + $side * 1.3}]
        set gate_n($side) [output_latch_fet $nfet $gate_nw $gate_nl 2 $x $y_n top $stretch]
        set gate_p($side) [output_latch_fet $pfet $gate_pw $gate_pl 2 $x \
            [expr {$y_pdiff + $gate_pw / 2.0}] bottom $stretch]
        set x [expr {$axis + $side * 3.45}]
        set latch_n($side) [output_latch_fet $nfet $latch_nw $latch_nl 2 $x $y_n top $stretch]
        set latch_p($side) [output_latch_fet $pfet $latch_pw $latch_pl 2 $x \
            [expr {$y_pdiff + $latch_pw / 2.0}] bottom $stretch]
    }

    # RAILS AND TAPS
    column_rails $width $height whole
    set left [expr {$axis - 5.6}]
    set right [expr {$axis + 5.6}]
    column_tap psd $left $y_ptap $right [expr {$y_ptap + 0.45}]
    column_paint metal1 $left 1.0 $right [expr {$y_ptap + 0.45}]
    column_paint nwell $left 5.6 $right [expr {$height - 0.8}]
    column_tap nsd [expr {$left + 0.3}] $y_ntap [expr {$right - 0.3}] [expr {$y_ntap + 0.45}]
    column_paint metal1 $left $y_ntap $right [expr {$height - 1.0}]

    # LINES
    column_wire metal2 $line_w [expr {$axis - $span}] $y_sae [expr {$axis + $span}] $y_sae
    foreach y [list $y_dout $y_dout_n] {
        column_wire metal2 $line_w [expr {$axis - 4.5}] $y [expr {$axis + 4.5}] $y
    }

    # GATES AND STRAPS
    foreach side {-1 1} y_own [list $y_dout_n $y_dout] y_other [list $y_dout $y_dout_n] {
        set inner [expr {$side < 0 ? 2 : 0}]
        set outer [expr {$side < 0 ? 0 : 2}]
        set inner_gate [expr {$side < 0 ? 1 : 0}]
        set outer_gate [expr {$side < 0 ? 0 : 1}]

        foreach n [list $gate_n($side) $latch_n($side)] p [list $gate_p($side) $latch_p($side)] {
            # vssa and vdda on li straight into the taps
            set x_tie [lindex [dict get $n contacts] $inner]
            column_wire locali 0.17 $x_tie $y_n $x_tie [expr {$y_ptap + 0.3}]
            foreach k [list $inner $outer] {
                set x_tie [lindex [dict get $p contacts] $k]
                column_wire locali 0.17 $x_tie [dict get $p high] $x_tie [expr {$y_ntap + 0.1}]
            }

            # gate strips from the NMOS contact up to the PMOS contact
            foreach x_gate [dict get $n gates] {
                column_wire locali 0.17 $x_gate [dict get $n gate_y] $x_gate [dict get $p gate_y]
            }
        }

        # input gate: sae inside, a or b outside
        set x_sae [lindex [dict get $gate_n($side) gates] $inner_gate]
        column_mcon $x_sae $y_sae
        column_via1_turn $x_sae $y_sae
        set x_input [lindex [dict get $gate_n($side) gates] $outer_gate]
        column_mcon $x_input $y_input
        column_via1_turn $x_input $y_input
        column_wire metal2 $line_w [expr {$axis + $side * 0.7}] $y_input $x_input $y_input

        # set_n and clr_n to the outer gate of the latch
        set x_drain [lindex [dict get $gate_n($side) contacts] $outer]
        set x_middle [lindex [dict get $gate_p($side) contacts] 1]
        set x_target [lindex [dict get $latch_n($side) gates] $outer_gate]
        set y_middle [expr {$y_pdiff + $gate_pw / 2.0}]
        output_latch_join $x_drain $y_n $x_middle $y_middle $y_gate_out $x_target
        column_mcon $x_target $y_gate_out

        # latch output to its own line, inner gate from the other line
        set x_drain [lindex [dict get $latch_n($side) contacts] $outer]
        set x_middle [lindex [dict get $latch_p($side) contacts] 1]
        set y_middle [expr {([dict get $latch_p($side) low] + [dict get $latch_p($side) high]) / 2.0}]
        output_latch_join $x_drain $y_n $x_middle $y_middle $y_latch_out $x_drain
        column_via1_turn $x_drain $y_own
        set x_feedback [lindex [dict get $latch_n($side) gates] $inner_gate]
        column_mcon $x_feedback $y_other
        column_via1_turn $x_feedback $y_other
    }

    # PORT PADS
    column_pad a 14 $y_input
    column_pad b 15 $y_input
    column_pad dout 16 $y_dout
    column_pad sae 22 $y_sae
}

# COLUMN

# corners of the box, in um
proc column_box {} {
    set scale [cif scale out]
    set corners {}
    foreach value [box values] {
        lappend corners [expr {round($value * $scale * 1000) / 1000.0}]
    }
    return $corners
}

# ports of a block, from the .subckt line of its schematic
proc column_ports {block} {
    set file [open netlist/$block.sp]
    set text [read $file]
    close $file
    foreach line [split $text \n] {
        if {[lindex $line 0] eq ".subckt" && [lindex $line 1] eq $block} {
            return [lrange $line 2 end]
        }
    }
    error "netlist/$block.sp has no subcircuit $block"
}

# Centre of the pad labelled name in the cell block, or nothing. findlabel leaves
# the box alone when there is no such label, so the box is parked off the cell first.
proc column_find_pad {block name} {
    load $block -silent
    box values -1 -1 -1 -1
    findlabel $name
    if {[box values] eq {-1 -1 -1 -1}} {
        return {}
    }
    lassign [column_box] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

proc draw_column {blocks} {
    set tracks {
        bl 0 rl 1 ref_source 2 ib 3 vclamp 4 dc 5 dr 6 pd_n 7 vcasp 8 vcm 9
        sc1 10 sc2 11 sr1 12 sr2 13 a 14 b 15 dout 16
        pd 17 rd 18 wlr 19 eq 20 eq_n 21 sae 22 sae_n 23
    }
    set controls {pd rd wlr eq eq_n sae sae_n}
    set bottom_pins {bl rl ref_source ib}
    set top_pins {dout}
    set probes {sc1 sc2 sr1 sr2 dc dr a b}  ;# internal nets that the testbenches probe
    set width 40.0
    set gap 1.0
    set track_w 0.4   ;# metal3
    set line_w 0.6    ;# metal4
    set via3_w 0.4

    # FRAMES AND PADS OF THE BLOCKS
    set pads {}
    foreach block $blocks {
        load $block -silent
        select top cell
        lassign [column_box] x1 y1 x2 y2
        select clear
        if {$x1 != 0 || $y1 != 0 || $x2 != $width} {
            error "$block spans $x1 $y1 $x2 $y2, off the column frame"
        }
        dict set height $block $y2
        foreach net [column_ports $block] {
            if {$net in {vdda vssa}} continue
            set pad [column_find_pad $block $net]
            if {$pad eq {}} {
                error "$block has no pad for $net"
            }
            dict lappend pads $net [list $block {*}$pad]
        }
    }

    # STACK
    load column -silent
    box values 0 0 0 0
    set y 0.0
    foreach block $blocks {
        dict set origin $block $y
        getcell $block child 0 0 parent 0 [format %.3f $y]um
        select clear
        set y [expr {$y + [dict get $height $block] + $gap}]
    }
    set top [expr {$y - $gap}]

    # SUPPLY STRAPS
    column_paint metal2 0.3 0 1.7 $top
    column_paint metal2 38.3 0 39.7 $top
    foreach block $blocks {
        set bottom [dict get $origin $block]
        set rail [expr {$bottom + [dict get $height $block] - 1.0}]
        column_paint via1 0.4 [expr {$bottom + 0.15}] 1.6 [expr {$bottom + 0.85}]
        column_paint via1 38.4 [expr {$rail + 0.15}] 39.6 [expr {$rail + 0.85}]
    }
    column_label vssa metal2 0.3 0 1.7 $top
    column_label vdda metal2 38.3 0 39.7 $top

    # TRACKS
    dict for {net net_pads} $pads {
        set x [expr {2.4 + 1.4 * [dict get $tracks $net]}]
        set ys {}
        foreach pad $net_pads {
            lassign $pad block pad_x pad_y
            if {abs($pad_x - $x) > 0.001} {
                error "$net pad of $block is at x $pad_x, off its track"
            }
            lappend ys [expr {[dict get $origin $block] + $pad_y}]
        }
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        if {$net in $bottom_pins} {
            set low 0.0
        }
        if {$net in $top_pins} {
            set high $top
        }
        dict set track_y $net [list $low $high]
        if {$high > $low} {
            column_paint metal3 [expr {$x - $track_w / 2.0}] $low [expr {$x + $track_w / 2.0}] $high
        }
    }

    # SHIELDS
    # Grounded metal3 on the outer sides of the bl and rl tracks and of the dc and dr
    # tracks, so each track of a twin pair has the same neighbours. Both shields of a
    # pair run to the top of the higher track. A shield steps 0.05 aside past a pad on
    # either track next to it and ties to the vssa rail at the foot of its block.
    # The dc and dr shields start above the clamp's vclamp pad, which leaves no room
    # for a shield beside the dc pad. A third shield runs between dc and dr in two
    # pieces, broken where their pads sit side by side in the bias mirror. It starts
    # beside the upper of the two clamp pads.
    set vclamp_top [expr {[lindex [dict get $track_y vclamp] 0] + 0.6}]
    set spans {}
    foreach {gap pair low block} [list -1 {bl rl} 0.0 bitline_clamp  1 {bl rl} 0.0 bitline_clamp \
            4 {dc dr} $vclamp_top bias_mirror  6 {dc dr} $vclamp_top bias_mirror] {
        set high [tcl::mathfunc::max {*}[lmap net $pair {lindex [dict get $track_y $net] 1}]]
        lappend spans [list $gap $low $high $block]
    }
    foreach net {dc dr} {
        foreach pad [dict get $pads $net] {
            lassign $pad block pad_x pad_y
            dict lappend input_pads $block [expr {[dict get $origin $block] + $pad_y}]
        }
    }
    lappend spans \
        [list 5 [expr {[tcl::mathfunc::min {*}[dict get $input_pads bitline_clamp]] + 0.6}] \
            [expr {[tcl::mathfunc::min {*}[dict get $input_pads bias_mirror]] - 0.6}] bias_mirror] \
        [list 5 [expr {[tcl::mathfunc::max {*}[dict get $input_pads bias_mirror]] + 0.6}] \
            [tcl::mathfunc::min {*}[dict get $input_pads difference_mirror]] difference_mirror]
    foreach span $spans {
        lassign $span gap low high block
        set ground [expr {[dict get $origin $block] + 0.5}]
        set x [expr {2.4 + 1.4 * $gap + 0.7}]
        set moves {}
        foreach {neighbour step} [list $gap 0.05 [expr {$gap + 1}] -0.05] {
            foreach {net track} $tracks {
                if {$track != $neighbour} continue
                foreach pad [dict get $pads $net] {
                    set y [expr {[dict get $origin [lindex $pad 0]] + [lindex $pad 2]}]
                    if {$y > $low - 0.6 && $y < $high + 0.6} {
                        lappend moves [list [expr {$y - 0.6}] [expr {$y + 0.6}] $step]
                    }
                }
            }
        }
        # A jog gets a 0.35 wide block on its outer side of the window, so the wire keeps
        # its width across the step.
        set y $low
        foreach move [lsort -real -index 0 $moves] {
            lassign $move from to step
            set from [expr {max($from, $low)}]
            set to [expr {min($to, $high)}]
            if {$from < $y} {
                error "shield at x $x meets pads on both sides near y $from"
            }
            set left [expr {min($x, $x + $step) - 0.15}]
            set right [expr {max($x, $x + $step) + 0.15}]
            column_paint metal3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $from
            column_paint metal3 [expr {$x + $step - 0.15}] $from [expr {$x + $step + 0.15}] $to
            if {$from > $low} {
                column_paint metal3 $left [expr {$from - 0.3}] $right $from
            }
            if {$to < $high} {
                column_paint metal3 $left $to $right [expr {$to + 0.3}]
            }
            set y $to
        }
        if {$y < $high} {
            column_paint metal3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $high
        }
        if {$gap >= 0} {
            column_via1 $x $ground
        }
        column_via2 $x $ground
    }

    # CONTROL LINES
    # Full width in metal4, so the lines of abutting columns join.
    foreach net $controls {
        set x [expr {2.4 + 1.4 * [dict get $tracks $net]}]
        foreach pad [dict get $pads $net] {
            lassign $pad block pad_x pad_y
            set y [expr {[dict get $origin $block] + $pad_y}]
            set half [expr {$via3_w / 2.0}]
            column_paint via3 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
            set half [expr {$line_w / 2.0}]
            column_paint metal4 0 [expr {$y - $half}] $width [expr {$y + $half}]
            column_label $net metal4 0 [expr {$y - $half}] $width [expr {$y + $half}]
        }
    }

    # PIN AND PROBE LABELS
    set half [expr {$track_w / 2.0}]
    foreach net $bottom_pins {
        set x [expr {2.4 + 1.4 * [dict get $tracks $net]}]
        column_label $net metal3 [expr {$x - $half}] 0 [expr {$x + $half}] $track_w
    }
    foreach net $top_pins {
        set x [expr {2.4 + 1.4 * [dict get $tracks $net]}]
        column_label $net metal3 [expr {$x - $half}] [expr {$top - $track_w}] [expr {$x + $half}] $top
    }
    # A probe with a single pad gets a stub of track over that pad to carry its label.
    foreach net $probes {
        set x [expr {2.4 + 1.4 * [dict get $tracks $net]}]
        lassign [dict get $track_y $net] low high
        if {$high == $low} {
            set low [expr {$low - 0.3}]
            set high [expr {$high + 0.3}]
            column_paint metal3 [expr {$x - $half}] $low [expr {$x + $half}] $high
        }
        column_label $net metal3 [expr {$x - $half}] $low [expr {$x + $half}] $high
    }

    return [list $width $top $origin]
}

# BUILD
# Magic stays up after a script error, so any error ends it with a status make can see.

if {[catch {
    set blocks {bitline_clamp bias_mirror difference_mirror sense_latch output_latch}  ;# bottom to top
    file mkdir build/layout
    foreach block $blocks {
        draw_$block
        load $block -silent
        cellname filepath $block build/layout
        save
    }
    lassign [draw_column $blocks] width height origin
    cellname filepath column build/layout
    save
    gds write build/layout/column.gds
    puts [format "column %.2f x %.2f um, %.1f um2" $width $height [expr {$width * $height}]]
    dict for {block y} $origin {
        puts [format "%-18s at y %.3f" $block $y]
    }
}]} {
    puts stderr $errorInfo
    exit 1
}
quit -noprompt
