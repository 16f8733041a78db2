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
