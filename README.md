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

Each block is one subcircuit in `circuits/`: `csa_core`, `shaper`, `disc`,
`inject`, `bias_ref` and `reset_bias`. `circuits/maaqfe_channel.spice` wires
them. Every MOS gives its finger count, so the kit's model computes its
junction areas and perimeters, and long nets carry estimated wire loads. The
sequencer is `rtl/selftest_seq.sv`. The CSA's design and loop
analysis are in `doc/csa.rst`, the review of the plan in
`doc/design_review.rst`, and the failures met on the way in
`doc/design_notes.rst`.

## Results

All figures are from the schematic (transistors, the kit's MIM and poly
resistors, estimated wire loads), made by `signoff run signoff/maaqfe.toml`
(the CI run, `make test`) at the five corners: tt (1.2 V, 27 C), ss at 0 C
and 70 C (1.08 V), ff at 0 C and 70 C (1.32 V). The mismatch rows use 20
fixed-seed samples of the pulse bench and 10 of the self-test at tt. Nothing
is drawn or extracted yet, and no figure is trimmed.

| figure | bench | tt | worst corner | limit |
|---|---|---|---|---|
| shaped peak, 90,000 e- | pulse | 297 mV | | 285 to 315 mV at tt |
| peaking time | pulse | 1.06 us | | 0.9 to 1.1 us at tt |
| charge gain | pulse | 20.6 mV/fC | 19.0 (ss, 70 C), 21.5 (ff, 0 C) | 16.64 to 24.97 mV/fC |
| baseline 10 us after 90,000 e- | pulse | 0.17% FS | 0.60% (ss, 0 C); 0.43% in 20 mismatch samples | at most 1% |
| undershoot | pulse | 0 | 0; 0.16% in 20 mismatch samples | at most 2% |
| nonlinearity, 3,000 to 90,000 e- | linearity | 0.03% FS | 0.26% (ss, 0 C) | at most 3% (stretch 1%) |
| ENC, 50 pF, estimated from .noise | noise | 2,280 e- | 2,690 e- (ff, 70 C) | at most 3,000 (stretch 2,000 at tt) |
| CSA phase margin, 50 pF | loop | 97.6 deg | 96.2 (ss, 0 C) | at least 60 |
| CSA phase margin, no detector | loop | 64.2 deg | 62.1 (ss, 0 C) | at least 45 |
| shaper phase margin | shaper_loop | 100 deg | 98 (ss, 0 C) | at least 60 |
| reference current after power-up | startup | 1.00 uA | 0.82 uA (ss, 0 C) | at least 0.25 uA |
| supply power, logic idle | power | 67.8 uW | | at most 100 uW at tt |
| self-test, no detector | selftest | 10 of 10 counted, 0 of 10 | the same at every corner and in 10 mismatch samples | 10 and 0 |
| false hits on a 10 mV supply step | supply_step | 0 | 0 | 0 (the project's own row) |
| recovery after a 10 mV supply step | supply_step | 3.1 us | 5.3 us (ss, 70 C) | at most 10 us (the project's own row) |

The ENC stretch goal of 2,000 electrons at tt is not met. The Verilog-A
model, the logic bench and flow, the drawn CSA core and the planted faults are
not built yet; `signoff/pending` lists them.

## Use

```
make pulse     # the whole channel at typical on one 90,000-electron event: peak, peaking time, hit
make test      # unit tests, the logic build and the whole sign-off run
```

`make bench BENCH=noise CORNER=ff_hot` runs one bench at one corner, and
`make enc` redraws the input-device sweep in `doc/enc_sweep.png`.

The detector's bias return must be decoupled to VDD, not to ground: the CSA
input sits one V_SG below VDD, so a pixel held to ground turns every supply
step into charge (64 uV is a 20,000-electron event). Every bench connects its
50 pF that way.

## Requirements

The project needs ngspice 45 with the XSPICE code models and its Icarus
bridge (`ivlng.so`), Icarus Verilog, Tcl 8.6, GNU make, the IHP SG13G2 kit
under `$PDK_ROOT`, and `signoff`, the sign-off tool that judges every row of
the specification (`signoff help`). Its last line is the verdict, and only
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the
pending list. gnuplot is needed only for `make enc`. `.ci/run` checks these
tools and runs `make test`.
