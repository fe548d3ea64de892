# Bonedge

Bonedge is a 2 Gb/s NRZ receiver lane in SKY130 at 1.8 V, from the pad to a
16-bit word. It links accelerator chips over a board trace. A calibrated 100 ohm
termination sits behind the pads, two source-degenerated CTLE stages equalise
the channel, and four StrongARM slicers sample on half-rate quadrature clocks
from a current-mode phase interpolator. Four latch-based 1:4 demultiplexers
bring the samples to 250 MHz. Clock recovery is a half-rate Alexander
bang-bang loop closed in logic around the interpolator.

Bonedge places its samplers where the loop locks them, not at eye centre. The
lane run first calibrates the termination with the calibration logic in
d_cosim against the replica and comparator on transistors. It then builds the
model of the lane from block runs at the same corner (the input impedance of
pads and termination, the CTLE's transfer, its DC curve and its delay and
gain under large signal into clocked slicers, the interpolator's phase table
at the slicers' clock pins with the clock-net wire loads and each slicer's
aperture), closes the RTL of the clock recovery in Icarus around that model,
and takes the code the loop settles at. The whole lane then runs on
transistors at that code, as two runs side by side that continue one PRBS7
stream, and the model's slicer input is read at the same instants for
comparison. The pad capacitance, the termination's trim error and the
data-to-edge skew of the sampler bank all act on the lock point, so all of
them are designed and measured rather than assumed ideal.

## 1. Block diagram

```
 far end -> channel -> pad_p/n -> [rx_pad] -> [term_leg x2, vcm_bias] -> [CTLE 1] -> [CTLE 2] -> din -> [sampler bank] -> d0 d1 e0 e1 -> [demux] -> data[7:0], edge[7:0], clk_250
 50 ohm/side  RLGC     200 fF/side        trim[4:0], higher code = lower R                          4 slicers, 4 CML-to-CMOS        staircase, /2 /4
                                                                                                     ^ pii, piq (CML)
 ck_i, ck_q (1 GHz, CML) -> [clk_receiver x2] -> [phase_interp: I slice, Q slice] <- thi[15:0] sgi[1:0], thq[15:0] sgq[1:0]
                                     |                                               (lines of code_i and code_i + 16,
                                     |                                                each from its own flop in the logic)
                                     +-> [cml_to_cmos] -> [clk_div /8] -> clk_ref (125 MHz, free-running)
                                     +-> [cml_to_cmos, gate shut] (dummy load on the Q receiver)
 iref (20 uA) -> [bias_gen] -> every block; the clock receivers' bias never switches off
```

## 2. Results

The figures below come from one CI run (`make test`, which runs
`signoff run signoff/lane.toml` and `signoff run signoff/sampler_bank.toml`
side by side) on a clean clone of commit 04058c2, at the corners tt (1.80 V,
27 C), ss_hot (1.71 V, 105 C), ss_cold (1.71 V, -40 C) and ff_cold (1.89 V,
-40 C). The sampler bank (its four slicers, four converters and the clock
buffers between them) is drawn in Magic and simulated from its extracted
layout, capacitance only, in every bench that holds it: slicer, sampler, pi,
pi_boundary, demux, the model's block runs and the lane. The other circuits
are schematics with estimated wire loads. Model figures come from the Python
model, whose parameters are block simulations made by the same bench at the
same corner. Logic figures come from the RTL in Icarus. The sign-off tool
labels every lane row "schematic", because cells other than the bank's are
not drawn.

| Row                    | Limit          | Result                                              | From, bench, corners            | Status |
|------------------------|----------------|-----------------------------------------------------|---------------------------------|--------|
| Channel loss at 1 GHz  | 14.0 to 14.5 dB| 14.13 dB                                            | channel model, channel, tt      | met    |
| Termination after calibration | 90 to 110 ohm | 99.07 to 103.69 ohm at -40, 27 and 105 C     | schematic, term, 4 corners      | met    |
| Return loss, 0.1 to 2 GHz | at least 12 dB | 16.06 dB worst (ff_cold, -40 C), real CTLE load | schematic, rx_input, 4 corners  | met    |
| Interpolator INL       | at most 18 deg | 1.54 to 5.13 deg (ff_cold worst)                    | schematic into extracted bank, pi, 4 corners | met |
| Interpolator monotonic | step above 0   | 3.51 deg least (ff_cold)                            | schematic into extracted bank, pi, 4 corners | met |
| Interpolator slope (own row) | at least 1.5 mV/ps | 2.09 mV/ps least over 64 codes (ss_hot)   | schematic into extracted bank, pi, 4 corners | met |
| Sampler bank layout    | 0 DRC errors, LVS match | 0 errors (kit KLayout deck and Magic's full rules), match, for sampler_bank, strongarm_slicer and cml_to_cmos; 8333 um2 | layout, sampler_bank.toml | met |
| Sampling skew          | at most 0.05 UI| 0.0024 (tt), 0.0023 (ss_hot), 0.0036 (ss_cold), 0.0029 UI (ff_cold), worst of codes 16 and 8 | extracted, sampler, 4 corners | met |
| Sampling skew, mismatch| at most 0.05 UI| 0.0430 UI (tt), 0.0465 UI (ss_cold, own row), 0.0509 UI (ss_hot, own row), worst of 16 samples | extracted, sampler | missed at ss_hot, pending |
| Slicer offset          | at most 60 mV  | 16.09 mV worst of 32 samples at 1.05, 1.10, 1.20 and 1.45 V | extracted, slicer, tt           | met    |
| Demux latch margin (own row) | at least 150 ps | 236.2 ps least (ff_cold), clocked by the extracted converter | extracted slicer and converter, demux, 4 corners | met |
| PRBS7 errors           | 0              | 0 errors in 256 bits at each corner                 | lane with extracted bank, 4 corners | met |
| Edge errors (own row)  | 0              | 0 wrong of 126 edge bits between equal bits at each corner | lane with extracted bank, 4 corners | met |
| Vote balance (own row) | within 0.5     | -0.231 (tt), 0.185 (ss_hot), -0.031 (ss_cold), -0.015 (ff_cold), late minus early over the sum | lane with extracted bank | met |
| Eye height at the sampling instant | at least 120 mV | 658.8 (tt), 710.6 (ss_hot), 701.4 (ss_cold), 600.0 mV (ff_cold) | lane with extracted bank | met |
| Eye width              | at least 0.45 UI | 0.725 (tt), 0.691 (ss_hot), 0.668 (ss_cold), 0.811 UI (ff_cold) | lane with extracted bank | met |
| Energy                 | at most 38 pJ/bit (tt), stretch 24 | 15.40 pJ/bit at tt | lane with extracted bank, tt | met, stretch met |
| Model agreement, eye height | at most 20 % | 1.00 (tt), 8.31 (ss_hot), 6.69 (ss_cold), 4.22 % (ff_cold) | model against lane with extracted bank | met |
| Model rms error (own row) | at most 60 mV | 26.5 (tt), 34.9 (ss_hot), 39.5 (ss_cold), 24.6 mV (ff_cold) | model against lane with extracted bank | met |
| Model data phase (own row) | at most 15.6 ps | 2.0 (tt), 3.0 (ss_hot), 2.3 (ss_cold), 5.7 ps (ff_cold) | model against lane with extracted bank | met |
| Tracking 300 ppm either way | 0 errors, at least 200000 bits | 0 errors in 204800 bits at each corner | model, model, 4 corners   | met    |
| Relock from idle       | at most 64 word clocks | 55 (tt), 58 (ss_hot), 57 (ss_cold), 56 (ff_cold), with the anti-lock hop and vote margins | model, model, 4 corners | met |
| Errors after relock    | 0              | 0 at each corner                                    | model, model, 4 corners         | met    |
| Tracking dither (own row) | at most 4 codes | 2.66 (tt), 2.75 (ss_hot), 3.03 (ss_cold), 3.88 (ff_cold), code-error band at 300 ppm | model, model, 4 corners | met |
| Jitter tolerance at 1 MHz (stretch) | at least 0.3 UIpp | 0.344 UIpp at every corner, 40000 bits a step; error-rate estimate at that jitter at most 4e-26 (ss_cold), with 2 mV rms noise and 2 ps rms jitter assumed | model, model, 4 corners | met |
| Logic bench            | 0 failures, at least 9 cases, 0 unknowns after reset | 0 failures in 15 cases; 0 unknown outputs | RTL, logic | met |
| Logic timing estimate (design aid) | 8 ns for clk_word and clk_ref at ss_100C_1v60 with 5 % derate | +0.291 ns (clk_word), +2.042 ns (clk_ref) setup slack, synthesised netlist, ideal clocks (`make timing`, commit 784bd00) | synthesis, not in CI | met |
| Logic flow slack and routing | at least 0 ns, 0 violations | not built                          | flow                            | pending |
| Lane cost (own figure) | 3.9 CPU s/bit budget | 3.16 (tt), 3.35 (ss_hot), 3.01 (ss_cold), 3.09 (ff_cold) CPU s a simulated bit on the extracted bank; 4.12 to 4.78 in the CI run of dc3afac with the schematic bank on a more loaded machine; 15.4 to 16.2 minutes of wall time a corner for the two runs side by side | lane, 4 corners | open |

At each corner the lane bench first runs term_cal in d_cosim against the
replica and comparator on transistors (trim codes 15 at tt, 25 at ss_hot, 22
at ss_cold and 4 at ff_cold). It then simulates the blocks for the model
(input impedance, CTLE transfer and DC curve, a transient of the CTLE into
four clocked slicers, which gave a delay of 8.8 to 14.7 ps and a gain of
0.882 to 0.998 against the model's linear and DC prediction, the
interpolator's phase table at the slicers' clock pins and each slicer's
aperture, 64.3 ps for D0 at tt on the extracted bank), and closes rx_logic
in Icarus around that model. The loop locked within 16 word clocks of its
first update at every corner, at code_i 57 (tt), 15 (ss_hot), 11 (ss_cold)
and 3 (ff_cold), the median over 256 tracking words. The transistor lane then runs as two runs
of 192 bits side by side, each from a far end at rest. The second continues
the PRBS7 stream from bit 128, so the 128 bits that each run compares after
40 bits of settling are 256 distinct bits, found at one latency. The eye is
read at the data slicers' sampling instant, the clock-pin crossing plus the
aperture, and the model's eye is read by the same method at the same
instants over the same bits. Every edge bit between two equal data bits is
checked, and the early and late votes of the lane's own edge samples, the
demux latches' least margins and the power that the chip takes from the
bench clocks are printed. A transient run shows no low error rate: it
proves only that the 256 bits it compared were right, and ngspice's devices
add no noise in a transient. The model's error-rate estimate is an estimate
under the noise and jitter it states.

The channel ladder is fitted and checked from 2 UI before its pulse's 50 %
crossing, against a trace with a causal (wideband Debye) dielectric; a loss
tangent held constant over frequency had given the trace a precursor that
arrived before light could cross the board (doc/notes/channel-precursor.md).
The model's slicer input was 10 to 14 ps early and up to 13 % high against
the transistors until its CTLE carried the delay and gain of the transient
block run (doc/notes/model-ctle-large-signal.md).

The design review's
findings and the runs of their benches are in doc/design_review.rst, the
crossed corners in doc/crossed_corners.md, and the datasheet sections are
doc/logic.md, doc/model.md, doc/termination.md, doc/sampler_bank.md,
doc/phase_interp.md and doc/demux.md.

The slicer-input eyes at tt and ss_cold (doc/plots/eye_tt.png and
doc/plots/eye_ss_cold.png) are replots (`python3 -m bonedge.lane --from-run`)
of the lane runs lane-tt and lane-ss_cold of commit eaf54ac, `signoff sim
signoff/lane.toml lane`, on the schematic: 652.3 mV and 0.735 UI at tt,
757.6 mV and 0.677 UI at ss_cold, 0 errors in 256 bits each.

The bank's layout is plotted in doc/plots/sampler_bank_layout.png
(`$PYTHON_EXE layout/plot.py build/layout/sampler_bank.gds
doc/plots/sampler_bank_layout.png`), and doc/sampler_bank.md, section 5,
describes it with its extracted figures.

The simulations use KLU, trapezoidal integration with `xmu = 0.48` and a 10
ps step (doc/notes/lane-trapezoidal-ringing.md gives the settings compared),
with bench clocks written as breakpoint-free sources
(doc/notes/lane-breakpoint-free-clocks.md).

## 3. Use

Two commands set up and run everything on a machine with the SKY130 kit under
`$PDK_ROOT`, and ngspice, xschem, Magic, Netgen, Icarus Verilog, Verilator,
Yosys (with its built-in read_slang) and `signoff` on the path. Each first installs the Python
packages in requirements.txt, cocotb among them.

| Command     | What it does                                                                  |
|-------------|-------------------------------------------------------------------------------|
| `make lane` | Builds the netlists and runs the transistor lane with PRBS7 at typical        |
| `make test` | Builds everything, runs the tests, then `signoff run` on signoff/lane.toml and signoff/sampler_bank.toml |

`.ci/run` installs the distribution's package for any of these tools that the
machine lacks and then calls `make test`. Other targets are `make layout`
(the bank's GDS from its Magic scripts, into build/layout), `make
bench-NAME` (one bench at one corner, `CORNER=ss_cold` for another), `make
reviews` (the
benches of the design review at one corner, logged under doc/runs), `make
crossed` (every block's bench at the five crossed corners of
doc/crossed_corners.md, about an hour, logged under doc/runs/crossed), `make
cpu` (one nominal run of each bench at one corner, timed with its child
processes, logged under doc/runs/cpu; doc/runs/ci-budget.md sets the CPU
budget of the sign-off run against it) and `make plots`.

## 4. Sign-off

The project needs `signoff`, the sign-off tool installed on these machines.
`signoff run signoff/lane.toml` runs every bench at the typical, slow and fast
corners with the limits of signoff/lane.limits.toml. `signoff run
signoff/sampler_bank.toml` checks the drawn bank (DRC with the kit's KLayout
deck and Magic's full rules, LVS in Netgen, capacitance extraction) and runs
its sampling-skew row on the extracted bank, with signoff/sampler_bank.limits.toml.
The last line of each is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item
that failed is listed in signoff/pending, which `make test` prints after the
run. That list is the one record of what is not met or not built yet.

Five planted faults, each a slip that a designer could make, are [[fault]]
entries of the two configurations. The sign-off applies each patch to a copy of the
project, rebuilds what it touches and runs the row it names at every corner of
that row, and the fault must turn the row from met to missed. The figures
below are from the CI run of commit 04058c2. The three faults of the lane
were caught. The bank's clock-route fault failed the row at tt and ss_hot,
but the sampler bench gave no figure on the faulted bank at ss_cold and
ff_cold, so it stands in signoff/pending. The missing-via fault was added
after that run; LVS on a patched copy (`signoff run
signoff/sampler_bank.toml --only lvs,drc`) left ck_d1 unmatched.

| Fault | Slip | Row | With the fault |
|---|---|---|---|
| pi_code_sign_early | pi_code changes a sign line and a thermometer line in one update | logic_failures | 18 failed checks |
| ctle_degeneration_resistor | the CTLE's DC degeneration resistor drawn 35 um long instead of 3.5 um | track_errors (model) | 242 to 24391 (ff_cold) errors in 204800 bits |
| pad_diode_area | both pad ESD diodes given 400 instead of 40 of junction area | return_loss | 10.49 to 10.98 dB at every corner and temperature |
| sampler_bank_clock_route | E1's clock route drawn 200 um past the bank's edge and back | sampling_skew (sampler_bank.toml) | 0.0917 (tt) and 0.1142 UI (ss_hot); no figure at ss_cold and ff_cold, pending |
| sampler_bank_missing_via | the via from D1's inv_4 output up to its metal2 clock route left out | lvs of sampler_bank | ck_d1 unmatched |

## 5. Layout of the repository

| Folder      | Contents                                                                 |
|-------------|--------------------------------------------------------------------------|
| xschem/     | Leaf cells, hand-drawn xschem schematics                                 |
| layout/     | Magic Tcl scripts of the drawn sampler bank and its two leaf cells, and the layout plot |
| spice/      | Levels above the leaves, hand-written SPICE subcircuits                  |
| benches/    | ngspice benches of the blocks                                            |
| rtl/        | Lane logic in SystemVerilog, top rx_logic                                |
| bonedge/    | Channel generator, model, lane run, calibration run, logic bench runner, measurement library |
| channel/    | Generated channel netlist (from `python3 -m bonedge.channel`)            |
| behav/      | Behavioural stand-ins used while the lane was brought up                 |
| signoff/    | Sign-off configuration, locked limits, open items                        |
| tests/      | Known-answer tests; tests/logic holds the cocotb bench of the logic, tests/cases inputs written here, tests/faults the planted faults |
| doc/        | Design review table, design-failure notes, plots, review runs            |
