# cal_comparator: wrong decisions from the latch kick

With one preamplifier stage (gain about 8, 30 kohm loads) the comparator decided wrongly on inputs of 13 to 30 mV at the latch, which is 1 to 2 % of the replica drop. The StrongARM's tail turning on pulled both preamplifier outputs down by 0.37 V, and the side with the larger input lost more, so a difference of 18 mV became -1 mV before regeneration. The outcome also changed with the simulator's time step, because the race was decided within a few tens of picoseconds.

Two more resistively loaded stages now bring the gain from the inputs x_p, x_n to the latch to about 270, and 50 fF on the last stage's outputs takes up the latch's kick. With 0.14 % of the drop (0.2 mV) the latch sees 45 mV at tt. The 50 fF also stopped the kick from lifting those outputs to 2.6 V at the rising edge of clk, which had made the run at tt and 105 C take 315 s of CPU instead of 31 s.
