Design review
=============

The plan was reviewed before any circuit was designed, by readers who had only
the specification and the plan, and a second reading of the plan added one
more case. Each finding below names its failing case, the fix that the design
carries, and the run that shows it closed. Figures are from the schematic, in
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
       the ceiling near 17,000 full-scale events a second. The model and its
       count-rate records are not built yet.
     - Not shown yet: the model bench and its count-rate target are listed in
       signoff/pending. I0 was measured outside CI on a device equal to Mf
       (245 pA at tt, schematic).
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
