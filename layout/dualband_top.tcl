# Dual-band LNA top cell and its twin

source [file join [file dirname [info script]] place.tcl]

# Read the leaf cells as drawn
# readonly keeps the EXTBlock marks that Magic itself cannot draw. Leaves that
# share a kit device read it twice under one name, which is harmless because
# the generator names a device by its parameters.
gds readonly true
foreach leaf {lna_core sf_buffer bias_gen power_detector test_switch mode_control bypass} {
    if {![file exists $leaf.gds]} {
        puts stderr "dualband_top: $leaf.gds not found, draw the leaves first"
        exit 1
    }
    gds read $leaf.gds
}

# Stack vias from metal level low up to level high in one box
# TopVia1 wants 0.42 um of TopMetal1 around it. TopVia2 keeps a 0.5 um border
# inside its box, so its box must be at least 1.9 um wide.
proc stack {x1 y1 x2 y2 low high} {
    for {set level $low} {$level < $high} {incr level} {
        set above [expr {$level + 1}]
        set grow_below [lindex {0 0.06 0.06 0.06 0.06 0.1 0} $level]
        set grow_above [lindex {0 0.06 0.06 0.06 0.06 0.45 0} $level]
        rect metal$level [expr {$x1 - $grow_below}] [expr {$y1 - $grow_below}] \
            [expr {$x2 + $grow_below}] [expr {$y2 + $grow_below}]
        rect metal$above [expr {$x1 - $grow_above}] [expr {$y1 - $grow_above}] \
            [expr {$x2 + $grow_above}] [expr {$y2 + $grow_above}]
        rect via$level $x1 $y1 $x2 $y2
    }
}

# Draw a port on TopMetal2 at the cell edge
proc edge_pin {name x1 y1 x2 y2} {
    rect metal7 $x1 $y1 $x2 $y2
    label_pin $name metal7 [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
}

# Join Metal2 to Metal3 through one via with pads on both
proc join23 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via_stack $x $y 2 3
}

# Place a leaf by its origin and name the instance
proc leaf {cell id turn x y} {
    if {$turn == 0} {
        getcell $cell child 0 0 parent $x $y
    } else {
        getcell $cell $turn child 0 0 parent $x $y
    }
    identify $id
    select clear
}

# Draw one top cell, with the detector and test switch when full is 1
proc draw_top {name full} {
    load $name
    units microns
    snap internal
    box 0 0 0 0

    # Place the core at the origin, the buffer turned above out, the detector
    # turned left of out, the bias generator on top
    leaf lna_core xcore 0 0 0
    leaf sf_buffer xbuffer 90 38.5 104.3
    leaf bias_gen xbias 0 -71.4 201.45
    leaf mode_control xmode 0 -42 174
    leaf bypass xbypass 0 0 -91
    if {$full} {
        leaf power_detector xdetector 180 -14.5 117.2
        leaf test_switch xswitch 0 -76.12 108.52
    }

    # Join the core's RFIN to the bypass's trunk, which carries it to the bottom edge
    rect metal7 -6 -91 6 -86
    edge_pin RFIN -6 -171 6 -167

    # Take the bypass's out stub up the left side to the out line on TopMetal2
    # Metal5 carries it past m1_off's Metal4 line to the core, and Metal4 runs under the
    # replica's capacitor.
    rect metal4 -75.8 -91 -75.2 -12.4
    via_stack -75.5 -12.6 4 5
    rect metal5 -75.8 -12.8 -75.2 -9.6
    via_stack -75.5 -9.8 4 5
    rect metal4 -75.8 -10.0 -75.2 41.5
    stack -76.5 41 -74.5 43 4 7

    # Bring the input-side inductor terminals straight out to the left edge
    rect metal7 -80 -60 -26 -54
    rect metal7 -80 -32 -8 -28
    rect metal7 -80 -16 -11 -12
    rect metal7 -80 -10 -12 -6
    edge_pin lg_in -80 -60 -76 -54
    edge_pin tank_in -80 -32 -76 -28
    edge_pin gate -80 -16 -76 -12
    edge_pin src -80 -10 -76 -6

    # Take ld_in over the core's ibias pad to the left edge
    rect metal7 -21 22.335 -17 27.135
    rect metal7 -21 22.335 -19 31.3
    rect metal7 -80 28 -19 31.3
    edge_pin ld_in -80 28 -76 31.3

    # Take out and l2_in to the left edge, under the core's VDD strap on TopMetal1
    rect metal7 -6 38.935 6 44
    rect metal7 10.5 34.835 14.5 52
    foreach {net y1 y2 x_right} {out 40 44 -6 l2_in 48 52 14.5} {
        set y_via [expr {($y1 + $y2) / 2.0}]
        rect metal7 -11.9 $y1 $x_right $y2
        stack -11.6 [expr {$y_via - 1}] -9.6 [expr {$y_via + 1}] 6 7
        rect metal6 -22.2 [expr {$y_via - 1.6}] -9 [expr {$y_via + 1.6}]
        stack -21.6 [expr {$y_via - 1}] -19.6 [expr {$y_via + 1}] 6 7
        rect metal7 -80 $y1 -19.1 $y2
        edge_pin $net -80 $y1 -76 $y2
    }

    # Run out up to the buffer on TopMetal1, with a branch to the detector
    # The branch is drawn in the twin too, so both carry the same wiring on out.
    stack -1 41.5 1 43.5 6 7
    rect metal6 -1.0 40.9 1.06 78
    rect metal6 -10.45 85 -1.0 91
    stack -10 85.5 -8.6 90.5 5 6
    rect metal5 -15.4 85 -8.0 91

    # Feed ibias_core down over the detector to the core's ibias pad
    # TopMetal1 passes under the inductor lines beside Crep's top plate.
    rect metal7 -52 55 -50 162.6
    stack -52 55.4 -50 57.4 6 7
    rect metal6 -52.6 54.8 -45.5 58
    rect metal6 -47.5 20.4 -45.5 58
    stack -47.5 20.9 -45.5 22.9 6 7

    # Fan the bias outputs out on Metal4 below the generator's right end
    # Each line runs a step further right than the one below it, so no line
    # crosses another on the same metal.
    set index 0
    foreach {net row} {ibias_core 162.6 ibias_buf 162.6 ibias_det 163.6 irep 164.6} {
        set y [expr {203.65 + 0.6 * $index}]
        set x [expr {13.6 + $index}]
        rect metal3 12.5 [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        via_stack $x $y 3 4
        rect metal4 [expr {$x - 0.15}] [expr {$row - 0.15}] [expr {$x + 0.15}] $y
        via_stack $x $row 3 4
        set turn($net) $x
        incr index
    }

    # Run the bias rows on Metal3 to each block
    rect metal3 -51.6 162.45 [expr {$turn(ibias_core) + 0.15}] 162.75
    stack -52 161.2 -50 163.2 3 7
    rect metal3 [expr {$turn(ibias_buf) - 0.15}] 162.45 47.87 162.75
    rect metal2 47.62 161.0 47.82 162.9
    via_stack 47.72 162.6 2 3
    rect metal3 -8.6 163.45 [expr {$turn(ibias_det) + 0.15}] 163.75
    via_stack -8.3 163.6 3 5
    rect metal5 -8.6 118.7 -8.0 163.9
    rect metal3 -68.2 164.45 [expr {$turn(irep) + 0.15}] 164.75
    via_stack -67.87 164.6 3 4

    # Take the core's VSS down to its pin and up under the VDD strap to the blocks
    rect metal7 46 -171 54 -2.4
    edge_pin VSS 46 -171 54 -167
    rect metal7 37.5 -131 46 -113
    rect metal7 20 -2.4 52 1.6
    rect metal7 20 -2.4 28 53
    stack 21 47 27 52.4 6 7
    rect metal6 20 46.4 28 68.6
    stack 21 63 27 68 6 7
    # The VSS and VDD straps run side by side for over 100 um, so each stays 4.5 um wide
    # and 5 um from the other (TM2.bR asks 5 um beside a line over 5 um wide).
    rect metal7 20 62.4 48.5 68.6
    rect metal7 43 62.4 48.5 172.5
    rect metal7 -80 168 48.5 172.5

    # Tap the core's VDD strap and carry VDD up to the blocks
    edge_pin VDD 302 56 306 60
    rect metal7 53.5 60 60 182
    rect metal7 -80 177.5 60 182

    # Tie the buffer's supplies and the generator's VDD to the straps
    rect metal4 43.8 161.3 45.31 167
    stack 43.6 164.8 45.6 166.9 4 7
    rect metal4 37.09 161.3 40.6 181
    stack 37.4 177.5 40.3 180.5 4 7
    rect metal4 7.6 176.5 8.4 186.5
    stack 7.5 177.5 9.5 180.5 4 7

    # Tie the generator's VSS down the left edge to the strap
    via_stack -79.7 190.7 3 4
    rect metal4 -79.9 106.0 -78.9 190.9
    stack -79.4 168.75 -77.4 171.75 4 7

    # Bring RFOUT from the buffer's output plates up to the top edge
    stack 141.8 140 143.8 145 6 7
    rect metal7 141 140 145 210.45
    edge_pin RFOUT 141 206.45 145 210.45

    draw_mode_lines

    if {$full} {
        draw_test_blocks
    } else {
        # End the detector and switch bias lines and the detector cut's gate in ports of the twin
        label_pin ibias_det metal5 -8.3 119.0
        rect metal4 -68.02 116.3 -67.72 164.6
        label_pin irep metal4 -67.87 116.5
        rect metal2 10.5 183.0 10.7 183.9
        label_pin test_n metal2 10.6 183.4
    }

    # Write the GDS into the current folder
    select top cell
    gds write $name
}

# Wire EN and en_n from mode_control to the core, the buffer and the generator
# EN comes in on the left edge and runs right on a Metal3 bus under the VSS strap, en_n
# on a second bus beside it, which also runs down the left edge to the core.
proc draw_mode_lines {} {
    # Bring EN in and up to its bus
    edge_pin EN -80 157 -76 161
    stack -78.0 158.0 -76.1 160.0 3 7
    rect metal4 -77.2 160.0 -76.9 166.7
    via_stack -77.05 166.55 3 4
    rect metal3 -77.25 166.4 -9.3 166.7

    # Feed EN to mode_control from below and to the generator
    rect metal3 -43.75 166.4 -43.45 171.6
    join23 -43.6 171.45
    rect metal2 -9.5 166.55 -9.3 183.9
    join23 -9.4 166.55

    # Take en_n up to the generator
    rect metal3 -42.355 180.7 -42.155 182.8
    rect metal3 -42.355 182.5 -31.2 182.8
    rect metal2 -31.5 182.65 -31.3 183.9
    join23 -31.4 182.65

    # Take en_n down to its bus and across to the buffer
    via_stack -42.255 174.0 3 4
    rect metal4 -42.405 165.6 -42.105 174.2
    via_stack -42.255 165.75 3 4
    rect metal3 -65.3 165.6 51.6 165.9
    rect metal2 51.4 161.2 51.6 165.75
    join23 51.5 165.75

    # Drop m1_off and bypass_on over mode_control's input tracks on Metal4, then run each left
    # on Metal3 to a line of its own down the left edge
    # The line further left turns higher, so the two never cross.
    foreach {x y left} {-49.455 170.75 -79.7 -59.055 169.95 -79.05} {
        via_stack $x 180.3 3 4
        rect metal4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] 180.5
        via_stack $x $y 3 4
        rect metal3 $left [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }

    # Take m1_off down the left edge to the core's gate switch
    rect metal3 -79.7 -11.37 -79.35 170.9
    rect metal4 -79.7 -11.37 -47.6 -11.07
    via_stack -79.525 -11.22 3 4

    # Take bypass_on down the left edge and in to the bypass's stub
    rect metal3 -79.05 -93.9 -78.85 170.1
    rect metal3 -79.05 -93.9 -77.9 -93.5

    # Bring LG in on the left edge and over to mode_control's right edge on Metal5
    edge_pin LG -80 150 -76 154
    stack -79.0 151.0 -77.0 153.0 5 7
    rect metal5 -79.0 151.7 -20.7 152.3
    rect metal5 -21.3 151.7 -20.7 171.6
    via_stack -21.0 171.4 4 5
    rect metal4 -21.15 171.25 -19.85 171.55
    via_stack -20.0 171.4 2 4

    # Tie mode_control's rails up to the VDD and VSS straps
    stack -24.6 179.95 -22.6 181.95 2 7
    stack -47.0 168.05 -45.0 170.05 2 7
}

# Wire the detector and the test switch
proc draw_test_blocks {} {
    # Join the detector's ibias track to its bias line
    rect metal4 -9.8 118.85 -8.0 119.15
    via_stack -8.3 119.0 4 5

    # Lift the detector's VDD, TEST_EN, det and VSS tracks on Metal5 over its top edge
    foreach {x y top} {-17.735 121.4 181 -32.5 125.4 141.3 -43.5 122.2 138.3 -46.5 126.2 136.9} {
        via_stack $x $y 4 5
        rect metal5 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] $top
    }
    stack -18.335 177.5 -16.335 180.5 5 7
    stack -47.5 135.0 -45.5 137.0 5 7
    rect metal7 -47.7 134.4 -45.3 168

    # Run det to the switch
    rect metal5 -72.7 137.7 -43.2 138.3
    via_stack -72.4 138.0 4 5
    rect metal4 -72.55 116.4 -72.25 138.3
    via_stack -72.375 116.52 3 4

    # Run TEST_EN to the switch and the left edge
    rect metal5 -79 140.7 -32.2 141.3
    rect metal2 -77.82 120.0 -77.62 122.2
    via_stack -77.72 121.9 2 5
    rect metal5 -78.02 121.6 -77.42 141.3
    stack -79.2 140.0 -77.2 142.0 5 7
    edge_pin TEST_EN -80 140 -76 142

    # Run irep down to the switch
    rect metal4 -68.02 116.3 -67.72 164.6
    via_stack -67.87 116.52 3 4

    # Take TEST from the switch's right edge to the left edge
    via_stack -63.9 112.42 3 5
    rect metal5 -79 112.12 -63.7 112.72
    stack -79.2 111.1 -77.2 113.1 5 7
    edge_pin TEST -80 111 -76 113.2

    # Bring EN down to the switch's lower edge
    via_stack -60 166.55 3 4
    rect metal4 -60.15 98.35 -59.85 166.7
    rect metal4 -65.07 98.35 -59.85 98.65
    join23 -64.92 98.5
    via_stack -64.92 98.5 3 4
    rect metal2 -65.02 98.5 -64.82 100.2

    # Bring en_n from its bus down to the switch and the detector
    via_stack -64.92 165.75 3 4
    rect metal4 -65.07 120.4 -64.77 165.9
    rect metal2 -65.02 120.2 -64.82 120.6
    join23 -64.92 120.6
    via_stack -64.92 120.6 3 4
    via_stack -15.7 165.75 3 4
    rect metal4 -15.85 134.47 -15.55 165.9

    # Run test_n from the switch's right edge over the detector to its upper edge, and on up to
    # the generator's detector cut
    rect metal3 -63.8 105.07 -56.85 105.37
    rect metal3 -57.15 105.07 -56.85 136.15
    rect metal3 -57.15 135.85 -14.5 136.15
    rect metal4 -14.85 134.47 -14.55 183.15
    via_stack -14.7 136.0 3 4
    via_stack -14.7 183.0 3 4
    rect metal3 -14.85 182.85 10.75 183.15
    join23 10.6 183.0
    rect metal2 10.5 183.0 10.7 183.9

    # Tie the switch supplies
    via_stack -66.32 111.52 2 4
    rect metal4 -66.47 111.3 -66.17 181
    stack -67.3 177.5 -65.3 180.5 4 7
    via_stack -70.12 106.52 1 4
    rect metal4 -79.9 106.37 -70.12 106.67
}

draw_top dualband_top 1
draw_top lna_rf_top 0
quit -noprompt
