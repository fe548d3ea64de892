# Sampler bench: three ss_cold samples without a skew

The mismatch run of the sampler testbench at ss_cold (16 samples, schematic
with estimated wire loads, the revision before this fix) gave no skew for
samples 2, 3 and 13. All three causes lay in the testbench. None of them was
a fault of the sampler bank, the converters or the clock path.

## 1. Samples 3 and 13: step direction changed between the codes

Samples 3 and 13 ended their code 8 searches on the edge of their windows,
with one aperture 11.6 and 8.2 ps away from its code 16 value. A trace of
sample 3 (scratch run s3, the same deck with the search state printed at
every stop) showed that D0 and D1 were searched on rising steps and E0 and
E1 on falling ones at code 16, and that all four directions were reversed
at code 8. In sample 13 they were mixed at code 8. Every step reverses the
data, so the direction a slicer gets follows from the number of steps placed
before it, and the cycles without steps around the code change upset it.

A slicer's offset moves its aperture one way for a rising step and the other
way for a falling one, so the aperture change between the codes was a change
of step direction. Two scratch runs of sample 3 confirmed it. With the code
change removed, a second code 16 search on the full window (s3n), made with
the reversed directions, moved the E0 aperture from 49.2 to 30.2 ps and D0
from 36.8 to 43.6 ps. The code 8 search on the full window (s3w) came within
1.1 ps of s3n for every slicer.

D0 and D1 are now always searched on rising steps and E0 and E1 on falling
ones, as in the testbench before the search was shortened. The data is
turned over 100 ps ahead of a step when it already sits at the step's level.
With this change, samples 3 and 13 moved no aperture by more than 0.29 and
1.44 ps between the codes and gave skews of 0.0405 and 0.0444 UI (scratch
runs p3 and p13, this revision's deck).

## 2. Sample 2: a missed stop

Sample 2 finished its code 16 search at 29.4 ns and changed code. The stop
placed at 32.3313 ns was never taken. The simulator put its time point at
3.2331299999999993e-08 s, a rounding error before the stop time, so the
condition time = t never held, and the run went on to t_stop (90 ns, 9183
time points, 166 s of analysis). The testbench then flagged the run as
failed, which was correct, but it still printed the toggle-cycle figures.
Their measure windows opened at -1 ns, because the toggle cycle had never
been reached, and they read the start of the bench clocks. That gave
cki_duty_error_ps = -92.5, conv_duty_error_ps = -99.7 and clk_to_q_ps =
6233.9. Those values did not come from the converters.

Every stop is now also given as time > t, which stops at the next time
point when the first condition is missed. In scratch run s2c (sample 2, the
old deck with only this change) the fallback stop fired 1 ps after
32.3313 ns and the search went on. The toggle-cycle figures are printed only
when the toggle cycle was reached, and the interpolator figures only when
code 8 settled. Otherwise the testbench prints an error line in their place.

## 3. What the skew now measures

The sampling instant found on a 100 mV step includes the slicer offset
divided by the slope of the step at the slicer input, with opposite signs
for the two step directions. In sample 3 at ss_cold, E0's aperture differed
by 19 ps between the two directions, and the code 16 skew was 0.0405 UI
with the fixed directions against 0.0193 UI with the reversed ones (s3n).
The skew figure therefore includes an offset term of up to about 0.02 UI in
the worst mismatch samples at ss_cold. It is the same definition as in the
testbench before the search was shortened. The offset-free instant, the mean
of a rising-step and a falling-step search, would take about twice the
search cycles and was not run.

## 4. Runs after the fix

The runs below were made with this revision's testbench by `signoff sim
signoff/lane.toml sampler --corner CORNER`, with `--samples 16 -j 3` for the
mismatch runs and `--samples 0 -j 1` at ff_cold, on the schematic with
estimated wire loads. The CPU time is the user time of `signoff sim` under
/usr/bin/time, divided by 17 for the mismatch runs (nominal and 16 samples).

| Run | Corner | Worst skew of 16 samples | Nominal skew | CPU per run |
|-----|--------|--------------------------|--------------|-------------|
| sampler-tt-mc | tt | 0.0398 UI (sample 13) | 0.0019 UI | 73.2 s |
| sampler-ss_hot-mc | ss_hot | 0.0503 UI (sample 13) | 0.0016 UI | 87.5 s |
| sampler-ss_cold-mc | ss_cold | 0.0478 UI (sample 16) | 0.0036 UI | 82.8 s |
| sampler-ff_cold | ff_cold | not run | 0.0012 UI | 84.5 s |

Every sample gave a skew, and no fallback stop fired in any of the 52 runs.
The largest aperture change between the codes was 1.9 ps (nominal run at
ss_cold), against 11.6 ps before the fix. Sample 2 at ss_cold now gives
0.0148 UI, with duty-cycle errors of 23.8 ps (cki) and 15.4 ps (D0
converter), within the spread of the other samples. At ss_hot, sample 13
exceeds the 0.05 UI limit by 0.0003 UI. Against the run before the fix, the
skew of samples 6 and 9 at ss_hot rose by 0.009 and 0.008 UI at code 8 while
their code 16 figures did not change, and that of sample 14 fell by 0.022
UI.

The fix costs nothing measurable. The turn-over steps are only needed after
a skipped pass, and sample 3 at ss_cold took 17648 iterations against 19875
before (scratch runs p3 and s3).
