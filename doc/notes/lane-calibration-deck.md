# lane: calibration run at the lane's corner

The lane's calibration run first drove the pads through 50 ohm line sources, as the term bench does. With KLU and a clk_ref of PULSE edges, runs of that kind stopped with a time step too small at the pad ESD diodes at -40 C while the trim switched, so the lane's own deck held both pads at 1.2 V with stiff sources. That deck finished at all four corners in the CI run of commit a15bc56 (codes 14, 25, 22 and 4).

The cause was in the simulator settings and the clock edges (see the note on the term bench's simulator settings). With a smooth clk_ref, Sparse 1.3 and trtol kept at its usual value, the term bench's deck runs at every corner, and the lane now runs that deck itself at its corner, so the lane and the term bench calibrate in the same circuit.
