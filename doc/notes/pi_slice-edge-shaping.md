# pi_slice: phase bunched at the quadrant ends

The first sizing had 100 fF on each output, no filter at the pair inputs and 600 ohm loads. A static sweep of one quadrant at tt gave steps from 1.7 to 23 degrees and a 1.2 Vppd output. The bench clocks have 100 ps edges, so the pairs switched fully and the output was a weighted sum of two square waves 250 ps apart. Such a sum crosses zero on whichever edge carries the larger weight, which bunches the phase near 0 and 90 degrees.

A 0.9 kohm and 100 fF filter was added at each pair input, and the output pole was raised to about 130 ps. With two poles the I and Q currents are close to sinusoidal and the same sweep gave steps of 4.4 to 6.9 degrees at 0.49 to 0.75 Vppd.

The redesigned slice has no filter at the pair gates. Its outputs integrate the steered currents on a pole near 300 ps, which spreads the crossings evenly without cutting the swing at the gates (see the note on the output pole).
