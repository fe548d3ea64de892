# cal_comparator: latch charge on the floating inputs

The first comparator put the StrongARM pair straight on the floating capacitor nodes x_p and x_n. When the latch precharged at the rising edge of clk, the channel of each pair device rose with its source and lifted both inputs by about 0.2 V, through the 0.14 pF of gate against 0.8 pF of capacitors. The charge went into rep_p, rep_n and ext through the capacitors, moved the tap and the top by 50 mV, and depended on the previous decision, so it acted as memory.

A static resistively loaded pair (stage 1) now sits between x_p, x_n and the latch. Its gate charge does not change with the clock, and the inputs move only by the comparison itself.
