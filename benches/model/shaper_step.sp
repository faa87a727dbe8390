model block run: shaper current step
.include @HEADER@
.include @NETLIST@

* supplies and the shaper's bias
Vdd VDD 0 {vdd}
Xbias VDD 0 ib_csa ib_shaper ib_disc ib_reset bias_ref
Rcsa ib_csa 0 100k
Rdisc ib_disc 0 100k
Rreset ib_reset 0 100k

* draw 3 nA, 50 nA and 100 nA out of pz for 20 us each, 25 us apart; the steps
* move ga by about 10 mV, a sixth and a third of a volt, which sets the
* follower's gain near its idle level and across a full-scale pulse
Ismall pz 0 pulse(0 3n 5u 10n 10n 20u 1)
Imid pz 0 pulse(0 50n 30u 10n 10n 20u 1)
Ilarge pz 0 pulse(0 100n 55u 10n 10n 20u 1)
Xshaper VDD 0 ib_shaper pz shaped ga ga shaper
Cload shaped 0 1p

.control
set wr_singlescale
set wr_vecnames
save pz ga shaped xshaper.vg
tran 5n 80u 0 20n
wrdata shaper_step.dat v(pz) v(ga) v(shaped) v(xshaper.vg)
echo "t_small = 5e-6" > shaper_step.par
echo "t_step = 30e-6" >> shaper_step.par
echo "t_end = 50e-6" >> shaper_step.par
echo "i_step = 50e-9" >> shaper_step.par
echo "t_large = 55e-6" >> shaper_step.par
.endc
.end
