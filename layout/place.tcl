# Placement helpers for the leaf scripts

# place a kit device with its bounding box centred on x y
proc place {name device x y args} {
    place_turned $name $device $x $y none {*}$args
}

# place a kit device turned first, "flip" upside down or "rotate" by 90 degrees
proc place_turned {name device x y turn args} {
    box 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args
    select cell $name
    if {$turn eq "flip"} {upsidedown}
    if {$turn eq "rotate"} {rotate 90}
    lassign [select bbox] x1 y1 x2 y2
    set dx [expr {$x - ($x1 + $x2) / 2.0}]
    set dy [expr {$y - ($y1 + $y2) / 2.0}]
    if {$dx > 0} {move e ${dx}um} elseif {$dx < 0} {move w [expr {-$dx}]um}
    if {$dy > 0} {move n ${dy}um} elseif {$dy < 0} {move s [expr {-$dy}]um}
    select clear
}

# paint one rectangle, corners in any order
proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# label a port at a point on a metal
proc label_pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# paint a via w wide and h high centred on x y
proc via {layer x y {h 0.2} {w 0.2}} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# stack small vias centred on x y from metal level low up to level high, with pads of the
# minimum metal area
proc via_stack {x y low high} {
    for {set level $low} {$level < $high} {incr level} {
        rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        if {$level > $low} {
            rect metal$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
    rect metal$high [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# stack vias from metal level low up to level high in one box, metals grown 0.06 um around
# the cuts
proc box_stack {x1 y1 x2 y2 low high} {
    for {set level $low} {$level < $high} {incr level} {
        set above [expr {$level + 1}]
        rect metal$level [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
        rect metal$above [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
        rect via$level $x1 $y1 $x2 $y2
    }
}
