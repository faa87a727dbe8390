Design notes
============

Each failure met while designing the first cut is kept here with its cause
and its fix. Figures are from the schematic at the named corner. Those that
the CI run (``signoff run signoff/maaqfe.toml``) prints are marked (CI); the
others come from one-off ngspice runs outside CI, on copies of the CI run's
decks with other nodes saved, and no make target repeats them.

Failures and fixes
------------------

Follower headroom
   The plan's single long NMOS follower leaves the PMOS load V_SG1 minus the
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
   The plan's I0 of 50 pA is of the order of M1's gate current (19 pA at tt,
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

Budgets against the first cut
-----------------------------

Power at 1.2 V, 27 C, typical, logic idle (the total from ``benches/power.sp``
in CI, the split from a copy of that deck with one ammeter for each block):

.. list-table::
   :header-rows: 1

   * - block
     - plan (uA)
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
the plan's 1,850. The sweep's equations give 2,490 electrons for M1 alone at
0.64 us with the kit's thermal-noise factor of 1.2 (the plan assumed the
weak-inversion value near 0.7), so M1 is most of it. A split of the rest by
source was not run: ngspice's per-device noise listing for these OSDI models
did not add up to the total and was not used. Removing the reference's noise
from M2's gate entirely (an ideal filter) gives 2,230 electrons. The stretch
goal of 2,000 electrons at tt is not met; the binding limit of 3,000 is met
at every corner (at most 2,690 at ff, 70 C).

CSA rise with the detector: 537 ns from 10% to 90% at tt (a time constant
near 250 ns) against the plan's 190 ns, from a copy of the pulse deck that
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

The plan held the shaper's virtual ground within 2 mV of the input; at ff the
first cut is 2.1 and 4.1 mV apart.
