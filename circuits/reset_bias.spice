* Reset gate bias

.subckt reset_bias VDD VSS ib vgf

* take 1 uA from ib
* 15 fingers of w=0.5u l=4u; this finger is the unit of every ratio below
XMND ngate ngate VSS VSS sg13_lv_nmos w=7.5u l=4u ng=15
* cascode diode at half that density keeps ib below 0.6 V at ss_cold
XMNC ib ib ngate VSS sg13_lv_nmos w=30u l=4u ng=60

* copy the CSA input level
* 6 of the 15 units give 0.4 uA, M1's current density in 12.2 um of its
* width (25 uA in 760 um), with a cascode at ib as in the diode stack
XMNR copy_mid ngate VSS VSS sg13_lv_nmos w=3u l=4u ng=6
XMNRC in_copy ib copy_mid VSS sg13_lv_nmos w=3u l=4u ng=6
* M1's length and finger width
XMREP in_copy in_copy VDD VDD sg13_lv_pmos w=12.2u l=0.5u ng=1

* sink the reset current
* 15 units in series carry 1/225 of ib, 4.4 nA; the cascode holds their
* drain near the diode's level so that the ratio does not follow vgf
XMNSC vgf ib series0 VSS sg13_lv_nmos w=0.5u l=4u ng=1
XMNS1 series0 ngate series1 VSS sg13_lv_nmos w=0.5u l=4u ng=1
XMNS2 series1 ngate series2 VSS sg13_lv_nmos w=0.5u l=4u ng=1
XMNS3 series2 ngate series3 VSS sg13_lv_nmos w=0.5u l=4u ng=1
XMNS4 series3 ngate series4 VSS sg13_lv_nmos w=0.5u l=4u ng=1
XMNS5 series4 ngate series5 VSS sg13_lv_nmos w=0.5u l=4u ng=1
XMNS6 series5 ngate series6 VSS sg13_lv_nmos w=0.5u l=4u ng=1
XMNS7 series6 ngate series7 VSS sg13_lv_nmos w=0.5u l=4u ng=1
XMNS8 series7 ngate series8 VSS sg13_lv_nmos w=0.5u l=4u ng=1
XMNS9 series8 ngate series9 VSS sg13_lv_nmos w=0.5u l=4u ng=1
XMNS10 series9 ngate series10 VSS sg13_lv_nmos w=0.5u l=4u ng=1
XMNS11 series10 ngate series11 VSS sg13_lv_nmos w=0.5u l=4u ng=1
XMNS12 series11 ngate series12 VSS sg13_lv_nmos w=0.5u l=4u ng=1
XMNS13 series12 ngate series13 VSS sg13_lv_nmos w=0.5u l=4u ng=1
XMNS14 series13 ngate series14 VSS sg13_lv_nmos w=0.5u l=4u ng=1
XMNS15 series14 ngate VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1

* set vgf from copies of Mf
* 17 copies of Mf share the 4.4 nA, so each runs at I0 near 250 pA
XMF1 vgf vgf in_copy VDD sg13_lv_pmos w=1u l=4u ng=1
XMF2 vgf vgf in_copy VDD sg13_lv_pmos w=1u l=4u ng=1
XMF3 vgf vgf in_copy VDD sg13_lv_pmos w=1u l=4u ng=1
XMF4 vgf vgf in_copy VDD sg13_lv_pmos w=1u l=4u ng=1
XMF5 vgf vgf in_copy VDD sg13_lv_pmos w=1u l=4u ng=1
XMF6 vgf vgf in_copy VDD sg13_lv_pmos w=1u l=4u ng=1
XMF7 vgf vgf in_copy VDD sg13_lv_pmos w=1u l=4u ng=1
XMF8 vgf vgf in_copy VDD sg13_lv_pmos w=1u l=4u ng=1
XMF9 vgf vgf in_copy VDD sg13_lv_pmos w=1u l=4u ng=1
XMF10 vgf vgf in_copy VDD sg13_lv_pmos w=1u l=4u ng=1
XMF11 vgf vgf in_copy VDD sg13_lv_pmos w=1u l=4u ng=1
XMF12 vgf vgf in_copy VDD sg13_lv_pmos w=1u l=4u ng=1
XMF13 vgf vgf in_copy VDD sg13_lv_pmos w=1u l=4u ng=1
XMF14 vgf vgf in_copy VDD sg13_lv_pmos w=1u l=4u ng=1
XMF15 vgf vgf in_copy VDD sg13_lv_pmos w=1u l=4u ng=1
XMF16 vgf vgf in_copy VDD sg13_lv_pmos w=1u l=4u ng=1
XMF17 vgf vgf in_copy VDD sg13_lv_pmos w=1u l=4u ng=1

* filter vgf
* 1 pF to VDD, which the CSA input follows; corner near 20 kHz
XCF vgf VDD cap_cmim w=26u l=26u

.ends reset_bias
