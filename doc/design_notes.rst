Design notes
============

Each failure met while designing the channel is kept here with its cause
and its fix. Figures are from the schematic at the named corner unless they
say extracted. Those that the CI run (``signoff run signoff/maaqfe.toml``)
prints are marked (CI); the others come from one-off ngspice runs outside CI,
on copies of the CI run's decks with other nodes saved, and no make target
repeats them.

First cut
---------

Follower headroom
   A single long NMOS follower leaves the PMOS load V_SG1 minus the
   follower's V_GS. With its body on VSS and its source near 0.9 V, the
   follower's V_GS was 0.27 V (tt) to 0.31 V (ss, 0 C) against V_SG1 of
   0.21 V (ff, 70 C) to 0.37 V (ss, 0 C), so the load had 0.1 V or less and
   none at ff, 70 C. An isolated p-well would have left 0.13 to 0.16 V. Fix:
   an NMOS follower down and a PMOS follower (n-well on its source) up, whose
   shifts nearly cancel. The load now keeps 0.25 to 0.48 V.

Cascode gain
   With a plain NMOS cascode the CSA's open-loop gain was about 1,450 and the
   output step 58 mV for 72 mV ideal. A weak-inversion NMOS in this kit has
   gm/gds near 30 at any length from 0.5 to 4 um (its drain-induced threshold
   shift dominates), so the cascode could not lift the folding node's
   0.2 MOhm. Fix: a regulated cascode. The step is now 66 mV at tt.

Boost loop too fast
   With 0.1 pF on the boost amplifier's output, its loop crossed near the
   folding-node pole. At ff the Tian loop gain showed two right-half-plane
   poles below 20 kHz and a resonance at 250 kHz, and the margin could not be
   read. Fix: 0.5 pF, which puts the boost crossing at 2 to 4 MHz.

Gate tunnelling of M1
   With the folding node at 0.33 V, M1's gate-drain tunnelling current at
   ff, 70 C was 0.67 nA out of the input (0.92 nA at 0.8 V across gate and
   drain), against an I0 near 330 pA. Mf and Mpz then ran in reverse
   saturation, the pole-zero copies mismatched by 12%, and the baseline 10 us
   after a full-scale event was 1.6% of full scale. Fix: the boost device is
   a PMOS with its source on VDD, which holds the folding node 0.30 to 0.39 V
   below the input. The reset's DC current is now at most 88 pA
   (ff, 70 C) and the baseline error 0.36%.

Reset current
   An I0 of 50 pA is of the order of M1's gate current (19 pA at tt,
   up to 100 pA at the corners even with the folding node fixed), which would
   leave the reset almost no range. Fix: I0 near 250 pA from reset_bias
   (190 to 330 pA over the corners). The reset time constant is then near
   20 us, and the pile-up ceiling near 17,000 full-scale events a second.

Reference noise in M2
   The first noise run gave an ENC of 10,000 electrons at tt. M2 copies the
   1 uA reference 22 times, so the reference's current noise (its rppd
   resistor and mirror devices) reached the folding node 22 times larger.
   Fix: a 6 MOhm rhigh and 4 pF low-pass on M2's gate (4 kHz with M2's own
   gate). The ENC is now 2,280 electrons at tt (CI); an ideal filter (1 uF on
   M2's gate in a copy of the noise deck) gives 2,230.

Shaper follower gain
   Tying the shaper's output follower body to VSS (it sits low, so no isolated
   well is needed) cut its gain to about 0.85 and the peak to 270 mV at tt.
   Fix: C2 from 3 x 89 fF to 3 x 75 fF, with R2 scaled to keep tau.

Peaking time
   With tau = 0.8 us the peak came at 1.17 us at tt, because the CSA rises
   with a 250 ns time constant with the detector. Fix: tau = 0.64 us (R1 =
   160 kOhm, R2 = 2.84 MOhm, rhigh). The peak now comes at 1.06 us.

Operating point at ss, 0 C
   The first pulse bench took the threshold from an ``op`` that had failed at
   ss, 0 C (all gmin and source stepping failed, and ngspice carried on from
   a wrong solution with the reset off and the input at 1.07 V). Fix: every
   deck runs with ``rshunt=1e14`` (10 fA at 1 V, far below the 10 pA of
   leakage), which makes the operating point converge at every corner, and
   the pulse and supply-step benches take the baseline from a short
   transient.

Noise analysis input
   ``.noise`` aborted on the whole channel ("Too many iterations without
   convergence") while the same circuit's ``op`` converged. The input source
   had no AC value. Fix: ``ac 1`` on the event current source.

Self-test and d_cosim
   A second transient with d_cosim stops ("This VVP simulation has already
   run"). The self-test bench measures the baseline in one transient, stops at
   100 us, sets the threshold and resumes.

Corners, mismatch and the drawn core
------------------------------------

Power-up
   After a 10 us supply ramp the input starts at VDD, M1 is off and out sits
   saturated near 0.35 V. Mf alone brought the input down, and its current
   falls exponentially as the input nears its operating level, so the CSA
   answered an event only after 5.5 ms at tt and 8 ms at ss, 0 C while
   ``shaped`` looked normal. Three circuits were tried.

   1. A PMOS diode from the input to fb (w=0.15u l=10u) brought tt to 0.6 ms.
      At ss it stops conducting one threshold, about 0.45 V, above out's
      saturated level, which is above the input's operating level (0.72 V at
      ss, 0 C), so the channel still gave no pulse after 3 ms.
   2. A switch from the input to fb, closed while the folding node sat at VSS,
      ended the first phase, but it opened as soon as M1 carried its share.
      Cf then still held 0.3 V, the cascode had collapsed (hiz at the folding
      node) and the CSA ran with a gain near 90, so Mf took another 1 ms to
      bring out up. Sensing hiz instead put the threshold within 0.1 V of the
      collapsed level at ss, 0 C, where the switch settled half on.
   3. The boost output is the clean flag: it sits at VDD whenever the cascode
      has collapsed, and 0.2 to 0.3 V below VDD while the CSA runs. XMSD
      (gate on boost, source on hiz) pulls rst down and the PMOS XMSW ties the
      input to fb until out follows the input. The channel answers within 1%
      of its settled peak 640 us after the ramp at tt and 1,040 us at ss, 0 C
      (schematic). The same switch cuts the recovery from an overload.

   The power-up bench first fired an event every 100 us. At ss, 0 C that is
   10,000 full-scale events a second against a reset ceiling of about 13,000
   (I0 of 190 pA), and the train itself held the CSA down. The bench now
   fires every 200 us.

Operating point with the recovery devices
   With the first power-up diode the loop bench's operating point at tt
   failed (source stepping failed). Every deck now gives ngspice the folding
   node and hiz as well as the input and out in its ``.nodeset``.

Operating point on the extracted core
   With Magic's netlist of the core, Newton and its gmin and source stepping
   failed at tt in the pulse bench, and in about half of the runs when the
   same netlist was written with its devices in another order. With the kit
   resistors replaced by ideal ones every order converged. The kit's rhigh
   and rppd models saturate their current near 1 mV/um of length, and three
   of the resistors were short for their voltage: the beta multiplier's
   300 um rppd (about 4 uA at most), the shaper's R1 (a full-scale pulse
   reached saturation and lost 5% of the peak at ss, 0 C) and R2 (its
   0.28 V of baseline shift took a third of the range). Fix: rppd at w=2u
   and 600 um, R1 at w=2u, R2 at w=1u, with ``rshunt`` at 1e12 (1 pA per
   volt, 0.9 pA beside the input's 10 pA of leakage; at 1e14 the op failed
   in 7 of 12 orders). A few percent of the runs still fail, so every deck
   that needs an operating point falls back on a transient of 1.5 ms from
   power-up (``optran 1 1 1 50n 1.5m 0``). Taking every operating point from
   the power-up directly (``optran 0 0 0``) failed at most corners. The
   figures script refuses ngspice's own 10 us fallback, which left the
   channel unsettled (a peak of 878 mV). The fallback agrees with Newton
   within 0.06% on the peak and 0.13 degree on the loop margin. With a
   supply ramp in the fallback the margins depended on its step (98 and
   113 degrees at ff, 0 C), so none is used. The self-test starts from
   power-up, because d_cosim cannot survive a fallback transient.

Fallback step
   The fallback first took 200 ns steps (100 ns in the small-signal decks).
   Four runs outside the sign-off corners then failed: the offsets bench at
   tt, 0 C (``make drift``) and the offsets, power and noise benches at ss
   with wcs passives, 1.32 V, 0 C (``make crossings``). In each, Newton and
   its stepping failed and the fallback's first step ended with NaN on every
   node ("timestep too small; initial timepoint"), so no figure came out.
   The same decks with a first step of 50 ns finished all four, and so did
   the offsets deck at tt, 0 C with the fallback alone and 20 ns. Fix: every
   deck's fallback starts with 50 ns. These fallback runs took 390 to
   500 s with six other runs on the machine, against well under a minute
   for a run where Newton converges, which is why Newton still goes first.

Recovery switch and the operating point
   The recovery switch of three devices (a pull-up, a detector on the boost
   output and a PMOS switch) turned rail to rail for millivolts at its
   detector, and Newton failed more often with it than without it. One NMOS
   with its gate on the boost output does the same job with no gain of its
   own. It sits on the substrate beside Mf's well, with a substrate tie
   (LU.b), and brings the power-up time to 440 us at tt and 640 us at ss,
   0 C (schematic).

Merged fingers
   An extracted netlist of the core's own, with Magic's fingers merged back
   into one device each and all of Magic's capacitance kept, was tried to
   cut the run time. The kit's model divides the outer fringe capacitance by
   the finger count, so M1 as one device of 76 fingers showed 1.28 pF of gate
   capacitance against 1.43 pF as 76 devices (tt), and the loop margin with
   no detector read 58.5 degrees against 64.0. The channel simulates Magic's
   netlist as extracted.

Supply step with low-resistance passives
   At ss devices with bcs passives, 1.08 V and 70 C (a crossing outside the
   sign-off corners) a 10 mV supply step gave a false hit: shaped moved
   145 mV. The reference runs 23% above typical there, M2's 28 units of
   w=1u l=16u needed 0.33 V of V_DS and the folding node gave them 0.36 V, so
   M2 sat at its knee. The step moved M2's current by 118 nA of 33 uA, M1's
   V_SG by 0.13 mV, and through the 50 pF detector that is 5 fC (about 31,000
   electrons). A wider boost device lifts the folding node, but at ss, 0 C
   the cascode then collapsed (gain 17.8 mV/fC, baseline 1.7% with w=2u).
   Fix: the NMOS unit of bias_filter, M2, the boost sink and the local mirror
   went to w=2u, Vov near 0.23 V. The crossing now gives no false hit.

Self-test and d_cosim time reversal
   With the new CSA the self-test at tt stopped with "time reversal in Icarus
   Shim VPI": after the cosimulator produced an output, d_cosim cut the analog
   timestep to 0.07 ns past it, ngspice ended that step 60 fs before Icarus'
   time, and Icarus cannot step back. With 1 ns of output delay d_cosim passes
   most outputs on without cutting the step, and the run completes.

Shaping time on the extracted core
   The longer time constant of the ENC attempt below (0.69 us) raised the
   baseline 10 us after a full-scale event at ss, 0 C from 0.64% to 0.84% of
   full scale on the schematic. On the extracted core the CSA rises more
   slowly, and it read 0.99% at ss, 0 C and a peaking time of 1.092 us at
   tt, against limits of 1% and 1.1 us. The time constant went back to
   0.64 us: 0.60% and 1.034 us on the extracted core. Those figures were
   read with the shaper's resistors at their first, short sizes, which the
   kit's model drives into its saturating range (see "Operating point on
   the extracted core"). Once R1 and R2 were long enough to stay linear
   (R1 of 105 squares at w=2u, R2 of 1,855 at w=1u), the CI run on the
   extracted core reads 0.43% at ss, 0 C and 1.006 us at tt.

Shaper time constants miscounted
   The wider resistors kept the first cut's count of squares, and their
   comments and these notes gave the time constants as 0.64 and then
   0.68 us. The kit's rhigh reads 1.42 kOhm a square at w=2u and 1.48 kOhm
   at w=1u (an ``op`` of each resistor alone at tt, 27 C, outside CI),
   against 1.62 kOhm at the first cut's w=0.5u, so R1 is 148 kOhm and R2 2.74 MOhm,
   and the time constants are R1 Cpz = 0.59 us and R2 C2 = 0.62 us. The
   rows that they set were measured on the circuit as it is and are met
   (peaking time 1.006 us at tt, baseline 0.43% at ss, 0 C), so the sizes
   stay; the comments now give the measured resistances. The shorter
   shaping time explains part of the ENC's rise from 2,018 to 2,047
   electrons between the two CI runs of the attempt below.

Corner crossings
----------------

``make crossings`` runs each block's shortest bench once at the twelve
crossings that the specification's ranges allow beyond the five sign-off
corners: ss and ff devices at 1.08 V and 1.32 V, at 0 C and 70 C, with the
passives of the device corner (wcs with ss, bcs with ff) and against it (bcs
with ss, wcs with ff). The corners are ``signoff sim`` corners in a
configuration that the script writes under build/, with the CSA core
extracted as in the sign-off; none of it runs in CI. The table below is the
script's summary of its run on the named commit, pasted here as generated.
Its last column lists rows that ``signoff`` printed as missed; rows that
the specification binds at tt only (shaped peak, peaking time, power) are
not judged at a crossing, and their figures stand in the third column.

Outcome: all 120 runs completed and no row was missed. Two earlier runs
mended the circuit or the benches: the supply step's false hit at ss
devices with bcs passives, 1.08 V, 70 C ("Supply step with low-resistance
passives") and three runs at ss, 1.32 V, 0 C whose operating point failed
("Fallback step"). Outside the rows, the crossings move what the
specification binds at tt only:

- power reaches 103.9 uW at ss devices with bcs passives, 1.32 V, 70 C,
  where the reference runs at 1.25 uA (the limit of 100 uW is at tt);
- the peaking time spans 0.71 to 1.36 us and the shaped peak 269 to
  326 mV, because R1 Cpz and R2 C2 follow the passives' corners (the
  kit moves rhigh's sheet resistance by 25% and the MIM's capacitance by
  10%) while the charge gain stays within its band at every
  crossing (18.7 to 22.6 mV/fC against 16.64 to 24.97);
- power-up takes at most 640 us, inside the tester's wait of 2 ms.

.. Generated by scripts/crossings.tcl (make crossings) from build/crossings/crossings.toml,
   on commit ef2930d.

.. list-table:: Corner crossings, each bench once at each of 12 crossings
   :header-rows: 1
   :widths: 12 12 40 36

   * - Bench
     - Runs
     - Figures, lowest to highest (crossing)
     - Rows missed or runs failed
   * - loop
     - 12 of 12 ran
     - | ``pm_detector_deg 95.73 (ss_cold_hv) to 101.4 (ff_wcs_hot_hv)``
       | ``crossing_detector_mhz 0.5855 (ff_wcs_hot_lv) to 0.8235 (ss_bcs_cold_hv)``
       | ``pm_no_detector_deg 61.23 (ss_cold_hv) to 66.72 (ff_hot_lv)``
       | ``crossing_no_detector_mhz 8.208 (ff_wcs_hot_lv) to 11.23 (ss_bcs_cold_hv)``
     - none
   * - boost_loop
     - 12 of 12 ran
     - | ``pm_detector_deg 89.02 (ss_cold_hv) to 90.06 (ss_bcs_hot_lv)``
       | ``crossing_detector_mhz 1.086 (ff_wcs_hot_lv) to 1.542 (ss_bcs_cold_hv)``
       | ``pm_no_detector_deg 85.94 (ff_hot_lv) to 87 (ff_wcs_cold_hv)``
       | ``crossing_no_detector_mhz 1.155 (ff_wcs_hot_lv) to 1.633 (ss_bcs_cold_hv)``
     - none
   * - shaper_loop
     - 12 of 12 ran
     - | ``pm_deg 100.7 (ss_cold_hv) to 108.8 (ss_bcs_hot_lv)``
       | ``crossing_mhz 11.11 (ff_wcs_hot_lv) to 12.75 (ss_bcs_cold_hv)``
     - none
   * - startup
     - 12 of 12 ran
     - | ``fast_current 8.273e-07 (ss_cold_hv) to 1.274e-06 (ff_hot_lv)``
       | ``slow_current 8.272e-07 (ss_cold_hv) to 1.274e-06 (ff_hot_lv)``
       | ``bias_ua 0.8273 (ss_cold_hv) to 1.274 (ff_hot_lv)``
       | ``bias_max_ua 0.8273 (ss_cold_hv) to 1.274 (ff_hot_lv)``
       | ``vgf_v 0.3796 (ss_bcs_cold_lv) to 0.9774 (ff_wcs_hot_hv)``
     - none
   * - offsets
     - 12 of 12 ran
     - | ``baseline_v 0.2556 (ss_bcs_cold_lv) to 0.6207 (ff_wcs_hot_hv)``
       | ``input_v 0.7101 (ss_bcs_cold_lv) to 1.109 (ff_wcs_hot_hv)``
       | ``virtual_ground_v 0.7097 (ss_bcs_cold_lv) to 1.105 (ff_wcs_hot_hv)``
       | ``replica_v 0.709 (ss_bcs_cold_lv) to 1.105 (ff_wcs_hot_hv)``
       | ``vddd_level 1.08 (ss_bcs_cold_lv) to 1.32 (ss_cold_hv)``
       | ``input_to_virtual_ground_mv -0.4035 (ss_cold_hv) to 4.62 (ff_wcs_hot_lv)``
       | ``input_to_replica_mv -0.0498 (ss_cold_hv) to 5.389 (ff_wcs_hot_lv)``
       | ``threshold_v 0.3223 (ss_bcs_cold_lv) to 0.6874 (ff_wcs_hot_hv)``
       | ``rise_at 0.325 (ss_bcs_cold_lv) to 0.6893 (ff_wcs_hot_hv)``
       | ``fall_at 0.3195 (ss_bcs_cold_lv) to 0.6855 (ff_wcs_hot_hv)``
       | ``inn_at 0.3223 (ss_bcs_cold_lv) to 0.6874 (ff_wcs_hot_hv)``
       | ``disc_hysteresis_mv 3.775 (ff_wcs_hot_lv) to 5.686 (ss_cold_hv)``
       | ``disc_offset_mv -0.0168 (ss_bcs_cold_lv) to -0.00685 (ff_wcs_hot_hv)``
     - none
   * - pulse
     - 12 of 12 ran
     - | ``baseline 0.2556 (ss_bcs_cold_lv) to 0.6207 (ff_wcs_hot_hv)``
       | ``vddd_level 1.08 (ss_bcs_cold_lv) to 1.32 (ss_cold_hv)``
       | ``peak_mv 269.4 (ff_wcs_hot_lv) to 325.6 (ss_bcs_cold_hv)``
       | ``peaking_us 0.7101 (ss_bcs_hot_hv) to 1.357 (ff_wcs_cold_lv)``
       | ``gain_mv_per_fc 18.68 (ff_wcs_hot_lv) to 22.58 (ss_bcs_cold_hv)``
       | ``baseline_pct 0.05098 (ff_cold_lv) to 0.5185 (ff_wcs_cold_hv)``
       | ``undershoot_pct 0``
       | ``hits 1``
     - none
   * - noise
     - 12 of 12 ran
     - | ``output_noise_uv 5866 (ff_wcs_cold_lv) to 8300 (ss_bcs_hot_hv)``
       | ``enc_e 1790 (ss_cold_hv) to 2477 (ff_hot_lv)``
     - none
   * - power
     - 12 of 12 ran
     - | ``vdd_ua 50.58 (ff_wcs_cold_lv) to 78.71 (ss_bcs_hot_hv)``
       | ``vddd_ua 2.965e-05 (ss_bcs_cold_lv) to 0.01065 (ff_wcs_hot_hv)``
       | ``power_uw 54.63 (ff_wcs_cold_lv) to 103.9 (ss_bcs_hot_hv)``
     - none
   * - supply_step
     - 12 of 12 ran
     - | ``baseline 0.2556 (ss_bcs_cold_lv) to 0.6207 (ff_wcs_hot_hv)``
       | ``vddd_level 1.08 (ss_bcs_cold_lv) to 1.32 (ss_cold_hv)``
       | ``false_hits 0``
       | ``recovery_us 2.957 (ss_bcs_hot_hv) to 6.069 (ff_wcs_cold_lv)``
     - none
   * - powerup
     - 12 of 12 ran
     - | ``powerup_us 240 (ff_hot_lv) to 640 (ss_cold_hv)``
       | ``settled_peak_mv 271.6 (ff_wcs_hot_lv) to 327.2 (ss_bcs_cold_hv)``
       | ``first_peak_mv -15.33 (ss_hot_hv) to 741.4 (ff_wcs_cold_lv)``
     - none

The channel model and the logic
-------------------------------

Figures here are the model bench's (``signoff sim signoff/maaqfe.toml model``),
fitted on the channel with the CSA core extracted and the other leaves
schematic, unless they name a record (``make records``).

Ports held at the supply
   The first capacitance runs held every CSA port at VDD minus 0.3 V. The
   input sits one V_SG below VDD, but the output and pz idle elsewhere, so
   the junction and overlap capacitances read at the wrong bias, and the
   fitted pz stray and input capacitance were off by tens of femtofarads.
   The model's peak then differed from the transistors' by 6.7% at ff, 70 C.
   Fix: the capacitance deck holds each port at its measured idle level
   from the operating point of the same corner.

Reset law without the input current
   I0 fitted from the DC sweep of Mf alone (282 pA at tt) left the model's
   CSA recovering faster than the transistors'. The out slope after a large
   event gives 311 pA at tt, because the input device draws 26 pA (tt) to
   104 pA (ff, 70 C) from the input, which the reset must also carry. Fix:
   the model takes I0 from the DC law and draws the input current as a
   parameter of its own, read from the operating point.

Recovery switch without a ceiling
   The recovery switch across Mf conducts exponentially once Mf's drop
   passes about 0.13 V (an e-fold per 26 mV at tt), so the transistor reset
   has no hard ceiling. The burst record (30 events of 90,000 electrons every
   20 us, above the reset's average ceiling of I0/Q, 19,600 events a second
   at tt) settles with transistor peaks of 268.7 mV (10.8% low) and the CSA
   output at 0.708 V. The model, with the switch's fitted law, settles at
   291.5 mV, 8.5% high. The model carries the switch's law only from a DC
   sweep, whose range stops before the burst's drop. Not fixed, and recorded
   in "The channel model" with the burst.

Trap with a threshold on a clock edge
   The logic bench's high-gain run stopped with "timestep too small" when
   the model's discriminator fell just after a clock edge with the
   trapezoidal rule. Fix: Gear integration in that deck, and the
   discriminator's noise samples placed 25 ns off the clock edges.

Overlapping pulses in a Poisson train
   The count-rate record at 50,000 events a second stopped with "breakpoint
   in the past": two events less than 6 ns apart gave the current source's
   PWL corners out of order. Fix: an event within 10 ns of the one before it
   moves to 10 ns after it.

Parabola at late times
   The rate record's first table read peaks of -643% and mean heights of
   109% at 1,000 events a second. The peak finder fitted its parabola in
   absolute time, and at 0.13 s with 100 ns samples the squares cancelled in
   double precision. Fix: the fit is taken about the top sample; a unit test
   of a pulse 0.2 s into a run catches the old form.

The channel drawn whole
-----------------------

R2's body capacitance
   The kit's rhigh model puts a resistor's body capacitance (about 0.09 fF
   per um2 and 0.025 fF per um of edge) at its two ends, so the one-device
   R2 (w=1u, l=1855u) hid about 260 fF on vg and ga, where it does nothing.
   Drawn as straight segments, as every long resistor is, R2 spreads that
   capacitance along 2.74 MOhm, a line whose RC is the shaping time and
   which acts like R2 with about -43 fF across C2. With R2 as its ten
   segments of 185.5 um in the schematic the pulse bench at tt read
   325.9 mV and 0.962 us against 301.2 mV and 1.006 us with one device.
   Fix: the schematic holds R2 as the ten segments that are drawn (sign-off's
   LVS merges series resistors), and C2's three units grow from 7.03 to
   7.7 um (75 to 90 fF). The schematic then reads 302.0 mV and 1.019 us at
   tt, and a charge gain of 19.16 (ss, 70 C) to 22.22 mV/fC (ff, 0 C), with
   the baseline 10 us after the event at 0.55% of full scale (ss, 0 C).
   R1 (w=2u, two segments of 104.75 um) and the bias filter's resistor (ten
   segments of 185.1 um) are held the same way. R1's ends carry about 48 fF
   (7 ns with its 148 kOhm) and the filter's 4 pF swamps its resistor's
   0.18 pF, so neither moved a figure. The segments read within 0.05% of the
   one-device resistance in an operating point of the kit's model.

Operating point with R2 in segments
   With R2 in segments, Newton and its gmin and source stepping failed at tt
   in the pulse bench, which fell back on its 1.5 ms power-up and took 190 s
   instead of 9 s. The nine middle nodes of R2 start from nothing, and the
   kit's r3_cmc model, whose current saturates with the field, left them
   adrift. Tightening vntol to 1e-7 let a lone operating point converge but
   not the transient's. Fix: every channel deck hints R2's middle nodes at
   even steps from VDD - 0.3 V down by 28 mV each, as the 0.28 V of baseline
   shift across R2 puts them. The pulse bench then converges by Newton at all
   five corners (28 s for the five).

Second operating point after the threshold is set
   With the shaper extracted, the pulse bench at ss, 0 C found its first
   operating point by Newton and lost the second one, which the bench made
   after it had set the discriminator's threshold from the measured
   baseline, and fell back on its power-up transient (2 min 52 s for the
   five corners instead of 27 s). Fix: the pulse and supply-step benches
   pause their one transient at 5 us, set the threshold and resume, as the
   self-test bench already did, so each run needs one operating point.

Simulation time of the drawn leaves
   Magic extracts one device for each finger. bias_ref went from 58 MOS in
   the schematic to 147, and reset_bias from 40 to 125, on leaves that only
   bias the channel. Their extracted netlists are merged again by
   scripts/merge_fingers.tcl (``make merged``): the fingers of one device,
   those with the same model, length, finger width, gate, bulk and pair of
   diffusion nets, become one instance with their finger count, and their
   widths and junction areas and perimeters add up by net. Every capacitor
   of Magic's extraction stays. The two leaves then hold 23 and 24
   devices. Sign-off checks that these netlists match the schematic and
   hold Magic's capacitance. Unlike csa_core, whose loop margin moved by
   5 degrees when its fingers were merged, these leaves carry no fast
   signal, and the rows that they set read the same on both forms at tt
   (``signoff sim`` of each bench at tt, with the discriminator and the
   injection switches still as schematics in these runs):

   .. list-table::
      :header-rows: 1

      * - figure (bench)
        - merged
        - one device a finger
      * - reference current (startup)
        - 1.0032 uA
        - 1.0032 uA
      * - power-up (powerup)
        - 440 us
        - 440 us
      * - CSA input minus the replica (offsets)
        - 1.28 mV
        - 1.31 mV
      * - discriminator hysteresis (offsets)
        - 5.334 mV
        - 5.334 mV

   The one-device-a-finger form is run with ``signoff sim -D
   bias_ref_netlist= -D reset_bias_netlist= signoff/maaqfe.toml BENCH``.
   Magic also extracts each rhigh body as a net of its own, held by a
   1e15 Ohm resistor, with about 20 fF to VSS. That capacitance reaches no
   node of the circuit, and the kit's model already puts the body's
   capacitance at the resistor's ends, so nothing is lost.

Operating points at ss, 0 C
   With every leaf extracted, in the CI run of commit 008965e, Newton and
   its gmin and source stepping failed at ss, 0 C in the model bench's
   transistor sweep, whose op, AC run, two noise runs and eight charges
   each need an operating point of their own (twelve), and every one fell
   back on the 1.5 ms power-up transient (about 4 minutes each). The bench
   ran past its 30 minutes there and was stopped, and that whole CI run took 64.3
   minutes against its aim of 30. In the CI runs of commits 4ada84c and
   4e6fe17, on the same circuits, the bench finished at that corner and
   read 3.52%, over the 3% limit; those CI runs took 38.7 and 42.4 minutes.
   In the CI runs of commits 361e3ea and e9d0f87 (59.0 and 55.7 minutes)
   every operating point fell back again, about 3 minutes each, and the
   bench was stopped after five of its eight charges: twelve fallbacks at
   3 minutes do not fit in 30. Whether that corner gives a figure thus
   depends on how fast the machine that runs CI takes each fallback.
   The loop, shaper-loop and offsets benches
   also fell back there (twice, twice and once) and still met their rows. Hints at the
   exact operating point of ss, 0 C made Newton converge in a one-off run,
   but hints that were exact for only part of the nodes failed or converged
   in no order that a rule could follow, so no hint set serves every
   corner. On commit 85e3042, whose layout is in "Space beside wide lines
   and reach of substrate ties", Newton finds every operating point of the
   model bench at ss, 0 C: the bench took under 2 minutes there in that
   commit's CI run and 67 s in a one-off ``signoff sim signoff/maaqfe.toml
   model --corner ss_cold`` on the same circuits, whereas the same one-off
   command on commit 3593259, the layout before, ran to its 30-minute
   time-out with every operating point falling back. Nothing in the bench
   guards this: the sweep's charges still
   each need an operating point of their own, and the fallback remains
   if Newton fails again.

Hysteresis read on a ramp
   The offsets bench reads the discriminator's trip points on a triangle of
   1 mV/us, and its comment called that slow against the discriminator's
   100 ns delay. That delay is the one at 20 mV of overdrive; near its trip
   point the discriminator answers much more slowly, so each trip point read
   on the ramp includes the delay at small overdrive, and the hysteresis
   figure grows with the ramp rate. The datasheet and the README gave the
   figure with no rate, as if it were the quasi-static hysteresis that a
   slow sweep of the input or of vth finds, which is smaller. One-off runs
   of the CI run's offsets decks (extracted, commit 4ada84c, outside CI)
   with only the ramp slowed read:

   .. list-table::
      :header-rows: 1

      * - ramp
        - tt
        - ff, 70 C
      * - 1 mV/us (the bench)
        - 5.44 mV
        - 3.93 mV
      * - 0.2 mV/us
        - 4.29 mV
        - 2.86 mV
      * - 0.05 mV/us
        - not run
        - 2.49 mV

   From 1 to 0.2 mV/us each trip point at tt moves 0.57 mV towards the
   other, which is about 0.7 us of delay if the delay were the same at both
   rates. Fix: the bench's comment, the datasheet, the
   README, the model guide and the rows' descriptions name the 1 mV/us
   ramp, and the datasheet gives the 0.2 mV/us figures. The rows' band of
   2.5 to 10 mV and their ramp are unchanged. Not fixed: the band's lower
   limit is three times the 0.84 mV rms at ``shaped`` with no detector, a
   margin against chatter on slow crossings, and at ff, 70 C the
   0.05 mV/us figure (2.49 mV) already falls below it, so the quasi-static
   hysteresis there does not hold that margin although the row, read at
   1 mV/us, passes. No bench of the project reads the quasi-static figure.

Space beside wide lines and reach of substrate ties
   The kit's rules M3.e and M5.e ask 0.24 um of space beside a line wider
   than 0.39 um over a run of more than 1 um, and LU.b asks every part of
   N+ Activ outside an n-well to lie within 20 um of a substrate tie.
   Neighbouring cap_cmim units' Metal5 bottom plates were 0.21 um apart
   (the plain space, M5.b) in 233 places of csa_core's array; csa_core's
   0.4 um Metal3 risers of hiz and VDD by XMSN were 0.22 um apart over
   17 um; and the shaper's source follower XMSF had no tie of its own, so
   part of its N+ Activ lay 20.04 um from the NMOS row's ties. Sign-off's
   DRC, the kit's KLayout decks, flagged none of these, and CI holds no other
   check of them. Fix: MIM units 1.44 um apart, their plates 0.24 um (the
   array grows to 80.8 by 85.7 um, the core to 194.9 by 101.3 um); VDD's
   riser at the right end of XMSN's drain line, 0.30 um from hiz's; and a
   1 um ptap1 at XMSF's left on the VSS pin's line. A one-off KLayout
   script outside the project, with the three rules read as written (a
   space check on each merged metal, and each part of N+ Activ against the
   ties grown by 20 um), finds none of them on commit 85e3042 in csa_core,
   the shaper, the channel or two channels side by side. On that commit
   the extracted core's no-detector margin reads 0.1 to 0.2 degrees higher
   at each corner than on the commit before it, and its wiring 898 fF
   against 907 fF.

Attempts on missed rows
-----------------------

ENC at typical, stretch goal of 2,000 electrons (the first cut gave 2,280):

1. M1 from 19 to 25 uA (M2 from 22 to 28 units), 76 fingers so that M1 keeps
   the current density that the replicas in reset_bias and the shaper copy,
   and tau from 0.64 to 0.69 us with C2 at 3 x 77 fF to hold the peak near
   300 mV. This gave 1,994 electrons at tt on the schematic, and 2,004 once
   the NMOS units went to w=2u for the supply step above. On the extracted
   core the longer tau left too little margin on the baseline and peaking
   rows (see above) and went back to 0.64 us, which gave 2,018 electrons at
   tt on the extracted core (CI), 0.9% over the goal. With the shaper's
   resistors at linear sizes (time constants 0.59 and 0.62 us, see
   "Shaper time constants miscounted") the CI run on the extracted core
   reads 2,047 electrons at tt, 2.3% over the goal (commit 6a11715). The
   power is 75 uW.
   The channel's noise bench puts its minimum at 110 to 160 fingers (1,980
   electrons on the schematic with tau at 0.69 us), where M1's current
   density falls by a third and the replicas would need new sizes; the
   sweep's equations put it at 654 um for 0.64 us.
2. Both shaper time constants lengthened by 10.8% to 0.66 us (R1 at
   232.8 um, R2 at 1,976.8 um), on the extracted core with ``signoff sim``
   at single corners: 2,002 electrons at tt, still 0.08% over the goal,
   with the peaking time at 1.069 us at tt (limit 1.1 us) and the baseline
   10 us after a full-scale event at 0.70% at ss, 0 C (limit 1%, 0.43%
   before); the shaped baseline at ss, 0 C fell to 0.18 V. The attempt
   spent most of the margin of two binding rows and did not reach the
   goal, so the sizes went back.

Model agreement, at most 3% at every corner (the largest difference of the
model's shaper peak from the transistors' over eight charges from 3,000 to
90,000 electrons with 50 pF):

1. A first fit from block runs: CSA gain and loss, Cf and Cpz from AC runs,
   I0 from Mf's DC law, R1, R2 and C2 from steps into the shaper, and a
   linear follower. It gave 1.45% at tt and 6.7% at ff, 70 C ("Ports held
   at the supply").
2. Ports held at their measured idle levels, and the shaper's virtual
   ground offset from the CSA input (which biases Mpz) as a parameter:
   6.1% at ss, 0 C, where the follower's gain falls near the low baseline
   (0.196 V).
3. A follower gain law (one gain at idle, one along the pulse, and the rise
   over which it changes) from three step sizes into the shaper: 3.8% at
   ss, 0 C.
4. I0 from the DC law with the input current drawn as its own parameter
   ("Reset law without the input current"): 3.92% at ss, 0 C and 3.14% at
   ss, 70 C, against 1.57% at tt, 1.25% at ff, 0 C and 0.85% at ff, 70 C.
   At ss, 0 C the model read high by 1.9% at 90,000 electrons and by 3.9%
   at 3,000.
5. The CSA's open-loop gain read from an AC run of the transistor channel
   (out against the input current with 50 pF) at the shaper's centre
   frequency, 1/(2 pi sqrt(tau1 tau2)), instead of from the step's
   extrapolated height and 10-90% rise. The AC run shows why the step fit
   reads high: the regulated cascode's gain falls with frequency, so at
   ss, 0 C the gain that the transimpedance implies is about 6,400 at
   10 kHz, 3,400 at 160 kHz and 2,200 at 400 kHz, where the step's height
   gave 7,456. This gave 1.15% at ss, 0 C and 1.08% at ss, 70 C, but 3.24%
   at ff, 0 C and 5.48% at ff, 70 C, where the model now read low.
6. The same AC run fitted over the whole band, each frequency weighted by
   the shaped pulse's energy there: 3.29% at ss, 0 C and 2.96% at ss, 70 C,
   1.66% at tt, 1.51% at ff, 0 C and 0.70% at ff, 70 C. This is the model
   as committed. A review then found that the model's own input
   capacitance still held Cf and both injection capacitors, which the model
   also carries on their own; with that corrected the figures are 3.31% at
   ss, 0 C, 2.997% at ss, 70 C, 1.69% at tt, 1.55% at ff, 0 C and 0.75% at
   ff, 70 C. Taking the gain from the band and the bandwidth from the
   step instead gave 1.85% at ss, 0 C but 6.09% at ff, 70 C.

7. On the channel with every leaf drawn and extracted, the shaper's gain
   stage as the weak-inversion transconductor that it is: the input
   device's current, Ib exp(-vg / s), drives its load's output conductance,
   so vg = -s ln(1 + ga / (A0 s)) and the stage's gain rises with the
   pulse. A0 and s go through the small (3 nA) and the large (100 nA) step
   of the shaper's block run. At ss, 70 C the fit gives A0 = 113.9 and s =
   44 mV; at tt and at both ff corners the stage's DC gain does not rise
   with the step, and the law falls back on a linear stage (s of 10 V). The
   CI run of commit 008965e read 1.10% at tt, 0.94% at ff, 0 C, 1.13% at
   ff, 70 C and 2.48% at ss, 70 C, and that of commit 4e6fe17 3.52% at
   ss, 0 C, over the 3% limit. On commit 85e3042, whose layout is in
   "Space beside wide lines and reach of substrate ties", the CI run reads
   0.84% at tt, 1.21% at ff, 0 C, 1.12% at ff, 70 C, 2.46% at ss, 70 C and
   2.71% at ss, 0 C, every operating point found by Newton, and the row is
   met; at ss, 0 C the model reads high by 2.71% at 3,000 electrons and
   0.87% at 90,000. The DC steps do not see what the
   earlier runs found at the pulse's peak, a gain of 115 for 3,000 electrons
   and 130 for 90,000 at ss, 0 C, so the law cannot follow that part of the
   error. These runs changed the law and the drawn leaves together, so they
   do not tell how much of the change against attempt 6 each one made.

The error left at ss by attempt 6 grows as the charge falls (at ss, 0 C,
+3.31% at 3,000 electrons and +1.4% above 50,000), and none of the CSA's parameters
moves it: one-off runs of the model bench's decks at ss, 0 C outside CI,
with the CSA's internal nodes brought out to ports in a scratch copy of the
model, changed the open-loop gain, the bandwidth, an output resistance, a
doublet in the open-loop gain and a slope factor in the reset law, and each
moved the small and large charges together. With the fit of attempt 4, the
same runs put 1.2 points of the difference between the two charges in the
CSA's output and 0.7 in the shaper, while the follower's law agrees with
the transistors within 0.2% at both charges. In the shaper, the gain
stage's output over its input at the pulse's peak is 115 for 3,000
electrons and 130 for 90,000 at ss, 0 C, against 124 and 128.5 from the DC
steps, which the model's single stage gain does not follow. The shapes
differ as well: the model's pulse is narrower at every corner. 2.5 us after
the event the transistors' shaped output still holds 0.734 of its peak for
3,000 electrons and 0.717 for 90,000 at ss, 0 C, the model's 0.666 and 0.667
(at tt 0.431 against 0.382). The transistors' extra width, and its growth at
small charge, arise between pz and ga (0.729 against 0.714 at ga, while pz
holds 0.188 for both), whereas the shaper's step responses give nearly the
same tau2 for 10 mV and 180 mV at ga (1.151 and 1.145 us). A model that
follows the transistors closer at ss would need the CSA's
frequency-dependent gain, which the AC run shows, and the shaper stage's
small-signal response at the low baseline of ss (0.20 V at 0 C), in more
detail than one pole, one stage gain and one tau2 give. On the drawn
channel of commit 85e3042 the row is met with 0.29 points to spare at
ss, 0 C (2.71%, attempt 7's law); attempt 6 read 3.31% there on the
extracted core (after the input-capacitance correction of the review,
which moved it from 3.29%).

Budgets against the first cut
-----------------------------

These figures are the first cut's (M1 at 19 uA, tau 0.64 us), kept as the
record against which the second stage was planned.

Power at 1.2 V, 27 C, typical, logic idle (the total from ``benches/power.sp``
in CI, the split from a copy of that deck with one ammeter for each block):

.. list-table::
   :header-rows: 1

   * - block
     - budget (uA)
     - first cut (uA)
   * - CSA: M1, cascode branch, followers, local bias
     - 19 + 6 + 8
     - 33.5 (19 + 3 + 4 + 4 + 3.5 of bias and boost)
   * - shaper
     - 5 + 3
     - 9.1
   * - discriminator
     - 8
     - 8.0
   * - bias_ref (with the four 1 uA outputs) and reset_bias
     - 4 + 0.5
     - 5.5 + 0.4
   * - total
     - 53.5 (64 uW)
     - 56.5 (67.8 uW)

ENC at tt with 50 pF, estimated from .noise: 2,280 electrons (CI) against
a budget of 1,850. The sweep's equations give 2,490 electrons for M1 alone at
0.64 us with the kit's thermal-noise factor of 1.2 (the budget assumed the
weak-inversion value near 0.7), so M1 is most of it. A split of the rest by
source was not run: ngspice's per-device noise listing for these OSDI models
did not add up to the total and was not used. Removing the reference's noise
from M2's gate entirely (an ideal filter) gives 2,230 electrons. The stretch
goal of 2,000 electrons at tt is not met; the binding limit of 3,000 is met
at every corner (at most 2,690 at ff, 70 C).

CSA rise with the detector: 537 ns from 10% to 90% at tt (a time constant
near 250 ns) against the 190 ns budgeted, from a copy of the pulse deck that
saves the CSA output.

Headroom (operating point of a copy of the pulse deck at each corner):

.. list-table::
   :header-rows: 1

   * - corner
     - input (V)
     - load V_SD (V)
     - cascode V_DS (V)
     - M1 gate to drain (V)
     - input minus shaper virtual ground (mV)
   * - tt
     - 0.90
     - 0.39
     - 0.25
     - 0.34
     - 1.3
   * - ss, 0 C
     - 0.72
     - 0.48
     - 0.18
     - 0.30
     - 0.3
   * - ss, 70 C
     - 0.77
     - 0.41
     - 0.27
     - 0.38
     - 0.9
   * - ff, 0 C
     - 1.04
     - 0.34
     - 0.25
     - 0.31
     - 2.1
   * - ff, 70 C
     - 1.10
     - 0.25
     - 0.36
     - 0.39
     - 4.1

The budget held the shaper's virtual ground within 2 mV of the input; at ff the
first cut is 2.1 and 4.1 mV apart.
