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
