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

# Switch with its gate contacts on one side only, top for the NMOS row and bottom for
# the PMOS row, placed by the edge of its diffusion on that side. Returns the x of every
# gate and diffusion contact and the y of the gate contacts as gate.
proc sense_latch_switch {device w l nf x edge side {extra {}}} {
    set parameters [column_onesided_parameters $device $w $l $nf $side $extra]
    set reach [dict get $parameters gate_to_polycont]
    if {$side eq "top"} {
        set y [expr {$edge - $w / 2.0}]
        set gate [expr {$edge + $reach}]
    } else {
        set y [expr {$edge + $w / 2.0}]
        set gate [expr {$edge - $reach}]
    }
    column_place_onesided sense_latch $device $parameters $x $y

    set pitch [column_finger_pitch $l $nf $parameters]
    return [dict create {*}[column_fingers $x $nf $pitch] gate $gate]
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
    set nswitch_w 1.0   ;# XNCA XNCB
    set nswitch_l 0.15
    set neq_w 2.0       ;# XNEQ, one finger on each side of the axis
    set ndummy_w 1.25   ;# XDNA XDNB, two fingers each
    set pswitch_w 1.0   ;# XPCA XPCB
    set pswitch_l 0.25
    set peq_w 2.0       ;# XPEQ, as XNEQ
    set pdummy_w 1.25   ;# XDPA XDPB, as XDNA

    # FRAME
    set width 40.0
    set height 17.05
    set axis 22.7       ;# between the a and b tracks
    set span 12.3       ;# half length of the control lines, so both sides carry the same metal

    # ROWS AND LINES
    set y_pair 2.9                ;# pair and tail
    set y_ntop 6.45               ;# top edge of the NMOS switch diffusions
    set y_nrow 5.95               ;# li strip of the NMOS switch row
    set y_eq 7.25
    set y_vcm 7.8
    set y_a 8.35
    set y_b 8.9
    set y_shield 9.45             ;# second vcm line, so a and b see the same neighbours
    set y_eq_n 10.0
    set y_pbottom 10.3            ;# bottom edge of the PMOS switch diffusions
    set y_prow 10.8               ;# li strip of the PMOS switch row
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
    # The switch rows have gate contacts only on the side facing the control lines, and
    # their diffusions line up on that edge, to fit between the pair rows and the lines.
    # The equaliser is one finger on each side of the axis, both with a on the left, so
    # the inner contact of each belongs to the node of the other side.
    foreach side {-1 1} {
        set neq($side) [sense_latch_switch $nfet $neq_w $nswitch_l 1 [expr {$axis + $side * 0.8}] $y_ntop top]
        set ndummy($side) [sense_latch_switch $nfet $ndummy_w $nswitch_l 2 [expr {$axis + $side * 2.25}] $y_ntop top \
            {min_effl 0.33}]
        set ncm($side) [sense_latch_switch $nfet $nswitch_w $nswitch_l 1 [expr {$axis + $side * 3.7}] $y_ntop top]
    }

    # PMOS ROW 2
    foreach side {-1 1} {
        set peq($side) [sense_latch_switch $pfet $peq_w $pswitch_l 1 [expr {$axis + $side * 0.85}] $y_pbottom bottom]
        set pdummy($side) [sense_latch_switch $pfet $pdummy_w $pswitch_l 2 [expr {$axis + $side * 2.3}] $y_pbottom bottom]
        set pcm($side) [sense_latch_switch $pfet $pswitch_w $pswitch_l 1 [expr {$axis + $side * 3.7}] $y_pbottom bottom]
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

        # switch row chains: common-mode switch, dummy and outer contact of the
        # equaliser on one li strip
        foreach row {n p} y_row [list $y_nrow $y_prow] {
            set switch [set ${row}cm($side)]
            set equaliser [set ${row}eq($side)]
            set x_near [lindex [dict get $switch contacts] [expr {$side < 0 ? 1 : 0}]]
            set x_far [lindex [dict get $switch contacts] [expr {$side < 0 ? 0 : 1}]]
            set x_outer [lindex [dict get $equaliser contacts] [expr {$side < 0 ? 0 : 1}]]
            column_wire locali 0.17 $x_near $y_row $x_outer $y_row
            column_mcon $x_drain $y_row

            # vcm jogs outward on li to clear the gate stub
            set x_vcm [expr {$axis + $side * 4.1}]
            column_wire locali 0.17 $x_far $y_row $x_vcm $y_row
            column_mcon $x_vcm $y_row
            column_wire metal1 0.23 $x_vcm $y_row $x_vcm $y_vcm
            column_via1_turn $x_vcm $y_vcm
        }
        column_via1_turn $x_vcm $y_shield

        # inner equaliser contacts, joined across the lines
        set x_inner [lindex [dict get $neq($side) contacts] [expr {$side < 0 ? 1 : 0}]]
        column_mcon $x_inner $y_nrow
        column_mcon $x_inner $y_prow
        column_wire metal1 0.23 $x_inner $y_nrow $x_inner $y_prow
        column_via1_turn $x_inner $y_other

        # switch gates
        foreach device [list $ncm($side) $pcm($side)] y_line [list $y_eq $y_eq_n] {
            set x_stub [lindex [dict get $device gates] 0]
            set y_stub [dict get $device gate]
            column_mcon $x_stub $y_stub
            column_wire metal1 0.23 $x_stub $y_stub $x_stub $y_line
            column_via1_turn $x_stub $y_line
        }

        # Dummy gates are strapped on li to a stub clear of the pair's trunks, inside them
        # in the NMOS row and outside in the PMOS row so the two stubs do not meet. Each
        # dummy takes the phase opposite to its switch row.
        foreach device [list $ndummy($side) $pdummy($side)] offset {1.4 2.8} y_line [list $y_eq_n $y_eq] {
            set x_stub [expr {$axis + $side * $offset}]
            set y_stub [dict get $device gate]
            set gates [dict get $device gates]
            column_wire locali 0.17 [tcl::mathfunc::min $x_stub {*}$gates] $y_stub \
                [tcl::mathfunc::max $x_stub {*}$gates] $y_stub
            column_mcon $x_stub $y_stub
            column_wire metal1 0.23 $x_stub $y_stub $x_stub $y_line
            column_via1_turn $x_stub $y_line
        }
    }

    # EQUALISER GATES
    # both fingers strapped on li through the axis
    foreach row {n p} y_line [list $y_eq $y_eq_n] {
        set y_stub [dict get [set ${row}eq(-1)] gate]
        set x_left [lindex [dict get [set ${row}eq(-1)] gates] 0]
        set x_right [lindex [dict get [set ${row}eq(1)] gates] 0]
        column_wire locali 0.17 $x_left $y_stub $x_right $y_stub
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
