# pi_boundary: measurement windows

With the shorter decoder pipeline the deliberate jump from one boundary to the next (at 18, 36 and 54 ns) reached the slice inside the old windows of 7 to 22 ns after each block start, so max_step_deg read 86.85 degrees while the largest step away from the jumps was 5.3 degrees. The windows now run from 3 to 17 ns after each block start, and at tt the run gave max_step_deg = 228.27 and extra_crossings = 4 because the jumps at 36 and 54 ns reverse a pair that carries 15 units and the pair sign follows about 2.5 ns after the capturing edge, which leaves a wrong-sign period and a runt at the start of blocks 3 and 4 (the boundary steps themselves stay within 5.7 degrees).

The windows are gone with the decoders. The bench now walks the lines one per
update, as the logic's pi_code moves them, through every quadrant boundary
both ways, and compares every cycle with the one before. At tt it gave
max_step_deg = 7.96 and extra_crossings = 0, and at ss_cold 8.06 and 0
(schematic, one run at each corner).
