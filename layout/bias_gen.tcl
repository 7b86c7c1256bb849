# Bias generator layout

load bias_gen -silent
snap internal

source [file join [file dirname [info script]] place.tcl]

# paint a 0.2 um square cut centred on x y
proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# draw a tap ring of the given diffusion and contact
proc ring {diffusion contact x1 y1 x2 y2 width} {
    set inset [expr {($width - 0.16) / 2.0}]
    foreach {a b c d} [list \
            $x1 $y1 $x2 [expr {$y1 + $width}] \
            $x1 [expr {$y2 - $width}] $x2 $y2 \
            $x1 $y1 [expr {$x1 + $width}] $y2 \
            [expr {$x2 - $width}] $y1 $x2 $y2] {
        rect $diffusion $a $b $c $d
        rect metal1 $a $b $c $d
        rect $contact [expr {$a + $inset}] [expr {$b + $inset}] [expr {$c - $inset}] [expr {$d - $inset}]
    }
}

# name a net on a metal, as a port if asked
proc name {net layer x y {port 0}} {
    box ${x}um ${y}um ${x}um ${y}um
    label $net c $layer
    if {$port} {port make}
}

# take a gate bar up to Metal3 through a cut wide enough for the metal areas
# The generator's own Metal2 gate bar sits 0.15 um from the drain columns, so
# the gates are contacted on Metal1 only and brought up here.
proc gate_stack {x y} {
    box_stack [expr {$x - 0.3}] [expr {$y - 0.1}] [expr {$x + 0.3}] [expr {$y + 0.1}] 1 3
}

# set the PMOS array: finger pitch, row axes and drain buses between the rows
# Row 2 is offset by half a finger so that the drain risers of both rows interleave.
# Each letter is one unit of two fingers: C core, U buffer, T detector, R irep,
# A and B the loop's own mirrors. Row 2 repeats row 1 in reverse about the centre.
set pitch 1.38
set unit 2.76
set row1 0.0
set row2 6.2
set shift 0.69
array set bus {gate_n 1.6 ibias_core 2.2 ibias_buf 2.8 det_source 3.4 irep 4.0 gate_p 4.6}
array set drain_net {C ibias_core U ibias_buf T det_source R irep A gate_n B gate_p}
set order1 CUTCRCUCTCUCABCUCTCRCUTCUTR
set order2 TUCTUCRCTCUCBACUCTCUCRCTUC
set pmos {sg13_lv_pmos}
set unit_keys {w 2 l 1 nf 2 guard 0 topc 0 botc 1 conn_gates 1 viagate 0}
set dummy_keys {w 2 l 1 nf 2 guard 0 topc 0 botc 1 conn_gates 0 viagate 0}

# place row 1, two fingers a drain column, sources shared with the next unit
# The generator's bounding box sits 0.03 um below the diffusion centre.
set sources1 {}
for {set k 0} {$k < [string length $order1]} {incr k} {
    set x [expr {$pitch + $unit * $k}]
    place_turned p1_$k $pmos $x [expr {$row1 - 0.03}] none {*}$unit_keys
    lappend sources1 [expr {$x - $pitch}]
    set net $drain_net([string index $order1 $k])
    rect metal2 [expr {$x - 0.1}] [expr {$row1 + 0.8}] [expr {$x + 0.1}] [expr {$bus($net) + 0.15}]
    cut via2 $x $bus($net)
    gate_stack [expr {$x - $shift}] [expr {$row1 - 1.22}]
}
lappend sources1 [expr {$unit * [string length $order1]}]

# place row 2 mirrored, ending in the odd finger of the buffer mirror
set sources2 {}
for {set k 0} {$k < [string length $order2]} {incr k} {
    set x [expr {$shift + $pitch + $unit * $k}]
    place_turned p2_$k $pmos $x [expr {$row2 + 0.03}] flip {*}$unit_keys
    lappend sources2 [expr {$x - $pitch}]
    set net $drain_net([string index $order2 $k])
    rect metal2 [expr {$x - 0.1}] [expr {$bus($net) - 0.15}] [expr {$x + 0.1}] [expr {$row2 - 0.8}]
    cut via2 $x $bus($net)
    gate_stack [expr {$x - $shift}] [expr {$row2 + 1.22}]
}
set x [expr {$shift + $unit * [string length $order2] + $shift}]
place_turned p2_odd $pmos $x [expr {$row2 + 0.03}] flip w 2 l 1 nf 1 guard 0 topc 0 botc 1 conn_gates 1 viagate 0
lappend sources2 [expr {$x - $shift}]
set x [expr {$x + $shift}]
rect metal2 [expr {$x - 0.1}] [expr {$bus(ibias_buf) - 0.15}] [expr {$x + 0.1}] [expr {$row2 - 0.8}]
cut via2 $x $bus(ibias_buf)
gate_stack [expr {$x - $shift}] [expr {$row2 + 1.22}]

# place a dummy at each end of both rows, the last one clear of the buffer drain
set dummies [list \
    -1.38 $row1 none 75.9 $row1 none \
    -0.69 $row2 flip 76.59 $row2 flip]
set index 0
foreach {x y turn} $dummies {
    if {$turn eq "flip"} {set side -1.0} else {set side 1.0}
    place_turned pd_$index $pmos $x [expr {$y - 0.03 * $side}] $turn {*}$dummy_keys
    incr index
    if {$side > 0} {lappend sources1 [expr {$x - $pitch}] $x [expr {$x + $pitch}]} \
        else {lappend sources2 [expr {$x - $pitch}] $x [expr {$x + $pitch}]}

    # tie both dummy gates to the middle source column
    set y1 [expr {$y - 1.325 * $side}]
    set y2 [expr {$y - 1.115 * $side}]
    rect metal1 [expr {$x - 1.13}] $y1 [expr {$x + 1.13}] $y2
    rect metal1 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] [expr {$y - 0.9 * $side}]
}

# strap every source column to VDD on Metal3 over its row
foreach x [lsort -real -unique $sources1] {
    rect via2 [expr {$x - 0.1}] [expr {$row1 - 0.6}] [expr {$x + 0.1}] [expr {$row1 + 0.6}]
}
foreach x [lsort -real -unique $sources2] {
    rect via2 [expr {$x - 0.1}] [expr {$row2 - 0.6}] [expr {$x + 0.1}] [expr {$row2 + 0.6}]
}
rect metal3 -3.0 [expr {$row1 - 0.75}] 79.5 [expr {$row1 + 0.75}]
rect metal3 -3.0 [expr {$row2 - 0.75}] 79.5 [expr {$row2 + 0.75}]

# run the gate lines outside both rows and the drain buses between them
set xl1 -5.6
set xl2 -6.6
rect metal3 [expr {$xl1 - 0.25}] [expr {$row1 - 1.37}] 78.0 [expr {$row1 - 1.07}]
rect metal3 [expr {$xl1 - 0.25}] [expr {$row2 + 1.07}] 78.0 [expr {$row2 + 1.37}]
rect metal3 [expr {$xl2 - 0.25}] [expr {$bus(gate_n) - 0.15}] 78.0 [expr {$bus(gate_n) + 0.15}]
rect metal3 [expr {$xl1 - 0.25}] [expr {$bus(gate_p) - 0.15}] 78.0 [expr {$bus(gate_p) + 0.15}]
foreach net {ibias_core ibias_buf irep} {
    rect metal3 -3.0 [expr {$bus($net) - 0.15}] 84.0 [expr {$bus($net) + 0.15}]
}

# stop det_source short of the edge, where ibias_det takes over its track
rect metal3 -3.0 [expr {$bus(det_source) - 0.15}] 80.75 [expr {$bus(det_source) + 0.15}]
set bus(ibias_det) $bus(det_source)
rect metal3 83.2 [expr {$bus(ibias_det) - 0.15}] 84.0 [expr {$bus(ibias_det) + 0.15}]

# draw the n-well and its tap ring, tied to both VDD straps on the right side
rect nwell -4.5 -2.8 79.9 9.0
ring nsd nsc -4.1 -2.4 79.5 8.6 0.5
foreach y [list $row1 $row2] {
    box_stack 79.15 [expr {$y - 0.4}] 79.35 [expr {$y + 0.4}] 1 4
}

# set the NMOS row: the pair common-centroid as B B A B B, a dummy at each end
# Units that share a source net abut, and the groups stand 1.5 um apart.
set yn -8.0
array set nbus {VSS -10.75 gate_p -11.5 gate_n -12.1 degeneration -12.7}
set nmos_keys {w 4 l 4 nf 2 guard 0 topc 1 botc 0 conn_gates 1 viagate 0}
foreach {name x} {nd_0 8.38 xnb1 18.64 xnb2 27.40 xna 37.66 xnb3 47.92 xnb4 56.68 nd_1 66.94} {
    place_turned $name sg13_lv_nmos $x $yn none {*}$nmos_keys
}

# take each source and drain column down to its bus
set columns {
    4.0 VSS 8.38 VSS 12.76 VSS
    14.26 degeneration 18.64 gate_p 23.02 degeneration 27.40 gate_p 31.78 degeneration
    33.28 VSS 37.66 gate_n 42.04 VSS
    43.54 degeneration 47.92 gate_p 52.30 degeneration 56.68 gate_p 61.06 degeneration
    62.56 VSS 66.94 VSS 71.32 VSS
}
foreach {x net} $columns {
    rect metal2 [expr {$x - 0.1}] [expr {$nbus($net) - 0.15}] [expr {$x + 0.1}] [expr {$yn - 1.9}]
    cut via2 $x $nbus($net)
}

# join the pair's gates on Metal3 above the row
foreach x {18.64 27.40 37.66 47.92 56.68} {
    gate_stack [expr {$x - 2.19}] [expr {$yn + 2.125}]
    gate_stack [expr {$x + 2.19}] [expr {$yn + 2.125}]
}
rect metal3 [expr {$xl2 - 0.25}] [expr {$yn + 1.975}] 61.5 [expr {$yn + 2.275}]

# draw the substrate ring, tie the dummy gates to it and the ring to the VSS bus
ring psd psc 2.7 -11.0 72.6 -4.8 0.5
foreach x {8.38 66.94} {
    rect metal1 [expr {$x - 0.3}] [expr {$yn + 2.02}] [expr {$x + 0.3}] -5.2
}
foreach x {6.19 10.57 16.45 25.21 35.47 39.85 50.11 58.87 64.75 69.13} {
    box_stack [expr {$x - 0.3}] -10.85 [expr {$x + 0.3}] -10.65 1 3
}

# run the buses under the row
rect metal3 -8.6 [expr {$nbus(VSS) - 0.15}] 72.0 [expr {$nbus(VSS) + 0.15}]
rect metal3 [expr {$xl1 - 0.25}] [expr {$nbus(gate_p) - 0.15}] 62.5 [expr {$nbus(gate_p) + 0.15}]
rect metal3 [expr {$xl2 - 0.25}] [expr {$nbus(gate_n) - 0.15}] 62.5 [expr {$nbus(gate_n) + 0.15}]
rect metal3 6.8 [expr {$nbus(degeneration) - 0.15}] 62.5 [expr {$nbus(degeneration) + 0.15}]

# carry gate_p and gate_n down the left side on Metal4
rect metal4 [expr {$xl1 - 0.2}] [expr {$nbus(gate_p) - 0.15}] [expr {$xl1 + 0.2}] [expr {$row2 + 1.37}]
foreach y [list [expr {$row2 + 1.22}] $bus(gate_p) [expr {$row1 - 1.22}] $nbus(gate_p)] {
    cut via3 $xl1 $y
}
rect metal4 [expr {$xl2 - 0.2}] [expr {$nbus(gate_n) - 0.15}] [expr {$xl2 + 0.2}] [expr {$bus(gate_n) + 0.15}]
foreach y [list $bus(gate_n) [expr {$yn + 2.125}] $nbus(gate_n)] {
    cut via3 $xl2 $y
}

# rise from a terminal to a bus on Metal4
proc riser {x y bus_y} {
    box_stack [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] 2 4
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$bus_y + 0.15}]
    cut via3 $x $bus_y
}

# place the resistor under the row, degeneration on the left, VSS on the right
set yr -15.0
place_turned xr rppd 19.0 $yr rotate w 1 l 23.4 bar 0 guard 0
riser 7.06 $yr $nbus(degeneration)
riser 30.94 $yr $nbus(VSS)

# place the start-up sense device
place_turned xsense sg13_lv_nmos 44.0 $yr none w 1 l 1 nf 1 guard 1
riser 44.0 [expr {$yr + 0.72}] $nbus(gate_n)
riser 44.69 $yr $nbus(VSS)
rect metal1 44.8 [expr {$yr - 0.15}] 45.15 [expr {$yr + 0.15}]

# place the pull-up in an n-well and tap ring of its own, gate contacted above the channel
# The generator puts its gate contacts within 0.16 um of a 0.15 um wide device's
# source and drain, so the gate is brought out through a poly tab instead.
set xu 62.0
place_turned xpull sg13_lv_pmos $xu $yr none w 0.15 l 10 nf 1 guard 0 topc 0 botc 0
rect nwell [expr {$xu - 6.6}] [expr {$yr - 1.4}] [expr {$xu + 6.6}] [expr {$yr + 2.1}]
ring nsd nsc [expr {$xu - 6.2}] [expr {$yr - 1.0}] [expr {$xu + 6.2}] [expr {$yr + 1.7}] 0.4
rect poly [expr {$xu - 0.3}] [expr {$yr + 0.2}] [expr {$xu + 0.3}] [expr {$yr + 0.9}]
rect pc [expr {$xu - 0.2}] [expr {$yr + 0.6}] [expr {$xu + 0.2}] [expr {$yr + 0.8}]
box_stack [expr {$xu - 0.2}] [expr {$yr + 0.6}] [expr {$xu + 0.2}] [expr {$yr + 0.8}] 1 4
rect metal4 [expr {$xu - 0.15}] [expr {$yr + 0.7}] [expr {$xu + 0.15}] [expr {$nbus(VSS) + 0.15}]
cut via3 $xu $nbus(VSS)
rect metal1 [expr {$xu - 5.6}] [expr {$yr - 0.105}] [expr {$xu - 5.07}] [expr {$yr + 0.105}]

# tie the pull-up source and its tap ring to VDD down the right side
rect metal1 [expr {$xu + 5.07}] [expr {$yr - 0.105}] [expr {$xu + 5.9}] [expr {$yr + 0.105}]
box_stack [expr {$xu + 5.12}] [expr {$yr - 0.25}] [expr {$xu + 5.32}] [expr {$yr + 0.25}] 2 4
rect metal4 [expr {$xu + 5.2}] [expr {$yr - 0.15}] 79.8 [expr {$yr + 0.15}]
rect metal4 79.0 [expr {$yr - 0.15}] 79.8 8.6

# join sense on Metal3 under the devices
set ys -17.3
foreach x {43.31 56.78} {
    box_stack [expr {$x - 0.1}] [expr {$yr - 0.25}] [expr {$x + 0.1}] [expr {$yr + 0.25}] 2 3
    rect metal3 [expr {$x - 0.15}] [expr {$ys - 0.15}] [expr {$x + 0.15}] $yr
}
rect metal3 43.16 [expr {$ys - 0.15}] 56.93 [expr {$ys + 0.15}]

# place the start-up device, pulling gate_p down while sense is high
place_turned xstart sg13_lv_nmos 49.0 $yr none w 0.5 l 1 nf 1 guard 1
riser 48.31 $yr $nbus(gate_p)
rect metal2 47.95 [expr {$yr - 0.16}] 48.41 [expr {$yr + 0.16}]
box_stack 48.9 [expr {$yr - 0.57}] 49.1 [expr {$yr - 0.37}] 2 3
rect metal3 48.85 [expr {$ys - 0.15}] 49.15 [expr {$yr - 0.47}]

# place a power-down switch of minimum length, its gate taken down to the bottom edge
# The unused upper gate contact is grown to the minimum Metal2 area.
set yen -17.55
proc power_switch {name device x y args} {
    place_turned $name $device $x $y none w 1 l 0.13 nf 1 {*}$args
    rect metal2 [expr {$x - 0.1}] [expr {$y + 0.575}] [expr {$x + 0.1}] [expr {$y + 1.4}]
    rect metal2 [expr {$x - 0.1}] [expr {$::yen - 0.1}] [expr {$x + 0.1}] [expr {$y - 0.6}]
}

# cut the start-up path under the start-up device, tail on the right
set xc 52.5
power_switch xcut sg13_lv_nmos $xc $yr guard 1
rect metal2 49.53 [expr {$yr - 0.16}] [expr {$xc - 0.155}] [expr {$yr + 0.16}]
riser [expr {$xc + 0.255}] $yr $nbus(VSS)

# hold gate_n low beside the sense device, drain taken left to clear the source riser
set xh 40.0
power_switch xholdn sg13_lv_nmos $xh $yr guard 1
rect metal2 [expr {$xh - 1.36}] [expr {$yr - 0.16}] [expr {$xh - 0.155}] [expr {$yr + 0.16}]
riser [expr {$xh - 1.2}] $yr $nbus(gate_n)
riser [expr {$xh + 0.255}] $yr $nbus(VSS)

# hold gate_p high at the end of its bus, in a well of its own under the VDD line
# The drain rises on Metal3 to the lengthened bus, because the VDD line takes
# Metal4 over the device.
set xp 72.5
power_switch xholdp sg13_lv_pmos $xp $yr guard 1
rect metal2 [expr {$xp - 1.66}] [expr {$yr - 0.16}] [expr {$xp - 0.155}] [expr {$yr + 0.16}]
box_stack [expr {$xp - 1.6}] [expr {$yr - 0.1}] [expr {$xp - 1.4}] [expr {$yr + 0.1}] 2 3
rect metal3 [expr {$xp - 1.65}] [expr {$yr - 0.16}] [expr {$xp - 1.35}] [expr {$nbus(gate_p) + 0.15}]
rect metal3 62.5 [expr {$nbus(gate_p) - 0.15}] [expr {$xp - 1.35}] [expr {$nbus(gate_p) + 0.15}]
box_stack [expr {$xp + 0.155}] [expr {$yr - 0.1}] [expr {$xp + 0.355}] [expr {$yr + 0.1}] 2 4
rect metal3 [expr {$xp + 0.055}] [expr {$yr - 0.2}] [expr {$xp + 0.455}] [expr {$yr + 0.2}]
rect metal1 [expr {$xp + 0.3}] [expr {$yr - 0.105}] [expr {$xp + 0.8}] [expr {$yr + 0.105}]

# run en along the bottom edge between the two switches it drives
rect metal2 [expr {$xc - 0.1}] [expr {$yen - 0.1}] [expr {$xp + 0.1}] [expr {$yen + 0.1}]

# place the detector bias cut right of the VDD line, its gate taken down to the bottom edge
# Its well is joined to the array's and its ring strapped to the VDD line. The unused upper
# gate contact is grown to the minimum Metal2 area.
set xd 82.0
set yd -8.0
place_turned xdetcut sg13_lv_pmos $xd $yd none w 8 l 0.13 nf 1 guard 1
rect nwell 79.0 -3.4 [expr {$xd + 1.225}] -2.0
rect metal1 79.24 [expr {$yd - 0.15}] [expr {$xd - 0.8}] [expr {$yd + 0.15}]
box_stack 79.3 [expr {$yd - 0.25}] 79.5 [expr {$yd + 0.25}] 1 4
rect metal2 [expr {$xd - 0.1}] [expr {$yd + 4.075}] [expr {$xd + 0.1}] -3.0
rect metal2 [expr {$xd - 0.1}] [expr {$yen - 0.1}] [expr {$xd + 0.1}] [expr {$yd - 4.2}]

# take the source up to det_source and the drain up to ibias_det
set yjog [expr {$yd + 3.0}]
foreach {x column} [list 80.5 [expr {$xd - 0.255}] 83.5 [expr {$xd + 0.255}]] {
    rect metal2 [expr {min($x, $column) - 0.1}] [expr {$yjog - 0.15}] [expr {max($x, $column) + 0.1}] [expr {$yjog + 0.15}]
    rect metal2 [expr {$x - 0.1}] [expr {$yjog - 0.15}] [expr {$x + 0.1}] [expr {$bus(ibias_det) + 0.15}]
    cut via2 $x $bus(ibias_det)
}

# name the loop's inner nets and label the ports
name gate_p metal4 $xl1 3.0
name gate_n metal4 $xl2 0.0
name degeneration metal3 10.0 $nbus(degeneration)
name sense metal3 52.0 $ys
name start_tail metal2 51.0 $yr
name det_source metal3 78.0 $bus(det_source)
name ibias_core metal3 83.5 $bus(ibias_core) 1
name ibias_buf metal3 83.5 $bus(ibias_buf) 1
name ibias_det metal3 83.5 $bus(ibias_det) 1
name irep metal3 83.5 $bus(irep) 1
name VDD metal4 79.4 -5.0 1
name VSS metal3 -8.3 $nbus(VSS) 1
name en metal2 62.0 $yen 1
name en_n metal2 $xh $yen 1
name test_n metal2 $xd $yen 1

# write the GDS into the current folder
select top cell
gds write bias_gen
quit -noprompt
