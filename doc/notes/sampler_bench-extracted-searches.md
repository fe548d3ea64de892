# Sampler bench: searches on the extracted bank

## 1. What failed

On the extracted bank (capacitance only) the sampler testbench of commit
aa73c0c gave a skew at tt and ff_cold but none at ss_cold and ss_hot (runs
base-ss_cold and base-ss_hot, `signoff sim signoff/sampler_bank.toml sampler
--samples 0`).

- At ss_cold the first search stop fell 77 ps after the stop before it. The
  stall check takes any stop less than 100 ps after the last for a stalled
  run, while the rule that moves the first stop a cycle later applied only
  below 50 ps.
- At ss_hot the code 8 searches of D0 and E1 closed on the edges of their
  windows more than twice. The run printed 0.0036 and 0.0117 UI with the
  error.

## 2. Causes

The first failure is two thresholds that disagree. The extracted bank's
slower converters place the D0 clock-pin crossing later in the cycle, so
the first stop came closer to the last one than before.

The second was traced in copies of the same deck with a line printed at
every stop, run directly in ngspice at ss_hot and ss_cold (scratch runs, not
kept). Two faults of the search showed.

1. E0 and E1 were read 650 ps after their clock edges. Near its threshold
   the extracted slicer's output still changed up to 656 ps after the edge
   at ss_hot and 748 ps at ss_cold, and many E reads at ss_hot found it
   between 0.5 and 1.4 V.
2. The extracted slicer's threshold follows its own last decision at the
   slow corners. At code 16 at ss_hot, D0 passes at 64.05 and 64.32 ps
   after its clock pin read the step as late when they followed a decision
   of the old level. After one decision of the new level at 63.72 ps, the
   passes at 64.74, 65.22, 65.69, 66.69 and 67.19 ps all read it as early.
   Each such pass raised the bracket, which then closed on its edge and
   slid. The copy run directly in ngspice found D0 and E1 near 67 ps and
   E0 and D1 near 62 ps, while the signoff run of the same deck found 61
   and 63 ps, so the result hung on the history of the search.

Reading each slicer 900 ps after its own edge, with nothing else changed,
still ended on a bracket edge at ss_cold and ss_hot (runs v1-ss_cold and
v1-ss_hot), and the code 16 apertures at ss_hot stayed within 0.25 ps of
the old ones. The memory of the slicer is the main cause.

## 3. Fix

The testbench now stops four times a cycle, reads each slicer 900 ps after
its own clock-pin crossing and places that slicer's next step. Every pass
follows a decision of the old level by the same slicer, as the slicer
testbench's test decisions follow a low one. A slicer that last decided the
new level first gets a clearing step 40 ps past its bracket, and its
decision is not used. The first-stop rule and the stall check share one
100 ps gap. The code change comes one cycle later than before, at the same
phase, because the stop that starts it now falls after the old sign-change
time.

The four corners then gave a skew with the brackets under 0.5 ps and the
spacings moving 0.02 ps or less in the last cycle (runs bank-ss_cold,
bank-ss_hot and bank-ff_cold of commit 370181a, bank-tt of commit e730ba6). The four
apertures agree within 1.7 ps at every corner, and no aperture moves more
than 2.4 ps between the codes (ss_cold), against 5.3 ps before at ss_hot.

The memory itself is a property of the extracted slicer and is not changed
here. Its size in millivolts has not been measured.

## 4. Failed measures at start-up

The first mismatch run at ss_cold with the four stops (mc-ss_cold of commit
370181a) gave a skew in every sample, but samples 1 and 3 were not counted,
because a crossing measure failed in each. The D1 or E1 clock pin had no
rising crossing in its window at the first stops, 2.8 to 4.7 ns into the
run, while the Q path still started up. The testbench discarded those reads,
but a failed measure fails the run.

A first guard measured the crossing only when the pin was below vdd/2 at
the start of its window. The stop after a missed crossing comes a quarter
cycle later and can fall out of step with the clock, and from then on
every window started in a high phase. Sample 3 then missed every crossing
and ended without a skew (mc-ss_cold of commit 3c12402).

The crossing is now measured only when the pin is below vdd/2 somewhere in
the first 600 ps of its window and above it later in the window, so a
rising crossing is known to exist. Any 600 ps of a running clock hold part
of a low phase, so a stop out of step finds the next crossing and the
stops take up their places again, as they did before the guard.
