# Low-gain bypass layout

load bypass -silent
snap internal

source [file join [file dirname [info script]] place.tcl]

# set the plate grid, three rows of two 24 by 25 um plates in each group
# Plates of a group stand 1.24 um apart, so their TopMetal1 keeps its 1.64 um spacing.
set cap_w 24.0
set cap_l 25.0
set rows {-13.76 -40.0 -66.24}
set in_columns {-12.62 12.62}
set out_columns {-65.36 -40.12}
set half_w [expr {$cap_w / 2.0}]
set half_l [expr {$cap_l / 2.0}]
set plate_w [expr {$half_w - 0.2}]
set plate_l [expr {$half_l - 0.2}]
set group_top -0.66
set group_bottom -79.34

# place the RFIN-side plates on both sides of the trunk
set index 1
foreach y $rows {
    foreach x $in_columns {
        place xca$index cap_cmim $x $y w $cap_w l $cap_l
        incr index
    }
}

# place the out-side plates left of the switches
set index 1
foreach y $rows {
    foreach x $out_columns {
        place xcb$index cap_cmim $x $y w $cap_w l $cap_l
        incr index
    }
}

# join each group's bottom plates across the gaps on Metal5
set in_left -25.22
set in_right 25.22
set out_left -77.96
set out_right -27.52
foreach {left right centre} [list $in_left $in_right 0.0 $out_left $out_right -52.74] {
    rect metal5 [expr {$centre - 0.1}] $group_bottom [expr {$centre + 0.1}] $group_top
    foreach y {-26.88 -53.12} {
        rect metal5 $left [expr {$y - 0.1}] $right [expr {$y + 0.1}]
    }
}

# run RFIN down the whole cell and drop onto every RFIN-side top plate
rect metal7 -6 -80 6 0
foreach y $rows {
    set y1 [expr {$y - $plate_l}]
    set y2 [expr {$y + $plate_l}]
    rect via6 -6.0 $y1 [expr {-12.62 + $plate_w}] $y2
    rect via6 [expr {12.62 - $plate_w}] $y1 6.0 $y2
}

# bridge the out-side top plates on TopMetal1, across columns and across rows
set bridge 0.82
foreach y $rows {
    rect metal6 [expr {-65.36 + $plate_w - 0.04}] [expr {$y - $bridge}] \
        [expr {-40.12 - $plate_w + 0.04}] [expr {$y + $bridge}]
}
foreach x $out_columns {
    foreach pair {{-13.76 -40.0} {-40.0 -66.24}} {
        lassign $pair upper lower
        rect metal6 [expr {$x - $bridge}] [expr {$lower + $plate_l - 0.04}] \
            [expr {$x + $bridge}] [expr {$upper - $plate_l + 0.04}]
    }
}

# place the series switches either side of the gap between the groups
set s1_x -22.5
set s2_x -30.5
set switch_y -16.0
place xs1 sg13_lv_nmos $s1_x $switch_y w 10 l 0.13 nf 6 guard 1 conn_gates 1
place xs2 sg13_lv_nmos $s2_x $switch_y w 10 l 0.13 nf 6 guard 1 conn_gates 1

# strap each switch, channel ends above the centre on Metal3 and middle below
# Even columns take the upper half and odd columns the lower half.
set half 4.665
foreach x [list $s1_x $s2_x] {
    for {set column 0} {$column <= 6} {incr column} {
        set xc [expr {$x - 1.53 + 0.51 * $column}]
        if {$column % 2 == 0} {
            rect via2 [expr {$xc - 0.1}] [expr {$switch_y + 0.15}] [expr {$xc + 0.1}] [expr {$switch_y + $half}]
        } else {
            rect via2 [expr {$xc - 0.1}] [expr {$switch_y - $half}] [expr {$xc + 0.1}] [expr {$switch_y - 0.15}]
        }
    }
    rect metal3 [expr {$x - 1.68}] [expr {$switch_y + 0.15}] [expr {$x + 1.68}] [expr {$switch_y + $half}]
    rect metal3 [expr {$x - 1.17}] [expr {$switch_y - $half}] [expr {$x + 1.17}] [expr {$switch_y - 0.15}]
}

# join middle under both switches and run it right to the middle capacitor
rect metal3 [expr {$s2_x - 1.17}] [expr {$switch_y - $half}] [expr {$s1_x + 1.17}] [expr {$switch_y - 0.15}]
rect metal3 [expr {$s1_x + 1.17}] -18.9 30.4 -17.9

# take inner_in from the upper strap of S1 straight up to the RFIN-side bottom plates
set strap_low [expr {$switch_y + 0.3}]
set strap_high [expr {$switch_y + $half - 0.165}]
rect metal4 [expr {$s1_x - 1.68}] [expr {$switch_y + 0.15}] [expr {$s1_x + 1.68}] [expr {$switch_y + $half}]
rect via3 [expr {$s1_x - 1.5}] $strap_low [expr {$s1_x + 1.5}] $strap_high
rect via4 [expr {$s1_x - 1.5}] $strap_low [expr {$s1_x + 1.5}] $strap_high

# take inner_out from the upper strap of S2 across to a Metal5 island in the gap
# The island stands clear of both bottom plates, and its TopMetal1 joins the nearest
# out-side top plate.
rect metal4 [expr {$s2_x - 1.68}] [expr {$switch_y + 0.15}] -26.38 [expr {$switch_y + $half}]
rect via3 [expr {$s2_x - 1.5}] $strap_low [expr {$s2_x + 1.5}] $strap_high
rect via4 -27.0 -15.4 -26.58 -12.6
rect via5 -27.1 -15.5 -26.48 -12.5
rect metal6 -28.5 -15.82 -26.16 -12.18

# place the middle capacitor in the right strip, VSS on its bottom plate
set middle_x 34.2
set middle_y -8.5
place xcm cap_cmim $middle_x $middle_y w 14.1 l 14.1

# bring middle up through an island below the capacitor to its top plate
# TopVia1 cuts sit 0.1 um inside their box and want 0.42 um of TopMetal1 around them.
box_stack 29.75 -19.3 30.25 -17.5 3 5
rect via5 29.69 -19.4 30.31 -17.4
rect metal6 29.18 -19.72 30.82 -15.3

# run VSS under the devices on Metal2 and tie every ring to it
set vss_low -34.0
set vss_high -33.0
set vss_y -33.5
rect metal2 -34.6 $vss_low 35.0 $vss_high
foreach {x top} [list $s2_x [expr {$switch_y - 5.57}] $s1_x [expr {$switch_y - 5.57}]] {
    rect metal1 [expr {$x - 0.3}] [expr {$vss_y - 0.3}] [expr {$x + 0.3}] $top
    via_stack $x $vss_y 1 2
}

# widen the middle capacitor's bottom plate into the VSS landing and bring VSS up to it
rect metal5 32.0 -40.0 41.85 -16.15
box_stack 33.6 -33.9 34.9 -33.1 2 5

# bring VSS up to the TopMetal2 stub at the right edge
rect metal6 32.0 -40.0 41.85 -22.0
rect via5 32.4 -39.6 41.4 -22.4
rect metal7 37.5 -40.0 42.0 -22.0
rect via6 37.6 -39.5 41.7 -22.5

# place the resistor bank under the out-side plates with every head on top
# Each resistor is an even number of segments chained feet, heads and feet in turn, so
# both of its ends are heads on the top row.
set head_y -8.8
set pitch 1.3
# The bank starts where a third gate feed stood, so every resistor keeps its place.
set x -72.2
foreach {name count length} {
    xrgo 2 48 xrgi 2 48 xrtop 4 37.5 xrbot 2 19 xrbo 2 38.5 xrbm 2 38.5 xrbi 2 38.5
} {
    set first($name) $x
    set last($name) [expr {$x + ($count - 1) * $pitch}]
    set centre_x [expr {($first($name) + $last($name)) / 2.0}]
    set centre_y [expr {$head_y - $length / 2.0 - 0.24}]
    place $name rppd $centre_x $centre_y w 0.5 l $length nx $count bar 0 res_spacing 0.8 guard 0
    set foot_y [expr {$head_y - $length - 0.48}]
    for {set i 0} {$i < $count - 1} {incr i} {
        set x1 [expr {$x + $i * $pitch}]
        set y [expr {$i % 2 == 0 ? $foot_y : $head_y}]
        rect metal2 [expr {$x1 - 0.18}] [expr {$y - 0.15}] [expr {$x1 + $pitch + 0.18}] [expr {$y + 0.15}]
    }
    set x [expr {$last($name) + 2.0}]
}

# run the bank's nets above the heads on Metal3
# The two ports at the left edge keep 1.2 um apart, the rest stand on a 0.6 um pitch.
proc line {y x1 x2 {width 0.3}} {
    rect metal3 $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}
proc tap {x y} {
    global head_y
    rect metal2 [expr {$x - 0.1}] $head_y [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
proc drop {x y bottom} {
    rect metal2 [expr {$x - 0.1}] $bottom [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# cover the three gate contacts under a drop, so that no notch is left between them
proc gate_pad {x} {
    global gate_bar_y
    rect metal2 [expr {$x - 0.355}] [expr {$gate_bar_y - 0.1}] [expr {$x + 0.355}] [expr {$gate_bar_y + 0.3}]
}
set on_y -2.7
set gate_out_y -4.2
set gate_in_y -4.8
set bias_y -5.4
set vss_line_y -6.0
set inner_out_y -6.6
set middle_line_y -7.2
set inner_in_y -7.8

# feed bypass_on in from the left edge
line $on_y -78.0 [expr {$first(xrtop) + 0.2}] 0.4
foreach name {xrgo xrgi xrtop} {
    tap $first($name) $on_y
}

# join channel_bias from the divider to the three channel resistors
line $bias_y [expr {$last(xrtop) - 0.2}] [expr {$first(xrbi) + 0.2}]
foreach head [list $last(xrtop) $first(xrbot) $first(xrbo) $first(xrbm) $first(xrbi)] {
    tap $head $bias_y
}

# run the gate feeds across to the gate bars
set gate_bar_y [expr {$switch_y + 5.22}]
line $gate_out_y [expr {$last(xrgo) - 0.2}] [expr {$s2_x + 0.2}]
tap $last(xrgo) $gate_out_y
drop $s2_x $gate_out_y $gate_bar_y
gate_pad $s2_x
line $gate_in_y [expr {$last(xrgi) - 0.2}] [expr {$s1_x + 0.2}]
tap $last(xrgi) $gate_in_y
drop $s1_x $gate_in_y $gate_bar_y
gate_pad $s1_x

# take the divider's foot across to the VSS line
line $vss_line_y [expr {$last(xrbot) - 0.2}] -34.3
tap $last(xrbot) $vss_line_y
drop -34.5 $vss_line_y $vss_low

# take the channel resistors to inner_out, middle and inner_in
line $inner_out_y [expr {$last(xrbo) - 0.2}] -26.5
tap $last(xrbo) $inner_out_y
rect via3 -26.8 [expr {$inner_out_y - 0.1}] -26.6 [expr {$inner_out_y + 0.1}]
rect metal4 -27.0 [expr {$switch_y + $half - 0.1}] -26.4 [expr {$inner_out_y + 0.2}]
line $middle_line_y [expr {$last(xrbm) - 0.2}] -27.4
tap $last(xrbm) $middle_line_y
drop -27.6 $middle_line_y -17.5
rect via2 -27.7 -17.4 -27.5 -17.2
line $inner_in_y [expr {$last(xrbi) - 0.2}] -20.85
tap $last(xrbi) $inner_in_y
rect via3 -21.15 [expr {$inner_in_y - 0.1}] -20.95 [expr {$inner_in_y + 0.1}]
rect metal4 -21.3 [expr {$switch_y + $half - 0.1}] -20.82 [expr {$inner_in_y + 0.2}]

# bring out from the out-side bottom plates down to a Metal4 stub at the top left
rect metal4 -76.5 -6.0 -74.5 0.0
rect via4 -76.3 -5.8 -74.7 -1.0

# label the ports
label_pin RFIN metal7 0.0 -40.0
label_pin out metal4 -75.5 -0.5
label_pin bypass_on metal3 -77.7 $on_y
label_pin VSS metal7 41.85 -31.0

# write the GDS into the current folder
select top cell
gds write bypass
quit -noprompt
