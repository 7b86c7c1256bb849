# Mode control layout

load mode_control -silent
snap internal

source [file join [file dirname [info script]] place.tcl]

# set the EN column (inverter, pull-down pair) and rows
# The LG pin's copy of this column is to be drawn mirrored about x = 10.2, with LG on the right
# edge and lg_n on the top edge. Only the rails cross that half now.
set xa 0.0
set xl -1.6
set xm 4.0
set xr 9.8
set yn 0.0
set yp 4.2
set ym1 -2.6
set ym2 -4.9
set left -1.88
set right [expr {2 * 10.2 - $left}]
set top 6.8
set bottom [expr {$ym2 - 1.3}]

# place the inverter
place mip sg13_lv_pmos $xa $yp w 2 l 0.13 nf 1 guard 1
place min sg13_lv_nmos $xa $yn w 1 l 0.13 nf 1 guard 1

# place the pull-down pair, the lower one mirrored so the middle node stays on the right
place mpd1 sg13_lv_nmos $xm $ym1 w 0.3 l 10 nf 1 guard 1
place mpd2 sg13_lv_nmos $xm $ym2 w 0.3 l 10 nf 1 guard 1 viasrc 0
select cell mpd2
sideways
select clear

# fill out the unused gate vias to the minimum metal area
rect metal2 [expr {$xa - 0.1}] [expr {$yp + 1.075}] [expr {$xa + 0.1}] [expr {$yp + 1.8}]
rect metal2 [expr {$xa - 0.1}] [expr {$yn - 1.6}] [expr {$xa + 0.1}] [expr {$yn - 0.575}]

# join the inverter gates and take EN down the left side into the upper pull-down drain
rect metal2 [expr {$xa - 0.1}] [expr {$yn + 0.575}] [expr {$xa + 0.1}] [expr {$yp - 1.075}]
rect metal2 [expr {$xl - 0.1}] 1.7 [expr {$xa + 0.1}] 2.0
rect metal2 [expr {$xl - 0.1}] [expr {$ym1 - 0.145}] [expr {$xl + 0.1}] 2.0
rect metal2 [expr {$xl - 0.1}] [expr {$ym1 - 0.145}] [expr {$xm - 5.09}] [expr {$ym1 + 0.145}]

# join the inverter drains and take en_n up to the top edge
set x [expr {$xa - 0.255}]
via via2 $x $yn
via via2 $x $yp 1.2
rect metal3 [expr {$x - 0.1}] [expr {$yn - 0.3}] [expr {$x + 0.1}] $top

# take the pull-down middle node round the right end of both gates
set x [expr {$xm + 5.6}]
rect metal2 [expr {$xm + 5.09}] [expr {$ym1 - 0.145}] [expr {$x + 0.15}] [expr {$ym1 + 0.145}]
rect metal2 [expr {$xm + 5.09}] [expr {$ym2 - 0.145}] [expr {$x + 0.15}] [expr {$ym2 + 0.145}]
rect metal2 [expr {$x - 0.15}] [expr {$ym2 - 0.145}] [expr {$x + 0.15}] [expr {$ym1 + 0.145}]

# widen the pull-down drain and source contacts to the minimum metal area
foreach {x y} [list [expr {$xm - 5.28}] $ym1 [expr {$xm + 5.28}] $ym1 [expr {$xm + 5.28}] $ym2] {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
}

# tie the PMOS source and n-well ring to VDD, down the right side to the pull-down gates
rect metal1 [expr {$xa + 0.3}] [expr {$yp - 0.15}] [expr {$xr + 0.2}] [expr {$yp + 0.15}]
via via1 $xr $yp
rect metal2 [expr {$xr - 0.1}] [expr {$ym1 + 0.85}] [expr {$xr + 0.1}] $top
rect metal2 [expr {$xm + 4.4}] [expr {$ym1 + 0.85}] [expr {$xr + 0.1}] [expr {$ym1 + 1.15}]
rect metal2 [expr {$xm + 4.4}] [expr {$ym1 + 0.4}] [expr {$xm + 4.7}] [expr {$ym1 + 1.15}]
rect metal2 [expr {$xm - 0.15}] [expr {$ym2 + 0.3}] [expr {$xm + 0.15}] [expr {$ym1 - 0.3}]

# run the VDD rail along the top edge
rect metal2 $left [expr {$top - 0.3}] $right $top

# tie the NMOS source and the substrate rings to VSS
rect metal1 [expr {$xa + 0.3}] [expr {$yn - 0.15}] [expr {$xa + 0.9}] [expr {$yn + 0.15}]
rect metal1 [expr {$xa - 0.25}] [expr {$ym1 + 0.74}] [expr {$xa + 0.25}] [expr {$yn - 1.09}]
rect metal1 [expr {$xm + 1.75}] [expr {$ym2 + 0.74}] [expr {$xm + 2.25}] [expr {$ym1 - 0.74}]
rect metal1 [expr {$xm - 5.7}] [expr {$ym2 - 0.105}] [expr {$xm - 5.1}] [expr {$ym2 + 0.105}]

# run the VSS rail along the bottom edge, tapped up into the lower pull-down ring
# Short tabs keep the ring narrow beside the gate contact strip, where a wide Metal1 needs 0.22 um.
rect metal2 $left $bottom $right [expr {$bottom + 0.3}]
for {set x 0.0} {$x <= 8.0} {set x [expr {$x + 2.0}]} {
    rect metal1 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] [expr {$ym2 - 0.74}]
    via via1 $x [expr {$bottom + 0.15}]
}

# label the ports
label_pin EN metal2 $xl 0.5
label_pin en_n metal3 [expr {$xa - 0.255}] [expr {$top - 0.1}]
label_pin VDD metal2 $xr [expr {$top - 0.15}]
label_pin VSS metal2 $xm [expr {$bottom + 0.15}]

# write the GDS into the current folder
select top cell
gds write mode_control
quit -noprompt
