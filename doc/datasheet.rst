maaqfe datasheet
================

maaqfe is one readout channel for a pixelated scintillator gamma
spectrometer, in IHP SG13G2 with sg13_lv devices only. It reads a 50 pF
photodetector pixel with a charge-sensitive amplifier (CSA), cancels the
reset's pole with a matched copy, shapes each event into a unipolar CR-RC
pulse that peaks about 1 us later, and flags events above a threshold that
you set. A self-test sequencer injects known charge on the tester clock and
counts the hits, so that a production tester can qualify each channel
without a detector. The channel draws 75 uW at 1.2 V and needs no trim.

.. image:: pulse_corners.png
   :width: 80%

The shaped pulse for 90,000 electrons from the 50 pF pixel at the five
corners (``make curves`` on commit 344e121, when only the CSA core was
drawn and extracted, see "Main curves").

Every figure here is tagged with the netlist that gave it. "Extracted" is
the channel with every leaf as Magic extracts it from its drawn layout
(capacitance only), and "channel extracted" the whole drawn channel
extracted flat, with the wiring between the leaves. "Model" is the Verilog-A model of the channel fitted at the same
corner. "CI" is the sign-off run that CI makes on every landing
(``signoff run signoff/maaqfe.toml``), on commit 85e3042. The corners are tt
(1.2 V, 27 C), ss at 0 C and 70 C (1.08 V) and ff at 0 C and 70 C (1.32 V).
The ENC is an estimate from ngspice's .noise, since ngspice's devices are
silent in transient.

Block diagram
-------------

.. code-block:: text

   test_level ─┐ inject ┌─ Cinj 1 unit ─┐
   inj_small ──┤        ├─ Cinj 6 units ┤       Cf ∥ Mf (reset)
   inj_big ────┘        │               ▼      ┌────────────┐
   detector ── in ──────┴─────────── csa_core ─┴─ out ─ Cpz ∥ Mpz ─ pz ─┐
                                                                         │
          ┌────────────────────────────── shaper: R1, gain stage with R2 ∥ C2, follower
          └─ shaped ─┬─ disc (three stages, hysteresis) ─ hit
               vth ──┘                                     │
   test_clk, test_en ── self-test sequencer ◄──────────────┘
   bias_ref (beta multiplier with start-up) ── 1 uA to each block; reset_bias ── gate bias of Mf and Mpz

Each block is one file: ``circuits/csa_core.spice``, ``bias_filter``,
``shaper``, ``disc``, ``inject``, ``bias_ref`` and ``reset_bias``, wired in
``circuits/maaqfe_channel.spice``, and the sequencer ``rtl/selftest_seq.sv``.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - Pin
     - Type
     - Function
   * - VDD
     - supply
     - Analog supply, 1.08 to 1.32 V.
   * - VDDD
     - supply
     - Logic supply of the discriminator's output, the injection drivers and
       the sequencer, at the analog supply's level.
   * - VSS
     - supply
     - Ground.
   * - in
     - analog in
     - Detector input. It idles one V_SG (about 0.3 V) below VDD, so the
       pixel's bias return must be decoupled to VDD: a pixel returned to
       ground turns a 64 uV supply step into a 20,000-electron event.
   * - shaped
     - analog out
     - Shaped pulse on a baseline near 0.43 V at tt (0.41 to 0.44 V over
       mismatch, 0.20 V at ss, 0 C). Rated into 1 pF.
   * - vth
     - analog in
     - Discriminator threshold, a MOS gate. Set it from the measured baseline
       (see "Tester procedure").
   * - hit
     - logic out
     - Discriminator output at VDDD levels, high while ``shaped`` is above
       ``vth``, with 5.4 mV of hysteresis at tt (3.9 mV at ff, 70 C, and
       4.1 to 6.5 mV over mismatch at tt) for an input moving at 1 mV/us
       (extracted, CI). A slower input sees less, because each trip point
       includes the discriminator's delay near threshold: 4.3 mV at tt and
       2.9 mV at ff, 70 C for 0.2 mV/us (extracted, one-off runs of the
       offsets deck with a slower ramp, outside CI, on commit 4ada84c).
   * - test_level
     - analog in
     - Level to which the injection plates step. At 0.1 V the small
       capacitor (16.4 fF) injects 10,240 electrons and the big one (six
       units) 61,700.
   * - test_clk
     - logic in
     - Tester clock, 1 MHz.
   * - test_en
     - logic in
     - Starts the self-test on its rise; low clears the sequencer and
       drops both plates, even with the clock stopped.
   * - st_done, st_pass
     - logic out
     - Self-test finished, and passed (ten big hits and no small hit).
   * - hits_big[3:0], hits_small[3:0]
     - logic out
     - Hits counted in each phase, saturating at 15.

``inj_small`` and ``inj_big`` join the sequencer to the injection switches
inside the IP, and are ports of the channel's subcircuit.

Results
-------

Every limit is the specification's, except those marked "own", which are
the project's. Worst corner is given where a row holds at every corner.

.. list-table::
   :header-rows: 1
   :widths: 26 12 20 18 24

   * - Figure
     - tt
     - Worst corner
     - Limit
     - Source
   * - shaped peak, 90,000 e-, 50 pF
     - 301.3 mV
     -
     - 285 to 315 mV at tt
     - extracted, CI (pulse)
   * - peaking time
     - 1.028 us
     -
     - 0.9 to 1.1 us at tt
     - extracted, CI (pulse)
   * - charge gain at the peak
     - 20.9 mV/fC
     - 19.08 (ss, 70 C), 22.16 (ff, 0 C)
     - 16.64 to 24.97 mV/fC
     - extracted, CI (pulse)
   * - charge gain, the whole channel drawn
     - 20.90 mV/fC
     - 19.08 (ss, 70 C), 22.19 (ff, 0 C)
     - 16.64 to 24.97 mV/fC
     - channel extracted, CI (pulse of maaqfe_channel)
   * - baseline 10 us after 90,000 e-
     - 0.23% FS
     - 0.45% (ss, 0 C)
     - at most 1%
     - extracted, CI (pulse)
   * - undershoot
     - 0
     - 0
     - below 2%
     - extracted, CI (pulse)
   * - nonlinearity, 3,000 to 90,000 e-
     - 0.08% FS
     - 0.22% (ss, 0 C)
     - at most 3% (stretch 1%)
     - extracted, CI (linearity)
   * - ENC, 50 pF, estimated from .noise
     - 2,025 e-
     - 2,413 e- (ff, 70 C)
     - at most 3,000 (stretch 2,000 at tt, missed)
     - extracted, CI (noise)
   * - CSA phase margin, 50 pF
     - 97.3 deg
     - 96.0 (ss, 0 C)
     - at least 60
     - extracted, CI (loop)
   * - CSA phase margin, no detector
     - 64.1 deg
     - 61.4 (ss, 0 C)
     - at least 45
     - extracted, CI (loop)
   * - shaper phase margin
     - 102.1 deg
     - 99.7 (ss, 0 C)
     - at least 60
     - extracted, CI (shaper_loop)
   * - reference current after start-up
     - 1.00 uA
     - 0.82 (ss, 0 C), 1.29 (ff, 70 C)
     - at least 0.25 uA, and 0.78 to 1.35 uA (own)
     - extracted, CI (startup)
   * - supply power, logic idle
     - 75.3 uW
     -
     - at most 100 uW at tt
     - extracted, CI (power)
   * - self-test, no detector
     - 10 and 0 counted
     - the same at every corner
     - 10 and 0
     - extracted, CI (selftest)
   * - power-up to 1% of the settled peak
     - 440 us
     - 640 us (ss)
     - at most 2 ms (own)
     - extracted, CI (powerup)
   * - false hits on a 10 mV supply step
     - 0
     - 0
     - 0 (own)
     - extracted, CI (supply_step)
   * - recovery from a 10 mV supply step
     - 4.5 us
     - 6.3 us (ss, 0 C)
     - at most 10 us (own)
     - extracted, CI (supply_step)
   * - discriminator hysteresis, 1 mV/us ramp
     - 5.4 mV
     - 3.9 mV (ff, 70 C)
     - 2.5 to 10 mV (own)
     - extracted, CI (offsets)
   * - model against transistors, shaper peak
     - 0.84%
     - 2.71% (ss, 0 C)
     - at most 3%
     - model, CI (model)
   * - model's own peak, 90,000 e-
     - 303.8 mV
     -
     - 285 to 315 mV at tt (own)
     - model, CI (model)
   * - self-test logic, failures and unknown outputs
     - 0 and 0
     - no corner
     - 0 and 0
     - Icarus and model, CI (logic)
   * - sequencer, routing violations
     - 0
     - no corner
     - 0
     - OpenROAD, CI (flow)
   * - sequencer setup and hold slack at 1 MHz, 5% derate
     - slow 48.95 and 0.339 ns, fast 49.49 and 0.112 ns
     -
     - not negative
     - OpenROAD, CI (flow)

Mismatch, 20 fixed-seed samples at tt on the extracted channel (CI):

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 12 20

   * - Figure
     - least
     - greatest
     - sigma
     - limit
   * - discriminator input offset at the threshold in use
     - -2.02 mV
     - 1.59 mV
     -
     - within 6.67 mV (2,000 e-)
   * - shaped baseline
     - 0.407 V
     - 0.438 V
     -
     - 0.1 to 0.583 V
   * - baseline 10 us after 90,000 e-
     - 0.03% FS
     - 0.39% FS
     -
     - at most 1%
   * - undershoot
     - 0
     - 0.13% FS
     -
     - at most 2%

Main curves
-----------

``make curves`` runs the benches behind these plots with ``signoff sim`` and
draws them with gnuplot (``scripts/plots.tcl``). The plots here come from its
run on commit 344e121, when only the CSA core was drawn and extracted and
the other leaves were schematics. They have not been drawn again on the
channel with every leaf extracted, which gave the figures in "Results".

.. image:: linearity.png
   :width: 80%

The shaped peak against charge at tt, with its residual from the best-fit line
(3.348 uV per electron, at most 0.099% of full scale).

.. image:: enc_cdet.png
   :width: 80%

.. list-table:: ENC against detector capacitance, estimated from .noise (extracted, make curves)
   :header-rows: 1
   :widths: 30 20 20

   * - Detector
     - tt
     - ff, 70 C
   * - none
     - 247 e-
     - 291 e-
   * - 10 pF
     - 571 e-
     - 714 e-
   * - 20 pF
     - 954 e-
     - 1,175 e-
   * - 50 pF
     - 2,047 e-
     - 2,435 e-
   * - 100 pF
     - 3,741 e-
     - 4,357 e-

.. image:: csa_loop.png
   :width: 80%

The CSA's loop gain at tt, with the 50 pF pixel and with none.

Overload recovery
-----------------

A 900,000-electron event (ten times full scale) on the 50 pF pixel at tt
(``overload`` bench, extracted, the ``make curves`` run above) drives
``shaped`` 402 mV below its baseline while the CSA's output recovers. The
shaped baseline is back within 3 mV 7.8 us after the overload, and a
90,000-electron event arriving 6.5 us after it, and every later probe
(in steps of 0.65 us), peaks within 1% of a normal one. The CSA output
itself takes 65.6 us to come back within 1% of its full-scale swing,
because the reset discharges Cf at a constant current, and the pole-zero
network cancels this slow tail in ``shaped``.

Baseline drift
--------------

The shaped baseline follows the temperature at 1.30 mV/K and the supply at
0.87 V/V at tt (``make drift`` on commit 986ff30, extracted, outside CI: 0.391, 0.425 and
0.482 V at 0, 27 and 70 C, and 0.322, 0.425 and 0.530 V at 1.08, 1.2 and
1.32 V). A 10 K change moves it by 13 mV, about 3,900 electrons, so set the
threshold from the baseline measured at the temperature and supply of use.

Detector capacitance
--------------------

The charge gain falls as the pixel's capacitance grows, because the CSA's
rise time grows with it (``cdet_gain`` bench, extracted, ``make user`` on
commit bc2379d, 90,000 electrons, peak found as the largest sample):

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Detector (pF)
     - tt
     - ss, 0 C
     - ss, 70 C
     - ff, 0 C
     - ff, 70 C
   * - none
     - 23.5
     - 21.5
     - 21.2
     - 25.7
     - 24.3
   * - 10
     - 23.1
     - 21.2
     - 20.9
     - 25.1
     - 23.8
   * - 20
     - 22.6
     - 20.9
     - 20.5
     - 24.5
     - 23.0
   * - 50
     - 20.9
     - 19.8
     - 19.1
     - 22.1
     - 20.3
   * - 100
     - 18.1
     - 17.8
     - 16.7
     - 18.7
     - 16.4
   * - 150
     - 15.9
     - 16.0
     - 14.8
     - 16.0
     - 13.6
   * - 200
     - 14.2
     - 14.6
     - 13.3
     - 14.0
     - 11.7

The figures are in mV/fC. At tt the peaking time moves from 0.77 us with no
detector to 1.04 us at 50 pF and 1.46 us at 200 pF. The specification's
band of 16.64 to 24.97 mV/fC holds at every corner for pixels from 20 to
50 pF. With no pixel the gain at ff, 0 C lies above it (25.7 mV/fC), and at
100 pF the gain at ff, 70 C lies below it (16.4 mV/fC).

Scintillator decay time
-----------------------

A scintillator delivers its charge over its decay time, and the shaper,
which peaks about 1 us after the event, collects only part of a slow
decay. The ``decay`` bench (extracted, ``make user`` on commit bc2379d)
drives the pixel with a current that rises in 1 ns and decays
exponentially, measures the charge delivered by integrating that current,
and scales the peak to 90,000 electrons:

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Decay time
     - tt
     - ss, 0 C
     - ss, 70 C
     - ff, 0 C
     - ff, 70 C
   * - 40 ns
     - 297.9
     - 282.3
     - 272.2
     - 314.7
     - 288.3
   * - 230 ns
     - 286.7
     - 277.7
     - 265.4
     - 294.2
     - 266.3
   * - 1 us
     - 206.8
     - 218.7
     - 202.6
     - 195.0
     - 170.6

The figures are peaks in mV for 90,000 electrons delivered. A crystal with
a 1 us decay, such as CsI(Tl), loses about 31% of the peak at tt to this
ballistic deficit, so its energy scale must be calibrated with that
crystal.

Supply rejection
----------------

The detector's bias return is decoupled to VDD, so a supply step moves the
whole input side together, but the shaper amplifies VDD in its own band.
The ``psrr`` bench (extracted, ``make user`` on commit bc2379d) gives
the small-signal gain from VDD to ``shaped`` with the 50 pF pixel, and the
move of ``shaped`` when both supplies rise by 10 mV in 100 ns:

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 14

   * - Figure
     - tt
     - ss, 0 C
     - ss, 70 C
     - ff, 0 C
     - ff, 70 C
   * - peak gain, VDD to shaped (dB)
     - +14.6
     - +15.1
     - +15.9
     - +13.8
     - +13.6
   * - at (kHz)
     - 200
     - 141
     - 158
     - 251
     - 282
   * - gain at 1 kHz (dB)
     - -1.2
     - -1.6
     - -1.5
     - -1.0
     - -1.0
   * - shaped for a 10 mV rise (mV)
     - 42.1
     - 45.3
     - 49.0
     - 38.5
     - 37.9

A 10 mV supply step therefore moves ``shaped`` by up to 49 mV, about 75% of
the 20,000-electron threshold (66.7 mV). The discriminator does not fire on
it at any corner (the ``supply_step`` bench of CI counts no false hit, with
the steps of both supplies falling and rising), but supply noise in the
100 to 300 kHz band adds to the channel's own noise, so the board must
filter VDD in that band.

Detector leakage
----------------

The reset carries the pixel's dark current through Mf, which saturates
near I0, so the channel works up to a leakage of a few hundred pA. The
``leakage`` bench (extracted, ``make user`` on commit bc2379d) steps the
dark current from 10 pA to 1 nA (10, 50, 100, 150, 200, 250, 300, 400, 500,
700 and 1,000 pA) and gives the largest step whose 90,000-electron peak
lies within 1% of the peak at 10 pA, and the shaped baseline's shift from
10 pA to that step:

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 14

   * - Figure
     - tt
     - ss, 0 C
     - ss, 70 C
     - ff, 0 C
     - ff, 70 C
   * - largest leakage carried (pA)
     - 300
     - 250
     - 300
     - 300
     - 400
   * - peak there (mV)
     - 300.1
     - 284.5
     - 274.8
     - 319.2
     - 295.5
   * - baseline shift (mV per nA)
     - 46
     - 45
     - 36
     - 25
     - 32

Beyond that the peak falls fast: at tt it is 274.6 mV at 400 pA and
174.0 mV at 1 nA. The pole-zero copy passes 20 times the leakage into R2,
so the baseline moves by 25 to 46 mV per nA, and the threshold must be set
from the baseline measured with the pixel attached. A pixel whose leakage
at the temperature of use exceeds 250 pA needs a reset of more current than
this revision has.

Count rate
----------

The reset returns charge at a current of at most I0, so 90,000-electron
events pile up on the CSA once they arrive faster than I0 / Q on average.
The model bench's I0 gives this ceiling at each corner (model, CI):

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - tt
     - ss, 0 C
     - ss, 70 C
     - ff, 0 C
     - ff, 70 C
   * - I0 (pA)
     - 282
     - 220
     - 275
     - 312
     - 397
   * - ceiling (events/s)
     - 19,600
     - 15,300
     - 19,100
     - 21,700
     - 27,500

Above the ceiling a recovery switch across Mf keeps the CSA out of
saturation, at the cost of pulse height. In a burst of 90,000-electron events
every 20 us (50,000 a second, ``burst`` bench, extracted, tt) the peaks
settle 10.8% low from the seventh event on. Count-rate records from Poisson
trains on the model are in "The channel model" (section "Count rate").

Area
----

.. image:: channel.png
   :width: 50%

The channel is drawn whole as one hard macro (``make gds``, picture by
``make channel_png``): 196.3 by 381.1 um, 74,818 um2, clean in DRC and LVS
in ``signoff run signoff/maaqfe_channel.toml``. Its width is the channel
pitch of an array. ``in`` is on the bottom edge, toward the pixel;
``shaped``, ``vth``, ``hit``, ``inj_small``, ``inj_big`` and ``test_level``
are on the top edge, and VDD, VSS and VDDD are straps across the channel
with pins on both sides. "The channel's layout" gives the floorplan, the pin
places and the couplings of the digital nets to the input.

.. list-table::
   :header-rows: 1
   :widths: 30 30 20

   * - Leaf
     - Outline (um)
     - Area (um2)
   * - csa_core
     - 194.9 by 101.3
     - 19,741
   * - shaper
     - 190.3 by 67.7
     - 12,889
   * - bias_filter
     - 186.9 by 53.6
     - 10,018
   * - bias_ref
     - 80.4 by 80.3
     - 6,455
   * - reset_bias
     - 172.6 by 27.2
     - 4,700
   * - disc
     - 34.6 by 37.6
     - 1,300
   * - inject
     - 8.6 by 12.2
     - 104

The leaves take 55,200 um2, and the wiring gaps between the rows the rest.
The sequencer is not part of the macro. It places 148 cells of 2,562 um2 in
a core of 87.8 by 86.9 um (7,630 um2) in the stock OpenROAD flow, and is
placed beside the channel.

Tester procedure
----------------

The tester needs no detector: leave ``in`` open, or on the pixel if the
channel is already bonded.

1. Power up VDD and VDDD together with ``test_en`` low.
2. Wait 2 ms. The channel settles within 1% of its pulse height 440 us
   after a 10 us supply ramp at tt and 640 us at ss.
3. With ``vth`` held well above the baseline (0.7 V), measure the baseline
   on ``shaped`` as its mean over 10 us.
4. Set ``vth`` to the baseline plus 66.7 mV, which is 20,000 electrons at
   3.333 uV each, and ``test_level`` to 0.1 V.
5. Run ``test_clk`` at 1 MHz and raise ``test_en``.
6. Clock 674 cycles: two synchronise ``test_en``, 32 let the channel settle,
   and 320 each carry ten big and ten small injections, 16 us apart.
7. Read ``st_done`` (1), ``st_pass`` (1 for a good channel),
   ``hits_big`` (10) and ``hits_small`` (0). A channel that fails reports
   its counts, which tell a low gain (big hits missing) from a high gain or
   offset (small hits present).
8. Lower ``test_en``, which clears the sequencer.

The big steps lie three times above the threshold and the small ones at
half of it. The transistor channel passes this test at every corner and in
each of 10 mismatch samples (extracted, CI). With the noise that .noise
gives on ``shaped`` at tt, a good channel with no detector fails the test
with a probability below 1e-100 (model, ``make records`` on commit
6c961a5): the small pulses
are 29 noise sigma below the threshold. With its 50 pF pixel attached the
noise rises to 6.85 mV rms and the estimate to 3.2e-5, about 3 tests in
100,000. The estimate leaves out mismatch and the corners, which the
transistor runs above cover, and noise from the tester's own levels.
