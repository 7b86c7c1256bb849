# Test switch layout

load test_switch -silent
snap internal

source [file join [file dirname [info script]] place.tcl]

# set the columns (inverter, TG1, TG2, TG3) and rows
set xa 0.0
set xb 4.0
set xc 8.0
set xd 11.2
set xe [expr {$xd + 1.225}]
set yn 0.0
set yp 7.4
set xl -1.6
set xr 9.8
set xm 4.0
set ym1 -5.3
set ym2 -7.6
set yb -8.52

# place the PMOS row, TG2 mirrored so the pass lines of TG1 and TG2 face each other
place mip sg13_lv_pmos $xa $yp w 1 l 0.13 nf 1 guard 1
place m1p sg13_lv_pmos $xb $yp w 4 l 0.13 nf 1 guard 1
place m2p sg13_lv_pmos $xc $yp w 4 l 0.13 nf 1 guard 1
select cell m2p
sideways
place m3p sg13_lv_pmos $xd $yp w 4 l 0.13 nf 1 guard 1

# place the NMOS row
# The inverter's own drain via is drawn below, because the generator's strips sit too close to
# its gate vias at 0.5 um.
place min sg13_lv_nmos $xa $yn w 0.5 l 0.13 nf 1 guard 1 viasrc 0 viadrn 0
place m1n sg13_lv_nmos $xb $yn w 4 l 0.13 nf 2 guard 1
place m2n sg13_lv_nmos $xc $yn w 4 l 0.13 nf 1 guard 1
select cell m2n
sideways
place m3n sg13_lv_nmos $xd $yn w 4 l 0.13 nf 2 guard 1

# place the pull-down pair, the lower one mirrored so the middle node stays on the right
place mpd1 sg13_lv_nmos $xm $ym1 w 0.3 l 10 nf 1 guard 1
place mpd2 sg13_lv_nmos $xm $ym2 w 0.3 l 10 nf 1 guard 1 viasrc 0
select cell mpd2
sideways
select clear

# fill out the unused gate vias to the minimum metal area
rect metal2 [expr {$xa - 0.1}] [expr {$yp - 1.4}] [expr {$xa + 0.1}] [expr {$yp - 0.6}]
rect metal2 [expr {$xa - 0.1}] 0.4 [expr {$xa + 0.1}] 1.15
foreach x [list $xb $xc $xd] {
    rect metal2 [expr {$x - 0.1}] [expr {$yp - 2.9}] [expr {$x + 0.1}] [expr {$yp - 2.1}]
}
rect metal2 [expr {$xc - 0.1}] [expr {$yn + 2.1}] [expr {$xc + 0.1}] [expr {$yn + 2.9}]

# join the inverter drains into test_raw on Metal2, left of the test_n bus
set x [expr {$xa - 0.255}]
via via1 $x $yn
rect metal2 [expr {$xa - 1.0}] [expr {$yn - 0.1}] [expr {$xa - 0.105}] [expr {$yn + 0.1}]
rect metal2 [expr {$xa - 0.95}] [expr {$yn - 0.2}] [expr {$xa - 0.75}] [expr {$yp + 0.15}]
rect metal2 [expr {$xa - 0.95}] [expr {$yp - 0.15}] [expr {$xa - 0.3}] [expr {$yp + 0.15}]

# join the test_n buses above and below the inverter on Metal3
rect metal3 [expr {$x - 0.1}] -3.3 [expr {$x + 0.1}] 11.0

# run irep and pass between the TG2 halves
foreach x [list [expr {$xc - 0.255}] [expr {$xc + 0.255}]] {
    via via2 $x $yn 3.2
    via via2 $x $yp 3.2
    rect metal3 [expr {$x - 0.1}] [expr {$yn - 1.7}] [expr {$x + 0.1}] [expr {$yp + 1.7}]
}

# join the gate contacts of each two-finger NMOS, top and bottom
# The generator leaves the two fingers' contacts 0.08 um apart on Metal1.
foreach x [list $xb $xd] {
    foreach y [list [expr {$yn - 2.22}] [expr {$yn + 2.22}]] {
        rect metal1 [expr {$x - 0.47}] [expr {$y - 0.105}] [expr {$x + 0.47}] [expr {$y + 0.105}]
        rect metal2 [expr {$x - 0.355}] [expr {$y - 0.145}] [expr {$x + 0.355}] [expr {$y + 0.145}]
    }
}

# run the TG1 and TG3 halves together
# The middle NMOS strip steps onto the left PMOS line. The outer strips are joined on Metal2 over
# the top gate contacts, and the right one runs on into the right PMOS line.
foreach x [list $xb $xd] {
    via via2 [expr {$x - 0.255}] $yp 3.2
    via via2 [expr {$x + 0.255}] $yp 3.2
    foreach dx {-0.51 0 0.51} {
        via via2 [expr {$x + $dx}] $yn 3.2
    }
    via via2 [expr {$x - 0.51}] 2.75
    via via2 [expr {$x + 0.51}] 2.75
    rect metal2 [expr {$x - 0.61}] 2.6 [expr {$x + 0.61}] 2.9
    rect metal3 [expr {$x - 0.61}] [expr {$yn - 1.7}] [expr {$x - 0.41}] 2.9
    rect metal3 [expr {$x + 0.41}] [expr {$yn - 1.7}] [expr {$x + 0.61}] 4.05
    rect metal3 [expr {$x - 0.1}] [expr {$yn - 1.7}] [expr {$x + 0.1}] 3.5
    rect metal3 [expr {$x - 0.355}] 3.2 [expr {$x + 0.1}] 3.5
    rect metal3 [expr {$x - 0.355}] 3.2 [expr {$x - 0.155}] [expr {$yp + 1.7}]
    rect metal3 [expr {$x + 0.155}] 3.75 [expr {$x + 0.355}] [expr {$yp + 1.7}]
}

# join pass from TG1 to TG2, under irep on Metal2 and over VDD on Metal3 to TG3
rect metal3 [expr {$xb + 0.155}] 3.75 [expr {$xc - 0.155}] 4.05
via via2 [expr {$xc - 0.255}] 3.9
rect metal2 [expr {$xc - 0.355}] 3.75 9.15 4.05
via via2 9.0 3.9
rect metal3 8.85 3.75 [expr {$xd - 0.155}] 4.05

# take TEST out to the right edge
rect metal3 [expr {$xd + 0.155}] 3.75 $xe 4.05

# route the gate buses above the PMOS row
rect metal3 [expr {$xa - 0.355}] 10.85 [expr {$xb + 0.2}] 11.15
rect metal3 [expr {$xl - 0.2}] 11.45 [expr {$xc + 0.2}] 11.75
rect metal2 [expr {$xa - 0.1}] [expr {$yp + 0.7}] [expr {$xa + 0.1}] 11.8
rect metal2 [expr {$xb - 0.1}] [expr {$yp + 2.2}] [expr {$xb + 0.1}] 11.2
rect metal2 [expr {$xc - 0.1}] [expr {$yp + 2.2}] [expr {$xc + 0.1}] 11.8
via via2 $xa 11.6
via via2 $xb 11.0
via via2 $xc 11.6

# route the gate buses below the NMOS row, test_n out to the right edge
rect metal3 [expr {$xa - 0.355}] -3.45 $xe -3.15
rect metal3 [expr {$xl - 0.2}] -4.05 [expr {$xb + 0.2}] -3.75
rect metal2 [expr {$xa - 0.1}] -4.1 [expr {$xa + 0.1}] [expr {$yn - 0.45}]
rect metal2 [expr {$xb - 0.1}] -4.1 [expr {$xb + 0.1}] [expr {$yn - 2.2}]
rect metal2 [expr {$xc - 0.1}] -3.5 [expr {$xc + 0.1}] [expr {$yn - 2.2}]
via via2 $xa -3.9
via via2 $xb -3.9
via via2 $xc -3.3

# take en down to the bottom edge and en_n up to the top edge
rect metal2 [expr {$xd - 0.1}] $yb [expr {$xd + 0.1}] [expr {$yn - 2.2}]
rect metal2 [expr {$xd - 0.1}] [expr {$yp + 2.2}] [expr {$xd + 0.1}] 11.85

# take TEST_EN down the left side into the upper pull-down drain
rect metal2 [expr {$xl - 0.1}] [expr {$ym1 - 0.145}] [expr {$xl + 0.1}] 11.85
rect metal2 [expr {$xl - 0.1}] [expr {$ym1 - 0.145}] [expr {$xm - 5.09}] [expr {$ym1 + 0.145}]
via via2 $xl 11.6
via via2 $xl -3.9

# take the pull-down middle node round the right end of both gates
set x [expr {$xm + 5.6}]
rect metal2 [expr {$xm + 5.09}] [expr {$ym1 - 0.145}] [expr {$x + 0.15}] [expr {$ym1 + 0.145}]
rect metal2 [expr {$xm + 5.09}] [expr {$ym2 - 0.145}] [expr {$x + 0.15}] [expr {$ym2 + 0.145}]
rect metal2 [expr {$x - 0.15}] [expr {$ym2 - 0.145}] [expr {$x + 0.15}] [expr {$ym1 + 0.145}]

# widen the pull-down drain and source contacts to the minimum metal area
foreach {x y} [list [expr {$xm - 5.28}] $ym1 [expr {$xm + 5.28}] $ym1 [expr {$xm + 5.28}] $ym2] {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
}

# tie the inverter source and n-well rings to VDD, down the right side to the pull-down gates
rect metal1 [expr {$xa + 0.3}] [expr {$yp - 0.15}] [expr {$xb - 0.7}] [expr {$yp + 0.15}]
rect metal1 [expr {$xb + 0.7}] [expr {$yp - 0.15}] [expr {$xc - 0.7}] [expr {$yp + 0.15}]
rect metal1 [expr {$xc + 0.7}] [expr {$yp - 0.15}] [expr {$xd - 0.7}] [expr {$yp + 0.15}]
via via1 $xr $yp
rect metal2 [expr {$xr - 0.1}] -4.45 [expr {$xr + 0.1}] [expr {$yp + 0.2}]
rect metal2 [expr {$xm + 4.4}] -4.45 [expr {$xr + 0.1}] -4.15
rect metal2 [expr {$xm + 4.4}] [expr {$ym1 + 0.4}] [expr {$xm + 4.7}] -4.15
rect metal2 [expr {$xm - 0.15}] [expr {$ym2 + 0.3}] [expr {$xm + 0.15}] [expr {$ym1 - 0.3}]

# tie the inverter source and substrate rings to VSS, down to the pull-down pair
rect metal1 [expr {$xa + 0.3}] -0.15 [expr {$xb - 0.95}] 0.15
rect metal1 [expr {$xb + 0.95}] -0.15 [expr {$xc - 0.7}] 0.15
rect metal1 [expr {$xc + 0.7}] -0.15 [expr {$xd - 0.95}] 0.15
rect metal1 5.75 [expr {$ym1 + 0.74}] 6.25 0.15
rect metal1 5.75 [expr {$ym2 + 0.74}] 6.25 [expr {$ym1 - 0.74}]
rect metal1 [expr {$xm - 5.7}] [expr {$ym2 - 0.105}] [expr {$xm - 5.1}] [expr {$ym2 + 0.105}]

# place the test_n filter below the pull-down pair, the resistor over the capacitor
# Metal2 to Metal4 are taken below the inverter by the pull-downs, the TEST_EN and test_n
# buses and the top cell's VSS line on Metal4, so both nets come down on Metal5.
set rtf_x 1.0
set rtf_y -16.0
set rtf_pitch 1.3
set rtf_first [expr {$rtf_x - 1.5 * $rtf_pitch}]
set rtf_last [expr {$rtf_x + 1.5 * $rtf_pitch}]
set rtf_head [expr {$rtf_y + 4.99}]
set rtf_foot [expr {$rtf_y - 4.99}]
place xrtf rppd $rtf_x $rtf_y w 0.5 l 9.5 nx 4 bar 0 res_spacing 0.8 guard 0

# chain the four segments, feet, heads and feet in turn, both free heads on top
for {set i 0} {$i < 3} {incr i} {
    set x1 [expr {$rtf_first + $i * $rtf_pitch}]
    set y [expr {$i % 2 == 0 ? $rtf_foot : $rtf_head}]
    rect metal2 [expr {$x1 - 0.18}] [expr {$y - 0.15}] [expr {$x1 + $rtf_pitch + 0.18}] [expr {$y + 0.15}]
}

# take test_raw from the inverter's NMOS drain down to the first head
set x [expr {$xa - 0.85}]
via_stack $x $yn 2 5
rect metal5 [expr {$x - 0.15}] $rtf_head [expr {$x + 0.15}] $yn
rect metal5 [expr {$rtf_first - 0.2}] [expr {$rtf_head - 0.15}] [expr {$x + 0.15}] [expr {$rtf_head + 0.15}]
via_stack $rtf_first $rtf_head 2 5
rect metal2 [expr {$rtf_first - 0.2}] [expr {$rtf_head - 0.2}] [expr {$rtf_first + 0.2}] [expr {$rtf_head + 0.2}]

# take test_n from its lower bus down to the last head and on to TopMetal1
set xt 6.0
via_stack $xt -3.3 3 5
rect metal5 [expr {$xt - 0.2}] -13.5 [expr {$xt + 0.2}] -3.3
rect metal2 [expr {$rtf_last - 0.18}] [expr {$rtf_head - 0.15}] [expr {$xt + 0.2}] [expr {$rtf_head + 0.15}]
via_stack $xt $rtf_head 2 5
rect via5 [expr {$xt - 0.95}] -15.4 [expr {$xt + 0.95}] -13.5
rect metal5 [expr {$xt - 1.05}] -15.5 [expr {$xt + 1.05}] -13.4
rect metal6 [expr {$xt - 1.4}] -24.5 [expr {$xt + 1.4}] -13.05

# place the capacitor, test_n on its top plate, VSS on its bottom plate
set ctf_x 4.0
set ctf_y -28.0
place xctf cap_cmim $ctf_x $ctf_y w 8.2 l 8.2
set xv 9.5
rect metal5 [expr {$ctf_x + 4.5}] [expr {$ctf_y - 0.5}] [expr {$xv + 0.2}] [expr {$ctf_y + 0.5}]
via_stack $xv $ctf_y 1 5
rect metal1 [expr {$xv - 0.25}] [expr {$ctf_y - 0.25}] [expr {$xv + 0.25}] -8.35

# label the ports
label_pin det metal3 [expr {$xb - 0.255}] 3.55
label_pin irep metal3 [expr {$xc + 0.255}] 3.55
label_pin TEST metal3 [expr {$xe - 0.1}] 3.9
label_pin TEST_EN metal2 $xl 5.0
label_pin test_n metal3 [expr {$xe - 0.1}] -3.3
label_pin en metal2 $xd [expr {$yb + 0.1}]
label_pin en_n metal2 $xd 11.75
label_pin VDD metal2 $xr 3.0
label_pin VSS metal1 6.0 -2.0

# write the GDS into the current folder
select top cell
gds write test_switch
quit -noprompt
