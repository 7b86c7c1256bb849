* Ideal square-law detector on a capacitive input

.param input_c=1p detector_gain=10 idle_level=0.25 smooth_c=1p low_gain_power=1

.subckt dualband_lna RFIN RFOUT TEST TEST_EN EN LG VDD VSS
rin RFIN VSS 100
cin RFIN VSS {input_c}
rout RFOUT VSS 50

* square the input and smooth it over 10 ns, or smooth_c times 10 kohm, with the power
* scaled by low_gain_power while LG is high
bsquare square VSS v = {detector_gain}*(v(LG) > 0.6 ? {low_gain_power} : 1)*v(RFIN)^2
rsmooth square smooth 10k
csmooth smooth VSS {smooth_c}

* drive TEST from the idle level
vidle idle VSS {idle_level}
etest TEST idle smooth VSS 1
.ends

* Tighten the step control, because at the bench's 10 ps step the input
* pole reads a 5.25 GHz tone about 4 % low.
.options method=gear reltol=1e-4 trtol=0.1
