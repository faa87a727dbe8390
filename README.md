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
so the kit's model computes its junction areas and perimeters. The CSA core is
drawn (`layout/csa_core.py`, KLayout Python on the kit's PCells) and every
channel bench simulates Magic's extraction of it; the other leaves are
schematics whose long nets carry estimated wire loads. The sequencer is
`rtl/selftest_seq.sv`. The CSA's design and loop analysis are in "The
charge-sensitive amplifier" (`doc/csa.rst`), the floorplan, matching and
area in "The CSA core's layout" (`doc/layout.rst`), each case that a design
review found, with its fix and the run that shows it closed, in "Design
review" (`doc/design_review.rst`), and each failure met on the way, with its
cause and fix, in "Design notes" (`doc/design_notes.rst`).

## Results

Every figure below comes from the CI run (`make test`, which runs
`signoff run signoff/csa_core.toml` and then `signoff run signoff/maaqfe.toml`)
on a clean clone of commit fab5278 (the transistor rows gave the same values
in the earlier runs of commits 6a11715, 80040f8 and cc0b154), at the five
corners: tt (1.2 V, 27 C), ss at 0 C and 70 C
(1.08 V), ff at 0 C and 70 C (1.32 V). "Extracted" means the whole channel
with the CSA core as Magic extracts it from the drawn layout (capacitance
only, one device for each finger) and the other leaves as schematics. No
figure is trimmed.

| figure | bench | netlist | tt | worst corner | limit |
|---|---|---|---|---|---|
| shaped peak, 90,000 e- | pulse | extracted | 301 mV | | 285 to 315 mV at tt |
| peaking time | pulse | extracted | 1.006 us | | 0.9 to 1.1 us at tt |
| charge gain | pulse | extracted | 20.9 mV/fC | 19.3 (ss, 70 C), 22.0 (ff, 0 C) | 16.64 to 24.97 mV/fC |
| baseline 10 us after 90,000 e- | pulse | extracted | 0.13% FS | 0.43% (ss, 0 C) | at most 1% |
| undershoot | pulse | extracted | 0 | 0 | at most 2% |
| nonlinearity, 3,000 to 90,000 e- | linearity | extracted | 0.10% FS | 0.23% (ff, 0 C) | at most 3% (stretch 1%) |
| ENC, 50 pF, estimated from .noise | noise | extracted | 2,047 e- | 2,432 e- (ff, 70 C) | at most 3,000 (stretch 2,000 at tt, missed) |
| CSA phase margin, 50 pF | loop | extracted | 97.1 deg | 95.7 (ss, 0 C) | at least 60 |
| CSA phase margin, no detector | loop | extracted | 63.8 deg | 61.3 (ss, 0 C) | at least 45 |
| CSA phase margin, no detector, core alone | csa_loop (csa_core.toml) | extracted | 63.8 deg | 61.3 (ss, 0 C) | at least 45 |
| boost loop phase margin, 50 pF | boost_loop | extracted | 89.3 deg | 89.2 (ss, 0 C) | at least 45 (own row) |
| boost loop phase margin, no detector | boost_loop | extracted | 86.4 deg | 86.1 (ff, 70 C) | at least 45 (own row) |
| shaper phase margin | shaper_loop | extracted | 103.7 deg | 101.9 (ss, 0 C) | at least 60 |
| reference current after both ramps | startup | extracted | 1.00 uA | 0.82 (ss, 0 C), 1.29 (ff, 70 C) | at least 0.25; 0.78 to 1.35 uA (own rows) |
| supply power, logic idle | power | extracted | 75.3 uW | | at most 100 uW at tt |
| self-test, no detector | selftest | extracted | 10 of 10 counted, 0 of 10 | the same at every corner | 10 and 0 |
| power-up to within 1% of the settled peak | powerup | extracted | 440 us | 640 us (ss) | at most 2 ms (own row) |
| false hits on a 10 mV supply step | supply_step | extracted | 0 | 0 | 0 (own row) |
| recovery after a 10 mV supply step | supply_step | extracted | 4.3 us | 6.2 us (ss, 0 C) | at most 10 us (own row) |
| discriminator hysteresis at the threshold in use | offsets | extracted | 5.3 mV | 3.8 mV (ff, 70 C) | 2.5 to 10 mV (own row) |
| CSA core area | drc, lvs (csa_core.toml) | layout | 19,717 um2 (194.7 by 101.3 um) | | |
| CSA core wiring capacitance | pex (csa_core.toml) | layout | 872 fF | | |
| model's shaper peak against the transistors', 3,000 to 90,000 e- | model | model fitted on extracted | 1.69% | 3.31% (ss, 0 C), missed | at most 3% |
| model's own peak, 90,000 e- | model | model | 306.4 mV | | 285 to 315 mV at tt (own row) |
| self-test logic: failures, unknown outputs | logic | Icarus, and d_cosim on the model | 0, 0 | no corner | 0, 0 |
| sequencer: routing violations | flow | OpenROAD | 0 | no corner | 0 |
| sequencer: setup and hold slack, 1 MHz, 5% derate | flow | OpenROAD | slow 48.95 and 0.339 ns, fast 49.49 and 0.112 ns | | not negative |

The threshold in use is the shaped baseline plus 20,000 electrons (66.7 mV
at 300 mV for 90,000). The rows marked "own" are the project's: the
derivation of each limit stands beside it in `signoff/maaqfe.toml`.

Mismatch, 20 fixed-seed samples at tt on the extracted channel (offsets and
pulse benches; the self-test ran 10 samples and counted 10 and 0 in each):

| figure | least | greatest | sigma | limit |
|---|---|---|---|---|
| CSA input level | 0.898 V | 0.900 V | 0.5 mV | 0.875 to 0.924 V |
| input minus reset_bias's replica | -3.0 mV | 3.4 mV | 1.5 mV | within 24.6 mV (n UT ln 2 halves or doubles I0) |
| input minus the shaper's virtual ground (Mpz bias) | 0.0 mV | 1.4 mV | 0.4 mV | within 18 mV (UT ln 2) |
| discriminator input offset at the threshold in use | -0.56 mV | 1.22 mV | 0.5 mV | within 6.67 mV (2,000 electrons) |
| discriminator hysteresis at the threshold in use | 4.2 mV | 6.9 mV | 0.7 mV | 2.5 to 10 mV |
| shaped baseline | 0.410 V | 0.434 V | 6.5 mV | 0.1 to 0.583 V |
| baseline 10 us after 90,000 e- | 0.04% FS | 0.38% FS | | at most 1% |
| undershoot | 0 | 0.25% FS | | at most 2% |

The shaped baseline follows the supply and the temperature, so a threshold
that the tester sets drifts with it. At tt (`make drift` on commit 986ff30,
extracted, outside CI) the baseline reads 0.391, 0.425 and 0.482 V at 0, 27 and 70 C, that is
1.30 mV/K, and 0.322, 0.425 and 0.530 V at 1.08, 1.2 and 1.32 V, that is
0.87 V/V (870 mV/V). A 10 K change moves it 13 mV, about 3,900 electrons or
a fifth of the 20,000-electron threshold, so the tester sets the threshold
from the baseline measured at the temperature and supply of use.

The ENC stretch goal of 2,000 electrons at tt is missed by 2.3%. Two attempts
are counted in "Design notes": M1 at 25 uA, and longer shaping time constants,
which reached 2,002 electrons but spent most of the margin of the peaking-time
and baseline rows and were not kept.

The Verilog-A model (`model/maaqfe_channel.va`, "The channel model" in
`doc/model.rst`) is fitted at each corner from block runs of the same
netlists. It agrees with the transistors within 1.69% at tt, 1.55% at ff,
0 C and 0.75% at ff, 70 C, and 2.997% at ss, 70 C, but reads high by up to
3.31% at ss, 0 C against a limit of 3%. Six fits are recorded in "Design
notes"; the row stays open in `signoff/pending` with that figure, and it is
the only open row of the specification.

The sequencer goes through the kit's stock OpenROAD flow with sg13g2_stdcell
(`make flow`, `flow/`) at the tester clock of 1 MHz (1,000 ns), with 10% of
the period for input delays and 20% for output delays, and a 5% derate at the
slow and fast corners. It has 148 cells of 2,561.8 um2 (fill cells not
counted) in a core of 87.8 by 86.9 um.

Four planted faults are [[fault]] entries in `signoff/maaqfe.toml` and
`signoff/csa_core.toml`, each a patch in `tests/faults/` that the sign-off
applies to a copy: C2 drawn with four units instead of three (caught by the
shaped peak and the model's own peak), the start-up kick's
gate on the wrong net in the reference (caught by the supply power and the
reference-current band), the hit counter counting both edges (caught by the
logic bench), and one feedback-capacitor unit without its via (caught by
LVS). The C2 slip was also aimed at the peaking time, but on the extracted
channel it moves the peaking time at tt only to 1.093 us, inside its row of
0.9 to 1.1 us, so that entry stays in `signoff/pending` as a listed miss.
The user's guide with the pin table, the tester procedure and the area
is "maaqfe datasheet" (`doc/datasheet.rst`).

The whole CI run took 1,507 s (25.1 minutes) on 8 cores for commit
fab5278: 1,348 s in the channel's spec check, which now includes the model
bench at five corners, the logic bench and the flow, and 140 s for the six
planted faults of the channel. It ends in SIGNOFF PASS for the core and in
SIGNOFF OPEN for the channel, whose open items are the two rows of
`signoff/pending`. It aims at 30 minutes.

## Use

```
make pulse     # the whole channel at typical on one 90,000-electron event: peak, peaking time, hit
make test      # unit tests, the logic build, the layout and both sign-off runs (CI)
```

`make bench BENCH=noise CORNER=ff_hot` runs one bench at one corner, and
`make corners BENCH=loop` one bench at every corner. Outside CI:

```
make gds         # build/gds/csa_core.gds from layout/csa_core.py (every bench target makes it first)
make layout_png  # redraws doc/layout.png from that GDS
make enc         # redraws the input-device sweep in doc/enc_sweep.png
make drift       # the shaped baseline at 0, 27 and 70 C and at 1.08, 1.2 and 1.32 V, tt
make curves      # the datasheet's plots (pulse at the corners, linearity, ENC, CSA loop) from bench runs
make plots       # make enc, make curves and make layout_png
make model       # compiles the Verilog-A model with OpenVAF into build/model
make records     # the model's records: linearity, count rate, a burst, the self-test's false-fail rate
make flow        # the sequencer through the stock OpenROAD flow, into build/flow
make area        # the channel's area estimate
make crossings   # each block's shortest bench at the corners between the sign-off's (JOBS=6 for six at once)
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
