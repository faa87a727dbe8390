* Discriminator with hysteresis

.subckt disc VDD VDDD VSS ib inp inn hit

* mirror the bias current
* long diode for the 1 uA from the bias block
XMBIAS ib ib VSS VSS sg13_lv_nmos w=2u l=4u ng=1
* copy of the diode, 1 uA into the PMOS reference
XMCOPY pref ib VSS VSS sg13_lv_nmos w=2u l=4u ng=1
* PMOS reference diode, 1 uA
XMPREF pref pref VDD VDD sg13_lv_pmos w=4u l=2u ng=1

* feed the input pair
* four reference units give 4 uA and saturate with about 0.15 V across them
XMTAIL tail pref VDD VDD sg13_lv_pmos w=16u l=2u ng=4

* compare the inputs
* Both wells are tied to the common source to take the body effect out of V_SG,
* which keeps the pair working up to VDD - 0.55 V at the slow cold corner.
* W/L = 40 keeps the pair near weak inversion, and 40 um2 a side keeps its offset near 0.5 mV.
XMINP na inp tail tail sg13_lv_pmos w=40u l=1u ng=8
XMINN nb inn tail tail sg13_lv_pmos w=40u l=1u ng=8

* load the pair with positive feedback
* Each cross-coupled device is 1.11 times the diode beside it, which gives about
* 5 mV of hysteresis at 27 C. The ratio was set in simulation, because the
* weak-inversion estimate 2*n*UT*ln(ratio) overstates the hysteresis by about 2 mV.
* L = 4 um keeps the load mismatch referred to the input near 1 mV.
XMDIODEA na na VSS VSS sg13_lv_nmos w=4u l=4u ng=1
XMCROSSA na nb VSS VSS sg13_lv_nmos w=4.45u l=4u ng=1
XMDIODEB nb nb VSS VSS sg13_lv_nmos w=4u l=4u ng=1
XMCROSSB nb na VSS VSS sg13_lv_nmos w=4.45u l=4u ng=1

* gain to a rail-to-rail swing
* half-size copies of the diodes, so the stage draws at most 2 uA
XMSENSEA nc na VSS VSS sg13_lv_nmos w=2u l=4u ng=1
XMSENSEB nd nb VSS VSS sg13_lv_nmos w=2u l=4u ng=1
* short PMOS mirror, 2 uA with little capacitance on nc
XMMIRA nc nc VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XMMIRB nd nc VDD VDD sg13_lv_pmos w=2u l=1u ng=1

* drive the logic output
* minimum length, the load is one standard-cell input
XMOUTN hit nd VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMOUTP hit nd VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1

.ends disc
