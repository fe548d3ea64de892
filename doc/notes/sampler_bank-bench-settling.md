# sampler_bank: settling and cost of the sampler testbench

Behind the clock receivers and the interpolator, the slicer clock pins take
12 to 17 ns from the start of a run to settle within 0.2 ps a cycle (tt and
ss_cold), and 8 to 12 ns after a change of code. The start leaves the
interpolator's output with a few millivolts of mean for two cycles, and the
converters' coupling (26 kohm and 55 fF, 2 to 3 ns) takes the rest of the
time to recover. A softer start of the bench clocks did not shorten it. A
fixed schedule of eleven bisection passes after the settling, as in the
first version of the testbench, would have cost about 45 ns of simulation.

The testbench therefore searches the time from each slicer's clock-pin
crossing to its sampling instant, which does not move while the clock paths
settle, and runs that search in the same cycles as the settling. The run
stops twice a cycle, places the next data steps from the decisions just
read, and goes on until the spacings move less than 0.2 ps in one cycle.
Both codes fit in one run of about 30 ns. The first version read the E0 and
E1 decisions 400 ps after their clock edges; at ss_cold that was too early
near the threshold and the apertures came out 7 ps apart with no mismatch.
Reads now come 650 ps or more after the edge.
