* CR-RC shaper

* pz: far end of the CSA's pole-zero network; shaped: output, baseline 0.15 to 0.6 V
* ga: gain-stage output; fb: far end of R2 and C2, tied to ga by the channel
* ib: 1 uA sourced by bias_ref
.subckt shaper VDD VSS ib pz shaped ga fb

* local bias from one NMOS unit
XMNB ib ib VSS VSS sg13_lv_nmos w=1u l=16u ng=1

* series R1, 105 squares: 148 kOhm at tt (the kit's rhigh reads 1.42 kOhm a square at
* w=2u), so R1 Cpz = 148k x 4.0 pF = 0.59 us; it also keeps Cpz off the CSA follower.
* With R2 it puts the peaking time at 1.006 us at tt with the CSA's rise on the extracted
* core; longer taus lower the ENC but leave less margin on the peaking and baseline rows.
* The kit's rhigh model saturates its current near 1 mV/um of length. At w=0.5u (49 um)
* a full-scale pulse's 0.45 uA reached that and cost 5% of the peak at ss, 0 C, so R1
* is 2 um wide.
* drawn as two straight segments
XR1A pz r1mid VSS rhigh w=2u l=104.75u b=0
XR1B r1mid vg VSS rhigh w=2u l=104.75u b=0

* input device at M1's current density (4.9 uA in 15 fingers against 25 uA in 76)
* so that vg sits within mV of the CSA input and Mpz sees Mf's bias
XMSH ga vg VDD VDD sg13_lv_pmos w=150u l=0.5u ng=15

* sink, 5 units of 1 uA; long L for output resistance
XMSK ga ib VSS VSS sg13_lv_nmos w=5u l=16u ng=5

* feedback, R2 of 1,855 squares: 2.74 MOhm at tt (1.48 kOhm a square at w=1u)
* C2 = 3 units of 7.7 um (90 fF) sets 300 mV for 90,000 e- with N = 20, after the
* CSA's charge loss, the follower's gain (near 0.85 with its body effect) and the
* ballistic deficit of the CSA rise. R2's body capacitance, spread along its
* segments, acts like about -43 fF across C2, so the units are 15 fF larger than
* the 75 fF that a one-device R2 needed.
XCF1 vg fb cap_cmim w=7.7u l=7.7u
XCF2 vg fb cap_cmim w=7.7u l=7.7u
XCF3 vg fb cap_cmim w=7.7u l=7.7u
* w=1u keeps the 0.28 V of baseline shift and the pulse under a fifth of the
* saturation voltage; at w=0.5u they took a third of it, and Newton lost the channel's
* operating point in some runs
* ten straight segments as drawn, so that the body capacitance spreads along R2
XR2S1 vg r2s1 VSS rhigh w=1u l=185.5u b=0
XR2S2 r2s1 r2s2 VSS rhigh w=1u l=185.5u b=0
XR2S3 r2s2 r2s3 VSS rhigh w=1u l=185.5u b=0
XR2S4 r2s3 r2s4 VSS rhigh w=1u l=185.5u b=0
XR2S5 r2s4 r2s5 VSS rhigh w=1u l=185.5u b=0
XR2S6 r2s5 r2s6 VSS rhigh w=1u l=185.5u b=0
XR2S7 r2s6 r2s7 VSS rhigh w=1u l=185.5u b=0
XR2S8 r2s7 r2s8 VSS rhigh w=1u l=185.5u b=0
XR2S9 r2s8 r2s9 VSS rhigh w=1u l=185.5u b=0
XR2S10 r2s9 fb VSS rhigh w=1u l=185.5u b=0

* baseline shift: 100 nA into vg drops 0.28 V across R2, so ga idles near vg - 0.28 V
* and has room above it for the 0.39 V peak at the fast corner
* 10:1 mirror of 1 uA, same L in both halves
XMPD vbp vbp VDD VDD sg13_lv_pmos w=10u l=10u ng=10
XMNP vbp ib VSS VSS sg13_lv_nmos w=1u l=16u ng=1
XMSH1 vg vbp VDD VDD sg13_lv_pmos w=1u l=10u ng=1

* output follower, 3 uA, W/L = 30 in weak inversion; its source sits low, so the body effect is small
XMSF VDD ga shaped VSS sg13_lv_nmos w=60u l=2u ng=6
XMSS shaped ib VSS VSS sg13_lv_nmos w=3u l=16u ng=3
.ends shaper
