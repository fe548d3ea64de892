# Lane: breakpoint-free bench clocks

The quadrature bench clocks of the Python decks (the lane, the phase table and
the aperture sweep) were PULSE sources. Every PULSE corner is a breakpoint,
which with two clocks and their 100 ps edges forces a time point every 125 ps
and restarts the step control there. On the lane this cost about a quarter of
the Newton iterations.

The clocks are now B-sources that give the same trapezoid without corners in
time. Each side is the common mode plus or minus half the swing times a
triangle wave of the clock period, scaled by 5 and clamped to plus and minus
one, so the edges take exactly 100 ps from 0 to 100 % and the waveform equals
the PULSE it replaces (1.3 V common mode, 0.8 V swing per side, 50 ohm per
side, Q a quarter period after I). A known-answer test compares the expression
with the PULSE at 1 ps resolution.

## 1. Comparison on the lane deck

The lane's final deck at tt (schematic, trim code 15, code_i 2, PRBS7 from the
far end) was written by `run_lane` of commit ba177a9 with the lane module's
own header for runs outside signoff (`.lib` tt, 27 C, 1.8 V), stopped at 20 ns
and given `rusage all` after the run. The clock lines were swapped for PULSE
sources in two copies and the header's options changed for the reference.
Each copy was run as `ngspice -b NAME.sp` with `set num_threads=1` in its
`.spiceinit`, at most two at once, with other simulations sharing the machine:

- PULSE clocks, KLU, trap with xmu = 0.48, 10 ps step (the lane's settings),
- B-source clocks with the same settings,
- a reference with PULSE clocks, KLU, gear and a 2 ps step.

The iteration counts and CPU times from each run are listed below. Errors are
the largest differences from the reference over 10 to 20 ns, at the slicer
input (v(xlane.din_p) - v(xlane.din_n)) and at the rising vdd/2 crossings of
the D0 clock pin (xlane.xsampler.ck_d0, 9 edges). The decisions are the four
slicer outputs read half a period after their own clock edges (37 decisions).

| Run                      | CPU     | Iterations | Time points | Rejected | Slicer input | D0 clock edge | Decisions changed |
|--------------------------|---------|------------|-------------|----------|--------------|---------------|-------------------|
| PULSE, trap, 10 ps       | 248.0 s | 18386      | 2830        | 69       | 2.45 mV      | 0.22 ps       | 0 of 37           |
| B-source, trap, 10 ps    | 190.3 s | 13700      | 2241        | 40       | 2.80 mV      | 0.32 ps       | 0 of 37           |
| PULSE, gear, 2 ps (ref.) | 965.2 s | 66091      | 11536       | 290      |              |               |                   |

The B-source clocks took 25.5 % fewer iterations and 23 % less CPU than the
PULSE clocks. Both stay within 2.8 mV and 0.4 ps of the reference, and the
other three clock pins moved by no more than 0.32 ps. The design review
(finding S11) measured 32 % fewer iterations on an earlier revision of the
deck. The difference between the two savings was not investigated.

The whole lane bench at tt with the B-source clocks (`signoff sim
signoff/lane.toml lane --corner tt --out build/sim/lane-tt`, commit 40b97fa,
schematic) compared 296 PRBS7 bits with no error at code_i 1 and printed
lane_cpu_s = 1522.7 over 340 bits, or 4.48 CPU seconds a bit, with other
simulations sharing the machine. Only this corner was run.

## 2. Block decks

The phase table and aperture decks of the model use the same clocks. The
decks of two runs of the model bench at tt (`signoff sim signoff/lane.toml
model --corner tt --out build/sim/model-tt`, schematic) were run again as
`ngspice -b model_table.sp` and `ngspice -b aperture.sp` with `rusage all`
added, one thread each, for the counts below. The PULSE decks are those of commit 0712dd4 and
the B-source decks those of commit ba177a9, where the aperture run also stops
100 ps after its last decision is read (42.4 ns instead of 43 ns at tt).

| Deck           | Clocks   | Simulated | Iterations | Time points | CPU     |
|----------------|----------|-----------|------------|-------------|---------|
| phase table    | PULSE    | 50 ns     | 25913      | 6250        | 184.9 s |
| phase table    | B-source | 50 ns     | 22332      | 5098        | 164.5 s |
| aperture sweep | PULSE    | 43 ns     | 24569      | 6113        | 190.9 s |
| aperture sweep | B-source | 42.4 ns   | 21080      | 5017        | 145.6 s |

The B-source clocks took 14 % fewer iterations in both decks. The CPU times
depend on the load of the shared machine by 10 to 20 %, so the iteration
counts are the better measure. The first 20 ns of a trial phase table deck
with a 2.25 ns hold (see the note "Model: phase table step time"), run with
either clock at the same time, took 10285 iterations and 68.9 s with PULSE
clocks and 8848 iterations and 60.8 s with B-source clocks. The rising edges
of the four clock pins agreed within 0.41 ps through the code steps.

Between the two model runs the phase table moved by at most 0.31 ps at any
code and the apertures by 0.09 to 0.20 ps (38.07 ps for D0), against a sweep
step of 3 ps. The lock code stayed at 1 and the peak-distortion eye height
moved by 0.03 mV.
