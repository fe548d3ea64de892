# cml_to_cmos: skew from the gain inverter's trip point

With the sampler bank clocked through the clock receivers and interpolator,
the sampler testbench at tt gave a worst spacing of 0.041 UI over 16 mismatch
samples, and individual slicer clock pins moved by up to 20 ps against their
neighbours. A run of one converter and its slicer buffers with 30 mismatch
samples (0.9 Vppd sine at 1 GHz, tt) put the spread of the CML-to-clock-pin
delay at 7.4 ps sigma, and split it by stage: 8.3 ps from the coupled node
crossing to the gain inverter output, 3.1 ps in the clock gate (nand2_1 and
inv_2), 2.0 ps in the pair and 2.0 ps in the slicer buffers.

The coupled node is biased at the trip point of a replica, so every millivolt
of threshold mismatch between a gain inverter and the replica moves the edge
by the inverse of the slope at the coupled node, about 2 mV/ps. The gain
inverters were 2/0.15 and 4/0.15 um and the replica half that size. Halving
the pair's load resistors did not help, because the pair's gain fell with
them and the slope at the coupled node did not rise.

The gain inverters are now 4/0.15 and 8/0.15 um, the replica is a full copy
of one of them, and the clock gate uses nand2_2 and inv_4. The same
single-converter run gave 3.3 ps sigma, a delay of 330 ps instead of 348 ps,
and 676 uA instead of 507 uA a converter. A replica twice the gain inverter's
size gave 3.1 ps for another 110 uA and was not kept. A differential
self-biased receiver in place of the inverters gave 5.0 ps at 457 uA.
