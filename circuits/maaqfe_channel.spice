* maaqfe readout channel

.subckt maaqfe_channel VDD VDDD VSS in shaped hit vth test_level inj_small inj_big
Xbias VDD VSS ib_csa ib_shaper ib_disc ib_reset bias_ref
Xreset VDD VSS ib_reset vgf reset_bias
Xfilter VDD VSS ib_csa vbn bias_filter
Xcsa VDD VSS vbn vgf in out out pz plate_small plate_big vcasc vcasc csa_core
Xshaper VDD VSS ib_shaper pz shaped ga ga shaper
Xdisc VDD VDDD VSS ib_disc shaped vth hit disc
Xinject VDD VDDD VSS test_level inj_small inj_big plate_small plate_big inject
.ends maaqfe_channel
