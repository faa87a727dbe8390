shaper_loop: gain-stage loop gain by a Tian probe in the R2 and C2 feedback
* The channel's leaves are wired as in maaqfe_channel, with the 50 pF detector, except
* that the probe sits between the gain stage's output ga and fb, the far end of R2 and C2.

* supplies
Vdd VDD 0 {vdd}
Vddd VDDD 0 {vddd}
* tester's own logic supply, kept off the channel's VDDD
Vtst VTST 0 {vddd}

Xbias VDD 0 ib_csa ib_shaper ib_disc ib_reset bias_ref
Xreset VDD 0 ib_reset vgf reset_bias
Xfilter VDD 0 ib_csa vbn bias_filter
Xcsa VDD 0 vbn vgf in out out pz plate_small plate_big vcasc vcasc csa_core
Xshaper VDD 0 ib_shaper pz shaped ga fb shaper
Xdisc VDD VDDD 0 ib_disc shaped vth hit disc
Xinject VDD VDDD 0 test_level inj_small inj_big plate_small plate_big inject
Cload shaped 0 1p
Cdet det VDD 50p
Ileak 0 det 10p
Rsrc det in 50
Vprobe fb ga dc 0 ac 0
Iprobe 0 fb dc 0 ac 0

* tester side, idle
* threshold above the baseline, inside the discriminator's input range
Vth vthsrc 0 {vdd-0.55}
Rth vthsrc vth 10k
Vtl tlsrc 0 0
Rtl tlsrc test_level 1k
Xbs inj_small 0 VTST 0 sg13g2_buf_1
Xbb inj_big 0 VTST 0 sg13g2_buf_1

* start the operating-point search near the input's level, one V_SG below VDD, because
* the reset's picoampere currents leave Newton little to go on there
* hint R2's middle nodes too, which Newton otherwise leaves adrift
.nodeset v(in)={vdd-0.3} v(out)={vdd-0.3} v(xcsa.fold)={vdd-0.64} v(xcsa.hiz)={vdd-0.39}
+ v(xshaper.r2s1)={vdd-0.328} v(xshaper.r2s2)={vdd-0.356} v(xshaper.r2s3)={vdd-0.384} v(xshaper.r2s4)={vdd-0.412} v(xshaper.r2s5)={vdd-0.440} v(xshaper.r2s6)={vdd-0.468} v(xshaper.r2s7)={vdd-0.496} v(xshaper.r2s8)={vdd-0.524} v(xshaper.r2s9)={vdd-0.552}

.control
* fall back on a 1.5 ms power-up when Newton and its stepping fail, as they do in a few
* percent of runs on the extracted core, because the reset's picoampere currents leave
* the operating point ill-conditioned. The channel settles within 1 ms of power-up.
optran 1 1 1 50n 1.5m 0
* Tian: a voltage injection, then a current injection, at the same break
alter Vprobe ac = 1
ac dec 40 10 1g
let a = i(Vprobe)
let b = v(fb)
alter Vprobe ac = 0
alter Iprobe ac = 1
ac dec 40 10 1g
let c = i(Vprobe)
let d = v(fb)
let t = -1/(1 - 1/(2*(ac1.a*d - ac1.b*c) + ac1.b + c))
set wr_singlescale
set wr_vecnames
let t_re = real(t)
let t_im = imag(t)
wrdata shaper_loop.dat t_re t_im
.endc
.end
