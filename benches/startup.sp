startup: bias reference after 10 us and 1 ms supply ramps, whole channel as its load
* The channel's leaves are wired as in maaqfe_channel, twice, with an ammeter on the
* reference current that feeds the CSA. The supplies ramp from zero, so nothing starts
* from an operating point.

* ramp the supplies, 10 us
VDDF vdd_fast 0 pwl(0 0 10u {vdd})
VDDDF vddd_fast 0 pwl(0 0 10u {vddd})
Xbias1 vdd_fast 0 ib_csa1 ib_shaper1 ib_disc1 ib_reset1 bias_ref
VAF ib_csa1 ib_load1 0
Xreset1 vdd_fast 0 ib_reset1 vgf1 reset_bias
Xfilter1 vdd_fast 0 ib_load1 vbn1 bias_filter
Xcsa1 vdd_fast 0 vbn1 vgf1 in1 out1 out1 pz1 plate_small1 plate_big1 vcasc1 vcasc1 csa_core
Xshaper1 vdd_fast 0 ib_shaper1 pz1 shaped1 ga1 ga1 shaper
Xdisc1 vdd_fast vddd_fast 0 ib_disc1 shaped1 vth1 hit1 disc
Xinject1 vdd_fast vddd_fast 0 tl1 inj1 inj1 plate_small1 plate_big1 inject
Cload1 shaped1 0 1p
Cdet1 det1 vdd_fast 50p
Ileak1 0 det1 10p
Rsrc1 det1 in1 50
Rth1 vth1 vdd_fast 100k
Rtl1 tl1 0 1k
Rinj1 inj1 0 1k

* ramp the supplies, 1 ms
VDDS vdd_slow 0 pwl(0 0 1m {vdd})
VDDDS vddd_slow 0 pwl(0 0 1m {vddd})
Xbias2 vdd_slow 0 ib_csa2 ib_shaper2 ib_disc2 ib_reset2 bias_ref
VAS ib_csa2 ib_load2 0
Xreset2 vdd_slow 0 ib_reset2 vgf2 reset_bias
Xfilter2 vdd_slow 0 ib_load2 vbn2 bias_filter
Xcsa2 vdd_slow 0 vbn2 vgf2 in2 out2 out2 pz2 plate_small2 plate_big2 vcasc2 vcasc2 csa_core
Xshaper2 vdd_slow 0 ib_shaper2 pz2 shaped2 ga2 ga2 shaper
Xdisc2 vdd_slow vddd_slow 0 ib_disc2 shaped2 vth2 hit2 disc
Xinject2 vdd_slow vddd_slow 0 tl2 inj2 inj2 plate_small2 plate_big2 inject
Cload2 shaped2 0 1p
Cdet2 det2 vdd_slow 50p
Ileak2 0 det2 10p
Rsrc2 det2 in2 50
Rth2 vth2 vdd_slow 100k
Rtl2 tl2 0 1k
Rinj2 inj2 0 1k

.save i(VAF) i(VAS) v(vgf2)
.tran 0.1u 1.06m 0 0.5u uic

* measure 50 us after each ramp ends
.meas tran fast_current find i(VAF) at=60u
.meas tran slow_current find i(VAS) at=1.05m
.meas tran bias_ua param='min(fast_current, slow_current) * 1e6'
.meas tran bias_max_ua param='max(fast_current, slow_current) * 1e6'
.meas tran vgf_v find v(vgf2) at=1.05m

.end
