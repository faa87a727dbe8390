The charge-sensitive amplifier
==============================

The CSA is a PMOS-input folded cascode with a level-neutral follower. M1
(``w=760u l=0.5u``, 76 fingers) runs 25 uA in weak inversion with its source
on VDD, so the input idles one V_SG below VDD (0.72 V at ss, 0 C and 1.08 V;
1.10 V at ff, 70 C and 1.32 V). M2 sinks 28 uA at the folding node, and the
NMOS cascode M3 carries the remaining 3 uA up to the high-impedance node
``hiz``, which the PMOS load M4 pulls up. Cf (2 x 100 fF cap_cmim) and the
subthreshold reset Mf close the loop from the follower output ``out`` back to
the input.

The follower is an NMOS source follower down to ``mid`` and a PMOS source
follower (its n-well on its source) back up to ``out``. A single NMOS follower
would put ``hiz`` one body-affected V_GS (0.23 to 0.31 V) above the input and
leave the load at most 0.1 V, while the two shifts of this pair nearly cancel.
The load keeps 0.25 V (ff, 70 C) to 0.48 V (ss, 0 C) of V_SD.

A weak-inversion NMOS in this kit has an intrinsic gain of only about 30,
because of its drain-induced threshold shift, so a plain cascode capped the
open-loop gain near 1,450 and lost 14% of the charge. M3 is therefore a
regulated cascode. The boost device MB, a PMOS with its source on VDD, holds
the folding node 0.30 to 0.39 V below the input. That level has a second
purpose: M1's gate-drain tunnelling current falls with it, and at 0.8 V
across gate and drain it drew 0.9 nA from the input at ff, 70 C, more than
the reset can return.

M2 mirrors the bias current 28 times, and with it the reference's noise, so
its gate is fed through a 6 MOhm, 4 pF low-pass, which is the leaf
``bias_filter``. Without it the ENC at tt was 10,000 electrons. The filter
stays outside the drawn core because its resistor and capacitor would take
about 5,000 um2, a quarter of the core, and hold no matched device. M2's
units are 2 um wide, so that they stay saturated with the folding node at
0.36 V at ss, 70 C and 1.08 V with low-resistance passives.

After power-up, or after an overload, the input sits above its operating
level, M1 starves and the cascode collapses, which pins the boost output at
VDD. The NMOS XMSW, from the input to fb with its gate on the boost output,
then conducts and ties the input to the output until the CSA runs again.
While the CSA runs its gate sits within about 0.05 V of its source, and it
carries nothing. The channel answers a full-scale event within 1% of its
settled peak 440 us after a 10 us supply ramp at tt and 640 us at ss, 0 C.

Loop-gain poles
---------------

The loop is broken between ``out`` and ``fb`` (the far end of Cf and Mf) by a
Tian probe in ``benches/loop.sp``. The table gives the poles of the first
cut (M1 at 19 uA) at tt, from the operating point of a copy of its pulse deck
read outside CI (gm from the device models, capacitances estimated from the
layout-free schematic). They were not read again for the 25 uA input device;
the loop bench's crossings below are the current circuit's.

.. list-table::
   :header-rows: 1

   * - node
     - conductance
     - capacitance
     - pole
   * - input, no detector
     - Mf, about 10 nS
     - C0 = 3.0 pF (from the two crossings)
     - below 1 kHz, cancelled by Mf's zero with Cf
   * - input, 50 pF detector
     - Mf, about 10 nS
     - 53 pF
     - below 100 Hz, cancelled likewise
   * - ``hiz``
     - gds4 = 0.1 uS, the boosted cascode in parallel
     - 0.45 pF, of which C_L is 0.3 pF
     - about 35 kHz, dominant
   * - folding node
     - gm3 = 76 uS (the boost is gone above 4 MHz)
     - Cx = 0.45 pF (M1's drain and overlap)
     - 27 MHz
   * - ``mid``
     - gm = 129 uS
     - 60 fF
     - 340 MHz
   * - ``out``
     - gm = 106 uS
     - 0.35 pF (Cf, Mpz, the follower's n-well; R1 hides Cpz)
     - 48 MHz
   * - ``vcasc`` (boost loop)
     - gm(MB) = 6.4 uS
     - 0.5 pF (XCB)
     - boost crossing near 2 to 4 MHz (estimate)

With no detector the loop crosses at f_u = gm1 Cf / (2 pi C_hiz (C0 + Cf)).
The first non-dominant poles at 27 and 48 MHz cost about 35 degrees at 11 MHz,
so a crossing near 11 MHz leaves about 55 degrees before the boost doublet's
lead is counted. The compensation C_L = 0.3 pF (cap_cmim to VDD) sets that
crossing. A larger C_L buys margin with no detector but slows the rise with
the detector by the same factor, and the peaking time at tt was already
1.06 us on the first cut (1.028 us now, every leaf extracted, CI run of
commit 85e3042).

With 50 pF at the input the crossing falls by (C_det + C0) / C0, about 18, so
the CSA rises with a time constant near 250 ns (537 ns from 10% to 90% at tt,
from a copy of the pulse deck that saves the CSA output)
and the margin is close to 90 degrees.

Crossings and margins from the loop bench
-----------------------------------------

From ``signoff run signoff/maaqfe.toml`` in the CI run of commit 85e3042,
the whole channel with every leaf extracted, each corner:

.. list-table::
   :header-rows: 1

   * - corner
     - crossing, detector (MHz)
     - margin, detector (deg)
     - crossing, no detector (MHz)
     - margin, no detector (deg)
   * - tt
     - 0.73
     - 97.3
     - 10.0
     - 64.1
   * - ss, 0 C
     - 0.69
     - 96.0
     - 9.5
     - 61.4
   * - ss, 70 C
     - 0.64
     - 96.5
     - 9.0
     - 62.3
   * - ff, 0 C
     - 0.79
     - 98.5
     - 10.6
     - 66.5
   * - ff, 70 C
     - 0.68
     - 103.4
     - 9.7
     - 67.3

The boost loop, probed between the ports ``boost`` and ``casc`` by
``benches/boost_loop.sp``, crosses at 1.08 to 1.51 MHz with 89.3 to 89.6
degrees with the detector and at 1.16 to 1.59 MHz with 86.2 to 86.7 degrees
without it (the same CI run), below the estimate above.

The bench's margins with no detector are 6 to 12 degrees above the pole
estimate, which leaves out the phase lead of the boost loop's doublet. The
limits are 60 degrees with the detector and 45 without it.

The input device
----------------

``scripts/enc_sweep.tcl`` sizes M1. It runs one sg13_lv_pmos (``w=10u``) at
tt, 27 C, for each candidate length, reads n, I_S per square, Cox, the
delta-N flicker coefficient and the thermal-noise factor from the runs, and
sweeps the gate capacitance Cg = Cox W L from zero to the detector's 50 pF in
the weak-inversion ENC equations of "Low-power Charge Sensitive Amplifier for
Semiconductor Scintillator" (section II.A.2), keeping I < 0.1 I_S. At 25 uA,
50 pF and a shaping time of 0.64 us it chooses L = 0.5 um and Cg = 3.6 pF
(W = 654 um, 2,212 electrons from M1 alone). The circuit draws 76 fingers of
10 um, on the sweep's flat optimum, because that keeps the first cut's
current density of 32.9 nA/um, which the replicas in reset_bias and the
shaper copy.

.. image:: enc_sweep.png

The plot is generated by ``make enc`` (model equations with parameters from
the kit's device models, not a circuit simulation of the channel).
