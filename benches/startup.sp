startup: bias reference after 10 us and 1 ms supply ramps
.include $ROOT/circuits/bias_ref.spice
.include $ROOT/circuits/reset_bias.spice

* ramp the supplies, 10 us
VDDF vdd_fast 0 pwl(0 0 10u {vdd})
VDDDF vddd_fast 0 pwl(0 0 10u {vddd})

* load the outputs, 10 us set-up
* VAF is the ammeter on ib_csa; the other outputs feed the receiving blocks' diodes
XBIASF vdd_fast 0 csa_fast shaper_fast disc_fast reset_fast bias_ref
VAF csa_fast csa_diode_fast 0
XDCSAF csa_diode_fast csa_diode_fast 0 0 sg13_lv_nmos w=2u l=4u ng=1
XDSHAPERF shaper_fast shaper_fast 0 0 sg13_lv_nmos w=2u l=4u ng=1
XDDISCF disc_fast disc_fast 0 0 sg13_lv_nmos w=2u l=4u ng=1
XRESETF vdd_fast 0 reset_fast vgf_fast reset_bias

* ramp the supplies, 1 ms
VDDS vdd_slow 0 pwl(0 0 1m {vdd})
VDDDS vddd_slow 0 pwl(0 0 1m {vddd})

* load the outputs, 1 ms set-up
XBIASS vdd_slow 0 csa_slow shaper_slow disc_slow reset_slow bias_ref
VAS csa_slow csa_diode_slow 0
XDCSAS csa_diode_slow csa_diode_slow 0 0 sg13_lv_nmos w=2u l=4u ng=1
XDSHAPERS shaper_slow shaper_slow 0 0 sg13_lv_nmos w=2u l=4u ng=1
XDDISCS disc_slow disc_slow 0 0 sg13_lv_nmos w=2u l=4u ng=1
XRESETS vdd_slow 0 reset_slow vgf_slow reset_bias

* run both set-ups at once
* gear integration, because trapezoidal steps stall on ngate while the core wakes
.option method=gear reltol=1e-4
.save i(VAF) i(VAS) v(vgf_slow)
.tran 0.1u 1.06m 0 0.5u

* measure 50 us after each ramp ends
.meas tran fast_current find i(VAF) at=60u
.meas tran slow_current find i(VAS) at=1.05m
.meas tran bias_ua param='min(fast_current, slow_current) * 1e6'
.meas tran vgf_v find v(vgf_slow) at=1.05m

.end
