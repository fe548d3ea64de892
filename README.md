# Bonedge

Bonedge is a 2 Gb/s NRZ receiver lane in SKY130 at 1.8 V, from the pad to a
16-bit word. It links accelerator chips over a board trace. A calibrated 100 ohm
termination sits behind the pads, two source-degenerated CTLE stages equalise
the channel, and four StrongARM slicers sample on half-rate quadrature clocks
from a current-mode phase interpolator. Four latch-based 1:4 demultiplexers
bring the samples to 250 MHz. Clock recovery is a half-rate Alexander
bang-bang loop closed in logic around the interpolator.

Bonedge places its samplers where the loop locks them, not at eye centre. The
lane run simulates the channel, pads, termination and CTLE on transistors,
puts the edge samplers on the median zero crossing of the slicer input (where
the Alexander votes balance), and lets the data samplers follow through the
interpolator's own phase table, measured at the slicers' clock pins. The pad
capacitance, the termination's trim error and the data-to-edge skew of the
sampler bank all act on that lock point, so all of them are designed and
measured rather than assumed ideal.

## 1. Block diagram

```
 far end -> channel -> pad_p/n -> [rx_pad] -> [term_leg x2, vcm_bias] -> [CTLE 1] -> [CTLE 2] -> din -> [sampler bank] -> d0 d1 e0 e1 -> [demux] -> data[7:0], edge[7:0], clk_250
 50 ohm/side  RLGC     200 fF/side        trim[4:0], higher code = lower R                          4 slicers, 4 CML-to-CMOS        staircase, /2 /4
                                                                                                     ^ pii, piq (CML)
 ck_i, ck_q (1 GHz, CML) -> [clk_receiver x2] -> [phase_interp: I slice, Q slice, Gray-code decoders] <- code_i, code_q = code_i + 16
                                     |
                                     +-> [cml_to_cmos] -> [clk_div /8] -> clk_ref (125 MHz, free-running)
 iref (20 uA) -> [bias_gen] -> every block; the clock receivers' bias never switches off
```

## 2. Results

The figures below come from one `signoff run signoff/lane.toml` on a clean
clone (the CI command), on the schematics with estimated wire loads at the
corners tt (1.80 V, 27 C), ss_hot (1.71 V, 105 C), ss_cold (1.71 V, -40 C) and
ff_cold (1.89 V, -40 C). No layout is extracted yet.

| Row                    | Limit          | Result (schematic)                                  | Bench, run                      | Status |
|------------------------|----------------|-----------------------------------------------------|---------------------------------|--------|
| Channel loss at 1 GHz  | 14.0 to 14.5 dB| 14.22 dB                                            | channel, tt                     | met    |
| Termination, Rdiff     | 90 to 110 ohm  | 98.5 to 102.2 ohm at -40, 27 and 105 C              | term, 4 corners                 | met (DC-search code, not calibration) |
| Return loss, 0.1 to 2 GHz | at least 12 dB | 17.3 dB worst (ff_cold, -40 C)                  | rx_input, 4 corners             | met    |
| Interpolator INL       | at most 18 deg | 3.8 (tt), 2.7 (ss_hot), 219 (ss_cold), 221 (ff_cold)| pi, 4 corners                   | open   |
| Interpolator monotonic | step above 0   | 3.4 deg (tt), -6.5 (ss_cold), -7.9 (ff_cold)        | pi, 4 corners                   | open   |
| Sampling skew          | at most 0.05 UI| 0.003 UI worst                                      | sampler, 4 corners              | met    |
| Sampling skew, mismatch| at most 0.05 UI| 0.037 UI worst of 16 samples                        | sampler, tt                     | met    |
| Slicer offset          | at most 60 mV  | 15.6 mV worst of 32 samples (sigma 6.1 mV)          | slicer, tt                      | met    |
| PRBS7 errors, bits, eye, energy | see signoff/lane.limits.toml | the lane bench did not finish within 100 minutes at any corner | lane, 4 corners | open |

The lane's first steps did finish at every corner in that run. The trim
search chose codes 15 (tt), 23 (ss_hot), 26 (ss_cold) and 4 (ff_cold), and the
edge samplers were placed within 8.3 ps of the median crossing. A separate run of
the lane's front-end step at tt (channel, pads, termination, CTLE and slicer
loads, 160 PRBS7 bits) gave an inner eye
of 666 mV and 0.74 UI at its best phase, with the median crossing 250 ps from
the eye centre. The design review's own benches and their figures at tt are in
doc/design_review.rst, and the blocks' datasheet sections are
doc/sampler_bank.md, doc/phase_interp.md and doc/demux.md.

The trim code in these runs comes from a DC run of the legs at 1.2 V common
mode, which stands in for the calibration loop until the replica and comparator
are built. The interpolator code comes from the lane's first model step: the
edge samplers are put on the median zero crossing of the slicer input, and the
data samplers follow through the phase table measured at the slicers' clock
pins. The lane reads its eye at the data slicers' clock-pin crossing of vdd/2.
The sampler bench puts the sampling instant 26 ps after that crossing at tt
(its aperture), which the lane run does not add. A transient run shows no low
error rate: it proves only that the bits it compared were right, and ngspice's
devices add no noise in a transient.

## 3. Use

Two commands set up and run everything on a machine with the SKY130 kit under
`$PDK_ROOT`, ngspice, xschem and `signoff` on the path. Each first installs the
Python packages in requirements.txt.

| Command     | What it does                                                                  |
|-------------|-------------------------------------------------------------------------------|
| `make lane` | Builds the netlists and runs the transistor lane with PRBS7 at typical        |
| `make test` | Builds everything, runs the tests, then `signoff run signoff/lane.toml`       |

`.ci/run` calls `make test`. Other targets are `make bench-NAME` (one bench at
one corner, `CORNER=ss_cold` for another), `make reviews` (the benches of the
design review at one corner, logged under doc/runs) and `make plots`.

## 4. Sign-off

The project needs `signoff`, the sign-off tool installed on these machines.
`signoff run signoff/lane.toml` runs every bench at the typical, slow and fast
corners with the limits of signoff/lane.limits.toml. Its last line is the
verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item
that failed is listed in signoff/pending, which `make test` prints after the
run. That list is the one record of what is not met or not built yet.

## 5. Layout of the repository

| Folder      | Contents                                                                 |
|-------------|--------------------------------------------------------------------------|
| xschem/     | Leaf cells, hand-drawn xschem schematics                                 |
| spice/      | Levels above the leaves, hand-written SPICE subcircuits                  |
| benches/    | ngspice benches of the blocks                                            |
| bonedge/    | Channel generator, lane run, measurement library                        |
| channel/    | Generated channel netlist (from `python3 -m bonedge.channel`)            |
| behav/      | Behavioural stand-ins used while the lane was brought up                 |
| signoff/    | Sign-off configuration, locked limits, open items                        |
| tests/      | Known-answer tests; tests/cases holds inputs written here                |
| doc/        | Design review table, design-failure notes, plots, review runs            |
