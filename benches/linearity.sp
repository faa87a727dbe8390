linearity: shaped peak over 3,000 to 90,000 electrons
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
* 5 ns event at 10 us, amplitude set for each charge below
Iq 0 det pulse(0 1u 10u 1n 1n 4n 1)

Xch VDD VDDD 0 in shaped hit vth test_level inj_small inj_big maaqfe_channel
Cload shaped 0 1p

* tester side, idle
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
set wr_singlescale
set wr_vecnames
echo "t_event = 10e-6" > linearity.par
let run = 0
* run each charge from the quiescent point; 5 ns pulse, 1 ns edges
foreach charge 3000 6000 10000 20000 35000 50000 70000 90000
  let run = run + 1
  let amplitude = $charge * 1.602177e-19 / 5e-9
  alter @Iq[pulse] = [ 0 $&amplitude 10u 1n 1n 4n 1 ]
  save shaped
  tran 10n 25u 0 50n
  set tag = "$&run"
  wrdata linearity_{$tag}.dat v(shaped)
  echo "charge_{$tag} = $charge" >> linearity.par
end
echo "runs = $&run" >> linearity.par
.endc
.end
