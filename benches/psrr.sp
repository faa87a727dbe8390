psrr: supply rejection from VDD to shaped, and a 10 mV step of both supplies
.include $ROOT/circuits/maaqfe_channel.spice

* supplies: an AC unit on VDD, and a 10 mV rise of both at 20 us with a 100 ns edge
Vdd VDD 0 dc {vdd} ac 1 pwl(0 {vdd} 20u {vdd} 20.1u {vdd+0.01})
Vddd VDDD 0 pwl(0 {vddd} 20u {vddd} 20.1u {vddd+0.01})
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
* fall back on a 1.5 ms power-up when Newton and its stepping fail
optran 1 1 1 50n 1.5m 0
* gain from VDD to shaped, 100 Hz to 100 MHz
save shaped
ac dec 20 100 100meg
let gain_db = db(v(shaped))
meas ac peak_gain_db max gain_db
meas ac peak_frequency when gain_db=peak_gain_db
meas ac gain_1khz_db find gain_db at=1k
meas ac gain_100khz_db find gain_db at=100k
meas ac gain_1mhz_db find gain_db at=1meg
let peak_frequency_khz = peak_frequency / 1000
print peak_gain_db peak_frequency_khz gain_1khz_db gain_100khz_db gain_1mhz_db
set wr_singlescale
set wr_vecnames
wrdata psrr_ac.dat gain_db

* a 10 mV rise of both supplies
setplot const
save shaped
tran 10n 80u 0 50n
meas tran baseline avg v(shaped) from=15u to=20u
meas tran highest max v(shaped) from=20u to=80u
meas tran lowest min v(shaped) from=20u to=80u
let step_rise_mv = (highest - baseline) * 1000
let step_fall_mv = (baseline - lowest) * 1000
print step_rise_mv step_fall_mv
wrdata psrr_step.dat v(shaped)
.endc
.end
