leakage: the shaped peak and baseline against the detector's dark current
.include $ROOT/circuits/maaqfe_channel.spice

* supplies
Vdd VDD 0 {vdd}
Vddd VDDD 0 {vddd}
* tester's own logic supply, kept off the channel's VDDD
Vtst VTST 0 {vddd}

* Detector pixel, return decoupled to VDD; its dark current is stepped below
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
* step the dark current in pA; 10 pA is the reference
set currents = ( 10 50 100 150 200 250 300 400 500 700 1000 )
let run = 0
let carried_pa = 0
let failed = 0
foreach leak_pa $currents
  let run = run + 1
  let amps = $leak_pa * 1e-12
  alter Ileak dc = $&amps
  save shaped
  tran 10n 40u 0 50n
  meas tran baseline avg v(shaped) from=15u to=20u
  meas tran peak max v(shaped) from=20u to=25u
  set baseline_now = "$&baseline"
  set peak_now = "$&peak"
  setplot const
  let height = $peak_now - $baseline_now
  if run = 1
    let reference = height
    let baseline_ref = $baseline_now
  end
  echo "leak_pa_{$&run} = $leak_pa" >> leakage.par
  echo "height_v_{$&run} = $&height" >> leakage.par
  echo "baseline_v_{$&run} = $baseline_now" >> leakage.par
  if abs(height / reference - 1) le 0.01
    if failed = 0
      let carried_pa = $leak_pa
      let baseline_carried = $baseline_now
    end
  else
    let failed = 1
  end
end

* the largest stepped current whose peak stays within 1% of the 10 pA peak, and the
* baseline's shift per nA from 10 pA to that current
let baseline_mv_per_na = (baseline_carried - baseline_ref) * 1000 / ((carried_pa - 10) * 1e-3)
print carried_pa baseline_mv_per_na
.endc
.end
