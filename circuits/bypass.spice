* Low-gain bypass

.subckt bypass RFIN out bypass_on VSS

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

* hold the middle at VSS while off
* The middle's 0.3 pF to VSS holds it at RF, and the 40 kohm channel feed holds it at DC, with the
* divider at VSS whenever bypass_on is low. The two off switches in series then isolate RFIN from
* out in high gain, and in power-down a strong signal at RFIN cannot rectify through the bypass
* toward out. A MOS shunt with its gate at VDD, tried first, saw more than 1.32 V at fast_cold.
* The 0.3 pF also cancels some of out's capacitive reactance at 5.25 GHz, which sets the
* low-gain match there.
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

* set the channel's DC level
* 78 and 20 kohm put the channel at a fifth of bypass_on, 0.24 V at 1.2 V, so an on switch
* keeps about 1 V of Vgs at 1.32 V. The divider draws 12 uA in low gain and nothing
* otherwise, when the channel sits at VSS.
xrtop bypass_on channel_bias VSS rppd w=0.5u l=150u b=0
xrbot channel_bias VSS VSS rppd w=0.5u l=38u b=0
* 40 kohm to each channel node, far above the RF impedances there
xrbi channel_bias inner_in VSS rppd w=0.5u l=77u b=0
xrbm channel_bias middle VSS rppd w=0.5u l=77u b=0
xrbo channel_bias inner_out VSS rppd w=0.5u l=77u b=0

.ends bypass
