# demux bench: clock placement lost on a missed crossing

The demux testbench places its CML clock from a first 10 ns run, in which
the rising crossings fall on whole nanoseconds. The first version read the
crossing with `td=9n`, and at tt the crossing lay 2 ps after that point.
ngspice reported the measure out of interval, because it did not take the
crossing at 9.002 ns and the next one lay at the end of the run. Every value
derived from it was then void, the two alter commands failed, and the main
run went on with the clock at its first placement and reset at 6.2 ns. The
measure now starts at 8.5 ns, half a period before the crossing it reads.
The main run's own crossing is read after the start of its window, where a
missed crossing only moves the reading to the next period.
