offsets: CSA input level, Mpz bias, shaped baseline and discriminator trip points in use
* The channel sits idle with the 50 pF detector, and its levels are read from a
* transient. A second discriminator, fed by a bias_ref of its own and loaded like
* the channel's, is swept slowly across the threshold that the tester would set:
* the measured baseline plus 20,000 electrons at the typical 3.333 uV each.
.include $ROOT/circuits/maaqfe_channel.spice

* supplies
Vdd VDD 0 {vdd}
Vddd VDDD 0 {vddd}
* tester's own logic supply, kept off the channel's VDDD
Vtst VTST 0 {vddd}

* detector pixel, return decoupled to VDD, dark current into the pixel node
Cdet det VDD 50p
Ileak 0 det 10p
Rsrc det in 50

Xch VDD VDDD 0 in shaped hit vth test_level inj_small inj_big maaqfe_channel
Cload shaped 0 1p

* tester side, logic idle
Vth vthsrc 0 {vdd-0.55}
Rth vthsrc vth 10k
Vtl tlsrc 0 0
Rtl tlsrc test_level 1k
Xbs inj_small 0 VTST 0 sg13g2_buf_1
Xbb inj_big 0 VTST 0 sg13g2_buf_1

* discriminator under test, its threshold and a 60 mV triangle on its input
* 1 mV/us up and down. Each trip point read on the ramp includes the
* discriminator's delay at small overdrive, so the hysteresis read here is a
* 1 mV/us figure and grows with the ramp rate; a slower input sees less.
Xbias2 VDD 0 ib_csa2 ib_shaper2 ib_disc2 ib_reset2 bias_ref
Xdisc2 VDD VDDD 0 ib_disc2 inp2 inn2 hit2 disc
Xload2 hit_load2 hit2 VDDD 0 sg13g2_inv_1
Vlevel level 0 0.5
Rinn level inn2 10k
Vramp ramp level pwl(0 -30m 10u -30m 70u 30m 130u -30m)
Rinp ramp inp2 10k

* start the operating-point search near the input's level, one V_SG below VDD, because
* the reset's picoampere currents leave Newton little to go on there
* hint R2's middle nodes too, which Newton otherwise leaves adrift
.nodeset v(in)={vdd-0.3} v(xch.out)={vdd-0.3} v(xch.xcsa.fold)={vdd-0.64} v(xch.xcsa.hiz)={vdd-0.39}
+ v(xch.xshaper.r2s1)={vdd-0.328} v(xch.xshaper.r2s2)={vdd-0.356} v(xch.xshaper.r2s3)={vdd-0.384} v(xch.xshaper.r2s4)={vdd-0.412} v(xch.xshaper.r2s5)={vdd-0.440} v(xch.xshaper.r2s6)={vdd-0.468} v(xch.xshaper.r2s7)={vdd-0.496} v(xch.xshaper.r2s8)={vdd-0.524} v(xch.xshaper.r2s9)={vdd-0.552}

.control
* fall back on a 1.5 ms power-up when Newton and its stepping fail, as they do in a few
* percent of runs on the extracted core, because the reset's picoampere currents leave
* the operating point ill-conditioned. The channel settles within 1 ms of power-up.
optran 1 1 1 50n 1.5m 0
* read the idle channel
save shaped in xch.xshaper.vg xch.xreset.in_copy vddd
tran 50n 5u 0 100n
meas tran baseline_v avg v(shaped) from=3u to=5u
meas tran input_v avg v(in) from=3u to=5u
meas tran virtual_ground_v avg v(xch.xshaper.vg) from=3u to=5u
meas tran replica_v avg v(xch.xreset.in_copy) from=3u to=5u
meas tran vddd_level avg v(vddd) from=3u to=5u
let input_to_virtual_ground_mv = (input_v - virtual_ground_v) * 1000
let input_to_replica_mv = (input_v - replica_v) * 1000
let threshold_v = baseline_v + 20000 * 3.333u
let half = vddd_level / 2
set half_vddd = $&half
print baseline_v input_v input_to_virtual_ground_mv input_to_replica_mv threshold_v

* sweep the discriminator around that threshold
alter Vlevel dc = $&threshold_v
save inp2 inn2 hit2
tran 20n 130u 0 50n
meas tran rise_at find v(inp2) when v(hit2)=$half_vddd rise=1 from=10u to=70u
meas tran fall_at find v(inp2) when v(hit2)=$half_vddd fall=1 from=70u to=130u
meas tran inn_at avg v(inn2) from=10u to=130u
let disc_hysteresis_mv = (rise_at - fall_at) * 1000
let disc_offset_mv = ((rise_at + fall_at) / 2 - inn_at) * 1000
print disc_hysteresis_mv disc_offset_mv
.endc
.end
