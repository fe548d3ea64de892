# pi bench: simulation cost

With the clock-net wire estimates placed (commit abde3cb), the pi bench took
535 s of CPU at tt and 550 s at ss_cold under `signoff sim`, one core each,
for 138.1 ns of transient on the schematic. In CI it had taken about 13
minutes of wall time a corner. The run sat at its 10 ps step cap almost
everywhere, so its cost was the number of time points times 4 to 5 Newton
iterations at each, and every iteration evaluates each transistor of the
clocking level, both slices and the clocked sampler bank.

Short runs of scratch copies of the deck, cut to the first 12 codes at tt
(32.1 ns, schematic), separated the causes, as listed below. Their CPU times moved by about 15 % with the load
of the shared machine, so the iteration counts are the better measure.

| Run                                              | Time points | Iterations | CPU (s) |
|--------------------------------------------------|-------------|------------|---------|
| PULSE bench clocks, 10 ps cap, every vector kept | 4034        | 16706      | 117.6   |
| breakpoint-free bench clocks                     | 3290        | 14432      | 106.3   |
| as above, outputs and supply alone kept          | 3290        | 14432      | 122.3   |
| as above, 20 ps cap                              | 1707        | 8809       | 73.5    |

The four PULSE clocks put a breakpoint at each corner, eight a nanosecond,
and after each one ngspice restarts the step from a tenth of its size. The
same trapezoids written as B-sources without breakpoints removed 18 % of the
time points and 14 % of the iterations, and moved no phase of the short run
by more than 0.02 degree. The run then sat at 103 points a nanosecond, just
above the 10 ps cap, so the cap itself set the cost. A 20 ps cap halved the
points and removed 39 % of the iterations. Keeping only the four outputs and
the slices' supply current saved memory but no measurable time.

Nothing that a figure needs was cut. Every code is still held for 2 ns, 1 ns
to settle and a 1 ns window for its swing, common mode and both crossings,
because a one-period hold reads some codes 0.5 ns after their step. The 8 ns
start, the second reading of code 0 and the sampler bank as the load are
unchanged. The 36 line sources stay PULSE sources, because with their
breakpoints the run has only 6 to 8 % more time points than the 20 ps cap
alone would give.

The full runs before and after at tt and ss_cold are compared below, with
the figures the bench prints.

| Figure         | tt before | tt after | ss_cold before | ss_cold after |
|----------------|-----------|----------|----------------|---------------|
| inl_deg        | 3.087     | 3.038    | 2.394          | 2.421         |
| min_step_deg   | 4.644     | 4.633    | 4.687          | 4.651         |
| max_step_deg   | 7.351     | 7.315    | 7.373          | 7.373         |
| swing_mv       | 871.3     | 870.7    | 733.8          | 732.7         |
| slope_mv_ps    | 2.849     | 2.846    | 2.431          | 2.426         |
| cm_min_v       | 1.3404    | 1.3404   | 1.3293         | 1.3293        |
| cm_max_v       | 1.3612    | 1.3613   | 1.3478         | 1.3479        |
| dq_spacing_deg | 0.216     | 0.263    | 0.468          | 0.432         |
| settle_deg     | 0.141     | 0.144    | 0.319          | 0.271         |
| idd_slice_ma   | 1.476     | 1.476    | 1.230          | 1.230         |
| time points    |           | 7428     |                | 7382          |
| iterations     |           | 38249    |                | 40535         |
| CPU (s)        | 535       | 251      | 550            | 258           |

The printed figures agree within 0.05 degree for every angle, 1.1 mV for
the swing, 0.006 mV/ps for the slope and 0.2 mV for the common mode. Code by
code the phase moved by at most 0.16 degree at tt and 0.30 degree at
ss_cold, the slope by at most 0.036 mV/ps, and the swing fell by up to
8.3 mV, because points 20 ps apart miss the top of the peaks. At ss_hot
the run took 269 s. At ff_cold two runs took 399 s and 357 s, over the
5-minute aim, with 22 % more iterations than at tt and a dynamic gmin
stepping at the operating point.

The pi_boundary bench took the same clocks, step cap and saved vectors. At
tt its CPU fell from 567 s to 253 s, and max_step_deg went from 7.74 to 7.70
degrees at the same crossing, with no extra crossing in either run.

The block decks with PULSE clocks were changed the same way and compared at
tt, as listed below. The ctle bench's pattern became a trapezoid too, and
its clocks keep their held levels for the AC and DC operating points. The
slicer's clock is held low for its first 0.3 ns, so that its AC operating
points are taken in precharge or with clk_hold in evaluation, as with the
PULSE.

| Bench              | CPU before (s) | CPU after (s) | Largest change of a figure                                                                   |
|--------------------|----------------|---------------|----------------------------------------------------------------------------------------------|
| clocking           | 203            | 200           | receiver swing 2.1 mV (0.3 %) lower, delay 0.32 ps longer                                    |
| ctle               | 23.0           | 21.9          | transient swing 1.3 mV lower                                                                 |
| slicer, 32 samples | 213            | 162           | one bisection step (0.31 mV) either way in 12 of 128 offsets, worst offset 17.66 to 17.97 mV |

In the clocking bench the new clocks removed 11 % of the time points and 9 %
of the iterations (44805 to 40014 points, 149213 to 136068 iterations, in a
second pair of runs with a count of each). It now sits at its 5 ps cap over
its 200 ns, and its CPU time did not change measurably (131 and 134 s in
that pair). Its rounded clock corners reach the receivers' outputs as the
small changes in the table.
