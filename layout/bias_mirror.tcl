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
    set replica_w 16.0      ;# XNR, four fingers like the clamp pair
    set replica_l 0.5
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
    set replica [bias_mirror_fet $nfet [expr {$replica_w / 4}] $replica_l 4 $x $y_ngate top]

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
    foreach device [list $sink_k $common_n $replica $replica] k {0 0 1 3} {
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
    foreach k {0 2 4} {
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
