# Mode control layout

load mode_control -silent
snap internal

source [file join [file dirname [info script]] place.tcl]

# set the EN column (inverter, pull-down pair) and rows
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

# set the LG column, the EN column mirrored about x = 10.2
set xa_lg [expr {2 * 10.2 - $xa}]
set xl_lg [expr {2 * 10.2 - $xl}]
set xm_lg [expr {2 * 10.2 - $xm}]
set xr_lg [expr {2 * 10.2 - $xr}]

# set the logic columns left of the EN column and the input tracks below them
set pitch 3.2
set x_m1_off -7.2
set x_bypass_off -13.6
set x_bypass_on -16.8
set y_lg_n -1.0
set y_lg -1.5
set y_en -2.0
set outer [expr {$x_bypass_on - 1.4}]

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
rect metal2 $outer [expr {$top - 0.3}] $right $top

# tie the NMOS source and the substrate rings to VSS
rect metal1 [expr {$xa + 0.3}] [expr {$yn - 0.15}] [expr {$xa + 0.9}] [expr {$yn + 0.15}]
rect metal1 [expr {$xa - 0.25}] [expr {$ym1 + 0.74}] [expr {$xa + 0.25}] [expr {$yn - 1.09}]
rect metal1 [expr {$xm + 1.75}] [expr {$ym2 + 0.74}] [expr {$xm + 2.25}] [expr {$ym1 - 0.74}]
rect metal1 [expr {$xm - 5.7}] [expr {$ym2 - 0.105}] [expr {$xm - 5.1}] [expr {$ym2 + 0.105}]

# run the VSS rail along the bottom edge, tapped up into the lower pull-down ring
# Short tabs keep the ring narrow beside the gate contact strip, where a wide Metal1 needs 0.22 um.
rect metal2 $outer $bottom $right [expr {$bottom + 0.3}]
for {set x 0.0} {$x <= 8.0} {set x [expr {$x + 2.0}]} {
    rect metal1 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] [expr {$ym2 - 0.74}]
    via via1 $x [expr {$bottom + 0.15}]
}

# place the LG inverter and pull-down pair
# The 0.5 um NMOS gets its drain via from this script, because the generator puts its strips too
# close to its gate vias at that width.
place mlp sg13_lv_pmos $xa_lg $yp w 1 l 0.13 nf 1 guard 1
place mln sg13_lv_nmos $xa_lg $yn w 0.5 l 0.13 nf 1 guard 1 viasrc 0 viadrn 0
place mpd3 sg13_lv_nmos $xm_lg $ym1 w 0.3 l 10 nf 1 guard 1
select cell mpd3
sideways
select clear
place mpd4 sg13_lv_nmos $xm_lg $ym2 w 0.3 l 10 nf 1 guard 1 viasrc 0

# fill out the unused LG gate vias and join the inverter gates
rect metal2 [expr {$xa_lg - 0.1}] [expr {$yp + 0.575}] [expr {$xa_lg + 0.1}] [expr {$yp + 1.3}]
rect metal2 [expr {$xa_lg - 0.1}] [expr {$yn - 1.1}] [expr {$xa_lg + 0.1}] [expr {$yn - 0.325}]
rect metal2 [expr {$xa_lg - 0.1}] [expr {$yn + 0.325}] [expr {$xa_lg + 0.1}] [expr {$yp - 0.575}]

# take LG from the right edge into the inverter gates and the upper pull-down drain
rect metal2 [expr {$xl_lg - 0.1}] 0.35 $right 0.65
rect metal2 [expr {$xa_lg - 0.1}] 1.7 [expr {$xl_lg + 0.1}] 2.0
rect metal2 [expr {$xl_lg - 0.1}] [expr {$ym1 - 0.145}] [expr {$xl_lg + 0.1}] 2.0
rect metal2 [expr {$xm_lg + 5.09}] [expr {$ym1 - 0.145}] [expr {$xl_lg + 0.1}] [expr {$ym1 + 0.145}]

# join the LG inverter drains and take lg_n down to its track
set x [expr {$xa_lg + 0.255}]
via via1 $x $yn
rect metal2 [expr {$x - 0.15}] [expr {$yn - 0.1}] [expr {$x + 0.7}] [expr {$yn + 0.1}]
via via2 [expr {$x + 0.5}] $yn
rect metal3 [expr {$x - 0.1}] [expr {$yn - 0.1}] [expr {$x + 0.65}] [expr {$yn + 0.1}]
via via2 $x $yp 0.6
rect metal3 [expr {$x - 0.1}] [expr {$y_lg_n - 0.1}] [expr {$x + 0.1}] [expr {$yp + 0.4}]

# take the LG pull-down middle node round the left end of both gates
set x [expr {$xm_lg - 5.6}]
rect metal2 [expr {$x - 0.15}] [expr {$ym1 - 0.145}] [expr {$xm_lg - 5.09}] [expr {$ym1 + 0.145}]
rect metal2 [expr {$x - 0.15}] [expr {$ym2 - 0.145}] [expr {$xm_lg - 5.09}] [expr {$ym2 + 0.145}]
rect metal2 [expr {$x - 0.15}] [expr {$ym2 - 0.145}] [expr {$x + 0.15}] [expr {$ym1 + 0.145}]

# widen the LG pull-down drain and source contacts to the minimum metal area
foreach {x y} [list [expr {$xm_lg + 5.28}] $ym1 [expr {$xm_lg - 5.28}] $ym1 [expr {$xm_lg - 5.28}] $ym2] {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
}

# tie the LG PMOS source and n-well ring to VDD, down the left side to the pull-down gates
rect metal1 [expr {$xr_lg - 0.2}] [expr {$yp - 0.15}] [expr {$xa_lg - 0.3}] [expr {$yp + 0.15}]
via via1 $xr_lg $yp
rect metal2 [expr {$xr_lg - 0.1}] [expr {$ym1 + 0.85}] [expr {$xr_lg + 0.1}] $top
rect metal2 [expr {$xr_lg - 0.1}] [expr {$ym1 + 0.85}] [expr {$xm_lg - 4.4}] [expr {$ym1 + 1.15}]
rect metal2 [expr {$xm_lg - 4.7}] [expr {$ym1 + 0.4}] [expr {$xm_lg - 4.4}] [expr {$ym1 + 1.15}]
rect metal2 [expr {$xm_lg - 0.15}] [expr {$ym2 + 0.3}] [expr {$xm_lg + 0.15}] [expr {$ym1 - 0.3}]

# tie the LG NMOS source and the substrate rings to VSS
rect metal1 [expr {$xa_lg - 0.9}] [expr {$yn - 0.15}] [expr {$xa_lg - 0.3}] [expr {$yn + 0.15}]
rect metal1 [expr {$xa_lg - 0.25}] [expr {$ym1 + 0.74}] [expr {$xa_lg + 0.25}] [expr {$yn - 0.84}]
rect metal1 [expr {$xm_lg - 2.25}] [expr {$ym2 + 0.74}] [expr {$xm_lg - 1.75}] [expr {$ym1 - 0.74}]
rect metal1 [expr {$xm_lg + 5.1}] [expr {$ym2 - 0.105}] [expr {$xm_lg + 5.7}] [expr {$ym2 + 0.105}]

# tap the lower LG pull-down ring down to the VSS rail
for {set x 0.0} {$x <= 8.0} {set x [expr {$x + 2.0}]} {
    set x_lg [expr {2 * 10.2 - $x}]
    rect metal1 [expr {$x_lg - 0.15}] $bottom [expr {$x_lg + 0.15}] [expr {$ym2 - 0.74}]
    via via1 $x_lg [expr {$bottom + 0.15}]
}

# draw a column of a PMOS of the given width over a 1 um NMOS, its gate fed from a Metal3 track
proc logic_column {stem x width track} {
    global yn yp top bottom
    set pad [expr {$width / 2.0 + 0.075}]

    # place the pair
    place m${stem}p sg13_lv_pmos $x $yp w $width l 0.13 nf 1 guard 1
    place m${stem}n sg13_lv_nmos $x $yn w 1 l 0.13 nf 1 guard 1

    # join the gates and fill out the unused PMOS gate via
    rect metal2 [expr {$x - 0.1}] [expr {$yn + 0.575}] [expr {$x + 0.1}] [expr {$yp - $pad}]
    rect metal2 [expr {$x - 0.1}] [expr {$yp + $pad}] [expr {$x + 0.1}] [expr {$yp + $pad + 0.725}]

    # drop the lower NMOS gate via to the track, at least to the minimum metal area
    rect metal2 [expr {$x - 0.1}] [expr {min($track - 0.15, $yn - 1.35)}] [expr {$x + 0.1}] [expr {$yn - 0.575}]
    via via2 $x $track

    # tie the n-well ring up to VDD and the substrate ring down to VSS
    rect metal1 [expr {$x - 0.15}] [expr {$yp + $pad + 0.515}] [expr {$x + 0.15}] $top
    via via1 $x [expr {$top - 0.15}]
    rect metal1 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] [expr {$yn - 1.09}]
    via via1 $x [expr {$bottom + 0.15}]
}

# draw a NAND with its EN column at x and its other column one pitch right
# The EN NMOS sits on the output, as in the schematic, since netgen keeps the order of a series pair.
proc nand {first second x track} {
    global pitch yn yp top y_en
    set x2 [expr {$x + $pitch}]
    logic_column $first $x 1 $y_en
    logic_column $second $x2 1 $track

    # tie the PMOS sources and the lower NMOS source to their rings
    rect metal1 [expr {$x + 0.3}] [expr {$yp - 0.15}] [expr {$x + 0.9}] [expr {$yp + 0.15}]
    rect metal1 [expr {$x2 - 0.9}] [expr {$yp - 0.15}] [expr {$x2 - 0.3}] [expr {$yp + 0.15}]
    rect metal1 [expr {$x2 + 0.3}] [expr {$yn - 0.15}] [expr {$x2 + 0.9}] [expr {$yn + 0.15}]

    # join the NMOS pair between the columns
    rect metal2 [expr {$x + 0.155}] [expr {$yn - 0.145}] [expr {$x2 - 0.155}] [expr {$yn + 0.145}]

    # join the three drains and take the output up to the top edge
    set out [expr {$x - 0.255}]
    via via2 $out $yn 0.6
    via via2 $out $yp 0.6
    via via2 [expr {$x2 + 0.255}] $yp 0.6
    rect metal3 [expr {$out - 0.1}] [expr {$yp - 0.1}] [expr {$x2 + 0.355}] [expr {$yp + 0.1}]
    rect metal3 [expr {$out - 0.1}] [expr {$yn - 0.3}] [expr {$out + 0.1}] $top
}

# draw the m1_off and bypass_off NANDs
nand a b $x_m1_off $y_lg_n
nand c d $x_bypass_off $y_lg

# draw the bypass_on inverter and tie its sources to the rings
logic_column o $x_bypass_on 2 $y_lg_n
rect metal1 [expr {$x_bypass_on + 0.3}] [expr {$yp - 0.15}] [expr {$x_bypass_on + 0.9}] [expr {$yp + 0.15}]
rect metal1 [expr {$x_bypass_on + 0.3}] [expr {$yn - 0.15}] [expr {$x_bypass_on + 0.9}] [expr {$yn + 0.15}]

# join its drains and take bypass_on up to the top edge
set x [expr {$x_bypass_on - 0.255}]
via via2 $x $yn 0.6
via via2 $x $yp 1.2
rect metal3 [expr {$x - 0.1}] [expr {$yn - 0.3}] [expr {$x + 0.1}] $top

# feed bypass_off down and along the lg_n row into the inverter
set x [expr {$x_bypass_off - 0.255}]
rect metal3 [expr {$x - 0.1}] [expr {$y_lg_n - 0.1}] [expr {$x + 0.1}] [expr {$yn - 0.3}]
rect metal3 [expr {$x_bypass_on - 0.15}] [expr {$y_lg_n - 0.1}] [expr {$x + 0.1}] [expr {$y_lg_n + 0.1}]

# run EN, LG and lg_n along their tracks under the EN column
via via2 $xl $y_en
rect metal3 [expr {$x_bypass_off - 0.15}] [expr {$y_en - 0.1}] [expr {$xl + 0.15}] [expr {$y_en + 0.1}]
via via2 $xl_lg $y_lg
rect metal3 [expr {$x_bypass_off + $pitch - 0.15}] [expr {$y_lg - 0.1}] [expr {$xl_lg + 0.15}] [expr {$y_lg + 0.1}]
rect metal3 [expr {$x_m1_off + $pitch - 0.15}] [expr {$y_lg_n - 0.1}] [expr {$xa_lg + 0.355}] [expr {$y_lg_n + 0.1}]

# label the ports
label_pin EN metal2 $xl 0.5
label_pin LG metal2 [expr {$right - 0.1}] 0.5
label_pin en_n metal3 [expr {$xa - 0.255}] [expr {$top - 0.1}]
label_pin m1_off metal3 [expr {$x_m1_off - 0.255}] [expr {$top - 0.1}]
label_pin bypass_on metal3 [expr {$x_bypass_on - 0.255}] [expr {$top - 0.1}]
label_pin bypass_off metal3 [expr {$x_bypass_off - 0.255}] [expr {$top - 0.1}]
label_pin VDD metal2 $xr [expr {$top - 0.15}]
label_pin VSS metal2 $xm [expr {$bottom + 0.15}]

# write the GDS into the current folder
select top cell
gds write mode_control
quit -noprompt
