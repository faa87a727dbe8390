* Test injection switches

.subckt inject VDD VDDD VSS test_level inj_small inj_big plate_small plate_big

* drive the small plate's switches
XDRVSB small_off inj_small VDDD VSS sg13g2_inv_1
XDRVSA small_on small_off VDDD VSS sg13g2_inv_1

* switch the small plate
* The pass NMOS follows the second inverter and the clamp the first, so both
* are on together only on the falling edge, for one inverter delay.
* w=1u holds the pass NMOS under 3 kOhm with 0.3 V on test_level at 1.08 V
XPASSNS plate_small small_on test_level VSS sg13_lv_nmos w=1u l=0.13u ng=1
* PMOS half of the gate only conducts for test_level above about 0.4 V, so it is small
XPASSPS plate_small small_off test_level VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
* small clamp to cut the gate charge kicked onto the plate
XCLAMPS plate_small small_off VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* drive the big plate's switches
XDRVBB big_off inj_big VDDD VSS sg13g2_inv_1
XDRVBA big_on big_off VDDD VSS sg13g2_inv_1

* switch the big plate
* twice the small plate's widths for the six times larger capacitor
XPASSNB plate_big big_on test_level VSS sg13_lv_nmos w=2u l=0.13u ng=2
XPASSPB plate_big big_off test_level VDD sg13_lv_pmos w=1u l=0.13u ng=1
XCLAMPB plate_big big_off VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

.ends inject
