# Sampler bench: where the CPU time went and what was cut

The sampler bench was the largest consumer of CPU in CI. At tt, the deck
before this revision took 160.7 CPU seconds under `signoff sim` on a
heavily loaded machine (nominal run, no clock-net wires, 98.9 s at the
lighter load of section 3) for 26.5 ns of simulated time, 3899 time points
and 16110 Newton iterations, and 152.2 CPU seconds at ss_cold. With the
clock-net wire estimates placed and nothing else changed it simulated
30.1 ns in 3914 time points and 16136 iterations, 142.4 CPU seconds at tt
and 143.1 at ss_cold (scratch runs ref_tt and ref_ss_cold under the kit's
start-up file).

## 1. Where the time went

ngspice's `rusage all` put 78 % of the transient in matrix load (device
evaluation), 9 % in factoring and 2 % in solving, so the CPU time follows
the number of Newton iterations. Subcircuit and parameter expansion took 4
to 12 s under the sign-off start-up file (`ngbehavior=hsa`). Without that
file it took 29 to 39 s and moved the spacings by up to 1.5 ps, so decks
run by hand must use the start-up file that `signoff sim` writes. The time
points were set by the 10 ps step and by the breakpoints of the PWL bench
clocks, about 130 points a nanosecond.

The simulated time split into two phases of about equal length, as listed
below for the deck with wires and B-source clocks at tt (scratch run
e3_trace, without the start-up file).

| Phase                                | From (ns) | To (ns) |
|--------------------------------------|-----------|---------|
| start, until the spacings were calm  | 0         | 6.2     |
| code 16 search, 8 passes             | 6.2       | 14.2    |
| code 16 settle and jump              | 14.2      | 15.8    |
| wait after the jump (2 ns and calm)  | 15.8      | 20.1    |
| code 8 search, 5 passes              | 20.1      | 25.6    |
| two data changes, settle             | 25.6      | 30.1    |

In the first calm cycle the spacings moved 5.3 ps, and the movement decayed
by about 0.6 a cycle (a time constant near 2 ns). This is the converters'
coupling recovering from the start of the bench clocks. After the code jump
the interpolator's phase moved by more than 10 ps a cycle for about 4 ns,
and the coupling then recovered as after the start.

## 2. What was cut

The changes below were kept. Their effects were measured one at a time in
scratch runs at tt without the start-up file, which change the counts by no
more than a few per cent.

| Change | Effect at tt | Runs |
|--------|--------------|------|
| bench clocks as breakpoint-free B-source trapezoids | 3904 to 3176 time points, 16167 to 13822 iterations | e0_base, e1_bclk |
| each clock held at its common mode until 225 ps before its first falling crossing, so the first pulse leaves no mean in the coupling | first calm cycle 1.4 ps of movement instead of 5.3 ps, search started at 5.2 ns instead of 6.2 ns | e3_trace, n2_tt |
| code change in two halves half a cycle apart | first calm cycle after the change 1.1 ps of movement instead of 3.8 ps, run 1 ns shorter | x2, x3 |
| one or two data changes before the toggle cycle instead of always two, last read 1.3 ns after it | about 1 ns shorter | n2_tt |
| only the vectors the figures use are saved | less memory and output per time point | |

The search itself follows the rules below, which make it robust and take
time back.

- Each search starts after the first calm cycle of its code, as before.
- A slicer's search ends when its bracket is narrower than 0.5 ps or after
  12 steps in one bracket. Before, it ended after a fixed number of passes,
  which left up to 1.1 ps at ss_cold.
- Its last passes are made after the spacings move less than 0.2 ps a
  cycle, with the bracket opened again to 4 ps if it was narrower.
- A bracket that closes on an inner edge of its window is moved to centre
  on that edge and searched again, at most twice a code, as the note
  "Sampler bench: step direction, toggle direction and early passes"
  describes.

A 20 ps step cut the iterations by a further 25 % but moved the code 16
spacings at tt by up to 2.7 ps (scratch run x4), and the 10 ps step was
kept. The slicer output latches and the CMOS clock loads were kept.

## 3. Result

The runs of this revision are listed below with their CPU time (user time
of `signoff sim` under /usr/bin/time, on the schematic with estimated wire
loads). The mismatch runs give the total over their 17 runs divided by 17.
The two tt runs of the first two rows ran side by side at the same machine
load, since the CPU time of one run rose by up to 60 % when the machine was
loaded.

| Run | Corner | Time points | Iterations | CPU per run |
|-----|--------|-------------|------------|-------------|
| deck before this revision, no wires (scratch run before_tt) | tt | 3899 | 16110 | 98.9 s |
| this revision, nominal (sampler-tt) | tt | 3395 | 14864 | 72.4 s |
| this revision, nominal and 16 samples (sampler-tt-mc) | tt | | | 75.7 s |
| this revision, nominal and 16 samples (sampler-ss_hot-mc) | ss_hot | 3511 (nominal) | 14405 (nominal) | 74.9 s |
| this revision, nominal and 16 samples (sampler-ss_cold-mc) | ss_cold | 3831 (nominal) | 16246 (nominal) | 86.9 s |
| this revision, nominal (sampler-ff_cold) | ff_cold | 3279 | 16045 | 75.1 s |

A run now costs about 1.3 CPU minutes against about 1.7 for the deck before
this revision at the same load, and the 52 runs of CI (four nominal corners
and 16 samples at each of tt, ss_hot and ss_cold) about 68 CPU minutes.
The aim of about a minute a run was not reached. An earlier state of this
revision (commit 403ca9f), which searched from the first toggling cycle,
took 12517 iterations at tt and 81 to 93 CPU seconds a run at tt, ss_cold
and ff_cold under heavier load, but ended three of 16 mismatch samples at
ss_hot on a bracket edge. Waiting for the first calm cycle of each code and
moving windows took those cycles back, so the code change at tt again comes
at 15.8 ns, as before. The CPU saved is mostly in the cost of each
iteration, 4.9 ms against 6.1 ms for the deck before this revision at the
same load.

Every figure the testbench prints at tt agrees with the deck before this
revision, with the wires placed, within 1.5 ps for a spacing, 1.2 ps for an
instant, 1.1 ps for an aperture, 0.0003 UI for a skew, 0.2 ps for a delay
or duty-cycle error, 0.9 mV for a swing and 0.001 mA for the current (nominal
run of sampler-tt-mc against scratch run ref_tt). At ss_cold the spacings
agree within 2.2 ps, the apertures within 1.6 ps and the current within
0.09 mA (4 %). Against runs settled for 40 ns before each search (scratch
runs long8_tt and long8_ss_cold), the spacings of this revision lie within
0.8 ps (tt) and 1.1 ps (ss_cold), and those of the deck before it within
1.3 and 2.4 ps.

At ss_cold, 3 of the 16 mismatch samples gave no skew. The causes, a step
direction that changed between the codes and a missed stop, and the runs and
CPU times after their fix are given in the note "Sampler bench: three
ss_cold samples without a skew".
