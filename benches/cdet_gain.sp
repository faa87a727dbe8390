cdet_gain: charge gain against the detector's capacitance
.include $ROOT/circuits/maaqfe_channel.spice

* supplies
Vdd VDD 0 {vdd}
Vddd VDDD 0 {vddd}
* tester's own logic supply, kept off the channel's VDDD
Vtst VTST 0 {vddd}

* Detector pixel, return decoupled to VDD; its capacitance is stepped below, with the
* 10 pA of dark current at every step
Cdet det VDD 50p
Ileak 0 det 10p
Rsrc det in 50
* 90,000 e- = 14.42 fC in a 5 ns pulse at 20 us
Iq 0 det pulse(0 2.8837u 20u 1n 1n 4n 1)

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
* fall back on a 1.5 ms power-up when Newton and its stepping fail
optran 1 1 1 50n 1.5m 0
let run = 0
foreach cdet_pf 0 10 20 50 100 150 200
  let run = run + 1
  let capacitance = $cdet_pf * 1e-12
  alter Cdet = $&capacitance
  save shaped
  tran 10n 40u 0 50n
  meas tran baseline avg v(shaped) from=15u to=20u
  meas tran peak max v(shaped) from=20u to=30u
  meas tran peak_time max_at v(shaped) from=20u to=30u
  let gain = (peak - baseline) * 1000 / 14.4195
  let peaking_us = (peak_time - 20u) * 1e6
  let gain_{$cdet_pf}pf = gain
  echo "cdet_pf_{$&run} = $cdet_pf" >> cdet_gain.par
  echo "gain_mv_per_fc_{$&run} = $&gain" >> cdet_gain.par
  echo "peaking_us_{$&run} = $&peaking_us" >> cdet_gain.par
  print gain_{$cdet_pf}pf peaking_us
  setplot const
end
.endc
.end
