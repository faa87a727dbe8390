supply_step: a 10 mV fall and rise of both supplies with the detector on the input
* The pixel's bias return is decoupled to VDD, like M1's source, so a supply step moves
* the whole input side together and puts no charge through Cf.
.include $ROOT/circuits/maaqfe_channel.spice

* supplies: 10 mV down at 20 us and back up at 60 us, 100 ns edges
Vdd VDD 0 pwl(0 {vdd} 20u {vdd} 20.1u {vdd-0.01} 60u {vdd-0.01} 60.1u {vdd})
Vddd VDDD 0 pwl(0 {vddd} 20u {vddd} 20.1u {vddd-0.01} 60u {vddd-0.01} 60.1u {vddd})
* tester's own logic supply, kept off the channel's VDDD
Vtst VTST 0 {vddd}

* detector pixel, return decoupled to VDD, dark current into the pixel node
Cdet det VDD 50p
Ileak 0 det 10p
Rsrc det in 50

Xch VDD VDDD 0 in shaped hit vth test_level inj_small inj_big maaqfe_channel
Cload shaped 0 1p

* tester: threshold DAC through 10k, test level at 0 V through 1k, logic held idle by kit buffers
Vth vthsrc 0 {vdd-0.55}
Rth vthsrc vth 10k
Vtl tlsrc 0 0
Rtl tlsrc test_level 1k
Xbs inj_small 0 VTST 0 sg13g2_buf_1
Xbb inj_big 0 VTST 0 sg13g2_buf_1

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
* threshold as a tester sets it: baseline plus 20,000 e- at the typical 3.333 uV/e-
* Pause at 5 us to set the threshold, because a second transient would need a second
* operating point, which Newton finds less often than the first
save shaped vddd hit
stop when time > 5u
tran 10n 100u 0 50n
meas tran baseline avg v(shaped) from=3u to=5u
meas tran vddd_level avg v(vddd) from=3u to=5u
let threshold = baseline + 0.06667
print baseline threshold vddd_level > supply_step.par
echo "t_fall = 20e-6" >> supply_step.par
echo "t_rise = 60e-6" >> supply_step.par
alter Vth dc = $&threshold
delete all
resume
set wr_singlescale
set wr_vecnames
wrdata supply_step.dat v(shaped) v(hit)
.endc
.end
