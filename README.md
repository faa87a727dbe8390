# maaqfe

maaqfe is one charge-sensitive readout channel for a pixelated scintillator
gamma spectrometer, in IHP SG13G2 with sg13_lv devices on a 1.08 to 1.32 V
supply. It reads a 50 pF photodetector pixel, shapes each event into a
unipolar pulse that peaks about 1 us later (300 mV for 90,000 electrons at
typical), and flags events above a threshold. A self-test mode injects known
charge and counts the hits, so that a production tester can qualify each
channel without a detector.

```
 test_level ─┐ inject ┌─ Cinj 1 unit ─┐
 inj_small ──┤        ├─ Cinj 6 units ┤       Cf ∥ Mf (reset)
 inj_big ────┘        │               ▼      ┌────────────┐
 detector ── in ──────┴─────────── csa_core ─┴─ out ─ Cpz ∥ Mpz ─ pz ─┐
                                                                       │
        ┌────────────────────────────── shaper: R1, gain stage with R2 ∥ C2, follower
        └─ shaped ─┬─ disc (three stages, hysteresis) ─ hit
             vth ──┘                                     │
 test_clk, test_en ── self-test sequencer (SystemVerilog) ◄┘
 bias_ref (beta multiplier with start-up) ── 1 uA to each block; reset_bias ── vgf to Mf and Mpz
```

Each block is one subcircuit in `circuits/`: `csa_core`, `bias_filter`,
`shaper`, `disc`, `inject`, `bias_ref` and `reset_bias`.
`circuits/maaqfe_channel.spice` wires them. Every MOS gives its finger count,
so the kit's model computes its junction areas and perimeters, and every long
resistor is written as the straight segments that are drawn. Every leaf is
drawn by a short script of its own in `layout/` (KLayout Python on the kit's
PCells), and `layout/maaqfe_channel.py` places the seven leaves and joins
them into the channel, one hard macro of 196.3 by 381.1 um with `in` on the
edge toward the pixel. Every channel bench simulates Magic's extraction of
every leaf: one device for each finger, except bias_ref and reset_bias, whose
fingers are merged again with all of Magic's capacitance kept (`make
merged`). The sequencer is `rtl/selftest_seq.sv`. The CSA's design and loop
analysis are in "The charge-sensitive amplifier" (`doc/csa.rst`), the
floorplans, matching and areas of the core and of the channel in "The CSA
core's layout" and "The channel's layout" (`doc/layout.rst`), each case that
a design review found, with its fix and the run that shows it closed, in
"Design review" (`doc/design_review.rst`), and each failure met on the way,
with its cause and fix, in "Design notes" (`doc/design_notes.rst`).

## Results

Every figure below comes from the CI run (`make test`, which runs
`signoff run` on `signoff/csa_core.toml`, `signoff/maaqfe_channel.toml` and
`signoff/maaqfe.toml`) on a clean clone of commit 85e3042, at the five
corners: tt (1.2 V, 27 C), ss at 0 C and 70 C (1.08 V), ff at 0 C and 70 C
(1.32 V). "Extracted" means every leaf as Magic extracts it from its drawn
layout (capacitance only, one device for each finger, bias_ref and
reset_bias with their fingers merged again); "channel extracted" is the
whole drawn channel extracted flat, wiring between the leaves included. Only
the kit's standard cells (the injection drivers inside inject, and the
buffers on the benches' tester side) are simulated from the kit's netlists. No
figure is trimmed.

| figure | bench | netlist | tt | worst corner | limit |
|---|---|---|---|---|---|
| shaped peak, 90,000 e- | pulse | extracted | 301.3 mV | | 285 to 315 mV at tt |
| peaking time | pulse | extracted | 1.028 us | | 0.9 to 1.1 us at tt |
| charge gain | pulse | extracted | 20.9 mV/fC | 19.08 (ss, 70 C), 22.16 (ff, 0 C) | 16.64 to 24.97 mV/fC |
| charge gain, whole channel drawn | pulse (maaqfe_channel.toml) | channel extracted | 20.90 mV/fC | 19.08 (ss, 70 C), 22.19 (ff, 0 C) | 16.64 to 24.97 mV/fC |
| baseline 10 us after 90,000 e- | pulse | extracted | 0.23% FS | 0.45% (ss, 0 C) | at most 1% |
| undershoot | pulse | extracted | 0 | 0 | at most 2% |
| nonlinearity, 3,000 to 90,000 e- | linearity | extracted | 0.08% FS | 0.22% (ss, 0 C) | at most 3% (stretch 1%) |
| ENC, 50 pF, estimated from .noise | noise | extracted | 2,025 e- | 2,413 e- (ff, 70 C) | at most 3,000 (stretch 2,000 at tt, missed) |
| CSA phase margin, 50 pF | loop | extracted | | 96.0 deg (ss, 0 C) | at least 60 |
| CSA phase margin, no detector | loop | extracted | | 61.4 deg (ss, 0 C) | at least 45 |
| boost loop phase margin, 50 pF | boost_loop | extracted | | 89.3 deg (ss, 0 C) | at least 45 (own row) |
| boost loop phase margin, no detector | boost_loop | extracted | | 86.2 deg (ff, 70 C) | at least 45 (own row) |
| shaper phase margin | shaper_loop | extracted | | 99.7 deg (ss, 0 C) | at least 60 |
| reference current after both ramps | startup | extracted | | 0.817 (ss, 0 C), 1.288 uA (ff, 70 C) | at least 0.25; 0.78 to 1.35 uA (own rows) |
| supply power, logic idle | power | extracted | 75.3 uW | | at most 100 uW at tt |
| self-test, no detector | selftest | extracted | 10 of 10 counted, 0 of 10 | the same at every corner | 10 and 0 |
| power-up to within 1% of the settled peak | powerup | extracted | 440 us | 640 us (ss, 0 C) | at most 2 ms (own row) |
| false hits on a 10 mV supply step | supply_step | extracted | 0 | 0 | 0 (own row) |
| recovery after a 10 mV supply step | supply_step | extracted | | 6.3 us (ss, 0 C) | at most 10 us (own row) |
| discriminator hysteresis, 1 mV/us ramp, at the threshold in use | offsets | extracted | | 3.9 mV (ff, 70 C) | 2.5 to 10 mV (own row) |
| channel area | drc, lvs (maaqfe_channel.toml) | layout | 74,818 um2 (196.3 by 381.1 um) | | |
| CSA core area | drc, lvs (csa_core.toml) | layout | 19,741 um2 (194.9 by 101.3 um) | | |
| model's shaper peak against the transistors', 3,000 to 90,000 e- | model | model fitted on extracted | 0.84% | 2.71% (ss, 0 C) | at most 3% |
| model's own peak, 90,000 e- | model | model | 303.8 mV | | 285 to 315 mV at tt (own row) |
| self-test logic: failures, unknown outputs | logic | Icarus, and d_cosim on the model | 0, 0 | no corner | 0, 0 |
| sequencer: routing violations | flow | OpenROAD | 0 | no corner | 0 |
| sequencer: setup and hold slack, 1 MHz, 5% derate | flow | OpenROAD | slow 48.95 and 0.339 ns, fast 49.49 and 0.112 ns | | not negative |

Where the tt column is empty, the worst corner's figure is given instead.
The threshold in use is the shaped baseline plus 20,000 electrons (66.7 mV
at 300 mV for 90,000). The rows marked "own" are the project's: the
derivation of each limit stands beside it in `signoff/maaqfe.toml`.

Mismatch, 20 fixed-seed samples at tt on the extracted channel (offsets and
pulse benches; the self-test ran 10 samples and counted 10 and 0 in each):

| figure | least | greatest | limit |
|---|---|---|---|
| CSA input level | 0.898 V | 0.900 V | 0.875 to 0.924 V |
| input minus reset_bias's replica | -1.3 mV | 3.1 mV | within 24.6 mV (n UT ln 2 halves or doubles I0) |
| input minus the shaper's virtual ground (Mpz bias) | -0.3 mV | 1.9 mV | within 18 mV (UT ln 2) |
| discriminator input offset at the threshold in use | -2.02 mV | 1.59 mV | within 6.67 mV (2,000 electrons) |
| discriminator hysteresis, 1 mV/us ramp, at the threshold in use | 4.1 mV | 6.5 mV | 2.5 to 10 mV |
| shaped baseline | 0.407 V | 0.438 V | 0.1 to 0.583 V |
| baseline 10 us after 90,000 e- | 0.03% FS | 0.39% FS | at most 1% |
| undershoot | 0 | 0.13% FS | at most 2% |

The shaped baseline follows the supply and the temperature, so a threshold
that the tester sets drifts with it. At tt (`make drift` on commit 986ff30,
with only the CSA core drawn, outside CI) the baseline reads 0.391, 0.425
and 0.482 V at 0, 27 and 70 C, that is 1.30 mV/K, and 0.322, 0.425 and
0.530 V at 1.08, 1.2 and 1.32 V, that is 0.87 V/V. A 10 K change moves it
13 mV, about 3,900 electrons or a fifth of the 20,000-electron threshold, so
the tester sets the threshold from the baseline measured at the temperature
and supply of use.

The ENC stretch goal of 2,000 electrons at tt is missed by 1.3% (2,025
electrons). Two attempts are counted in "Design notes": M1 at 25 uA, and
longer shaping time constants, which reached 2,002 electrons but spent most
of the margin of the peaking-time and baseline rows and were not kept.

The discriminator's hysteresis rows read the trip points on a 1 mV/us ramp,
and each trip point includes the discriminator's delay near threshold, so a
slower input sees less. One-off runs of the offsets decks with a slower ramp
(extracted, commit 4ada84c, outside CI) read 4.29 mV at tt and 2.86 mV at
ff, 70 C for 0.2 mV/us, and 2.49 mV at ff, 70 C for 0.05 mV/us. The last is
below the rows' 2.5 mV, three times the 0.84 mV rms at `shaped` with no
detector, so at ff, 70 C the quasi-static hysteresis does not hold that
margin against chatter on slow crossings, although the row passes at
1 mV/us. This is open ("Hysteresis read on a ramp" in "Design notes").

The Verilog-A model (`model/maaqfe_channel.va`, "The channel model" in
`doc/model.rst`) is fitted at each corner from block runs of the same
extracted netlists, and now takes the shaper's gain stage as a
weak-inversion transconductor. It agrees with the transistors within
0.84% at tt, 1.21% at ff, 0 C, 1.12% at ff, 70 C, 2.46% at ss, 70 C and
2.71% at ss, 0 C, under the 3% limit at every corner (CI run of commit
85e3042). Seven fits are recorded in "Design notes".

The sequencer goes through the kit's stock OpenROAD flow with sg13g2_stdcell
(`make flow`, `flow/`) at the tester clock of 1 MHz (1,000 ns), with 10% of
the period for input delays and 20% for output delays, and a 5% derate at the
slow and fast corners. It has 148 cells of 2,561.8 um2 (fill cells not
counted) in a core of 87.8 by 86.9 um.

Five planted faults are [[fault]] entries in the three configurations, each
a patch in `tests/faults/` that the sign-off applies to a copy before it
runs the fault's build: C2 drawn with four units instead of three (the
shaper's script draws what the netlist lists; caught by the shaped peak,
the peaking time and the model's own peak), the start-up kick's gate on the
wrong net in the reference, in the netlist and in `layout/bias_ref.py`
(caught by the supply power and the reference-current band), the hit
counter counting both edges (caught by the logic bench), one
feedback-capacitor unit without its via in the core (caught by the core's
LVS), and the via between the shaper's pz pin and its track left out in the
channel (caught by the channel's LVS). The CI run caught all eight fault entries of the three configurations. The user's guide with
the pin table, the tester procedure, the area and the answers to a user's
next questions (detector leakage and capacitance, scintillator decay time,
supply rejection) is "maaqfe datasheet" (`doc/datasheet.rst`).

The CI run of commit 85e3042 took 2,463 s (41.1 minutes) on 8 cores:
1,776 s in the channel's spec check, 259 s for its six fault entries, and
428 s for the rest (the unit tests, the builds, and the core's and the drawn
channel's configurations). Every row of the three configurations passed in it. It
missed its aim of 30 minutes. The model bench, which in the CI runs of
commits 008965e, 361e3ea, e9d0f87 and 3593259 ran at ss, 0 C until its
30-minute time-out because every operating point of its transistor sweep
fell back on the 1.5 ms power-up transient, found each operating point by
Newton there in this run and took under 2 minutes ("Design notes", section
"Operating points at ss, 0 C").

## Use

```
make pulse     # the whole channel at typical on one 90,000-electron event: peak, peaking time, hit
make test      # unit tests, the logic build, the layouts and the three sign-off runs (CI)
```

`make bench BENCH=noise CORNER=ff_hot` runs one bench at one corner, and
`make corners BENCH=loop` one bench at every corner. Outside CI:

```
make gds         # every leaf's GDS and the channel's in build/gds, and the XOR of each placed leaf
make merged      # the merged-finger netlists of bias_ref and reset_bias that the benches simulate
make layout_png  # redraws doc/layout.png, the CSA core
make channel_png # redraws doc/channel.png, the whole channel
make enc         # redraws the input-device sweep in doc/enc_sweep.png
make drift       # the shaped baseline at 0, 27 and 70 C and at 1.08, 1.2 and 1.32 V, tt
make curves      # the datasheet's plots (pulse at the corners, linearity, ENC, CSA loop) from bench runs
make plots       # make enc, make curves and make layout_png
make model       # compiles the Verilog-A model with OpenVAF into build/model
make records     # the model's records: linearity, count rate, a burst, the self-test's false-fail rate
make flow        # the sequencer through the stock OpenROAD flow, into build/flow
make crossings   # each block's shortest bench at the corners between the sign-off's (JOBS=6 for six at once)
make user        # dark current, supply rejection, decay time and detector capacitance at every corner
```

The detector's bias return must be decoupled to VDD, not to ground: the CSA
input sits one V_SG below VDD, so a pixel held to ground turns every supply
step into charge (64 uV is a 20,000-electron event). Every bench connects its
50 pF that way. After power-up the tester waits 2 ms before it measures the
baseline or starts the self-test: the CSA answers within 1% of its settled
peak 440 us after a 10 us ramp at tt and 640 us at ss.

## Requirements

The project needs ngspice 45 with the XSPICE code models and its Icarus
bridge (`ivlng.so`), Icarus Verilog, Tcl 8.6, GNU make, the IHP SG13G2 kit
under `$PDK_ROOT`, Magic, netgen and KLayout with its Python module (in
`$PYTHON_EXE`, by default `/opt/eda/bin/python3`) for the layout and its
extraction, and `signoff`, the sign-off tool that judges every row of
the specification (`signoff help`). Its last line is the verdict, and only
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the
pending list. The model needs OpenVAF, and the flow OpenROAD, Yosys and
OpenROAD-flow-scripts with the ihp-sg13g2 platform under `$FLOW_HOME`.
gnuplot is needed only for `make enc` and `make curves`. `.ci/run` checks
these tools and runs `make test`.
