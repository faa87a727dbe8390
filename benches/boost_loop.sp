boost_loop: cascode boost loop gain by a Tian probe between csa_core's boost and casc
* The channel's leaves are wired as in maaqfe_channel, except that the probe sits
* between boost (the boost amplifier's output) and casc (M3's gate). Two copies run
* side by side: one with the 50 pF detector, one with nothing on the input.

* supplies
Vdd VDD 0 {vdd}
Vddd VDDD 0 {vddd}
* tester's own logic supply, kept off the channel's VDDD
Vtst VTST 0 {vddd}

* with the detector
Xbias1 VDD 0 ib_csa1 ib_shaper1 ib_disc1 ib_reset1 bias_ref
Xreset1 VDD 0 ib_reset1 vgf1 reset_bias
Xfilter1 VDD 0 ib_csa1 vbn1 bias_filter
Xcsa1 VDD 0 vbn1 vgf1 in1 out1 out1 pz1 plate_small1 plate_big1 boost1 casc1 csa_core
Xshaper1 VDD 0 ib_shaper1 pz1 shaped1 ga1 ga1 shaper
Xdisc1 VDD VDDD 0 ib_disc1 shaped1 vth hit1 disc
Xinject1 VDD VDDD 0 test_level inj_small inj_big plate_small1 plate_big1 inject
Cload1 shaped1 0 1p
Cdet det1 VDD 50p
Ileak 0 det1 10p
Rsrc det1 in1 50
Vprobe1 casc1 boost1 dc 0 ac 0
Iprobe1 0 casc1 dc 0 ac 0

* without it
Xbias2 VDD 0 ib_csa2 ib_shaper2 ib_disc2 ib_reset2 bias_ref
Xreset2 VDD 0 ib_reset2 vgf2 reset_bias
Xfilter2 VDD 0 ib_csa2 vbn2 bias_filter
Xcsa2 VDD 0 vbn2 vgf2 in2 out2 out2 pz2 plate_small2 plate_big2 boost2 casc2 csa_core
Xshaper2 VDD 0 ib_shaper2 pz2 shaped2 ga2 ga2 shaper
Xdisc2 VDD VDDD 0 ib_disc2 shaped2 vth hit2 disc
Xinject2 VDD VDDD 0 test_level inj_small inj_big plate_small2 plate_big2 inject
Cload2 shaped2 0 1p
Vprobe2 casc2 boost2 dc 0 ac 0
Iprobe2 0 casc2 dc 0 ac 0

* tester side, idle
Vth vth 0 1.0
Vtl tlsrc 0 0
Rtl tlsrc test_level 1k
Xbs inj_small 0 VTST 0 sg13g2_buf_1
Xbb inj_big 0 VTST 0 sg13g2_buf_1

* start the operating-point search near the input's level, one V_SG below VDD, because
* the reset's picoampere currents leave Newton little to go on there
.nodeset v(in1)={vdd-0.3} v(in2)={vdd-0.3} v(out1)={vdd-0.3} v(out2)={vdd-0.3}
+ v(xcsa1.fold)={vdd-0.64} v(xcsa2.fold)={vdd-0.64} v(xcsa1.hiz)={vdd-0.39} v(xcsa2.hiz)={vdd-0.39}

.control
* Tian: a voltage injection, then a current injection, at the same break
alter Vprobe1 ac = 1
alter Vprobe2 ac = 1
ac dec 40 10 1g
let a1 = i(Vprobe1)
let b1 = v(casc1)
let a2 = i(Vprobe2)
let b2 = v(casc2)
alter Vprobe1 ac = 0
alter Vprobe2 ac = 0
alter Iprobe1 ac = 1
alter Iprobe2 ac = 1
ac dec 40 10 1g
let c1 = i(Vprobe1)
let d1 = v(casc1)
let c2 = i(Vprobe2)
let d2 = v(casc2)
let t1 = -1/(1 - 1/(2*(ac1.a1*d1 - ac1.b1*c1) + ac1.b1 + c1))
let t2 = -1/(1 - 1/(2*(ac1.a2*d2 - ac1.b2*c2) + ac1.b2 + c2))
set wr_singlescale
set wr_vecnames
let t_re = real(t1)
let t_im = imag(t1)
wrdata boost_detector.dat t_re t_im
let t_re = real(t2)
let t_im = imag(t2)
wrdata boost_no_detector.dat t_re t_im
.endc
.end
