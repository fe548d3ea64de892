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
pads and termination, the CTLE's transfer and large-signal curve, the
interpolator's phase table at the slicers' clock pins and each slicer's
aperture), closes the RTL of the clock recovery in Icarus around that model,
and takes the code the loop settles at. The whole lane then runs on
transistors at that code, and the model's eye is read at the same instants
for comparison. The pad capacitance, the termination's trim error and the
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

The figures below are from the schematics with estimated wire loads, at the
corners tt (1.80 V, 27 C), ss_hot (1.71 V, 105 C), ss_cold (1.71 V, -40 C) and
ff_cold (1.89 V, -40 C). They come from the CI run of `signoff run
signoff/lane.toml` on a clean clone, except the interpolator at ff_cold,
whose bench in that run failed on a measurement window at the end of the run
and was rerun with `signoff sim signoff/lane.toml pi --corner ff_cold` after
the fix. No layout is drawn or extracted yet, and no figure comes from the
model, which is not built yet.

| Row                    | Limit          | Result (schematic)                                  | Bench, corners                  | Status |
|------------------------|----------------|-----------------------------------------------------|---------------------------------|--------|
| Channel loss at 1 GHz  | 14.0 to 14.5 dB| 14.11 dB                                            | channel, tt                     | met    |
| Termination, Rdiff     | 90 to 110 ohm  | 98.5 to 102.2 ohm at -40, 27 and 105 C              | term, 4 corners                 | met (DC-search code, not calibration) |
| Return loss, 0.1 to 2 GHz | at least 12 dB | 16.06 dB worst (ff_cold, -40 C), real CTLE load | rx_input, 4 corners             | met    |
| Interpolator INL       | at most 18 deg | 4.41 (tt), 3.06 (ss_hot), 3.70 (ss_cold), 7.05 (ff_cold) | pi, 4 corners           | met    |
| Interpolator monotonic | step above 0   | 2.50 deg least (ff_cold), 3.97 at tt            | pi, 4 corners                   | met    |
| Interpolator slope (own row) | at least 1.5 mV/ps | 2.53 mV/ps least over 64 codes (ss_hot)   | pi, 4 corners                   | met    |
| Sampling skew          | at most 0.05 UI| 0.0027 UI worst (tt and ff_cold), codes 16 and 8    | sampler, 4 corners              | met    |
| Sampling skew, mismatch| at most 0.05 UI| 0.0425 UI (tt), 0.0417 UI (ss_cold, own row), worst of 16 samples | sampler, tt, ss_cold | met |
| Slicer offset          | at most 60 mV  | 17.7 mV worst of 32 samples at 1.10, 1.20 and 1.45 V| slicer, tt                      | met    |
| PRBS7 errors           | 0              | 0 errors in 296 (tt, ss_hot, ss_cold) and 304 bits (ff_cold) | lane, 4 corners        | met    |
| Eye height at the sampling instant | at least 120 mV | 608.0 (tt), 763.4 (ss_hot), 760.2 (ss_cold), 554.6 mV (ff_cold) | lane, 4 corners | met |
| Eye width              | at least 0.45 UI | 0.708 (tt), 0.678 (ss_hot), 0.658 (ss_cold), 0.786 UI (ff_cold) | lane, 4 corners | met |
| Energy                 | at most 38 pJ/bit (tt) | 13.08 pJ/bit at tt (10.48 to 15.53 at the others) | lane, 4 corners        | met    |
| Lane cost (own figure) | 3.9 CPU s/bit budget | 6.63 to 7.93 over the corners in two CI runs (7.21 and 6.88 at tt) | lane, 4 corners | open |

The lane rows come from the lane bench at the four corners in parallel,
which took about 58 minutes with the other benches sharing the machine's
eight cores. At each corner the run first searches the trim code (14 at tt,
26 at ss_hot, 23 at ss_cold, 5 at ff_cold), simulates the front end, measures
the interpolator's phase table at the slicers' clock pins and each slicer's
aperture (37.3 ps at tt, 51.4 at ss_hot, 49.2 at ss_cold and 28.6 at ff_cold
for D0), and chooses the interpolator code (code_i 3, 26, 56 and 41). It then
runs the whole transistor lane with PRBS7 for 340 bits and compares the bits
after settling. The eye is read at the data slicers' sampling instant, the
clock-pin crossing plus the aperture the run measured. The rows without
figures (model agreement, tracking, relock, logic and the logic's flow)
belong to parts that are not built yet and stand in signoff/pending. The
design review's findings and the runs of its benches are in
doc/design_review.rst, and the blocks' datasheet sections are
doc/sampler_bank.md, doc/phase_interp.md and doc/demux.md.

The trim code in these runs comes from a DC run of the legs at 1.2 V common
mode, which stands in for the calibration loop until the replica and comparator
are built. The interpolator code comes from the lane's first model step: the
edge samplers are put on the median zero crossing of the slicer input, and the
data samplers follow through the phase table measured at the slicers' clock
pins. The log of the lane bench says so at every corner. A transient run shows
no low error rate: it proves only that the bits it compared were right, and
ngspice's devices add no noise in a transient.

The slicer-input eye at tt (doc/plots/eye_tt.png) is from a separate run of
the lane bench at tt on the same sources (`signoff sim signoff/lane.toml lane
--corner tt`, as `make lane` runs it), which gave the same
figures as CI: 0 errors in 296 bits and a 608.1 mV, 0.708 UI eye.

The simulations use KLU, trapezoidal integration with `xmu = 0.48` and a 10
ps step (doc/notes/lane-trapezoidal-ringing.md gives the settings compared).

## 3. Use

Two commands set up and run everything on a machine with the SKY130 kit under
`$PDK_ROOT`, and ngspice, xschem, Icarus Verilog, Verilator, Yosys (with its
built-in read_slang) and `signoff` on the path. Each first installs the Python
packages in requirements.txt, cocotb among them.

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
| rtl/        | Lane logic in SystemVerilog, top rx_logic                                |
| bonedge/    | Channel generator, model, lane run, calibration run, logic bench runner, measurement library |
| channel/    | Generated channel netlist (from `python3 -m bonedge.channel`)            |
| behav/      | Behavioural stand-ins used while the lane was brought up                 |
| signoff/    | Sign-off configuration, locked limits, open items                        |
| tests/      | Known-answer tests; tests/logic holds the cocotb bench of the logic, tests/cases inputs written here, tests/faults the planted faults |
| doc/        | Design review table, design-failure notes, plots, review runs            |
