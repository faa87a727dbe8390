Design review
=============

The channel's plan was reviewed against the specification before any
circuit was designed, a second review of the plan added one more case, and
the plan for drawing the whole channel was reviewed before its leaves were
drawn (cases 17 to 20). Each finding below names its failing case, the fix
that the design carries, and the run that shows it closed. Figures are from the schematic, in
the CI run ``signoff run signoff/maaqfe.toml`` at the five corners, unless the
row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - failing case
     - severity
     - fix
     - shown by
   * - 1
     - A gain stage ahead of a passive integrator carries the full CR swing
       (0.56 to 0.96 V for 90,000 electrons) and clips from 40,000 electrons.
     - linearity, gain and peak at every corner
     - R1 in series between the pole-zero network and the virtual ground, so
       the one gain stage makes both CR-RC poles and swings only the shaped
       pulse.
     - linearity: 0.03% of full scale at tt, at most 0.26% at any corner;
       pulse at ff, 70 C: 283 mV, no clipping.
   * - 2
     - With a 11 MHz crossing and no detector, the CSA rise with 50 pF was
       0.3 to 0.4 us, and a faster crossing met the folding-node and follower
       poles near 25 MHz, leaving 39 degrees.
     - both loop rows, peaking time and peak at tt
     - Folding-node pole at 27 MHz and follower poles at 48 and 340 MHz,
       compensation of 0.3 pF at the high-impedance node for a crossing near
       11 MHz (doc/csa.rst). The regulated cascode that the plan kept as a
       fallback is used, for gain.
     - loop: 62 to 67 degrees with no detector, 96 to 105 degrees with it;
       pulse at tt: 1.06 us and 297 mV.
   * - 3
     - The time-constant range left out the MIM spread: at ss, 0 C the
       CR-RC tail 10 us after an event was 0.7 to 1% of the peak.
     - baseline row at ss, 0 C; noise budget at the wrong corner
     - tau = 0.64 us nominal.
     - pulse at ss, 0 C: baseline 0.60% of full scale; noise at ff, 70 C:
       2,690 electrons, the highest of the corners.
   * - 4
     - One V_SG minus one follower V_GS left the PMOS load 0.18 V at ss, 0 C,
       so its noise was high and its output resistance low (charge loss 8 to
       13%).
     - linearity margin, stretch goals, gain spread
     - The follower is an NMOS and a PMOS source follower whose shifts cancel;
       the load keeps 0.25 to 0.48 V. The cascode is regulated, which keeps
       the charge loss near 6%.
     - linearity as in 1; charge gain 19.0 to 21.5 mV/fC; noise 1,910 to
       2,690 electrons.
   * - 5
     - The saturating reset removes at most I0 on average, so full-scale
       events pile up above about 3,000 a second with I0 = 50 pA, which a
       linear-resistor model would not show.
     - count-rate records; no binding row
     - I0 is 190 to 330 pA over the corners (about 250 pA at tt), which puts
       the ceiling near 17,000 full-scale events a second. The model takes Mf
       and Mpz by the subthreshold law, with I0 from a DC sweep of the drawn
       reset at each corner, and the datasheet states the ceiling.
     - model bench (CI run): I0 282 pA at tt, 220 to 397 pA over the
       corners, a ceiling of 15,300 to 27,500 full-scale events a second.
       ``make records`` (commit 6c961a5): Poisson trains from 1,000 to
       100,000 a second on the model, and a burst of 30 events every 20 us
       against the extracted channel, where the model stays within 1.7% for
       three events and then reads up to 8.9% high (recorded as a failure
       in "The channel model").
   * - 6
     - M1's source is on VDD while a 50 pF detector held to VSS holds the
       input, so a supply fall of 64 uV puts a 20,000-electron charge through
       Cf.
     - false hits on any real supply
     - The pixel's bias return is decoupled to VDD, and every bench connects
       its 50 pF that way. The supply_step bench steps both supplies by 10 mV.
     - supply_step: no false hit and 1.9 to 5.3 us of recovery at the five
       corners; with the detector returned to VSS at tt, one false hit and
       27 us.

Review of the first cut and of the drawn core
---------------------------------------------

The review of the measured first cut, made with short runs of its CI decks,
gave cases 7 to 11; the review of the plan for its drawn core gave cases 12
to 16. Figures are from the CI run on the extracted core (the
other leaves schematic) unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - failing case
     - severity
     - fix
     - shown by
   * - 7
     - After a 10 us supply ramp the CSA output stays saturated low for
       5.5 ms at tt and 8 ms at ss, 0 C while ``shaped`` looks normal, so a
       self-test in that window fails a good channel.
     - a good channel fails its production test
     - XMSW, an NMOS from the input to fb with its gate on the boost output,
       conducts only while the cascode has collapsed. The tester waits 2 ms.
     - powerup: 440 us at tt and 640 us at ss (extracted core, CI run); row powerup_time (at most 2 ms)
   * - 8
     - The regulated cascode's boost is a feedback amplifier with no
       stability check.
     - a possible oscillation inside the CSA
     - The boost output and M3's gate are ports of csa_core, tied in the
       channel, and the boost_loop bench probes between them.
     - boost_loop: 86.1 to 89.6 degrees over the five corners (extracted core, CI run); rows boost_phase_margin_detector and
       boost_phase_margin_no_detector (at least 45 degrees)
   * - 9
     - The discriminator's hysteresis fell to 2.2 mV at ff, 70 C with a
       0.1 V threshold, and was never measured at the threshold in use.
     - chatter on slow crossings
     - The offsets bench sweeps a discriminator at the baseline plus 20,000
       electrons at every corner.
     - offsets, on a 1 mV/us ramp: 5.3 mV at tt, 3.8 mV at ff, 70 C to 5.6 mV at ss, 0 C (extracted core, CI run); row disc_hysteresis_in_use (2.5 to 10 mV)
   * - 10
     - The beta multiplier starts by itself, so a start-up device with its
       drain on the wrong node changes nothing and the planned start-up
       fault cannot be caught.
     - an uncatchable planted fault
     - A band on the reference current after both ramps, at every corner.
       The fault to plant is the kick's gate on arm instead of sense, which
       raises the current to 2.4 uA.
     - startup: 1.00 uA at tt, 0.82 uA at ss, 0 C to 1.29 uA at ff, 70 C (extracted core, CI run); rows reference_current_low and
       reference_current_high (0.78 to 1.35 uA). The planted faults
       bias_kick_gate_power and bias_kick_gate_reference fail supply_power
       (179.8 uW at tt) and reference_current_high (1.84 to 3.13 uA) in the
       CI run.
   * - 11
     - ENC 2,280 electrons at tt against the 2,000 goal.
     - stretch goal missed
     - Two attempts: M1 at 25 uA (kept), and shaping time constants of
       0.66 us (2,002 electrons, not kept).
     - noise: 2,047 electrons at tt (extracted core, CI run), 2.3% over the
       goal. Still missed; the attempts are counted in the design
       notes.
   * - 12
     - The boost loop lies inside the drawn core, where no probe can be put.
     - boost row cannot run on the extracted core
     - The cut is brought out as the ports boost and casc (case 8).
     - boost_loop on the extracted core, as in case 8
   * - 13
     - C2 drawn with 4 units moves the charge gain only to 18.4 mV/fC, inside
       its band, so the planned shaper fault would be caught by chance.
     - an uncatchable planted fault
     - Aim the fault at output_peak_typical and peaking_time_typical at tt,
       and at the model's own 90,000-electron peak (row model_peak_typical,
       285 to 315 mV at tt).
     - CI run: shaper_c2_peak fails output_peak_typical (269.2 mV) and
       shaper_c2_model fails model_peak_typical (273.7 mV). On the extracted
       channel the peaking time moves only to 1.093 us, inside its 1.1 us
       ceiling, so shaper_c2_peaking is not caught and stays in
       signoff/pending as a listed miss.
   * - 14
     - The planned start-up slips are not caught (case 10).
     - an uncatchable planted fault
     - The reference-current band and the kick's gate on arm.
     - As in case 10.
   * - 15
     - The layout fault is a patch to the layout script, but a fault copy
       keeps the clean GDS, and a script that writes by an absolute path
       would overwrite the real one.
     - the layout fault cannot be caught
     - The fault's build is ``make gds``, and the script writes by relative
       paths only.
     - signoff/csa_core.toml: the fault layout_cf_via is caught by lvs
   * - 16
     - One device per finger in the extracted core slows the channel
       benches, and CI would pass 30 minutes.
     - CI time
     - Budget CI from measured run times; merge fingers only if needed.
     - The whole CI run took 1,507 s (25.1 minutes) on 8 cores on a clean clone of commit fab5278, with one device for each finger and with the model, logic, flow and fault runs. A merged netlist was tried and dropped, because the kit's
       model gives a merged device less gate capacitance (design notes).
   * - 17
     - The kit's rhigh model puts a resistor's body capacitance at its two
       ends, so the one-device R2 hid about 260 fF on vg and ga. Drawn in
       segments, R2 spreads it along 2.74 MOhm, which acts like -43 fF
       across C2: with R2 as ten segments in the schematic the pulse bench
       read 325.9 mV at tt.
     - shaped peak at tt, the model's own peak, charge gain at ff, 0 C
     - The schematic holds R2, R1 and the bias filter's resistor as the
       straight segments that are drawn, and C2's units grow from 75 to
       90 fF.
     - CI run: the pulse bench at tt on the extracted shaper reads 300.9 mV
       and 1.029 us, and the charge gain 19.07 (ss, 70 C) to 22.15 mV/fC
       (ff, 0 C)
   * - 18
     - Once the shaper and bias_ref are drawn, the sign-off simulates their
       extraction, so faults that patch only their netlists change nothing.
     - the planted circuit faults are not caught
     - The kick-gate fault patches layout/bias_ref.py as well as the netlist,
       and the shaper's script draws the C2 units that its netlist lists;
       each fault's build redraws its leaf.
     - CI run of commit 008965e: all six fault entries of signoff/maaqfe.toml
       caught; a one-off run of the C2 patch read 263.5 mV and 1.128 us at tt
   * - 19
     - Every leaf extracted one device for each finger would take the
       channel from 288 to about 480 MOS, and CI past its 30 minutes.
     - CI time
     - The self-test's clock starts 1.7 us before test_en; bias_ref and
       reset_bias are simulated from merged-finger netlists with all of
       Magic's capacitance (``make merged``), which read the same start-up,
       power-up and offsets at tt as one device a finger (design notes);
       the pulse and supply-step benches set the threshold in a paused run.
       The simulated channel holds 313 MOS.
     - The CI run of commit 85e3042 took 41.1 minutes on 8 cores, over the
       aim; the model bench at ss, 0 C, which ran to its time-out in those
       of 008965e and 361e3ea, took under 2 minutes; still open
   * - 20
     - The leaves' GDS files name their PCell variants alike, and same-named
       cells merge when read into one layout.
     - DRC and LVS of the channel, and its row
     - Each leaf's script prefixes its sub-cells with the leaf's name, and
       ``make gds`` compares every placed leaf with its own GDS by XOR.
     - ``make gds``: the seven leaves equal by XOR; CI run, ``signoff run signoff/maaqfe_channel.toml``: DRC and LVS of the whole channel pass, and its charge gain on the channel extracted is 19.08 to 22.19 mV/fC at the five corners (commit 85e3042)

