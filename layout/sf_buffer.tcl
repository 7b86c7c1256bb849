# Output follower layout

load sf_buffer -silent
snap internal

source [file join [file dirname [info script]] place.tcl]

# paint a 0.2 um wide via at each x between y1 and y2
proc vias {layer xs y1 y2} {
    foreach x $xs {
        rect $layer [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    }
}

# list the strip centres x0, x0 + pitch, ... of a row of devices
proc strips {centres offset pitch count} {
    set xs {}
    foreach c $centres {
        for {set k 0} {$k < $count} {incr k} {
            lappend xs [expr {$c + $offset + $k * $pitch}]
        }
    }
    return $xs
}

# set the rows: mirror above the followers, coupling capacitors below, output capacitor on top
# hf and hm are half the finger widths. The follower's lower gate bar stays
# where the coupling capacitors' link meets it, and the rest moves up.
set hf 4.0
set hm 2.0
set hd 2.0
set yf [expr {-5.6 + $hf}]
set follower_top [expr {$yf + $hf + 1.05}]
set mirror_bottom [expr {$follower_top + 0.5}]
set ym [expr {$mirror_bottom + $hm + 1.05}]
set yd [expr {$ym + $hm - $hd}]
set ycc -23.0
set yc [expr {$ym + $hm + 51.0}]
set mirrors {-22.17 -7.39 7.39 22.17}
set followers {-20.28 -10.14 0.0 10.14 20.28}
set xd -31.19
set xr -31.0
set yr -22.87
set xcm -46.0
set ycm -2.0
set xs -33.6
set xe -57.0

# place the mirror row, its diode at the left end, level with the mirror's upper gate bar
place m4d sg13_lv_nmos $xd $yd w [expr {2 * $hd}] l 0.26 nf 1 guard 1 conn_gates 1
foreach x $mirrors name {m4a m4b m4c m4e} {
    place $name sg13_lv_nmos $x $ym w [expr {2 * $hm}] l 0.26 nf 10 guard 1 conn_gates 1
}

# place the power-down switch above the diode
set xo $xd
set yo 11.3
place m4off sg13_lv_nmos $xo $yo w 1 l 0.13 nf 1 guard 1

# place the five followers
foreach x $followers name {m3a m3b m3c m3d m3e} {
    place $name sg13_lv_nmos $x $yf w [expr {2 * $hf}] l 0.13 nf 4 guard 1 conn_gates 1
}

# place the capacitors and the gate bias resistor
place cout cap_cmim 0 $yc w 26.6 l 26.6 nx 3 ny 3
place cc cap_cmim 0 $ycc w 26 l 26 nx 2 ny 1
place cm4 cap_cmim $xcm $ycm w 20 l 20
place rg rppd $xr $yr w 0.5 l 38 bar 0

# pick up drains and sources on Metal3 straps, drains above the row centre and sources below
set mirror_drains [strips $mirrors -3.2 1.28 6]
set mirror_sources [strips $mirrors -2.56 1.28 5]
set follower_drains [strips $followers -1.02 1.02 3]
set follower_sources [strips $followers -0.51 1.02 2]
set mirror_high [expr {$ym + $hm - 0.3}]
set mirror_low [expr {$ym - $hm + 0.3}]
set follower_high [expr {$yf + $hf - 0.3}]
set follower_low [expr {$yf - $hf + 0.3}]
vias via2 $mirror_drains [expr {$ym + 0.19}] $mirror_high
vias via2 $mirror_sources $mirror_low [expr {$ym - 0.19}]
vias via2 $follower_drains [expr {$yf + 0.19}] $follower_high
vias via2 $follower_sources $follower_low [expr {$yf - 0.19}]
rect metal3 -28.82 [expr {$ym + 0.19}] 28.82 $mirror_high
rect metal3 [expr {$xd + 0.12}] $mirror_low 28.82 [expr {$ym - 0.19}]
rect metal3 -24.61 [expr {$yf + 0.19}] 24.61 $follower_high
rect metal3 -24.1 $follower_low 24.1 [expr {$yf - 0.19}]

# tie the diode drain to the gate line, its source down to the VSS strap
set gate_line [expr {$ym + $hm + 0.12}]
vias via2 [expr {$xd - 0.32}] [expr {$yd + 0.19}] [expr {$yd + $hd - 0.3}]
rect metal3 [expr {$xd - 0.52}] [expr {$yd + 0.09}] [expr {$xd - 0.12}] [expr {$gate_line + 0.3}]
vias via2 [expr {$xd - 0.32}] $gate_line [expr {$gate_line + 0.2}]
vias via2 [expr {$xd + 0.32}] [expr {$yd - $hd + 0.3}] [expr {$yd - 0.29}]
rect metal3 [expr {$xd + 0.12}] [expr {$ym - 0.5}] [expr {$xd + 0.52}] [expr {$yd - 0.19}]

# drop the switch drain onto the diode's drain riser, its source onto the VSS strap
# Both drops are on Metal3, because a Metal2 drop would pass 0.055 um from the
# switch's lower gate contact.
set xsd [expr {$xo - 0.255}]
set xss [expr {$xo + 0.255}]
vias via2 [list $xsd $xss] [expr {$yo - 0.1}] [expr {$yo + 0.1}]
rect metal3 [expr {$xsd - 0.1}] $gate_line [expr {$xsd + 0.1}] [expr {$yo + 0.15}]
rect metal3 [expr {$xss - 0.1}] [expr {$ym - 0.5}] [expr {$xss + 0.1}] [expr {$yo + 0.15}]

# grow the switch's lower gate contact to the minimum Metal2 area
rect metal2 [expr {$xo - 0.1}] [expr {$yo - 1.35}] [expr {$xo + 0.1}] [expr {$yo - 0.6}]

# run en_n from the switch gate to the left edge
set yen 13.0
rect metal2 [expr {$xo - 0.1}] [expr {$yo + 0.6}] [expr {$xo + 0.1}] [expr {$yen + 0.1}]
rect metal2 $xe [expr {$yen - 0.1}] [expr {$xo + 0.1}] [expr {$yen + 0.1}]

# double the straps on Metal4, src also on Metal5 over both rows
rect metal4 -28.82 [expr {$ym + 0.19}] 28.82 $mirror_high
vias via3 $mirror_sources [expr {$ym + 0.19}] $mirror_high
vias via4 $mirror_drains [expr {$ym + 0.19}] $mirror_high
rect metal4 $xe $mirror_low 28.82 [expr {$ym - 0.19}]
vias via3 $mirror_drains $mirror_low [expr {$ym - 0.19}]
rect metal4 $xe [expr {$yf + 0.19}] 24.46 $follower_high
vias via3 $follower_sources [expr {$yf + 0.19}] $follower_high
rect metal4 -24.1 $follower_low 24.1 [expr {$yf - 0.19}]
vias via3 $follower_drains $follower_low [expr {$yf - 0.19}]
vias via4 $follower_sources $follower_low [expr {$yf - 0.19}]

# join src to the output capacitor's bottom plates by one Metal5 sheet
rect metal5 -29.26 $follower_low 29.26 [expr {$yc - 42.3}]
rect metal5 -42.3 [expr {$yc - 42.9}] 42.3 [expr {$yc - 42.3}]

# join the follower gates and take them down to the coupling capacitors' bottom plates
set follower_gate [expr {$hf + 0.12}]
rect metal2 -26.1 [expr {$yf + $follower_gate}] 24.4 [expr {$yf + $follower_gate + 0.2}]
rect metal2 -26.1 [expr {$yf - $follower_gate - 0.2}] 24.4 [expr {$yf - $follower_gate}]
rect metal2 -26.1 [expr {$yf - $follower_gate - 0.2}] -25.9 [expr {$yf + $follower_gate + 0.2}]
rect metal2 -1.0 -8.4 1.0 -6.3
rect metal2 -0.4 -6.4 0.4 [expr {$yf - $follower_gate}]
vias via2 {-0.75 -0.25 0.25 0.75} -7.0 -6.4
rect metal3 -1.0 -8.4 1.0 -6.3
vias via3 {-0.75 -0.25 0.25 0.75} -8.2 -7.6
rect metal4 -1.0 -8.4 1.0 -6.4
vias via4 {-0.75 -0.25 0.25 0.75} -7.2 -6.6
rect metal5 -27.5 [expr {$ycc + 13.6}] 27.5 -6.5

# feed the gate from VDD through the bias resistor
set y [expr {$yr + 19.28}]
rect metal2 [expr {$xr - 0.18}] [expr {$y - 0.185}] -25.9 [expr {$y + 0.185}]
set y [expr {$yr - 19.28}]
rect metal2 [expr {$xr - 0.3}] [expr {$y - 2.05}] [expr {$xr + 0.3}] [expr {$y + 0.185}]
vias via2 $xr [expr {$y - 1.75}] [expr {$y - 1.35}]
rect metal3 [expr {$xr - 0.3}] [expr {$y - 2.05}] [expr {$xr + 0.3}] [expr {$y - 0.15}]
vias via3 $xr [expr {$y - 0.85}] [expr {$y - 0.45}]
rect metal4 [expr {$xr - 0.3}] [expr {$y - 1.05}] [expr {$xr + 0.3}] [expr {$yf + 0.81}]

# join the mirror gates and take ibias to the decoupling capacitor's top plate
rect metal2 $xs $gate_line 28.6 [expr {$gate_line + 0.2}]
rect metal2 $xs [expr {$ym - $hm - 0.32}] 28.6 [expr {$ym - $hm - 0.12}]
rect metal2 $xe $gate_line $xs [expr {$gate_line + 0.2}]
rect metal2 [expr {$xs - 0.1}] -2.75 [expr {$xs + 0.1}] [expr {$gate_line + 0.2}]
vias via2 $xs -2.7 -2.5
rect metal3 [expr {$xs - 0.3}] -3.45 [expr {$xs + 0.3}] -2.35
vias via3 $xs -3.3 -3.1
rect metal4 [expr {$xs - 0.3}] -3.45 [expr {$xs + 0.3}] -2.35
vias via4 $xs -2.7 -2.5
rect metal5 [expr {$xs - 0.3}] -3.2 [expr {$xs + 1.5}] -2.0
rect via5 [expr {$xs + 0.59}] -2.91 [expr {$xs + 1.21}] -2.29
rect metal6 -37.5 -3.6 [expr {$xs + 1.6}] -1.6

# tie the decoupling capacitor's bottom plate to VSS in its margin
vias via4 -35.7 $mirror_low [expr {$ym - 0.29}]

# tie every substrate ring to VSS, between the rows and in the middle of the mirror row
# Short bridges reach the rings, because a ring widened along a gate bar breaks the wide-metal spacing.
rect metal1 -29.5 [expr {$follower_top - 0.16}] 25.3 [expr {$mirror_bottom + 0.16}]
foreach x $followers {
    rect metal1 [expr {$x - 0.15}] [expr {$follower_top - 0.45}] [expr {$x + 0.15}] [expr {$follower_top - 0.16}]
}
foreach x $mirrors {
    rect metal1 [expr {$x - 0.15}] [expr {$mirror_bottom + 0.16}] [expr {$x + 0.15}] [expr {$mirror_bottom + 0.45}]
}
rect metal1 [expr {$xd + 0.75}] [expr {$ym + 1.0}] [expr {[lindex $mirrors 0] - 3.63}] [expr {$ym + 1.3}]
rect metal1 -30.2 -5.15 [expr {[lindex $followers 0] - 1.45}] -4.85
rect metal1 -0.5 [expr {$mirror_bottom + 0.16}] 0.5 [expr {$ym + 0.3}]
vias via1 0.0 [expr {$ym - 0.8}] [expr {$ym - 0.6}]
rect metal2 -0.15 [expr {$ym - 0.85}] 0.15 [expr {$ym - 0.2}]
vias via2 0.0 [expr {$ym - 0.45}] [expr {$ym - 0.25}]

# bring the coupling capacitors' top plates out to the out pin
foreach x {-13.9 13.9} {
    rect metal6 [expr {$x - 0.82}] [expr {$ycc - 14.44}] [expr {$x + 0.82}] [expr {$ycc - 12.8}]
}
rect metal6 -26.7 [expr {$ycc - 16.5}] 26.7 [expr {$ycc - 14.44}]

# bring the output capacitor's top plates out to the RFOUT pin
foreach x {-28.4 0.0 28.4} {
    rect metal6 [expr {$x - 0.82}] [expr {$yc + 42.6}] [expr {$x + 0.82}] [expr {$yc + 43.2}]
}
rect metal6 -42.3 [expr {$yc + 43.14}] 42.3 [expr {$yc + 45.5}]

# label the ports
label_pin out metal6 0.0 [expr {$ycc - 15.5}]
label_pin RFOUT metal6 0.0 [expr {$yc + 44.3}]
label_pin ibias metal2 [expr {$xe + 0.5}] [expr {$gate_line + 0.1}]
label_pin en_n metal2 [expr {$xe + 0.5}] $yen
label_pin VDD metal4 [expr {$xe + 0.5}] [expr {$yf + 0.5}]
label_pin VSS metal4 [expr {$xe + 0.5}] [expr {$ym - 0.5}]

# write the GDS into the current folder
select top cell
gds write sf_buffer
quit -noprompt
