# Low-gain bypass layout

load bypass -silent
snap internal

source [file join [file dirname [info script]] place.tcl]

# stack vias from metal level low up to level high in one box, metals 0.06 um wider
proc stack {x1 y1 x2 y2 low high} {
    for {set level $low} {$level < $high} {incr level} {
        set above [expr {$level + 1}]
        rect metal$level [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
        rect metal$above [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
        rect via$level $x1 $y1 $x2 $y2
    }
}

# set the plate grid, three rows of two 24 by 25 um plates in each group
# Out-side plates stand 1.24 um apart, so their TopMetal1 keeps its 1.64 um spacing.
set cap_w 24.0
set cap_l 25.0
set rows {-13.76 -40.0 -66.24}
set out_columns {-65.36 -40.12}
set half_w [expr {$cap_w / 2.0}]
set half_l [expr {$cap_l / 2.0}]
set plate_w [expr {$half_w - 0.2}]
set plate_l [expr {$half_l - 0.2}]
set group_top -0.66
set group_bottom -79.34

# place the RFIN-side plates on their side, 25 um across and 24 um high
# They stand 0.6 um apart under one TopMetal1 sheet, so the channel capacitors fit below
# them. The left column ends 1.67 um short of the inner_out island's TopMetal1 and the right
# column 0.24 um short of the middle capacitor's Metal5.
set in_rows {-12.65 -37.25 -61.85}
set in_columns {-12.39 13.21}
set index 1
foreach y $in_rows {
    foreach x $in_columns {
        place xca$index cap_cmim $x $y w $cap_l l $cap_w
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

# join the out-side bottom plates across the gaps on Metal5
set out_left -77.96
set out_right -27.52
rect metal5 -52.84 $group_bottom -52.64 $group_top
foreach y {-26.88 -53.12} {
    rect metal5 $out_left [expr {$y - 0.1}] $out_right [expr {$y + 0.1}]
}

# cover the RFIN-side group with one Metal5 sheet and one TopMetal1 sheet
rect metal5 -25.49 -74.45 26.31 -0.05
rect metal6 -24.69 -73.65 25.51 -0.85

# run RFIN down the whole cell and drop onto the RFIN-side top plates
rect metal7 -6 -100 6 0
rect via6 -6.0 -73.65 6.0 -0.85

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

# place the series switches either side of the gap between the groups, the shunt below
set s1_x -22.5
set s2_x -30.5
set switch_y -16.0
set shunt_x -26.5
set shunt_y -28.5
place xs1 sg13_lv_nmos $s1_x $switch_y w 10 l 0.13 nf 6 guard 1 conn_gates 1
place xs2 sg13_lv_nmos $s2_x $switch_y w 10 l 0.13 nf 6 guard 1 conn_gates 1
place xsh sg13_lv_nmos $shunt_x $shunt_y w 5 l 0.13 nf 2 guard 1 conn_gates 1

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
rect via4 -27.2 -15.4 -26.78 -12.6
rect via5 -27.3 -15.5 -26.68 -12.5
rect metal6 -28.5 -15.82 -26.36 -12.18

# take the shunt's middle column up to middle
rect via2 [expr {$shunt_x - 0.1}] [expr {$shunt_y + 0.15}] [expr {$shunt_x + 0.1}] [expr {$shunt_y + 2.1}]
rect metal3 [expr {$shunt_x - 0.25}] [expr {$shunt_y + 0.15}] [expr {$shunt_x + 0.25}] [expr {$switch_y - $half + 0.1}]

# place the middle capacitor in the right strip, VSS on its bottom plate
set middle_x 34.2
set middle_y -8.5
place xcm cap_cmim $middle_x $middle_y w 14.1 l 14.1

# bring middle up through an island below the capacitor to its top plate
# TopVia1 cuts sit 0.1 um inside their box and want 0.42 um of TopMetal1 around them.
stack 29.75 -19.3 30.25 -17.5 3 5
rect via5 29.69 -19.4 30.31 -17.4
rect metal6 29.18 -19.72 30.82 -15.3

# run VSS under the devices on Metal2 and tie every ring to it
set vss_low -34.0
set vss_high -33.0
set vss_y -33.5
rect metal2 -34.6 $vss_low 35.0 $vss_high
foreach {x top} [list $s2_x [expr {$switch_y - 5.57}] $s1_x [expr {$switch_y - 5.57}] $shunt_x [expr {$shunt_y - 3.07}]] {
    rect metal1 [expr {$x - 0.3}] [expr {$vss_y - 0.3}] [expr {$x + 0.3}] $top
    via_stack $x $vss_y 1 2
}

# widen the middle capacitor's bottom plate into the VSS landing and bring VSS up to it
rect metal5 32.0 -40.0 41.85 -16.15
stack 33.6 -33.9 34.9 -33.1 2 5

# bring VSS up to the TopMetal2 stub at the right edge
rect metal6 32.0 -40.0 41.85 -22.0
rect via5 32.4 -39.6 41.4 -22.4
rect metal7 37.5 -40.0 42.0 -22.0
rect via6 37.6 -39.5 41.7 -22.5

# place the channel capacitors on their side below the RFIN-side group
# xch1 runs 4 um under the trunk and xch2 stands at the right edge, which keeps the trunk
# clear of channel_bias elsewhere.
place xch1 cap_cmim -14.11 -87.3 w $cap_l l $cap_w
place xch2 cap_cmim 28.8 -87.3 w $cap_l l $cap_w

# join their plates along the bottom and take VSS down from the landing to xch2
rect metal6 -2.5 -99.1 17.2 -97.3
rect metal5 -1.5 -99.9 16.2 -97.9
rect metal5 32.0 -74.8 41.85 -40.0

# bring channel_bias up to xch1's top plate through an island left of it
rect via4 -28.6 -85.9 -28.1 -84.1
rect via5 -28.66 -86.0 -28.04 -84.0
rect metal6 -29.2 -86.4 -26.2 -83.6

# place the resistor bank under the out-side plates with every head on top
# Each resistor is an even number of segments chained feet, heads and feet in turn, so
# both of its ends are heads on the top row.
set head_y -8.8
set pitch 1.3
foreach {name x count length} {
    xrgs -75.5 2 48 xrgo -72.2 2 48 xrgi -68.9 2 48
    xrbo -56.4 2 38.5 xrbm -53.1 2 38.5 xrbi -49.8 2 38.5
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
}

# place the diode stack upright between xrgi and xrbo
# Neighbouring rings overlap by one side, so the five devices share one guard ring.
# Each device has a pad at the top and the bottom, and its gate bars run up both sides.
set stack_top $head_y
set stack_y [expr {$stack_top - 5.19}]
set stack_bottom [expr {$stack_y - 5.19}]
set column 0
foreach name {xstack_off xstack_on xstack2 xstack3 xstack4} {
    set stack_x($name) [expr {-64.96 + 1.48 * $column}]
    place_turned $name sg13_lv_nmos $stack_x($name) $stack_y rotate w 0.3 l 10 nf 1 guard 1
    incr column
}

# widen every pad on Metal1 to the minimum area
foreach name {xstack_off xstack_on xstack2 xstack3 xstack4} {
    set x $stack_x($name)
    rect metal1 [expr {$x - 0.2}] [expr {$stack_y + 5.2}] [expr {$x + 0.2}] [expr {$stack_y + 5.42}]
    rect metal1 [expr {$x - 0.2}] [expr {$stack_y - 5.42}] [expr {$x + 0.2}] [expr {$stack_y - 5.2}]
}

# tie each gate to its drain pad
foreach {name end} {xstack_off top xstack_on top xstack2 bottom xstack3 top xstack4 bottom} {
    if {$end eq "top"} {
        rect metal2 [expr {$stack_x($name) - 0.515}] [expr {$stack_top - 0.49}] \
            [expr {$stack_x($name) + 0.515}] [expr {$stack_top + 0.1}]
    } else {
        rect metal2 [expr {$stack_x($name) - 0.515}] [expr {$stack_bottom - 0.1}] \
            [expr {$stack_x($name) + 0.515}] [expr {$stack_bottom + 0.49}]
    }
}

# join stack_upper and channel_bias under the stack, stack_lower above it
set link_y [expr {$stack_bottom - 1.25}]
set run_y [expr {$link_y - 0.9}]
foreach name {xstack_off xstack_on xstack2 xstack3 xstack4} {
    set x $stack_x($name)
    rect metal2 [expr {$x - 0.1}] [expr {$link_y - 0.15}] [expr {$x + 0.1}] $stack_bottom
}
set riser_x -57.6
rect metal2 [expr {$stack_x(xstack_off) - 0.1}] [expr {$link_y - 0.15}] \
    [expr {$stack_x(xstack2) + 0.1}] [expr {$link_y + 0.15}]
rect metal2 [expr {$stack_x(xstack3) - 0.1}] [expr {$link_y - 0.15}] \
    [expr {$riser_x + 0.1}] [expr {$link_y + 0.15}]
set lower_y [expr {$stack_top + 1.05}]
foreach name {xstack2 xstack3} {
    set x $stack_x($name)
    rect metal2 [expr {$x - 0.1}] $stack_top [expr {$x + 0.1}] [expr {$lower_y + 0.15}]
}
rect metal2 [expr {$stack_x(xstack2) - 0.1}] [expr {$lower_y - 0.15}] \
    [expr {$stack_x(xstack3) + 0.1}] [expr {$lower_y + 0.15}]

# tie the shared ring to the VSS pad of xstack4
set x $stack_x(xstack4)
rect metal1 [expr {$x - 0.25}] [expr {$stack_top + 0.43}] [expr {$x + 0.25}] [expr {$stack_top + 0.95}]
via via1 $x [expr {$stack_top + 0.75}]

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
set off_y -1.1
set on_y -2.7
set gate_shunt_y -3.6
set gate_out_y -4.2
set gate_in_y -4.8
set bias_y -5.4
set vss_line_y -6.0
set inner_out_y -6.6
set middle_line_y -7.2
set inner_in_y -7.8

# feed bypass_on and bypass_off in from the left edge
# bypass_off comes in above bypass_on, because its line down the top cell's left edge runs
# inside the bypass_on line.
line $on_y -78.0 [expr {$stack_x(xstack_on) + 0.2}] 0.4
foreach x [list $first(xrgo) $first(xrgi) $stack_x(xstack_on)] {
    tap $x $on_y
}
line $off_y -78.0 [expr {$stack_x(xstack_off) + 0.2}] 0.4
foreach x [list $first(xrgs) $stack_x(xstack_off)] {
    tap $x $off_y
}

# join channel_bias from the stack to the three channel resistors
line $bias_y [expr {$riser_x - 0.2}] [expr {$first(xrbi) + 0.2}]
drop $riser_x $bias_y [expr {$run_y - 0.15}]
foreach head [list $first(xrbo) $first(xrbm) $first(xrbi)] {
    tap $head $bias_y
}

# run the gate feeds across to the gate bars
set gate_bar_y [expr {$switch_y + 5.22}]
set shunt_gate [expr {$shunt_y + 2.72}]
line $gate_shunt_y [expr {$last(xrgs) - 0.2}] -25.3
tap $last(xrgs) $gate_shunt_y
drop -25.4 $gate_shunt_y [expr {$shunt_gate - 0.145}]
rect metal2 -26.345 [expr {$shunt_gate - 0.145}] -25.3 [expr {$shunt_gate + 0.145}]
line $gate_out_y [expr {$last(xrgo) - 0.2}] [expr {$s2_x + 0.2}]
tap $last(xrgo) $gate_out_y
drop $s2_x $gate_out_y $gate_bar_y
gate_pad $s2_x
line $gate_in_y [expr {$last(xrgi) - 0.2}] [expr {$s1_x + 0.2}]
tap $last(xrgi) $gate_in_y
drop $s1_x $gate_in_y $gate_bar_y
gate_pad $s1_x

# take the stack's foot across to the VSS line
line $vss_line_y [expr {$stack_x(xstack4) - 0.2}] -34.3
tap $stack_x(xstack4) $vss_line_y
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

# run channel_bias from the stack below S2 to the shunt's sources
via via2 $riser_x $run_y
line $run_y [expr {$riser_x - 0.2}] -27.05
rect metal3 -27.55 -30.5 -27.05 [expr {$run_y + 0.15}]
rect metal3 -27.55 -30.5 -25.8 -29.9
foreach x {-27.01 -25.99} {
    via via2 $x -30.2
}

# drop channel_bias down the gap between the groups to the channel capacitors
foreach x {-27.25 -26.7 -26.15} {
    via via3 $x -30.2
}
rect metal4 -27.45 -86.4 -25.9 -29.9
rect metal4 -28.9 -86.4 -25.9 -83.6

# bring out from the out-side bottom plates down to a Metal4 stub at the top left
rect metal4 -76.5 -6.0 -74.5 0.0
rect via4 -76.3 -5.8 -74.7 -1.0

# label the ports
label_pin RFIN metal7 0.0 -40.0
label_pin out metal4 -75.5 -0.5
label_pin bypass_on metal3 -77.7 $on_y
label_pin bypass_off metal3 -77.7 $off_y
label_pin VSS metal7 41.85 -31.0

# write the GDS into the current folder
select top cell
gds write bypass
quit -noprompt
