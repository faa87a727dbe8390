decay: the shaped peak against the scintillator's decay time
.include $ROOT/circuits/maaqfe_channel.spice

* supplies
Vdd VDD 0 {vdd}
Vddd VDDD 0 {vddd}
* tester's own logic supply, kept off the channel's VDDD
Vtst VTST 0 {vddd}

* Detector pixel, return decoupled to VDD, dark current into the pixel node. Each event
* rises in 1 ns at 20 us and decays with the scintillator's time constant; the current
* through Vq is integrated to give the charge delivered, on 5 ns steps at most so
* that the integral follows the 40 ns decay.
Cdet det VDD 50p
Ileak 0 det 10p
Rsrc det in 50
Iq 0 qnode exp(0 1u 20u 1n 20.005u 40n)
Vq qnode det 0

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
* 90,000 e- over the decay: the height that gives that charge for each time constant
let run = 0
foreach decay_ns 40 230 1000
  let run = run + 1
  let tau = $decay_ns * 1e-9
  let amplitude = 14.4195e-15 / (tau + 4e-9)
  alter @Iq[exp] = [ 0 $&amplitude 20u 1n 20.005u $&tau ]
  save shaped i(Vq)
  tran 10n 50u 0 5n
  meas tran baseline avg v(shaped) from=15u to=20u
  meas tran peak max v(shaped) from=20u to=35u
  meas tran charge integ i(Vq) from=19.9u to=50u
  let electrons = abs(charge) / 1.602177e-19
  let peak_mv_per_90ke = (peak - baseline) * 1000 * 90000 / electrons
  echo "decay_ns_{$&run} = $decay_ns" >> decay.par
  echo "electrons_{$&run} = $&electrons" >> decay.par
  echo "peak_mv_per_90ke_{$&run} = $&peak_mv_per_90ke" >> decay.par
  let peak_{$decay_ns}ns = peak_mv_per_90ke
  print peak_{$decay_ns}ns electrons
  setplot const
end
.endc
.end
