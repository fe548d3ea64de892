# cal_comparator: settling within the strobe

With an 8 ns strobe the comparator read the replica drop 1.2 mV away from its settled value at tt (0.85 % of the 0.14 V drop), and the search ended one code off at some temperatures. Moving the capacitor bottoms kicks the tap, the top and rext by 10 to 40 mV. The tap recovers through the follower, whose gate (shift_gate) is held only by the 2 uA copy and settled with 14 ns, and rext recovers through its own 1.6 kohm and pin capacitance with 2 to 3 ns, so neither had settled when the latch fired.

A 2 pF MIM capacitor now holds shift_gate, and term_cal keeps strobe high for two clk_ref cycles, so the latch fires 16 ns after the bottoms move. The drop read at the decision is then within 0.02 mV of the drop before the strobe. The larger rext pin capacitance a board adds lengthens the recovery, and 1 pF was assumed in the term bench.
