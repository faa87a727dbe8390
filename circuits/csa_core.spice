* CSA core

* in: detector input; fb: far end of Cf and Mf, tied to out by the channel
* out: follower output, drives Cf, Cpz and Mpz; pz: far end of Cpz and Mpz
* boost: the cascode boost's output; casc: M3's gate, tied to boost by the channel
* vbn: filtered NMOS bias from bias_filter (1 uA per w=2u l=16u unit); vgf: reset gate from reset_bias
.subckt csa_core VDD VSS vbn vgf in out fb pz plate_small plate_big boost casc

* local bias
XMNP vbp vbn VSS VSS sg13_lv_nmos w=2u l=16u ng=1
* PMOS unit w=18u l=8u at 1 uA: moderate inversion, so the load saturates in the 0.25 V that
* it keeps at ff, 70 C; L = 8 um for its output resistance
XMPD vbp vbp VDD VDD sg13_lv_pmos w=18u l=8u ng=1
* regulated cascode: a PMOS boost device holds the folding node one V_SG below VDD, about
* 0.3 V under the input, where M1's gate-drain tunnelling current nearly cancels its gate-channel
* current (at 0.8 V across gate and drain it draws 0.9 nA from the input at ff, 70 C, more than
* the reset can return). The boost also multiplies the cascode's output resistance by its gain,
* which a weak-inversion NMOS alone (intrinsic gain near 30, DIBL) cannot give.
* w=1u l=4u: V_SG 0.31 to 0.38 V above M1's over the corners, at 1 uA
XMB boost fold VDD VDD sg13_lv_pmos w=1u l=4u ng=1
XMBS boost vbn VSS VSS sg13_lv_nmos w=2u l=16u ng=1
* puts the boost loop's crossing near 1.5 MHz: above the CSA's 0.8 MHz crossing with the
* detector, so its doublet settles early, and well below the 27 MHz folding-node pole
XCB boost VSS cap_cmim w=18.2u l=18.2u
* low-Vov NMOS diode for the follower sink, which has only 0.31 V at ss, 0 C
XMPN vbn2 vbp VDD VDD sg13_lv_pmos w=18u l=8u ng=1
XMN2 vbn2 vbn2 VSS VSS sg13_lv_nmos w=4u l=2u ng=1

* input device, 25 uA = 28 uA in M2 less 3 uA in the load
* scripts/enc_sweep.tcl gives w=654u l=0.5u at 25 uA and 0.64 us (Cox W L = 3.6 pF, weak
* inversion). 76 fingers sit on the sweep's flat optimum at 32.9 nA/um, the current density
* that the replicas in reset_bias and the shaper copy.
XM1 fold in VDD VDD sg13_lv_pmos w=760u l=0.5u ng=76

* folding sink, 28 units
* w=2u: Vov near 0.23 V keeps M2 saturated with the folding node at 0.36 V (ss, 70 C,
* 1.08 V, low-resistance passives); w=1u units sat at the knee there, and a 10 mV
* supply step moved their current by 0.36%, a 40,000-electron charge through 50 pF
XM2 fold vbn VSS VSS sg13_lv_nmos w=56u l=16u ng=28

* cascode at 3 uA in weak inversion, short L keeps the folding-node pole gm3/Cx near 27 MHz
XM3 hiz casc fold VSS sg13_lv_nmos w=12u l=1u ng=2

* PMOS load, 3 units: 3 uA keeps its output resistance near 10 MOhm, which sets A0
XM4 hiz vbp VDD VDD sg13_lv_pmos w=54u l=8u ng=3

* load compensation from the loop-gain pole analysis (doc/csa.rst)
XCL VDD hiz cap_cmim w=14.1u l=14.1u

* level-neutral follower: NMOS down, then PMOS up
* The two shifts nearly cancel, so hiz idles 0.25 to 0.48 V below VDD and the load
* stays saturated, while out (and Cf, Mf, Cpz, Mpz) idles at the input's level.
* 4 uA in weak inversion, small so that its gate adds little to hiz
XMSN VDD hiz mid VSS sg13_lv_nmos w=20u l=1u ng=2
XMSNS mid vbn2 VSS VSS sg13_lv_nmos w=16u l=2u ng=4
* PMOS follower in its own n-well, tied to its source; its width sets the shift: wider
* lowers its V_SG and the load's headroom at ff, 70 C, narrower squeezes the cascode at ss, 0 C
XMSP VSS mid out out sg13_lv_pmos w=40u l=0.5u ng=4
* 4 units, 4 uA
XMSPS out vbp VDD VDD sg13_lv_pmos w=72u l=8u ng=4

* feedback, 2 x 100 fF, top plates on the input
XCF1 in fb cap_cmim w=8.11u l=8.11u
XCF2 in fb cap_cmim w=8.11u l=8.11u

* subthreshold reset, saturates at I0 near 250 pA
* w=1u l=4u: large enough that Mf and Mpz match within about 5%
XMF fb vgf in VDD sg13_lv_pmos w=1u l=4u ng=1

* recovery switch
* At power-up the input starts at VDD with M1 off and out saturated low, and Mf alone
* would take C_det n UT / I0 (about 6 ms with 50 pF) to bring the input down; after an
* overload, out sits low until Mf has returned the charge. In both cases the cascode
* has collapsed and the boost output sits at VDD, so XMSW ties the input to fb until
* out follows the input and the boost output falls back. While the CSA runs its gate
* sits within 0.05 V of its source, more than 0.4 V below threshold, and its drain
* within millivolts of its source, so it leaks nothing.
XMSW in boost fb VSS sg13_lv_nmos w=1u l=1u ng=1

* pole-zero network, N = 20: 40 units of 100 fF and 20 copies of Mf
XCPZ1 pz out cap_cmim w=8.11u l=8.11u
XCPZ2 pz out cap_cmim w=8.11u l=8.11u
XCPZ3 pz out cap_cmim w=8.11u l=8.11u
XCPZ4 pz out cap_cmim w=8.11u l=8.11u
XCPZ5 pz out cap_cmim w=8.11u l=8.11u
XCPZ6 pz out cap_cmim w=8.11u l=8.11u
XCPZ7 pz out cap_cmim w=8.11u l=8.11u
XCPZ8 pz out cap_cmim w=8.11u l=8.11u
XCPZ9 pz out cap_cmim w=8.11u l=8.11u
XCPZ10 pz out cap_cmim w=8.11u l=8.11u
XCPZ11 pz out cap_cmim w=8.11u l=8.11u
XCPZ12 pz out cap_cmim w=8.11u l=8.11u
XCPZ13 pz out cap_cmim w=8.11u l=8.11u
XCPZ14 pz out cap_cmim w=8.11u l=8.11u
XCPZ15 pz out cap_cmim w=8.11u l=8.11u
XCPZ16 pz out cap_cmim w=8.11u l=8.11u
XCPZ17 pz out cap_cmim w=8.11u l=8.11u
XCPZ18 pz out cap_cmim w=8.11u l=8.11u
XCPZ19 pz out cap_cmim w=8.11u l=8.11u
XCPZ20 pz out cap_cmim w=8.11u l=8.11u
XCPZ21 pz out cap_cmim w=8.11u l=8.11u
XCPZ22 pz out cap_cmim w=8.11u l=8.11u
XCPZ23 pz out cap_cmim w=8.11u l=8.11u
XCPZ24 pz out cap_cmim w=8.11u l=8.11u
XCPZ25 pz out cap_cmim w=8.11u l=8.11u
XCPZ26 pz out cap_cmim w=8.11u l=8.11u
XCPZ27 pz out cap_cmim w=8.11u l=8.11u
XCPZ28 pz out cap_cmim w=8.11u l=8.11u
XCPZ29 pz out cap_cmim w=8.11u l=8.11u
XCPZ30 pz out cap_cmim w=8.11u l=8.11u
XCPZ31 pz out cap_cmim w=8.11u l=8.11u
XCPZ32 pz out cap_cmim w=8.11u l=8.11u
XCPZ33 pz out cap_cmim w=8.11u l=8.11u
XCPZ34 pz out cap_cmim w=8.11u l=8.11u
XCPZ35 pz out cap_cmim w=8.11u l=8.11u
XCPZ36 pz out cap_cmim w=8.11u l=8.11u
XCPZ37 pz out cap_cmim w=8.11u l=8.11u
XCPZ38 pz out cap_cmim w=8.11u l=8.11u
XCPZ39 pz out cap_cmim w=8.11u l=8.11u
XCPZ40 pz out cap_cmim w=8.11u l=8.11u
XMPZ1 out vgf pz VDD sg13_lv_pmos w=1u l=4u ng=1
XMPZ2 out vgf pz VDD sg13_lv_pmos w=1u l=4u ng=1
XMPZ3 out vgf pz VDD sg13_lv_pmos w=1u l=4u ng=1
XMPZ4 out vgf pz VDD sg13_lv_pmos w=1u l=4u ng=1
XMPZ5 out vgf pz VDD sg13_lv_pmos w=1u l=4u ng=1
XMPZ6 out vgf pz VDD sg13_lv_pmos w=1u l=4u ng=1
XMPZ7 out vgf pz VDD sg13_lv_pmos w=1u l=4u ng=1
XMPZ8 out vgf pz VDD sg13_lv_pmos w=1u l=4u ng=1
XMPZ9 out vgf pz VDD sg13_lv_pmos w=1u l=4u ng=1
XMPZ10 out vgf pz VDD sg13_lv_pmos w=1u l=4u ng=1
XMPZ11 out vgf pz VDD sg13_lv_pmos w=1u l=4u ng=1
XMPZ12 out vgf pz VDD sg13_lv_pmos w=1u l=4u ng=1
XMPZ13 out vgf pz VDD sg13_lv_pmos w=1u l=4u ng=1
XMPZ14 out vgf pz VDD sg13_lv_pmos w=1u l=4u ng=1
XMPZ15 out vgf pz VDD sg13_lv_pmos w=1u l=4u ng=1
XMPZ16 out vgf pz VDD sg13_lv_pmos w=1u l=4u ng=1
XMPZ17 out vgf pz VDD sg13_lv_pmos w=1u l=4u ng=1
XMPZ18 out vgf pz VDD sg13_lv_pmos w=1u l=4u ng=1
XMPZ19 out vgf pz VDD sg13_lv_pmos w=1u l=4u ng=1
XMPZ20 out vgf pz VDD sg13_lv_pmos w=1u l=4u ng=1

* test injection, 1 and 6 units of 16 fF
XCI1 in plate_small cap_cmim w=3.215u l=3.215u
XCI2 in plate_big cap_cmim w=3.215u l=3.215u
XCI3 in plate_big cap_cmim w=3.215u l=3.215u
XCI4 in plate_big cap_cmim w=3.215u l=3.215u
XCI5 in plate_big cap_cmim w=3.215u l=3.215u
XCI6 in plate_big cap_cmim w=3.215u l=3.215u
XCI7 in plate_big cap_cmim w=3.215u l=3.215u

.ends csa_core
