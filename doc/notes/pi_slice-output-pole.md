# pi_slice: phase bunched mid-quadrant with a short output pole

The first cut of the redesigned slice had 330 ohm loads, about 450 fF on each output (a 150 ps pole), 12/0.15 um pairs and no filter at the pair gates. A scratch run of both slices on the clock receivers at tt, stepping codes 0 to 19, gave steps of 2.8 to 12 degrees in the first quadrant, the largest between codes 5 and 7.

The pairs switch fully on the receivers' 0.6 Vppd, so each pair's current is a square wave, and the output was close to a weighted sum of two settled exponentials 250 ps apart. Such a sum crosses zero on whichever edge carries more weight, so the crossing jumps across the middle of the quadrant. A numerical model of square currents into one pole gave the same shape: 15 degrees of error at a 100 ps pole, 8 at 200 ps and 4 at 400 ps.

The output pole was raised to about 300 ps, so that the outputs integrate the steered currents and cross on a ramp whose position moves evenly with the weights. The same scratch run then gave steps of 3.9 to 7.1 degrees. The crossing slope in this regime is the tail current over the output capacitance, which set the later choice of loads and capacitors (see the note on the load drop).
