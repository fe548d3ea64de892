# Model: phase table step time

The phase table deck holds each interpolator code for 2.5 ns and takes the
median phase of the rising clock-pin edges in the second half of that time.
A shorter hold of 2.25 ns, read from the first edge more than 1.25 ns after the
code step, was tried to save 4 ns of the 50 ns run. At tt the phases at the 16
simulated codes then moved by up to 6.6 ps against run model-tt of commit
0712dd4 (schematic, `signoff sim signoff/lane.toml model --corner tt`). The D and E slicers of one slice moved
together and D0 and D1 moved by opposite amounts, as in a change of the
interpolator output's duty cycle.

The bench clocks were not the cause. The same 2.25 ns deck run for 20 ns with
PULSE and with B-source clocks gave rising edges within 0.41 ps of each other
at every pin, across the code steps.

The phase at a code depends on the hold itself. D0 at code 8 read 784.6 ps
0.78 ns after the step and 778.5 ps 1.78 ns after it with the 2.5 ns hold, and
785.0 ps 1.29 ns after the step with the 2.25 ns hold. D1 at code 20 read
462.5 ps 1.96 ns after the step with the 2.5 ns hold, and 469.8 and 468.9 ps
1.22 and 2.22 ns after the step with the 2.25 ns hold. A difference of about
6 ps therefore remains more than 2 ns after a step, and it follows where in
the clock cycle the step falls (every half cycle with the 2.5 ns hold, every
quarter cycle with 2.25 ns).

The hold stays at 2.5 ns, so the model's table is the one it was fitted
with. The cause of the dependence was not found. Until it is, the table can
be in error by a few picoseconds (about 0.01 UI) at some codes.
