# Whole-lane transient over the CI budget

In the CI run of the first lane on a clean clone, the lane bench did not
finish within its 100-minute limit at any corner. Its 180 ns whole-lane step
had used over 70 CPU-minutes at each corner with the four corners running
together. ngspice used its default Sparse 1.3 solver and gear integration,
and the two interpolator decoders took about a third of the time.

The decks now set `klu method=trap xmu=0.48` with a 10 ps step (the note
lane-trapezoidal-ringing gives the settings compared), and the decoders are
removed. In the CI run on a clean clone, the lane bench at tt, ss_hot,
ss_cold and ff_cold, the four corners running together with the other
benches on the eight cores, took about 57 minutes on the schematic. Its
whole-lane step printed 7.21 (tt), 7.93 (ss_hot), 7.10 (ss_cold) and 6.94
(ff_cold) CPU seconds a bit over about 9100 equations, against the plan's
budget of 3.9 s a bit. Newton iterations at every time point, over every
transistor of the lane, still dominate. The bench's limit is 90 minutes,
and the cost stays an open item (lane_cost) until the lane runs faster.
