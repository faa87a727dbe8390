overload: recovery from a 900,000-electron event on the whole channel
* The overload arrives at 20 us, alone, and a normal event at 220 us gives the
* full-scale swings. A last run repeats the overload once for each probe, with one
* 90,000-electron probe after it at its own delay. The reset returns at most I0 (about
* 250 pA) on average, so a train of probes dense enough to resolve the recovery would
* hold the CSA down by itself.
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
* 900,000 e- = 144.2 fC in a 5 ns pulse with 1 ns edges, at 20 us
Iq 0 det pulse(0 28.837u 20u 1n 1n 4n 1)
* normal event, 90,000 e- at 220 us
Inormal 0 det pulse(0 2.8837u 220u 1n 1n 4n 1)
* probes, placed below
Iprobe 0 det pulse(0 0 1 1n 1n 4n 1)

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
echo "t_event = 20e-6" > overload.par

* Settle the channel with a short run before the two that are compared. At ss, 0 C and
* ff, 0 C the first operating point (from source stepping) is not quite the channel's
* rest, and the first run drifts by about 4 mV at shaped and at out, more than the
* bands below. The later operating points start from the settled state and agree.
alter @Iq[pulse] = [ 0 0 20u 1n 1n 4n 1 ]
alter @Inormal[pulse] = [ 0 0 220u 1n 1n 4n 1 ]
save shaped
tran 50n 20u 0 100n

* run the channel with no event, the reference for every level of the next run
save shaped xch.out
tran 10n 230u 0 50n
linearize shaped xch.out
let quiet_shaped = v(shaped)
let quiet_out = v(xch.out)
set quiet = $curplot

* run the overload alone at 20 us, then the normal event at 220 us
alter @Iq[pulse] = [ 0 28.837u 20u 1n 1n 4n 1 ]
alter @Inormal[pulse] = [ 0 2.8837u 220u 1n 1n 4n 1 ]
save shaped xch.out
tran 10n 230u 0 50n
linearize shaped xch.out
let shaped_change = v(shaped) - {$quiet}.quiet_shaped
let out_change = v(xch.out) - {$quiet}.quiet_out
wrdata overload.dat v(shaped) v(xch.out) shaped_change out_change

* measure the normal event's swings
meas tran normal_top max shaped_change from=220u to=225u
meas tran out_dip min out_change from=220u to=225u
let normal_peak_mv = normal_top * 1e3
let out_swing_mv = -out_dip * 1e3
print normal_peak_mv out_swing_mv
print normal_peak_mv out_swing_mv >> overload.par
let out_band = out_swing_mv * 1e-5
set full_scale_mv = "$&normal_peak_mv"
set out_band = "$&out_band"

* check that both runs start from the same operating point
let start_offset = abs(out_change[0])
if start_offset > $out_band / 10
  echo "overload: the two runs start from operating points $&start_offset V apart at out"
end

* find the last exit from each band before the normal event, 1% of out's swing and
* 3 mV at shaped, and check that both are inside it at 215 us
let out_offset = abs(out_change)
let shaped_offset = abs(shaped_change)
meas tran out_back when out_offset=$out_band cross=last to=215u
meas tran shaped_back when shaped_offset=3m cross=last to=215u
meas tran out_left find out_offset at=215u
meas tran shaped_left find shaped_offset at=215u
set offset_end = 215e-6
if out_left < $out_band & start_offset <= $out_band / 10
  let csa_recovery_us = (out_back - 20e-6) * 1e6
  print csa_recovery_us
  print csa_recovery_us >> overload.par
  set offset_end = "$&out_back"
else
  echo "overload: out is still outside its band 195 us after the overload"
end

* Take the largest offset of shaped from the time it first falls back through its idle
* level, past the overload's own pulse, until out is back in its band. The pulse is
* passed where it falls through half the normal peak.
let half_peak = normal_top / 2
meas tran shaped_falls when shaped_change=$&half_peak fall=1 from=20u
set shaped_falls = "$&shaped_falls"
meas tran shaped_returns when shaped_change=0 fall=1 from=$shaped_falls
set shaped_returns = "$&shaped_returns"
meas tran shaped_low min shaped_change from=$shaped_returns to=$offset_end
meas tran shaped_high max shaped_change from=$shaped_returns to=$offset_end
if -shaped_low > shaped_high
  let shaped_offset_mv = shaped_low * 1e3
else
  let shaped_offset_mv = shaped_high * 1e3
end
print shaped_offset_mv
print shaped_offset_mv >> overload.par

if shaped_left < 3e-3 & start_offset <= $out_band / 10
  let baseline_recovery_us = (shaped_back - 20e-6) * 1e6
  print baseline_recovery_us
  print baseline_recovery_us >> overload.par

  * Place the probes at 6 to 16 twelfths of the baseline recovery. The probes recover
  * about a peaking time before the baseline does, so a twelfth of it is about 10% of
  * their answer. The overload repeats every eight baseline recoveries, with one probe
  * after each, and the probe's own period is a step longer, so that each probe comes
  * a step later. At tt the probes read the same within 0.01% with the overload every
  * 66 and every 82 us, and 62 us is eight baseline recoveries.
  let probe_step = (shaped_back - 20e-6) / 12
  let cycle = 8 * (shaped_back - 20e-6)
  let probe_step_us = probe_step * 1e6
  let cycle_us = cycle * 1e6
  print probe_step_us cycle_us
  print probe_step_us cycle_us >> overload.par
  let first_probe = 20e-6 + 6 * probe_step
  let probe_period = cycle + probe_step
  let stop = first_probe + 10 * probe_period + 3e-6
  set probe_step = "$&probe_step"
  set cycle = "$&cycle"
  set first_probe = "$&first_probe"
  set probe_period = "$&probe_period"
  set stop = "$&stop"

  * run the overloads with their probes
  alter @Iq[pulse] = [ 0 28.837u 20u 1n 1n 4n $cycle ]
  alter @Inormal[pulse] = [ 0 0 220u 1n 1n 4n 1 ]
  alter @Iprobe[pulse] = [ 0 2.8837u $first_probe 1n 1n 4n $probe_period ]
  save shaped
  tran 10n $stop 0 50n

  * Read each probe's peak against the level over the 2 us before its own overload, as
  * a discriminator or an ADC with a fixed baseline would. The windows are cut out by
  * masking, since shaped stays positive.
  set probe_errors = ( )
  foreach twelfths 6 7 8 9 10 11 12 13 14 15 16
    let overload_at = 20e-6 + ($twelfths - 6) * $cycle
    let before = (time ge (overload_at - 2e-6)) * (time lt overload_at)
    let level = mean(v(shaped) * before) / mean(before)
    let start = $first_probe + ($twelfths - 6) * $probe_period
    let window = v(shaped) * (time ge start) * (time le (start + 3e-6))
    let probe_error = (vecmax(window) - level) * 1e3 / $full_scale_mv * 100 - 100
    let delay_us = $twelfths * $probe_step * 1e6
    set probe_errors = ( $probe_errors $&probe_error )
    echo "probe_delay_us_{$twelfths} = $&delay_us" >> overload.par
    echo "probe_error_pct_{$twelfths} = $&probe_error" >> overload.par
  end

  * take the first probe from which every later one lies within 1% of the normal peak
  let index = 0
  let first = -1
  foreach error $probe_errors
    if abs($error) > 1
      let first = -1
    else
      if first < 0
        let first = index
      end
    end
    let index = index + 1
  end
  if first > 0 & first < index - 2
    let probe_recovery_us = (first + 6) * $probe_step * 1e6
    print probe_recovery_us
    print probe_recovery_us >> overload.par
  else
    echo "overload: the probes do not bracket the recovery (errors in %: $probe_errors)"
  end
else
  echo "overload: shaped is not back in its band 195 us after the overload, so no probe ran"
end
.endc
.end
