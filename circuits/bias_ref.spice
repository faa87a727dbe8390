* Bias reference

.subckt bias_ref VDD VSS ib_csa ib_shaper ib_disc ib_reset

* set the PTAT current
* unit w=20u l=1u at 0.75 uA runs near 40 nA per square, in weak inversion
XMN1 ngate ngate VSS VSS sg13_lv_nmos w=20u l=1u ng=4
* eight units for K = 8
XMN2A mid ngate rtop VSS sg13_lv_nmos w=20u l=1u ng=4
XMN2B mid ngate rtop VSS sg13_lv_nmos w=20u l=1u ng=4
XMN2C mid ngate rtop VSS sg13_lv_nmos w=20u l=1u ng=4
XMN2D mid ngate rtop VSS sg13_lv_nmos w=20u l=1u ng=4
XMN2E mid ngate rtop VSS sg13_lv_nmos w=20u l=1u ng=4
XMN2F mid ngate rtop VSS sg13_lv_nmos w=20u l=1u ng=4
XMN2G mid ngate rtop VSS sg13_lv_nmos w=20u l=1u ng=4
XMN2H mid ngate rtop VSS sg13_lv_nmos w=20u l=1u ng=4
* 79 kOhm sets 0.75 uA from the simulated 60 mV drop (UT ln 8 is 54 mV)
* w=2u and 600 um of length: the kit's rppd model saturates its current near 1 mV/um, and
* with w=1u (300 um) Newton lost the channel's operating point in half of the runs
* Eight straight segments in series, as drawn. Each segment's l is 77.02u rather than
* 75.2u because a straight segment lacks the bends' added length: an ngspice op at tt
* gives 79.90 kOhm for the eight, as for one rppd w=2u l=75.2u b=7.
XR1A rtop r1 VSS rppd w=2u l=77.02u b=0
XR1B r1 r2 VSS rppd w=2u l=77.02u b=0
XR1C r2 r3 VSS rppd w=2u l=77.02u b=0
XR1D r3 r4 VSS rppd w=2u l=77.02u b=0
XR1E r4 r5 VSS rppd w=2u l=77.02u b=0
XR1F r5 r6 VSS rppd w=2u l=77.02u b=0
XR1G r6 r7 VSS rppd w=2u l=77.02u b=0
XR1H r7 VSS VSS rppd w=2u l=77.02u b=0

* cascode both branches
* The cascodes repeat the 1:8 ratio, so MN2 runs at the same V_DS as MN1.
* Without them the drain-induced threshold shift of these devices adds about
* 10 mV to the resistor drop and makes the current follow the process corner.
XMC1 cgate cgate ngate VSS sg13_lv_nmos w=20u l=1u ng=4
XMC2A pgate cgate mid VSS sg13_lv_nmos w=20u l=1u ng=4
XMC2B pgate cgate mid VSS sg13_lv_nmos w=20u l=1u ng=4
XMC2C pgate cgate mid VSS sg13_lv_nmos w=20u l=1u ng=4
XMC2D pgate cgate mid VSS sg13_lv_nmos w=20u l=1u ng=4
XMC2E pgate cgate mid VSS sg13_lv_nmos w=20u l=1u ng=4
XMC2F pgate cgate mid VSS sg13_lv_nmos w=20u l=1u ng=4
XMC2G pgate cgate mid VSS sg13_lv_nmos w=20u l=1u ng=4
XMC2H pgate cgate mid VSS sg13_lv_nmos w=20u l=1u ng=4

* mirror the branches
* three units of w=1u l=4u, 0.25 uA each; long L for output resistance
XMP1A cgate pgate VDD VDD sg13_lv_pmos w=1u l=4u ng=1
XMP1B cgate pgate VDD VDD sg13_lv_pmos w=1u l=4u ng=1
XMP1C cgate pgate VDD VDD sg13_lv_pmos w=1u l=4u ng=1
XMP2A pgate pgate VDD VDD sg13_lv_pmos w=1u l=4u ng=1
XMP2B pgate pgate VDD VDD sg13_lv_pmos w=1u l=4u ng=1
XMP2C pgate pgate VDD VDD sg13_lv_pmos w=1u l=4u ng=1

* source the outputs
* four units each for 1.0 uA; L = 4 um keeps each within 1% from 0.25 to 0.6 V
XMOCSA1 ib_csa pgate VDD VDD sg13_lv_pmos w=1u l=4u ng=1
XMOCSA2 ib_csa pgate VDD VDD sg13_lv_pmos w=1u l=4u ng=1
XMOCSA3 ib_csa pgate VDD VDD sg13_lv_pmos w=1u l=4u ng=1
XMOCSA4 ib_csa pgate VDD VDD sg13_lv_pmos w=1u l=4u ng=1
XMOSHAPER1 ib_shaper pgate VDD VDD sg13_lv_pmos w=1u l=4u ng=1
XMOSHAPER2 ib_shaper pgate VDD VDD sg13_lv_pmos w=1u l=4u ng=1
XMOSHAPER3 ib_shaper pgate VDD VDD sg13_lv_pmos w=1u l=4u ng=1
XMOSHAPER4 ib_shaper pgate VDD VDD sg13_lv_pmos w=1u l=4u ng=1
XMODISC1 ib_disc pgate VDD VDD sg13_lv_pmos w=1u l=4u ng=1
XMODISC2 ib_disc pgate VDD VDD sg13_lv_pmos w=1u l=4u ng=1
XMODISC3 ib_disc pgate VDD VDD sg13_lv_pmos w=1u l=4u ng=1
XMODISC4 ib_disc pgate VDD VDD sg13_lv_pmos w=1u l=4u ng=1
XMORESET1 ib_reset pgate VDD VDD sg13_lv_pmos w=1u l=4u ng=1
XMORESET2 ib_reset pgate VDD VDD sg13_lv_pmos w=1u l=4u ng=1
XMORESET3 ib_reset pgate VDD VDD sg13_lv_pmos w=1u l=4u ng=1
XMORESET4 ib_reset pgate VDD VDD sg13_lv_pmos w=1u l=4u ng=1

* kick the core at power-up
* sense starts low, so XMKICK pushes current into cgate until the copy in
* XMSENSE pulls sense high. The inverter then turns the hold stack off, so the
* start-up draws no current while the reference runs.
* w=0.5u l=1u kicks with 10 to 20 uA and leaks nothing once sense is high
XMKICK cgate sense VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1
* eight units, 2 uA at tt, well above the hold current
XMSENSE sense pgate VDD VDD sg13_lv_pmos w=8u l=4u ng=8
* small inverter, it only drives the hold gates
XMINVP arm sense VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1
XMINVN arm sense VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1
* 40 um of minimum-width channel holds 0.3 to 0.9 uA, below the sense copy at every corner
XMHOLD1 sense arm hold1 VSS sg13_lv_nmos w=0.15u l=10u ng=1
XMHOLD2 hold1 arm hold2 VSS sg13_lv_nmos w=0.15u l=10u ng=1
XMHOLD3 hold2 arm hold3 VSS sg13_lv_nmos w=0.15u l=10u ng=1
XMHOLD4 hold3 arm VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1
* 37 fF keeps sense low while a fast supply ramp couples into it
XCSENSE sense VSS cap_cmim w=5u l=5u

.ends bias_ref
