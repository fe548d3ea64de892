# Lane: trapezoidal ringing in the channel

With KLU, trapezoidal integration and a 10 ps step, the first whole-lane run
at tt compared 296 PRBS7 bits with no error but took 7.5 CPU seconds a bit,
twice the budget. ngspice's `rusage` on 20 ns of the lane showed 3818 time
points, 381 of them rejected, and 13.6 Newton iterations a point over 9243
equations, so the model evaluation of every transistor in the lane was
repeated far more often than the switching needs.

The front end alone (channel, termination, CTLE and four slicer loads, 12 ns)
showed the same: 50749 iterations and 437 rejected points with the channel,
5588 iterations with the channel replaced by a 1 ohm resistor, and 2 iterations
a point for the channel alone into 50 ohm. Gear integration gave 5099. The
cause is trapezoidal integration, which does not damp the undamped LC sections
of the via and connector models (0.3 nH and 1.2 nH against 0.4 pF, about 12
GHz). Their numerical ringing drives the truncation-error control and the
pad's nonlinear devices, and every transistor of the lane pays for it.

The decks keep trapezoidal integration with ngspice's `xmu = 0.48`, which
damps it slightly. The front end then took 5757 iterations. Against a
reference run of the lane (gear, 2 ps step, 20 ns at tt) the results were as
follows, each one run of 20 ns of the lane at tt on the schematic, CPU times
taken with other simulations sharing the machine.

| Setting (KLU, 10 ps step) | CPU for 20 ns | Iterations | Slicer input error | Clock edge error |
|---------------------------|---------------|------------|--------------------|------------------|
| trap                      | 708 s         | 53276      | 1.8 mV             | 0.8 ps           |
| trap, xmu = 0.48          | 222 s         | 17362      | 2.9 mV             | 0.5 ps           |
| trap, xmu = 0.45          | 304 s         | 22376      | 5.3 mV             | 1.5 ps           |
| gear                      | 278 s         | 18182      | 4.0 mV             | 2.5 ps           |

Errors are the largest differences over 4 to 20 ns, at the slicer input
(1.50 V peak to peak differential) and at the rising edges of the four slicer
clock pins.
