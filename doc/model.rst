The channel model
=================

``model/maaqfe_channel.va`` is a Verilog-A model of the whole channel for
records that are too long for transistors: the full linearity sweep, trains
of events at high rate, and the self-test run many times with noise. It is
continuous-time, with no events, so OpenVAF compiles it for ngspice
(``make model`` writes ``build/model/maaqfe_channel.osdi``). Its ports are
the channel's, plus ``noise``, a voltage added at the discriminator's input.

.. code-block:: sh

   make model      # compile the model into build/model
   signoff sim signoff/maaqfe.toml model --corner tt --samples 0
   make records    # fit at tt, then the records below, into build/records

Equations
---------

The CSA is an integrator with finite gain. The input node carries the
amplifier's own input capacitance Cin, the detector, Cf to ``out`` and the two
injection capacitors. The amplifier is one pole with open-loop gain A0 and
gain-bandwidth GBW about the input's idle level V_in0 = VDD - V_SG, and the
input device draws a current I_in from the input. A charge Q gives an output
step of Q / Cf reduced by the charge loss (C_det + Cin + Cf) / (A0 Cf), and a
rise of about (C_det + Cin + Cf) / (2 pi GBW Cf).

The reset Mf and its pole-zero copy Mpz are in weak inversion with their gates
held one bias below V_in0, so each carries

   I = I0 (exp((V_s - V_in0) / U_T) - exp((V_d - V_in0) / U_T))

which is I0 (1 - exp(-V_sd / U_T)) about the idle level. Mpz is npz copies of
Mf beside Cpz = npz Cf, so the zero of the pole-zero network sits on the
CSA's pole at every signal level. The recovery switch across Mf adds
I_sw exp((V_in0 - V_out) / V_sw) (1 - exp(-V_sd / U_T)), which matters only
once ``out`` has fallen far below the input.

The shaper's one stage takes R1 from ``pz`` into its virtual ground, which
idles V_g,off from the CSA input (this offset biases Mpz), and has R2 in
parallel with C2 in feedback. Its input device works in weak inversion
and drives its load's output conductance, so the stage's input moves as

   V_g = -s ln(1 + V_ga / (A_0 s))

with A_0 the small-signal gain and s the input's slope n U_T. Where the
stage's gain does not rise with its output, the fit takes s as 10 V, which
makes the stage linear. The CR and RC time constants are R1 Cpz and R2 C2. The follower maps the stage output onto
``shaped`` as

   V_shaped = V_base + g_high V_ga - (g_high - g_low) V_knee (1 - exp(-V_ga / V_knee))

so that its gain is g_low at idle and g_high along a large pulse.

The discriminator is a first-order lag (tau_disc) towards
(1 + tanh((V_shaped + V_noise - V_th - V_trip + V_hys d) / V_smooth)) / 2,
where d is its own state, so that the hysteresis V_hys is held by the output.
``hit`` is d times VDDD. The injection plates follow ``test_level`` through a
tanh of each control input about VDDD / 2.

Fitting
-------

The model bench (``model``, a command bench in ``signoff/maaqfe.toml``) fits
the model at each corner from block runs of the same netlists that sign-off
simulates, the CSA core extracted and the other blocks schematic, and then
compares the model with the transistors on the shaper peak. Nothing is
carried from one corner to another.

.. list-table:: Parameters and the runs that give them
   :header-rows: 1
   :widths: 22 34 16

   * - Parameter
     - Run
     - tt
   * - Cf, Cpz (npz), Cin, pz stray, Cinj
     - AC currents into each port, held at its idle level
     - 201.5 fF, 20.04, 4.18 pF, 93 fF, 16.4 and 98.8 fF
   * - A0, GBW
     - AC run of out against the input current, 50 pF, fitted over the
       shaper's band
     - 3,493, 187 MHz
   * - charge loss (printed, not a parameter)
     - CSA output step, 50 pF
     - 4.2%
   * - I0, I_sw, V_sw
     - DC sweep of ``out`` below the input (reset law)
     - 282 pA, 0.47 pA, 26.3 mV
   * - I_in
     - reset current at the operating point
     - 26 pA
   * - R1, R2, C2, stage gain A_0 and slope s
     - current steps into ``pz`` (3, 50 and 100 nA); A_0 and s through the
       3 and 100 nA steps
     - 148.5 kOhm, 2.74 MOhm, 290 fF, 129
   * - follower law
     - the same three steps
     - 0.891, 0.892, 20 mV
   * - V_base, V_SG, V_g,off
     - operating point
     - 0.425 V, 0.301 V, -0.75 mV
   * - noise rms (50 pF and none)
     - .noise on ``shaped``, 10 Hz to 1 GHz
     - 6.85 mV, 0.93 mV

The transistor CSA's open-loop gain is not one pole: its regulated cascode's
gain falls with frequency, so the gain implied by the transimpedance is
about 6,400 at 10 kHz and 2,200 at 400 kHz at ss, 0 C. The model's A0 and
GBW are therefore a least-squares fit of 1/A = (1 + s tau) / A0 to the
transimpedance from 10 kHz to 10 MHz, each frequency weighted by the energy
of the shaped pulse there, and are lower than the gain that the step's
charge loss alone implies (6,118 at tt). The model's charge loss on a long
time scale is therefore higher than the transistors'.

The discriminator's trip, hysteresis (5 mV), tanh width (0.2 mV) and lag
(50 ns) are fixed values, not fits: the model's discriminator only has to
decide at the threshold, and the transistor discriminator's hysteresis,
3.9 mV (ff, 70 C) to 6.5 mV (a mismatch sample at tt) read on a 1 mV/us ramp
(extracted, CI run of commit 85e3042), is judged on transistors.

The bench then runs the model and the transistors on eight charges from 3,000
to 90,000 electrons with 50 pF, and prints the largest difference of the peaks
(``model.peak_error_pct``, at most 3% at every corner) and the model's own
90,000-electron peak (``model.peak_mv``, 285 to 315 mV at tt). The run of
``signoff sim signoff/maaqfe.toml model --samples 0`` on commit 6c961a5 gave:

.. list-table:: Model against transistors (model bench, CSA core extracted)
   :header-rows: 1
   :widths: 16 14 14 14 14 14

   * - Corner
     - tt
     - ss, 0 C
     - ss, 70 C
     - ff, 0 C
     - ff, 70 C
   * - largest difference (%)
     - 1.69
     - 3.31
     - 2.997
     - 1.55
     - 0.75
   * - model peak, 90,000 e- (mV)
     - 306.4
     - 292.1
     - 281.4
     - 321.8
     - 290.4
   * - transistor peak (mV)
     - 301.3
     - 288.1
     - 277.6
     - 316.9
     - 291.0
   * - model peaking time (us)
     - 0.95
     - 1.28
     - 1.14
     - 0.75
     - 0.67

With only the CSA core drawn, the agreement missed its limit of 3% at
ss, 0 C, where the model read high by 3.3% at 3,000 electrons and by 1.4%
above 50,000. With every leaf drawn and extracted, and the stage law above,
the CI run of commit 85e3042 reads 0.84% at tt, 1.21% at ff, 0 C, 1.12% at
ff, 70 C, 2.46% at ss, 70 C and 2.71% at ss, 0 C, within the limit at every
corner (model peak at tt 303.8 mV against the transistors' 301.2 mV). At
ss, 0 C the model still reads high by 2.71% at 3,000 electrons and by 0.87%
at 90,000. Seven fits were tried; each is in "Design notes" (section
"Attempts on missed rows"). Every record
below uses the tt fit of commit 6c961a5, where the model agreed within
1.69%.

Records
-------

``make records`` fits the model at tt, runs the transistors' burst bench,
and then ``scripts/model_records.tcl`` on that fit. The figures below are
from its run on commit 6c961a5. Every record is the model at tt, 1.2 V and 27 C,
with 50 pF and 10 pA at the input unless it says otherwise.

Linearity
~~~~~~~~~

Twenty-five charges spaced evenly in logarithm from 3,000 to 90,000
electrons, each 200 us after the last so that it starts at rest. The largest
deviation from the best-fit line is 0.031% of the full scale of 306.4 mV, at
a gain of 3.403 uV per electron (21.2 mV/fC). The transistors' linearity
bench gives 0.10% at tt on the extracted channel.

Count rate
~~~~~~~~~~

The reset returns at most I0 on average, so events of charge Q pile up on
the CSA once they arrive faster than I0 / Q, which is 19,600 events a second
for 90,000 electrons at tt (I0 = 282 pA). Each train holds 200 events of
90,000 electrons at Poisson times (seed 1). The first 20 are left out while
the train settles. An event counts as piled up when another lies within
5 us before it or 2.5 us after it. The shift is the level of ``shaped``
just before each event against the idle baseline, and the peak is each
event's height above the idle baseline against an isolated event.

Every event is read against the level of ``shaped`` just before it, so the
table's peak is the height that a peak-sensing ADC with a fixed baseline
would see less the shift.

.. list-table:: Poisson trains of 200 events of 90,000 e-, model at tt
   :header-rows: 1
   :widths: 14 10 14 14 14 14 14

   * - rate (1/s)
     - clean events
     - mean shift (mV)
     - largest shift (mV)
     - mean peak
     - least peak
     - piled up
   * - 1,000
     - 179
     - 0.03
     - 0.72
     - 100.3%
     - 99.8%
     - 0.6%
   * - 3,000
     - 170
     - 0.09
     - 0.72
     - 100.2%
     - 99.8%
     - 4.4%
   * - 10,000
     - 157
     - 0.24
     - 3.78
     - 100.0%
     - 97.9%
     - 7.8%
   * - 20,000
     - 136
     - -0.11
     - 12.59
     - 99.6%
     - 95.4%
     - 14.4%
   * - 30,000
     - 136
     - -1.86
     - 15.83
     - 98.8%
     - 94.7%
     - 15.6%
   * - 50,000
     - 83
     - -3.72
     - 15.95
     - 98.1%
     - 94.7%
     - 35.0%
   * - 100,000
     - 48
     - -8.69
     - 20.34
     - 96.7%
     - 93.7%
     - 47.2%

Below the ceiling the clean events keep their height within 0.4% and the
baseline within 0.3 mV on average. Past it the baseline falls (8.7 mV at
100,000 a second) and the peaks lose up to 6%, while pile-up, not the
ceiling, claims most events from 20,000 a second on. The model understates
the loss above the ceiling (see the burst below).

Burst against the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Thirty events of 90,000 electrons every 20 us (50,000 a second, above the
ceiling) on the extracted channel (``burst`` bench, in the same ``make
records`` run) and on the model:

.. list-table:: Burst of 30 events every 20 us, tt
   :header-rows: 1
   :widths: 12 22 22 22

   * - Event
     - transistors (mV)
     - model (mV)
     - difference
   * - 1
     - 301.2
     - 306.4
     - +1.7%
   * - 3
     - 299.9
     - 304.8
     - +1.7%
   * - 5
     - 276.1
     - 297.3
     - +7.7%
   * - 7 to 30
     - 268.7
     - 292.2 to 292.6
     - +8.7% to +8.8%

The record fails. The first three events agree within 1.7%, as the model
bench's single events do, but from the fourth the transistors lose 10.8% of
the peak and the model only 4.6%. In the transistors the CSA output falls
to 0.708 V, where the recovery switch across Mf carries most of the average
current. The model's switch law comes from a DC sweep that stops short of
that drop, so above the ceiling the model overstates the peak by up to
8.9%. Below the ceiling the switch is off and this error does not arise.

False-fail rate of the self-test
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The self-test as the tester runs it: the sequencer in d_cosim around the
model, the threshold set at the baseline plus 20,000 electrons from the
measured baseline, ten big and ten small injections, and ``st_pass`` read at
the end. Gaussian samples every 100 ns (ngspice ``trrandom``, seeded) pass
through a CR-RC of 0.6 and 0.8 us and are added at the discriminator's input,
scaled to the rms that .noise gives on ``shaped`` at tt. Each case ran 30
times with seeds 1 to 30. The estimate takes the Gaussian tail at the peak of
each of the 20 pulses, plus Rice's rate of noise crossings of the threshold
during the 640 us of counting.

.. list-table:: Self-test of a good channel under noise, model at tt
   :header-rows: 1
   :widths: 22 12 14 14 12 14

   * - Case
     - noise rms
     - big margin
     - small margin
     - failed
     - estimate
   * - tester, no detector
     - 0.93 mV
     - 170.9 mV
     - 27.2 mV
     - 0 of 30
     - below 1e-100
   * - 50 pF pixel attached
     - 6.85 mV
     - 142.0 mV
     - 30.9 mV
     - 0 of 30
     - 3.2e-5
   * - that noise tripled
     - 20.5 mV
     - 138.6 mV
     - 29.1 mV
     - 23 of 30
     - 0.79

The margins are the smallest over the runs of the noiseless pulse peaks
above (big) or below (small) the threshold. In the tripled case, where
failures are frequent, the count (23 of 30, 0.77) agrees with the estimate
(0.79), which supports the estimate in the other two. A good channel on the tester, with no
detector, fails the self-test from its own noise with a probability below
1e-100; the small pulses, at 29 noise sigma below the threshold, set it.
With the pixel attached the small pulses are 4.5 sigma below the threshold,
and about 3 tests in 100,000 would fail.

The estimate is the model's at tt alone. It leaves out mismatch, which
the transistor self-test covers with 10 samples, and any noise that the
tester's own levels add.
