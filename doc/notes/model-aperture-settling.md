# Model: aperture sweep on the extracted bank at ss_hot

With the sampler bank simulated from its extracted layout, the lane bench at
ss_hot (`signoff sim signoff/lane.toml lane --corner ss_hot`, commit
1e8dbcc of the bank's layout) stopped in the model's block runs with "slicer
e0: the aperture steps do not run early to late". tt, ss_cold and ff_cold
ran through, with apertures of 59 to 65 ps (tt), 83 to 87 ps (ss_cold) and
45 to 49 ps (ff_cold), against 20 to 43 ps on the schematic.

The aperture sweep placed its data steps on a fixed schedule from 10 ns,
3 ps later each cycle, and read each step against the clock-pin crossing of
its own cycle. The converters' coupled inputs settle with a time constant
of about three clock cycles after the clocks start. At ss_hot the slicer
clock pins still drifted 4.7 ps a cycle at 10 ns on the extracted bank
(3.0 ps on the schematic, read from the aperture waveforms of both runs),
so a step's offset from its own clock edge did not grow from one cycle to
the next. The sweep also ended at 93 ps, only 6 ps past the extracted
aperture at ss_cold.

The phase table and the aperture sweep now start at 20 ns, where the drift
at ss_hot, the slowest of the four corners to settle in these runs, is
under 0.2 ps a cycle, and the sweep has 48 steps, to 141 ps.
