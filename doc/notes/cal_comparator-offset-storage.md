# cal_comparator: preamplifier offset

With the capacitor network alone, the static pair of stage 1 (16/1 um) set the offset. A bisection of the trip resistance in two mismatch samples at tt read offsets of -2.7 % and -6 % or more of the replica drop, against the 1.5 % budget.

The output of stage 1 now reaches stage 2 through C11 and C12 (0.4 pF each), whose far side is held at vdd with the inputs during sampling, so the capacitors store the output offset of stage 1 and only the change of stage 1 passes on. The offset of stage 2 (16/1 um) is divided by the gain of stage 1. Sixteen mismatch samples at tt then gave offsets from -0.5 % to +0.6 % of the drop.
