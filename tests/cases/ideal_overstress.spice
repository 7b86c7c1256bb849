* Ideal circuit with every net of the overstress list

.param mid_v=1.0 gate_pd=1.0 gate_hg=3.0 drain_v=0.8 follower_gate_v=0 out_v=1.1

* M1's gate follows RFIN, three times harder in high gain, the rest sits at fixed levels
.subckt top RFIN EN gate VSS
bgate gate VSS v = (v(EN) > 0.6 ? {gate_hg} : {gate_pd})*v(RFIN)
vmid xcore_mid VSS {mid_v}
vdrain xdetector_drain VSS {drain_v}
rcas xcore_cas VSS 1meg
ren_n en_n VSS 1meg
rswitch_gate xcore_switch_gate VSS 1meg
ribias_core ibias_core VSS 1meg
vfollower xdetector_gate VSS {follower_gate_v}
rdrain_a xdetector_drain_a VSS 1meg
rdet det VSS 1meg
rtest_n test_n VSS 1meg
ribias_det ibias_det VSS 1meg
rirep irep VSS 1meg
rpass xswitch_pass VSS 1meg
rbypass_in xbypass_inner_in VSS 1meg
rbypass_middle xbypass_middle VSS 1meg
rbypass_out xbypass_inner_out VSS 1meg
rbypass_gate_in xbypass_gate_in VSS 1meg
rbypass_gate_out xbypass_gate_out VSS 1meg
.ends

.subckt dualband_lna RFIN RFOUT TEST TEST_EN EN LG VDD VSS
rin RFIN VSS 50
xtop RFIN EN gate VSS top
rsrc src VSS 1meg
vout out VSS {out_v}
rrfout RFOUT VSS 50
.ends

.options method=gear reltol=1e-4
