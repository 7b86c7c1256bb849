* Low-gain bypass

.subckt bypass RFIN out bypass_on bypass_off VSS

* block DC on the RFIN side
* 5.4 pF, -j12 ohm at 2.45 GHz, so the series caps leave a little of the bypass's reactance
* to cancel the input network's j114 ohm
* The 3600 um2 is drawn as six 24 by 25 um plates instead of four 30 um squares. Two groups
* of 30 um squares need 123.6 um side by side with the 0.6 um MIM spacing and Metal5
* enclosure, and the cell has 120 um below the core.
xca1 RFIN inner_in cap_cmim w=24u l=25u
xca2 RFIN inner_in cap_cmim w=24u l=25u
xca3 RFIN inner_in cap_cmim w=24u l=25u
xca4 RFIN inner_in cap_cmim w=24u l=25u
xca5 RFIN inner_in cap_cmim w=24u l=25u
xca6 RFIN inner_in cap_cmim w=24u l=25u

* switch the RFIN side
* 60 um, about 16 ohm at tt with the gate 0.8 to 1.1 V above the channel
xs1 inner_in gate_in middle VSS sg13_lv_nmos w=60u l=0.13u ng=6

* shunt the middle to the channel's level while off
* With the middle held, the off series switches isolate RFIN from out in high gain, and in
* power-down a strong signal at RFIN cannot rectify through the bypass toward out. The shunt
* returns to channel_bias and not to VSS, because with its gate near VDD and its drain at VSS
* the middle's swing alone put it past 1.32 V at fast_cold.
xsh middle gate_shunt channel_bias VSS sg13_lv_nmos w=10u l=0.13u ng=2
* 0.3 pF, cancels some of out's capacitive reactance at 5.25 GHz, which sets the low-gain
* match there
xcm middle VSS cap_cmim w=14.1u l=14.1u

* switch the out side
xs2 middle gate_out inner_out VSS sg13_lv_nmos w=60u l=0.13u ng=6

* block DC on the out side
* out sits near VDD, the channel near 0.24 V
* six 24 by 25 um plates, as on the RFIN side
xcb1 inner_out out cap_cmim w=24u l=25u
xcb2 inner_out out cap_cmim w=24u l=25u
xcb3 inner_out out cap_cmim w=24u l=25u
xcb4 inner_out out cap_cmim w=24u l=25u
xcb5 inner_out out cap_cmim w=24u l=25u
xcb6 inner_out out cap_cmim w=24u l=25u

* feed each gate through 50 kohm
* The gates ride their channel at RF, so an on switch keeps its DC Vgs with 0 dBm at RFIN
* and an off switch sees only part of the swing. 50 kohm into about 0.1 pF settles in 5 ns.
xrgi bypass_on gate_in VSS rppd w=0.5u l=96u b=0
xrgo bypass_on gate_out VSS rppd w=0.5u l=96u b=0
xrgs bypass_off gate_shunt VSS rppd w=0.5u l=96u b=0

* hold the channel near a quarter of VDD in every mode
* Four long NMOS diodes in series draw 1 to 130 nA over the corners and put channel_bias at
* 0.22 to 0.28 V, so an on switch keeps about 1 V of Vgs at 1.32 V and an off switch's
* channel sits above VSS by more than the negative swing its gate lets through. The stack hangs
* from whichever of bypass_on and bypass_off is high, so it needs no supply pin of its own.
xstack_on bypass_on bypass_on stack_upper VSS sg13_lv_nmos w=0.3u l=10u ng=1
xstack_off bypass_off bypass_off stack_upper VSS sg13_lv_nmos w=0.3u l=10u ng=1
xstack2 stack_upper stack_upper stack_lower VSS sg13_lv_nmos w=0.3u l=10u ng=1
xstack3 stack_lower stack_lower channel_bias VSS sg13_lv_nmos w=0.3u l=10u ng=1
xstack4 channel_bias channel_bias VSS VSS sg13_lv_nmos w=0.3u l=10u ng=1
* 1.8 pF, the shunt's AC ground, as two 24 by 25 um plates
xch1 channel_bias VSS cap_cmim w=24u l=25u
xch2 channel_bias VSS cap_cmim w=24u l=25u
* 40 kohm to each channel node, far above the RF impedances there
xrbi channel_bias inner_in VSS rppd w=0.5u l=77u b=0
xrbm channel_bias middle VSS rppd w=0.5u l=77u b=0
xrbo channel_bias inner_out VSS rppd w=0.5u l=77u b=0

.ends bypass
