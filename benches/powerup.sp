powerup: time from a 10 us supply ramp until the channel answers a full-scale event
* Both supplies ramp from zero with no event pending. A 90,000-electron event then
* arrives every 200 us, and each one's shaped peak is compared with the settled peak.
* 14.4 fC every 200 us takes 72 pA, under 40% of I0 at ss, 0 C, so the train itself
* leaves the reset room to recover.
.include $ROOT/circuits/maaqfe_channel.spice

* ramp the supplies, 10 us
Vdd VDD 0 pwl(0 0 10u {vdd})
Vddd VDDD 0 pwl(0 0 10u {vddd})
* tester's own logic supply, kept off the channel's VDDD
Vtst VTST 0 pwl(0 0 10u {vddd})

* Detector pixel: 50 pF whose bias return is decoupled to VDD, because the CSA input is
* referred to VDD; 10 pA of dark current flows into the pixel node like the signal.
Cdet det VDD 50p
Ileak 0 det 10p
Rsrc det in 50
* 90,000 e- = 14.42 fC in a 5 ns pulse with 1 ns edges, from 50 us every 200 us
Iq 0 det pulse(0 2.8837u 50u 1n 1n 4n 200u)

Xch VDD VDDD 0 in shaped hit vth test_level inj_small inj_big maaqfe_channel
Cload shaped 0 1p

* tester side, logic idle, threshold at the supply
Rth vth VDD 10k
Vtl tlsrc 0 0
Rtl tlsrc test_level 1k
Xbs inj_small 0 VTST 0 sg13g2_buf_1
Xbb inj_big 0 VTST 0 sg13g2_buf_1

.control
echo "t_ramp = 10e-6" > powerup.par
echo "t_first = 50e-6" >> powerup.par
echo "period = 200e-6" >> powerup.par
echo "events = 15" >> powerup.par
save shaped
tran 20n 3.02m 0 200n uic
set wr_singlescale
set wr_vecnames
wrdata powerup.dat v(shaped)
.endc
.end
