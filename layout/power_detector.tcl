# Power detector layout

load power_detector -silent
snap internal

source [file join [file dirname [info script]] place.tcl]

# run a Metal3 line from y1 to a Metal4 track at y2
proc drop {x y1 y2} {
    via via2 $x $y1
    rect metal3 [expr {$x - 0.1}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.1}] [expr {max($y1, $y2) + 0.15}]
    via via3 $x $y2
}

# draw a Metal4 track
proc track {y x1 x2} {
    rect metal4 [expr {$x1 - 0.3}] [expr {$y - 0.15}] [expr {$x2 + 0.3}] [expr {$y + 0.15}]
}

# strap a transistor of nf fingers, width w, centred on x y
# Outer strips and their middle go to one Metal2 bus, inner strips to another, both low in the
# channel. Each bus is taken down on Metal3 beside its own via1 so no via is stacked.
proc strap {x y w nf} {
    set bottom [expr {$y - $w / 2.0}]
    set outer [expr {$bottom + 0.6}]
    set inner [expr {$bottom + 1.3}]
    set half [expr {0.51 * $nf / 2.0}]
    set reach [expr {max($half, 0.765) + 0.2}]
    rect metal2 [expr {$x - $reach}] [expr {$outer - 0.15}] [expr {$x + $reach}] [expr {$outer + 0.15}]
    rect metal2 [expr {$x - $reach}] [expr {$inner - 0.15}] [expr {$x + $reach}] [expr {$inner + 0.15}]
    for {set i 0} {$i <= $nf} {incr i} {
        set strip [expr {$x - $half + 0.51 * $i}]
        if {$i % 2 == 0} {via via1 $strip $outer} else {via via1 $strip $inner}
    }
    return [list $outer $inner [expr {$y + $w / 2.0 + 0.22}]]
}

# widen both gate contact pads of a one-finger transistor to the Metal2 minimum area
proc gate_pads {x y w} {
    foreach side {1 -1} {
        set pad [expr {$y + $side * ($w / 2.0 + 0.22)}]
        rect metal2 [expr {$x - 0.4}] [expr {$pad - 0.12}] [expr {$x + 0.4}] [expr {$pad + 0.12}]
    }
}

# set the rows and tracks
set base 1.0
set t_ibias -1.8
set t_replica -2.6
set t_mirror -3.4
set t_vdd -4.2
set t_det -5.0
set t_rtail -5.8
set t_mtail -6.6
set t_stail -7.4
set t_enable -8.2
set t_vss -9.0
set switch_y -13.67

# place the resistors, heads up and down
# Rg is drawn as five 15.4 um segments in one guard ring and chained in series, so that its
# gate end comes out on top beside the follower. The segments stand 0.8 um apart, not the
# generator's 0.48 um, so that their EXTBlock marks keep 0.31 um of space.
set rg_y [expr {$base + 8.87}]
set rg_pitch 1.3
set rg_x -1.15
set x_rr 9.5
set x_rm 13.0
place rg rppd $rg_x $rg_y w 0.5 l 15.4 nx 5 bar 0 res_spacing 0.8
place rr rppd $x_rr [expr {$base + 8.77}] w 1 l 15.2 bar 0
place rm rppd $x_rm [expr {$base + 8.77}] w 1 l 15.2 bar 0

# place the follower and its replica beside Rg, same orientation, gates level with its top
# The pair stands high so that the gate net stays a few microns long under Cc, because every
# femtofarad on it moves S21 at 5.25 GHz by about 0.01 dB in normal mode.
set fet {l 0.13 guard 1 viasrc 0 viadrn 0 conn_gates 1}
set x_mf 4.0
set x_mr 6.5
set rg_top [expr {$rg_y + 7.94}]
set pair_y [expr {$rg_top - 3.22}]
place mf sg13_lv_nmos $x_mf $pair_y w 6 nf 1 {*}$fet
place mr sg13_lv_nmos $x_mr $pair_y w 6 nf 1 {*}$fet

# place the mirror diode and sink in the low row, same orientation
place mm sg13_lv_nmos 20.0 [expr {$base + 4.52}] w 7.5 nf 4 {*}$fet
place ms sg13_lv_nmos 24.0 [expr {$base + 5.77}] w 10 nf 4 {*}$fet

# place the test-mode switches below the tracks
place sr sg13_lv_nmos 14.0 $switch_y w 5 nf 2 {*}$fet
place sm sg13_lv_nmos 22.0 $switch_y w 5 nf 2 {*}$fet
place ss sg13_lv_nmos 26.0 $switch_y w 5 nf 2 {*}$fet

# place the supply switches under the follower, a hold-down pair on each side, rings level
# XPc2's left strip sits under the follower's drain column, so the drain runs straight down.
set ring_bottom -15.0
set x_pc2 3.49
set x_pc1 5.94
set pc_y [expr {$ring_bottom + 2.74}]
place pc2 sg13_lv_pmos $x_pc2 $pc_y w 4 nf 1 {*}$fet
place pc1 sg13_lv_pmos $x_pc1 $pc_y w 4 nf 1 {*}$fet
set x_bh1 -3.65
set x_bh2 -1.55
set bh_y [expr {$ring_bottom + 1.74}]
place bh1 sg13_lv_nmos $x_bh1 $bh_y w 2 nf 1 {*}$fet
place bh2 sg13_lv_nmos $x_bh2 $bh_y w 2 nf 1 {*}$fet
set x_dh1 8.56
set x_dh2 10.66
set dh_y [expr {$ring_bottom + 1.24}]
place dh1 sg13_lv_nmos $x_dh1 $dh_y w 1 nf 1 {*}$fet
place dh2 sg13_lv_nmos $x_dh2 $dh_y w 1 nf 1 {*}$fet

# place the coupling and filter capacitors above the rows
set tap_x 2.6
set tap_y [expr {$rg_top + 2.1}]
set cc_bottom [expr {$tap_y + 2.2}]
set cc_x 8.05
place cc cap_cmim $cc_x [expr {$cc_bottom + 7.05}] w 14.1 l 14.1
place cf cap_cmim 35.4 39.6 w 30 l 30

# take each resistor head sideways to its track
proc head {x y side track} {
    if {$side eq "west"} {set x2 [expr {$x - 0.9}]} else {set x2 [expr {$x + 0.9}]}
    rect metal2 [expr {min($x, $x2) - 0.1}] [expr {$y - 0.15}] [expr {max($x, $x2) + 0.1}] [expr {$y + 0.15}]
    set column [expr {$side eq "west" ? $x - 0.75 : $x + 0.75}]
    drop $column $y $track
    return $column
}
head $x_rr [expr {$base + 8.77 + 7.84}] west $t_replica
head $x_rr [expr {$base + 8.77 - 7.84}] east $t_rtail
head $x_rm [expr {$base + 8.77 + 7.84}] west $t_ibias
head $x_rm [expr {$base + 8.77 - 7.84}] east $t_mirror

# chain the Rg segments, ibias_det at the first foot and the gate at the last top
set rg_foot [expr {$rg_y - 7.94}]
set rg_first [expr {$rg_x - 2 * $rg_pitch}]
set rg_last [expr {$rg_x + 2 * $rg_pitch}]
for {set i 0} {$i < 4} {incr i} {
    set x1 [expr {$rg_first + $i * $rg_pitch}]
    set y [expr {$i % 2 == 0 ? $rg_top : $rg_foot}]
    rect metal2 [expr {$x1 - 0.18}] [expr {$y - 0.15}] [expr {$x1 + $rg_pitch + 0.18}] [expr {$y + 0.15}]
}
head $rg_first $rg_foot west $t_ibias

# strap the transistors, drain group left, gate centre, source group right
foreach {x y w nf outer_track gate_track inner_track} [list \
        $x_mf $pair_y 6 1 {} {} $t_det \
        $x_mr $pair_y 6 1 $t_ibias $t_ibias $t_replica \
        20.0 [expr {$base + 4.52}] 7.5 4 $t_mirror $t_mirror $t_mtail \
        24.0 [expr {$base + 5.77}] 10 4 $t_det $t_mirror $t_stail] {
    lassign [strap $x $y $w $nf] outer inner gate
    if {$nf == 1} {
        gate_pads $x $y $w
    }
    if {$outer_track ne ""} {drop [expr {$x - 0.765}] $outer $outer_track}
    if {$gate_track ne ""} {drop $x $gate $gate_track}
    drop [expr {$x + 0.765}] $inner $inner_track
}

# join the Rg gate head to the follower gate on Metal2
rect metal2 [expr {$rg_last - 0.1}] [expr {$rg_top - 0.15}] [expr {$x_mf + 0.1}] [expr {$rg_top + 0.15}]

# strap the switches and tie their sources to the substrate ring on the right
foreach {x drain_track} [list 14.0 $t_rtail 22.0 $t_mtail 26.0 $t_stail] {
    lassign [strap $x $switch_y 5 2] outer inner gate
    drop [expr {$x - 0.765}] $outer $drain_track
    drop $x $gate $t_enable
    rect metal2 $x [expr {$inner - 0.15}] [expr {$x + 1.45}] [expr {$inner + 0.15}]
    rect metal1 [expr {$x + 0.94}] [expr {$inner - 0.2}] [expr {$x + 1.45}] [expr {$inner + 0.2}]
    via via1 [expr {$x + 1.25}] $inner
}

# join the switch rings for VSS below their lower edges
# The bar meets each ring at its corner only, because a wide bar merged into the lower edge
# sits 0.185 um from the gate strap and breaks the wide-metal spacing.
set bar [expr {$switch_y - 3.6}]
rect metal1 12.9 [expr {$bar - 0.15}] 28.2 [expr {$bar + 0.15}]
foreach x {14.0 22.0 26.0} {
    rect metal1 [expr {$x - 1.1}] [expr {$bar - 0.15}] [expr {$x - 0.85}] [expr {$switch_y - 3.0}]
}

# lift VSS from the bar to its track, vias side by side
set x 28.0
rect metal1 [expr {$x - 0.2}] [expr {$bar - 0.15}] [expr {$x + 0.2}] [expr {$t_vss - 0.5}]
rect metal2 [expr {$x - 0.2}] [expr {$t_vss - 1.3}] [expr {$x + 0.2}] [expr {$t_vss - 0.3}]
via via1 $x [expr {$t_vss - 0.7}]
via via2 $x [expr {$t_vss - 1.1}]
rect metal3 [expr {$x - 0.2}] [expr {$t_vss - 1.3}] [expr {$x + 0.2}] [expr {$t_vss + 0.15}]
via via3 $x $t_vss

# stack vias from metal level low up to level high on pads of the minimum area
proc stack {x y low high} {
    for {set level $low} {$level < $high} {incr level} {
        via via$level $x $y
        if {$level > $low} {via metal$level $x $y 0.4 0.4}
    }
}

# join a hold-down pair's inner strips and drop them to a track, outer strips to the rings
# Each ring is taken down to the VSS bar at its outer corner.
proc hold_pair {x_a x_b y track bar ring_bottom} {
    via via1 [expr {$x_a + 0.255}] $y
    via via1 [expr {$x_b - 0.255}] $y
    rect metal2 [expr {$x_a + 0.105}] [expr {$y - 0.15}] [expr {$x_b - 0.105}] [expr {$y + 0.15}]
    drop [expr {($x_a + $x_b) / 2.0}] $y $track
    rect metal1 [expr {$x_a - 0.8}] [expr {$y - 0.15}] [expr {$x_a - 0.2}] [expr {$y + 0.15}]
    rect metal1 [expr {$x_b + 0.2}] [expr {$y - 0.15}] [expr {$x_b + 0.8}] [expr {$y + 0.15}]
    rect metal1 [expr {$x_a - 0.845}] [expr {$bar - 0.15}] [expr {$x_a - 0.6}] [expr {$ring_bottom + 0.24}]
    rect metal1 [expr {$x_b + 0.6}] [expr {$bar - 0.15}] [expr {$x_b + 0.845}] [expr {$ring_bottom + 0.24}]
}

# widen the new gate pads
foreach {x y w} [list $x_bh1 $bh_y 2 $x_bh2 $bh_y 2 $x_dh1 $dh_y 1 $x_dh2 $dh_y 1 \
        $x_pc2 $pc_y 4 $x_pc1 $pc_y 4] {
    gate_pads $x $y $w
}

# hold ibias_det and det, with the VSS bar run on under both pairs
hold_pair $x_bh1 $x_bh2 $bh_y $t_ibias $bar $ring_bottom
hold_pair $x_dh1 $x_dh2 $dh_y $t_det $bar $ring_bottom
rect metal1 [expr {$x_bh1 - 0.845}] [expr {$bar - 0.15}] 12.9 [expr {$bar + 0.15}]

# run the follower's drain from its outer bus down to XPc2
set drain_top [expr {$pair_y - 3.0 + 0.6}]
set drain_y [expr {$pc_y + 1.2}]
via via2 [expr {$x_mf - 0.765}] $drain_top
rect metal3 [expr {$x_mf - 0.865}] [expr {$drain_y - 0.15}] [expr {$x_mf - 0.665}] [expr {$drain_top + 0.15}]
stack [expr {$x_mf - 0.765}] $drain_y 1 3

# join XPc2 to XPc1 on Metal2
set link_y [expr {$pc_y - 1.0}]
via via1 [expr {$x_pc2 + 0.255}] $link_y
via via1 [expr {$x_pc1 - 0.255}] $link_y
rect metal2 [expr {$x_pc2 + 0.105}] [expr {$link_y - 0.15}] [expr {$x_pc1 - 0.105}] [expr {$link_y + 0.15}]

# tie XPc1's source and both n-well rings to VDD, lifted to the VDD label on Metal4
set x_well [expr {($x_pc2 + $x_pc1) / 2.0}]
rect metal1 [expr {$x_pc1 + 0.2}] [expr {$pc_y - 0.15}] [expr {$x_pc1 + 0.8}] [expr {$pc_y + 0.15}]
rect metal1 [expr {$x_pc2 + 0.685}] [expr {$drain_y - 0.2}] [expr {$x_pc1 - 0.685}] [expr {$drain_y + 0.2}]
stack $x_well $drain_y 1 4
rect metal4 [expr {$x_mf - 0.915}] [expr {$drain_y - 0.15}] [expr {$x_mf - 0.615}] $t_vdd
rect metal4 [expr {$x_mf - 0.915}] [expr {$drain_y - 0.15}] [expr {$x_well + 0.2}] [expr {$drain_y + 0.15}]

# run the test_n and en_n buses under the rows, each gate on a Metal2 spur
set bus_test_n [expr {$ring_bottom - 0.85}]
set bus_en_n [expr {$ring_bottom - 1.55}]
set gate_bottom [expr {$ring_bottom + 0.52}]
foreach {x bus} [list $x_bh1 $bus_test_n $x_bh2 $bus_en_n $x_pc2 $bus_en_n $x_pc1 $bus_test_n \
        $x_dh1 $bus_test_n $x_dh2 $bus_en_n] {
    rect metal2 [expr {$x - 0.1}] [expr {$bus - 0.15}] [expr {$x + 0.1}] $gate_bottom
    via via2 $x $bus
}
rect metal3 [expr {$x_bh1 - 0.2}] [expr {$bus_test_n - 0.15}] [expr {$x_dh1 + 0.2}] [expr {$bus_test_n + 0.15}]
rect metal3 [expr {$x_bh2 - 0.2}] [expr {$bus_en_n - 0.15}] [expr {$x_dh2 + 0.2}] [expr {$bus_en_n + 0.15}]

# bring both buses to the lower edge on Metal4
set x_test_n 0.2
set x_en_n 1.2
via via3 $x_test_n $bus_test_n
via via3 $x_en_n $bus_en_n
rect metal4 [expr {$x_test_n - 0.15}] [expr {$bar - 0.15}] [expr {$x_test_n + 0.15}] [expr {$bus_test_n + 0.15}]
rect metal4 [expr {$x_en_n - 0.15}] [expr {$bar - 0.15}] [expr {$x_en_n + 0.15}] [expr {$bus_en_n + 0.15}]

# draw the tracks
track $t_ibias [expr {$rg_first - 0.75}] [expr {$x_rm - 0.75}]
track $t_replica [expr {$x_mr + 0.765}] [expr {$x_rr - 0.75}]
track $t_mirror [expr {$x_rm + 0.75}] 24.0
track $t_vdd [expr {$x_mf - 0.765}] [expr {$x_mf - 0.765}]
track $t_det [expr {$x_mf + 0.765}] 36.0
track $t_rtail [expr {$x_rr + 0.75}] 13.235
track $t_mtail 20.765 21.235
track $t_stail 24.765 25.235
track $t_enable 14.0 26.0
track $t_vss 28.0 38.0

# take a top plate out through TopMetal1 and TopVia1 to Metal5, then down to a track
proc top_plate {x y_inside y_via track} {
    tap $x $y_inside $y_via
    rect metal5 [expr {$x - 0.3}] [expr {$track - 0.3}] [expr {$x + 0.3}] $y_via
    via via4 $x $track
}

# bring a top plate out through TopMetal1 and TopVia1 onto a Metal5 pad
proc tap {x y_inside y_via} {
    rect metal6 [expr {$x - 0.82}] [expr {$y_via - 0.8}] [expr {$x + 0.82}] $y_inside
    rect metal5 [expr {$x - 0.5}] [expr {$y_via - 0.5}] [expr {$x + 0.5}] [expr {$y_via + 0.5}]
    via via5 $x $y_via 0.62 0.62
}
top_plate 36.0 26.0 22.4 $t_det

# lift the gate to Cc beside the Rg head, each via beside the last
tap $tap_x [expr {$cc_bottom + 1.4}] $tap_y
via via2 $tap_x $rg_top
rect metal3 [expr {$tap_x - 0.1}] [expr {$rg_top - 0.15}] [expr {$tap_x + 0.1}] [expr {$rg_top + 0.85}]
via via3 $tap_x [expr {$rg_top + 0.7}]
rect metal4 [expr {$tap_x - 0.15}] [expr {$rg_top + 0.55}] [expr {$tap_x + 0.15}] [expr {$rg_top + 1.55}]
via via4 $tap_x [expr {$rg_top + 1.4}]
rect metal5 [expr {$tap_x - 0.3}] [expr {$rg_top + 1.1}] [expr {$tap_x + 0.3}] $tap_y

# take the filter capacitor's bottom plate down to VSS
rect metal5 37.7 [expr {$t_vss - 0.3}] 38.3 24.5
via via4 38.0 $t_vss

# bring out's bottom plate into the top cell for its label
rect metal5 [expr {$cc_x - 0.5}] [expr {$cc_bottom - 1.4}] [expr {$cc_x + 0.5}] [expr {$cc_bottom - 0.1}]

# label the ports
label_pin out metal5 $cc_x [expr {$cc_bottom - 1.0}]
label_pin det metal4 30.0 $t_det
label_pin TEST_EN metal4 18.0 $t_enable
label_pin ibias_det metal4 10.0 $t_ibias
label_pin VDD metal4 [expr {$x_mf - 0.765}] $t_vdd
label_pin VSS metal1 20.0 $bar
label_pin test_n metal4 $x_test_n $bar
label_pin en_n metal4 $x_en_n $bar

# write the GDS into the current folder
select top cell
gds write power_detector
quit -noprompt
