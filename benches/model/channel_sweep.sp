model block run: channel over the linearity charges, and its output noise
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/maaqfe_channel.spice

* supplies
Vdd VDD 0 {vdd}
Vddd VDDD 0 {vddd}

* detector pixel, return decoupled to VDD, dark current into the pixel node
Cdet det VDD 50p
Ileak 0 det 10p
Rsrc det in 50
* 5 ns event at 10 us, amplitude set for each charge below
Iq 0 det dc 0 ac 1 pulse(0 1u 10u 1n 1n 4n 1)

Xch VDD VDDD 0 in shaped hit vth test_level inj_small inj_big maaqfe_channel
Cload shaped 0 1p

* tester side, idle
Vth vthsrc 0 {vdd-0.55}
Rth vthsrc vth 10k
Vtl tlsrc 0 0
Rtl tlsrc test_level 1k
Rsmall inj_small 0 1k
Rbig inj_big 0 1k

* start the operating-point search near the input's level, one V_SG below VDD, because
* the reset's picoampere currents leave Newton little to go on there
* hint R2's middle nodes too, which Newton otherwise leaves adrift
.nodeset v(in)={vdd-0.3} v(xch.out)={vdd-0.3} v(xch.xcsa.fold)={vdd-0.64} v(xch.xcsa.hiz)={vdd-0.39}
+ v(xch.xshaper.r2s1)={vdd-0.328} v(xch.xshaper.r2s2)={vdd-0.356} v(xch.xshaper.r2s3)={vdd-0.384} v(xch.xshaper.r2s4)={vdd-0.412} v(xch.xshaper.r2s5)={vdd-0.440} v(xch.xshaper.r2s6)={vdd-0.468} v(xch.xshaper.r2s7)={vdd-0.496} v(xch.xshaper.r2s8)={vdd-0.524} v(xch.xshaper.r2s9)={vdd-0.552}

.control
* fall back on a 1.5 ms power-up when Newton and its stepping fail (see benches/pulse.sp)
optran 1 1 1 50n 1.5m 0
set wr_singlescale
set wr_vecnames

* idle levels, which the capacitance run holds its ports at
op
echo "in_rest = $&v(in)" > channel_levels.par
echo "out_rest = $&v(xch.out)" >> channel_levels.par
echo "pz_rest = $&v(xch.pz)" >> channel_levels.par
echo "vg_rest = $&v(xch.xshaper.vg)" >> channel_levels.par

* CSA transimpedance, out against the input current, with the detector
ac dec 20 10k 10meg
let z_re = real(v(xch.out))
let z_im = imag(v(xch.out))
wrdata csa_ac.dat z_re z_im

* output noise with the detector and without it (the tester's case)
noise v(shaped) Iq dec 20 10 1g
setplot noise1
wrdata noise_spectrum.dat onoise_spectrum
setplot noise2
echo "noise_rms_detector = $&onoise_total" > channel_sweep.par
alter Cdet = 1e-18
noise v(shaped) Iq dec 20 10 1g
setplot noise4
echo "noise_rms_tester = $&onoise_total" >> channel_sweep.par
alter Cdet = 50p

* run each charge from the quiescent point
echo "t_event = 10e-6" >> channel_sweep.par
foreach charge 3000 6000 10000 20000 35000 50000 70000 90000
  let amplitude = $charge * 1.602177e-19 / 5e-9
  alter @Iq[pulse] = [ 0 $&amplitude 10u 1n 1n 4n 1 ]
  save shaped xch.out in
  tran 10n 25u 0 50n
  wrdata channel_{$charge}.dat v(shaped) v(xch.out)
  echo "charge_$charge = $charge" >> channel_sweep.par
end
.endc
.end
