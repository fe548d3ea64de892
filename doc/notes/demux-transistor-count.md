# demux: transistor count and testbench time

The demux level held 1644 transistors, counting each kit cell by its netlist in the PDK, and its testbench took more than 15 minutes of CPU at tt. That is too slow for the lane testbench, which runs 180 ns at four corners.

Most of the count sat in demux_1to4 (358 transistors each). Every split was built as a master-slave pair of kit latches (18 transistors each) in which the slave closed on the edge that opened its master, so the slave's hold time was only the master's delay. A dlygate4sd1_1 was needed in each of the nine links to keep that hold above 150 ps at ff_cold, and four buf_1 cells did the same in the staircase.

demux_1to4 is now nine TSPC flops of 11 transistors and two clock inverters (103 transistors). Each flop samples its input well away from the edge that launches it, so no delay cell is needed. The first level samples the staircase outputs directly on both edges of div2. The divider is clocked by cki itself, because with ck_p its edges came about 120 ps later and left an estimated 140 ps of hold at ss_cold. The staircase is four kit latches without buffers, and clk_div is unchanged. The level now holds 612 transistors. The tt testbench run took 5 minutes of CPU, with demux_errors = 0 and at least 270 ps of setup and hold on every latch and flop.
