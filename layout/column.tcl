# BLOCKS
# Shared helpers first, then one script a drawn block, bottom to top.
set layout_dir [file dirname [info script]]
foreach script {helpers bitline_clamp bias_mirror difference_mirror sense_latch output_latch} {
    source [file join $layout_dir $script.tcl]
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
        nr 24 nc 1 sc3 4 sr3 21 mhi 25 mlo 20
    }
    # The frame has room for tracks 0 to 25, and only 24 and 25 were free. nr takes 24; nc,
    # sc3 and sr3, whose pads mirror those of their twins, share the numbers of tracks that
    # end below the difference mirror (rl, vclamp) or start above it (eq_n). Each of the four
    # has a single pad, in the difference mirror. mhi takes 25, and mlo shares 20 with eq,
    # whose single pad is in the sense latch; both run up from the foot of the column to a
    # single pad in the bitline clamp.
    set controls {pd rd wlr eq eq_n sae sae_n}
    set bottom_pins {bl rl ref_source ib mlo mhi}
    set top_pins {dout}
    set probes {sc1 sc2 sr1 sr2 sc3 sr3 nc nr dc dr a b}  ;# internal nets that the testbenches probe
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
