# LNA core layout

load lna_core
units microns
box 0 0 0 0

source [file join [file dirname [info script]] place.tcl]

# Stack vias from metal level low up to level high in one box
# Magic leaves 0.045 um of metal around the outer cuts, so the metals are
# widened to give every via its endcap, and TopMetal1 its 0.42 um.
proc stack {x1 y1 x2 y2 low high} {
    for {set level $low} {$level < $high} {incr level} {
        set above [expr {$level + 1}]
        set grow_below 0.06
        set grow_above 0.06
        if {$level == 5} {
            set grow_below 0.1
            set grow_above 0.45
        }
        if {$level < 6} {
            rect metal$level [expr {$x1 - $grow_below}] [expr {$y1 - $grow_below}] \
                [expr {$x2 + $grow_below}] [expr {$y2 + $grow_below}]
            rect metal$above [expr {$x1 - $grow_above}] [expr {$y1 - $grow_above}] \
                [expr {$x2 + $grow_above}] [expr {$y2 + $grow_above}]
        }
        rect via$level $x1 $y1 $x2 $y2
    }
}

# Draw a pin on TopMetal2 and make it a port
proc pin {name x1 y1 x2 y2} {
    rect metal7 $x1 $y1 $x2 $y2
    box $x1 $y1 $x2 $y2
    label $name c metal7
    port make
}

# Finger pitch of the generator at l = 0.13 um
set pitch 0.51

# Set the finger plan
# M1 and M2 rows are centred on y = 0 and m2_y. Everything above the
# ring moves up by lift with the finger widths.
set w1 10.67
set nf1 3
set w_rep 10.67
set w2 12
set nf2 4
set h1 [expr {$w1 / 2.0}]
set h_rep [expr {$w_rep / 2.0}]
set h2 [expr {$w2 / 2.0}]
set m2_y [expr {$h1 + 2.0 + $h2}]
set ring_top [expr {$m2_y + $h2 + 1.7}]
set lift [expr {$ring_top - 6.7}]

# Place M1 in two groups of four around the replica
# Abutted instances share their outer column, so each group is one diffusion.
set m1_edge 2.295
set m1_span [expr {4 * $nf1 * $pitch}]
foreach {name index} {xm1d 0 xm1c 1 xm1b 2 xm1a 3} {
    set x [expr {-($m1_edge + $nf1 * $pitch * ($index + 0.5))}]
    place $name sg13_lv_nmos $x -0.095 w $w1 l 0.13 nf $nf1 guard 0 topc 0 botc 1
}
foreach {name index} {xm1e 0 xm1f 1 xm1g 2 xm1h 3} {
    set x [expr {$m1_edge + $nf1 * $pitch * ($index + 0.5)}]
    place $name sg13_lv_nmos $x -0.095 w $w1 l 0.13 nf $nf1 guard 0 topc 0 botc 1
}

# Place the replica in the middle, gate contacted from the top
# One finger like each of M1's 24
place xmrep sg13_lv_nmos 0 0.095 w $w_rep l 0.13 nf 1 guard 0 topc 1 botc 0

# Place a dummy at each end of the M1 row
set dummy_x [expr {$m1_edge + $m1_span + 2.5 * $pitch}]
place xdummy1 sg13_lv_nmos [expr {-$dummy_x}] -0.095 w $w1 l 0.13 nf 1 guard 0 topc 0 botc 1
place xdummy2 sg13_lv_nmos $dummy_x -0.095 w $w1 l 0.13 nf 1 guard 0 topc 0 botc 1

# Place M2 above M1, four abutted instances
# The generator cannot merge the drain of M1 with the source of M2 under
# different gates, so M2 is a row of its own, joined by one plate.
set m2_half [expr {2 * $nf2 * $pitch}]
foreach {name index} {xm2a 0 xm2b 1 xm2c 2 xm2d 3} {
    set x [expr {-$m2_half + $nf2 * $pitch * ($index + 0.5)}]
    place $name sg13_lv_nmos $x $m2_y w $w2 l 0.13 nf $nf2 guard 0 topc 1 botc 1
}

# Strap the source and drain columns of a row
# Even columns (from the given end) go to the upper half, odd ones to the lower.
proc strap_columns {x0 step count y half} {
    for {set column 0} {$column <= $count} {incr column} {
        set x [expr {$x0 + $step * $column}]
        if {$column % 2 == 0} {
            rect via2 [expr {$x - 0.1}] [expr {$y + 0.15}] [expr {$x + 0.1}] [expr {$y + $half - 0.2}]
        } else {
            rect via2 [expr {$x - 0.1}] [expr {$y - $half + 0.2}] [expr {$x + 0.1}] [expr {$y - 0.15}]
        }
    }
}

# Join the gate contacts of a row on metal 1 to metal 3
proc strap_gates {x1 y1 x2 y2} {
    rect metal1 $x1 [expr {$y1 + 0.04}] $x2 [expr {$y2 - 0.04}]
    rect metal2 $x1 $y1 $x2 $y2
    rect via2 $x1 $y1 $x2 $y2
}

# Wire the M1 groups: mid above, src below, gate bus underneath
set strap1 [expr {$h1 - 0.2}]
foreach side {-1 1} {
    set inner [expr {$side * $m1_edge}]
    set outer [expr {$side * ($m1_edge + $m1_span)}]
    strap_columns $inner [expr {$side * $pitch}] [expr {4 * $nf1}] 0 $h1
    set left [expr {min($inner, $outer)}]
    set right [expr {max($inner, $outer)}]
    rect metal3 [expr {$left - 0.15}] 0.15 [expr {$right + 0.15}] $strap1
    rect metal3 [expr {$left + 0.36}] -$strap1 [expr {$right - 0.36}] -0.15
    rect via3 [expr {$left}] 0.15 [expr {$right}] $strap1
    rect via3 [expr {$left + 0.51}] -$strap1 [expr {$right - 0.51}] -0.15
    strap_gates [expr {$left + 0.04}] [expr {-$h1 - 0.365}] [expr {$right - 0.04}] [expr {-$h1 - 0.075}]
}
set ring_x [expr {$dummy_x + 1.9}]
set bus_x [expr {$ring_x + 2.65}]
rect metal3 -$bus_x [expr {-$h1 - 1.0}] $bus_x [expr {-$h1 - 0.075}]

# Wire the replica: drain and gate to ibias, source to VSS
set strap_rep [expr {$h_rep - 0.2}]
set rep_top [expr {$h_rep + 0.39}]
strap_columns -0.255 $pitch 1 0 $h_rep
rect metal3 -1.425 0.15 1.425 $rep_top
rect metal3 -1.425 -$strap_rep 1.425 -0.15
strap_gates -0.6 [expr {$rep_top - 0.29}] 0.6 $rep_top

# Plate mid between the rows, with a window over the replica
set plate_x [expr {$m1_edge + $m1_span + 0.165}]
rect metal4 -$plate_x 0.15 $plate_x [expr {$m2_y - 0.15}]
box -1.7 0.15 1.7 [expr {$rep_top + 0.31}]
erase metal4
rect metal4 -1.425 0.15 1.425 $rep_top
rect via3 -1.275 0.15 1.275 $strap_rep

# Plate src below the row, with a window over the replica
# The plate runs right to x = 25 under the bottom plate of Cgs.
set plate_bottom [expr {min(-6.0, -$h1 - 1.0)}]
rect metal4 -$plate_x $plate_bottom $plate_x -0.15
rect metal4 -$plate_x $plate_bottom 25.2 -4.6
box -1.7 [expr {-$h_rep - 0.15}] 1.7 -0.15
erase metal4
rect metal4 -11.1 -9.6 11.1 $plate_bottom
rect metal4 -1.425 -$strap_rep 1.425 -0.15
rect via3 -1.275 -$strap_rep 1.275 -0.15

# Carry ibias left and the replica source right on metal 5
rect metal5 -49 0.3 1.375 1.3
rect via4 -1.2 0.5 1.2 1.3
rect metal5 -1.375 -1.3 95 -0.3
rect via4 -1.2 -0.75 1.2 -0.3

# Tie the dummies to VSS on metal 2, and through the ring
foreach side {-1 1} {
    set x [expr {$side * $dummy_x}]
    rect metal1 [expr {$x - 0.45}] [expr {-$h1 - 0.325}] [expr {$x + 0.45}] [expr {-$h1 - 0.115}]
    rect metal2 [expr {$x - 0.45}] [expr {-$h1 - 0.365}] [expr {$x + 0.45}] [expr {$h1 - 0.135}]
    set tie_x [expr {$side * ($ring_x - 0.2)}]
    rect metal2 [expr {min($x, $tie_x)}] -0.6 [expr {max($x, $tie_x)}] 0.4
    stack [expr {$tie_x - 0.2}] -0.6 [expr {$tie_x + 0.2}] 0.4 1 2
}

# Draw the substrate ring around both rows
proc ring {x1 y1 x2 y2 width} {
    foreach {a b c d} [list \
            $x1 $y1 $x2 [expr {$y1 + $width}] \
            $x1 [expr {$y2 - $width}] $x2 $y2 \
            $x1 $y1 [expr {$x1 + $width}] $y2 \
            [expr {$x2 - $width}] $y1 $x2 $y2] {
        rect psd $a $b $c $d
        rect metal1 $a $b $c $d
        set inset [expr {($width - 0.16) / 2.0}]
        rect psc [expr {$a + $inset}] [expr {$b + $inset}] [expr {$c - $inset}] [expr {$d - $inset}]
    }
}
ring -$ring_x [expr {-$h1 - 1.9}] $ring_x $ring_top 0.4

# Join the ring to the replica source strap on the right
stack [expr {$ring_x - 0.4}] -0.6 $ring_x 0.4 1 5

# Wire the M2 row: mid below, out above, cas gate above and below
set strap2 [expr {$h2 - 0.2}]
strap_columns [expr {-$m2_half}] $pitch [expr {4 * $nf2}] $m2_y $h2
rect metal3 [expr {-$m2_half - 0.15}] [expr {$m2_y + 0.15}] [expr {$m2_half + 0.15}] [expr {$m2_y + $strap2}]
rect metal3 [expr {-$m2_half + 0.36}] [expr {$m2_y - $strap2}] [expr {$m2_half - 0.36}] [expr {$m2_y - 0.15}]
rect via3 [expr {-$m2_half + 0.51}] [expr {$m2_y - $strap2}] [expr {$m2_half - 0.51}] [expr {$m2_y - 0.15}]
rect via3 [expr {-$m2_half}] [expr {$m2_y + 0.15}] [expr {$m2_half}] [expr {$m2_y + $strap2}]
set gate_x1 [expr {-$m2_half + 0.04}]
set gate_x2 [expr {$m2_half - 0.04}]
set cas_low1 [expr {$m2_y - $h2 - 0.365}]
set cas_low2 [expr {$m2_y - $h2 - 0.075}]
set cas_high1 [expr {$m2_y + $h2 + 0.075}]
set cas_high2 [expr {$m2_y + $h2 + 0.365}]
strap_gates $gate_x1 $cas_low1 $gate_x2 $cas_low2
strap_gates $gate_x1 $cas_high1 $gate_x2 $cas_high2
set cas_x [expr {$m2_half + 0.82}]
foreach side {-1 1} {
    set x [expr {$side * $cas_x}]
    rect metal3 [expr {$x - 0.3}] $cas_low1 [expr {$x + 0.3}] $cas_high2
    rect metal3 [expr {min($x, 0)}] $cas_low1 [expr {max($x, 0)}] $cas_low2
    rect metal3 [expr {min($x, 0)}] $cas_high1 [expr {max($x, 0)}] $cas_high2
}

# Take out straight up to its pin
# Draw out, C2 and Rd above the ring, which rises with the finger widths
proc up {y} {
    global lift
    return [expr {$y + $lift}]
}
rect metal4 [expr {-$m2_half - 0.15}] [expr {$m2_y + 0.15}] [expr {$m2_half + 0.15}] [up 7]
rect metal4 -5.5 [up 7] 5.5 [up 10.5]
stack -5 [up 7] 5 [up 10.5] 4 7
pin out -6 [up 7] 6 [up 24.6]

# Place C2 on out, l2_in to the right
place xc2 cap_cmim 0 [up 18.55] w 11.9 l 11.9
stack -4.5 [up 14] 4.5 [up 23] 6 7
rect metal5 6.5 [up 15.5] 14.5 [up 21.5]
stack 10.5 [up 16.5] 14.5 [up 20.5] 5 7
pin l2_in 10.5 [up 16.5] 14.5 [up 20.5]

# Place Rd left of out: VDD on top, ld_in below
place xrd rppd -15.5 [up 14] w 9 l 1 bar 0 guard 0
rect metal2 -17 [up 14.6] -14 [up 17.4]
stack -17 [up 15.2] -14 [up 17.4] 2 7
rect metal7 -17 [up 15.2] -14 60
rect metal2 -17 [up 9] -14 [up 13.4]
stack -17 [up 9] -14 [up 11.2] 2 7
pin ld_in -17 [up 8] -14 [up 12.8]

# Place Rq between out and Rd: out below, VDD above
# Out joins on metal 5 at the side of its own stack, below C2's bottom plate.
place xrq rppd -8.5 [up 11.35] w 2 l 2.5 bar 0 guard 0
rect metal2 -9.5 [up 7.7] -7.5 [up 10]
stack -9.5 [up 7.7] -7.5 [up 9.5] 2 5
rect metal5 -9.5 [up 7.7] -5 [up 9.5]
rect metal2 -9.2 [up 12.65] -7.8 [up 15.8]
rect metal2 -14.5 [up 14.8] -7.8 [up 15.8]


# Take src down to its pin
stack -11 -9.5 11 [expr {$plate_bottom - 0.1}] 4 7
pin src -12 -10 12 -6

# Bring the gate bus down both sides to one pin under src
foreach side {-1 1} {
    rect metal3 [expr {$side * ($bus_x - 1)}] -15 [expr {$side * $bus_x}] [expr {-$h1 - 0.075}]
}
rect metal3 -41 -15 41 -13
stack -6 -15.5 6 -12.5 3 7
pin gate -11 -16 25 -12

# Place Cgs between gate and src
place xcgs cap_cmim 20.1 -10.9 w 8 l 8
stack 17 -15 23 -12.2 6 7
rect metal5 15 -6.6 25.2 -4.6
rect via4 16 -5.7 24 -4.7

# Place C1 under the gate pin, tank_in on top
place xc1 cap_cmim 0 -29.9 w 23 l 23
rect metal5 -6 -17.8 6 -15.5
stack -6 -35 6 -25 6 7
pin tank_in -8 -36 8 -24

# Place Cin as four squares under C1, RFIN on top, lg_in on the left
foreach {name x y} {xcin1 -11 -57 xcin2 11 -57 xcin3 -11 -79 xcin4 11 -79} {
    place $name cap_cmim $x $y w 20 l 20
    stack [expr {$x - 8}] [expr {$y - 8}] [expr {$x + 8}] [expr {$y + 8}] 6 7
}
rect metal5 -0.5 -62 0.5 -52
rect metal5 -0.5 -84 0.5 -74
rect metal5 -16 -68.5 -6 -67.5
rect metal5 6 -68.5 16 -67.5
rect metal7 -19 -88 -3 -48
rect metal7 3 -88 19 -48
pin RFIN -19 -60 19 -54
rect metal5 -30 -60 -21.5 -54
stack -30 -60 -26 -54 5 7
pin lg_in -30 -60 -26 -54

# Place Rb on the left: ibias at the top, gate at the bottom
place xrb rppd -44 -19 w 0.5 l 38 bar 0 guard 0
rect metal2 -45 0.0 -43 2.1
stack -45 0.1 -43 2.1 2 5
rect metal3 -41 -39 -40 -15
rect metal3 -44.5 -39 -40 -37.6
rect metal2 -44.5 -38.8 -43.5 -37.8
rect via2 -44.4 -38.7 -43.6 -37.9

# Place the gate switch left of the M1 row, above the gate bus
# Sources take the upper half of each column and go up to Crep's VSS line,
# drains take the lower half and go down to the gate bus.
set sw_x -26.0
set sw_y -8.5
set sw_x0 [expr {$sw_x - 4 * $pitch}]
place xgsw sg13_lv_nmos $sw_x $sw_y w 5 l 0.13 nf 8 guard 1
strap_columns $sw_x0 $pitch 8 $sw_y 2.5
rect metal3 [expr {$sw_x0 - 0.15}] [expr {$sw_y + 0.15}] [expr {$sw_x0 + 8 * $pitch + 0.15}] [expr {$sw_y + 2.3}]
rect metal3 [expr {$sw_x0 + 0.36}] [expr {$sw_y - 2.3}] [expr {$sw_x0 + 8 * $pitch - 0.36}] [expr {$sw_y - 0.15}]
rect metal3 [expr {$sw_x - 1}] -14 [expr {$sw_x + 1}] [expr {$sw_y - 0.15}]
rect via3 [expr {$sw_x - 0.8}] [expr {$sw_y + 0.3}] [expr {$sw_x + 0.8}] [expr {$sw_y + 2.1}]
rect metal4 [expr {$sw_x - 1}] [expr {$sw_y + 0.15}] [expr {$sw_x + 1}] 7.0
rect via4 [expr {$sw_x - 0.8}] 6.3 [expr {$sw_x + 0.8}] 6.9

# Tie the outer sources to the switch's ring
foreach side {-1 1} {
    set x [expr {$sw_x + $side * 4 * $pitch}]
    rect metal1 [expr {min($x, $x + $side * 0.5)}] [expr {$sw_y - 0.1}] [expr {max($x, $x + $side * 0.5)}] [expr {$sw_y + 0.1}]
}

# Join the switch gates top and bottom, switch_gate out to the left on metal 4
foreach side {-1 1} {
    set y1 [expr {$sw_y + $side * 2.615}]
    set y2 [expr {$sw_y + $side * 2.825}]
    rect metal1 [expr {$sw_x - 2.0}] [expr {min($y1, $y2)}] [expr {$sw_x + 2.0}] [expr {max($y1, $y2)}]
}
set gate_top1 [expr {$sw_y + 2.575}]
set gate_top2 [expr {$sw_y + 2.865}]
set gate_low1 [expr {$sw_y - 2.865}]
set gate_low2 [expr {$sw_y - 2.575}]
set rep_x [expr {$sw_x - 4.6}]
set rep_y [expr {$sw_y + 1.0}]
rect metal2 [expr {$rep_x - 0.1}] $gate_top1 [expr {$sw_x + 1.885}] $gate_top2
rect metal2 [expr {$sw_x - 3.86}] $gate_low1 [expr {$sw_x + 1.885}] $gate_low2
stack [expr {$sw_x - 3.8}] [expr {$sw_y - 2.82}] [expr {$sw_x - 3.2}] [expr {$sw_y - 2.62}] 2 4
rect metal4 -47.0 [expr {$sw_y - 2.87}] [expr {$sw_x - 3.14}] [expr {$sw_y - 2.57}]

# Place the replica hold beside the switch, gate up to the switch's gate bar
# Its drain goes up to the ibias line and its source ties to its ring, which joins the switch's.
place xrepoff sg13_lv_nmos $rep_x $rep_y w 1 l 0.13 nf 1 guard 1
rect metal2 [expr {$rep_x - 0.1}] [expr {$rep_y + 0.575}] [expr {$rep_x + 0.1}] $gate_top2
rect metal2 [expr {$rep_x - 0.4}] [expr {$rep_y - 0.865}] [expr {$rep_x + 0.4}] [expr {$rep_y - 0.575}]
rect metal1 [expr {$rep_x + 0.3}] [expr {$rep_y - 0.1}] [expr {$rep_x + 0.7}] [expr {$rep_y + 0.1}]
rect metal1 [expr {$rep_x + 0.7}] [expr {$sw_y - 0.1}] [expr {$sw_x - 2.45}] [expr {$sw_y + 0.1}]
rect via2 [expr {$rep_x - 0.355}] [expr {$rep_y - 0.2}] [expr {$rep_x - 0.155}] [expr {$rep_y + 0.2}]
rect metal3 [expr {$rep_x - 2.1}] [expr {$rep_y - 0.25}] [expr {$rep_x - 0.105}] [expr {$rep_y + 0.25}]
stack [expr {$rep_x - 2.0}] [expr {$rep_y - 0.2}] [expr {$rep_x - 1.6}] [expr {$rep_y + 0.2}] 3 4
rect metal4 [expr {$rep_x - 2.0}] [expr {$rep_y - 0.2}] [expr {$rep_x - 1.6}] 1.2
rect via4 [expr {$rep_x - 1.9}] 0.4 [expr {$rep_x - 1.7}] 1.2

# Place Rsw in the free corner left of Rb
# Eight 24 um segments chained in series leave both free heads on top.
set rsw_x -53.3
set rsw_pitch 1.3
set rsw_head -19.0
set rsw_y [expr {$rsw_head - 12.24}]
set rsw_foot [expr {$rsw_y - 12.24}]
set rsw_first [expr {$rsw_x - 3.5 * $rsw_pitch}]
set rsw_last [expr {$rsw_x + 3.5 * $rsw_pitch}]
place xrsw rppd $rsw_x $rsw_y w 0.5 l 24 nx 8 bar 0 res_spacing 0.8 guard 0

# Chain the segments, feet and heads in turn
for {set i 0} {$i < 7} {incr i} {
    set x1 [expr {$rsw_first + $i * $rsw_pitch}]
    set y [expr {$i % 2 == 0 ? $rsw_foot : $rsw_head}]
    rect metal2 [expr {$x1 - 0.18}] [expr {$y - 0.15}] [expr {$x1 + $rsw_pitch + 0.18}] [expr {$y + 0.15}]
}

# Place the sink chain left of Rsw, top device level with its heads
# Odd devices are mirrored, so the middle nodes alternate between the left and right ends
# and each link stays short. The last source has no via and ties to its ring on Metal1.
set sink_x -65.2
set sink_pitch 2.3
for {set k 1} {$k <= 8} {incr k} {
    set y [expr {$rsw_head - ($k - 1) * $sink_pitch}]
    set sink_y($k) $y
    if {$k == 8} {
        place xsink$k sg13_lv_nmos $sink_x $y w 0.3 l 10 nf 1 guard 1 viasrc 0
    } else {
        place xsink$k sg13_lv_nmos $sink_x $y w 0.3 l 10 nf 1 guard 1
    }
    if {$k % 2 == 1} {
        select cell xsink$k
        sideways
        select clear
    }
}

# Link the middle nodes round the gate ends, sink1 on the left
for {set k 1} {$k < 8} {incr k} {
    set y1 $sink_y($k)
    set y2 $sink_y([expr {$k + 1}])
    set side [expr {$k % 2 == 1 ? -1 : 1}]
    set contact [expr {$sink_x + $side * 5.09}]
    set x [expr {$sink_x + $side * 5.6}]
    foreach y [list $y1 $y2] {
        rect metal2 $contact [expr {$y - 0.145}] [expr {$x + $side * 0.15}] [expr {$y + 0.145}]
    }
    rect metal2 [expr {$x - 0.15}] [expr {$y2 - 0.145}] [expr {$x + 0.15}] [expr {$y1 + 0.145}]
}

# Join the sink gates down the middle
for {set k 1} {$k < 8} {incr k} {
    set y1 $sink_y($k)
    set y2 $sink_y([expr {$k + 1}])
    rect metal2 [expr {$sink_x - 0.15}] [expr {$y2 + 0.3}] [expr {$sink_x + 0.15}] [expr {$y1 - 0.3}]
}

# Widen the drain and source contacts to the minimum metal area
for {set k 1} {$k <= 8} {incr k} {
    foreach side {-1 1} {
        if {$k == 8 && $side == 1} continue
        set x [expr {$sink_x + $side * 5.28}]
        rect metal1 [expr {$x - 0.15}] [expr {$sink_y($k) - 0.3}] [expr {$x + 0.15}] [expr {$sink_y($k) + 0.3}]
    }
}

# Tie the last source and all sink rings together
rect metal1 [expr {$sink_x + 5.1}] [expr {$sink_y(8) - 0.105}] [expr {$sink_x + 5.7}] [expr {$sink_y(8) + 0.105}]
for {set k 1} {$k < 8} {incr k} {
    rect metal1 [expr {$sink_x + 1.75}] [expr {$sink_y([expr {$k + 1}]) + 0.74}] \
        [expr {$sink_x + 2.25}] [expr {$sink_y($k) - 0.74}]
}

# Bring VSS down from Crep's bottom plate to the lowest ring
set vss_x [expr {$sink_x + 2.0}]
set vss_y [expr {$sink_y(8) - 1.5}]
stack [expr {$vss_x - 0.2}] [expr {$vss_y - 0.2}] [expr {$vss_x + 0.2}] [expr {$vss_y + 0.2}] 1 5
rect metal1 [expr {$vss_x - 0.25}] $vss_y [expr {$vss_x + 0.25}] [expr {$sink_y(8) - 0.74}]
rect metal5 [expr {$vss_x - 0.3}] [expr {$vss_y - 0.26}] [expr {$vss_x + 0.3}] 9.0

# Keep m1_off's label end and take it down on Metal3 to Rsw's last head and the sink gates
# The via stands below the label so that the label stays on plain Metal4.
set en_track -16.9
rect metal4 -47.8 -11.9 -47.5 -11.07
rect metal3 -47.8 [expr {$en_track - 0.15}] -47.5 -11.5
rect via3 -47.75 -11.8 -47.55 -11.6
rect metal3 [expr {$sink_x - 0.15}] [expr {$en_track - 0.15}] -47.5 [expr {$en_track + 0.15}]
foreach {x bottom} [list $rsw_last $rsw_head $sink_x [expr {$rsw_head + 0.3}]] {
    rect via2 [expr {$x - 0.1}] [expr {$en_track - 0.1}] [expr {$x + 0.1}] [expr {$en_track + 0.1}]
    rect metal2 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] [expr {$en_track + 0.15}]
}

# Join the top sink drain to Rsw's first head, then up on Metal4 to the switch gates
set switch_track -17.8
set switch_x -59.0
rect metal2 [expr {$sink_x + 5.09}] [expr {$rsw_head - 0.15}] [expr {$rsw_first + 0.18}] [expr {$rsw_head + 0.15}]
rect metal2 [expr {$switch_x - 0.15}] $rsw_head [expr {$switch_x + 0.15}] $switch_track
stack [expr {$switch_x - 0.2}] [expr {$switch_track - 0.2}] [expr {$switch_x + 0.2}] [expr {$switch_track + 0.2}] 2 4
rect metal4 $switch_x [expr {$switch_track - 0.15}] -46.7 [expr {$switch_track + 0.15}]
rect metal4 -47.0 [expr {$switch_track - 0.15}] -46.7 [expr {$sw_y - 2.57}]

# Place Crep above Rb, ibias on its top, bottom to the ring
place xcrep cap_cmim -64.4 23.6 w 30 l 30
stack -49 0 -46.8 2.2 5 7
rect metal7 -49 0 -46.8 26
stack -69 20.5 -60 25.5 6 7
pin ibias -70 20 -46.8 26
rect metal5 -52 6.2 [expr {0.4 - $ring_x}] 7.0
rect metal5 -52 6.2 -49 8.2
stack -$ring_x 6.3 [expr {0.4 - $ring_x}] 6.7 1 5

# Place Ccas to the right, cas from the M2 row on metal 3
foreach {name x y} {xccas1 53 19 xccas2 75 19 xccas3 53 41 xccas4 75 41} {
    place $name cap_cmim $x $y w 20 l 20
    stack [expr {$x - 8}] [expr {$y - 8}] [expr {$x + 8}] [expr {$y + 8}] 6 7
}
rect metal7 38.8 7.2 83 10.2
rect metal7 45 7.2 61 51
rect metal7 67 7.2 83 51
rect metal5 63.5 14 64.5 24
rect metal5 63.5 36 64.5 46
rect metal5 48 29.5 58 30.5
rect metal5 70 29.5 80 30.5
rect metal3 [expr {$cas_x - 0.3}] 7.5 41 8.5
stack 38.8 7.2 41 9.4 3 7
rect metal5 44 -1.3 46 9.5

# Place Rcas between cas and VDD
place xrcas rppd 32.5 10.3 w 1 l 4 bar 0 guard 0
rect metal2 32 7.6 33 8.45
rect via2 32 7.6 33 8.45
rect metal2 31.4 12.4 33.6 14.4
stack 31.4 12.4 33.6 14.4 2 7
rect metal7 31.4 12.4 33.6 60

# Place the decoupling and damping arrays, tops on VDD
# Rows 0 and 1 are the damping capacitors, rows 2 and 3 decouple VSS.
set array_x 90
set array_y -63
set array_pitch 27
for {set row 0} {$row < 4} {incr row} {
    for {set column 0} {$column < 8} {incr column} {
        set index [expr {($row % 2) * 8 + $column + 1}]
        if {$row < 2} {set name xcdamp$index} else {set name xcdec$index}
        set x [expr {$array_x + 13.1 + $array_pitch * $column}]
        set y [expr {$array_y + 13.1 + $array_pitch * $row}]
        place $name cap_cmim $x $y w 25 l 25
        stack [expr {$x - 10}] [expr {$y - 10}] [expr {$x + 10}] [expr {$y + 10}] 6 7
        if {$column < 7} {
            rect metal5 [expr {$x + 13}] [expr {$y - 5}] [expr {$x + 14}] [expr {$y + 5}]
        }
        if {$row % 2 == 0} {
            rect metal5 [expr {$x - 5}] [expr {$y + 13}] [expr {$x + 5}] [expr {$y + 14}]
        }
    }
}
for {set column 0} {$column < 8} {incr column} {
    set x [expr {$array_x + 13.1 + $array_pitch * $column}]
    rect metal7 [expr {$x - 10}] [expr {$array_y + 3}] [expr {$x + 10}] 60
}
rect metal7 -17 56 [expr {$array_x + 8 * $array_pitch}] 60
pin VDD 100 56 110 60

# Place Rdamp left of the array: VSS on top, damp below
place xrdamp rppd 66 -12 w 45 l 1 bar 0 guard 0
rect metal2 60 -11.4 63 -9.4
stack 60 -11.4 63 -9.4 2 5
rect metal5 60 -11.4 63 -0.3
rect metal2 84 -14.8 87 -12.6
stack 84 -14.8 87 -12.6 2 5
rect metal5 84 -14.8 91 -12.6

# Bring VSS up to its pin
stack 48 -2.4 52 1.6 5 7
pin VSS 48 -2.4 52 1.6

# Label m1_off at the left end of its line
box -47.6 [expr {$sw_y - 2.72}] -47.6 [expr {$sw_y - 2.72}]
label m1_off c metal4
port make

gds write lna_core
quit -noprompt
