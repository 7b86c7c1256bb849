* Supply through the bond wire estimate
vsup supply 0 {vdd}
rsup supply vdd_wire 0.5
lsup vdd_wire VDD 0.5n
