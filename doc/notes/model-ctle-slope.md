# Model: slope of the CTLE's DC sweep at zero

The compression curve is normalised by the DC sweep's slope at zero input. That slope was taken between the point below zero and the second point above it when zero was a point of the sweep, a span from -h to +2h. A square-law part b u² of the sweep then added b h to the slope, so a sweep of slope 2 with b = 5 on a 10 mV grid read 2.05.

The slope is now a centred difference over equal spans either side of zero, each as long as the nearer of the closest sweep points below and above zero, with the output interpolated at both ends. A sweep point within a thousandth of a step of zero is not taken as an end, because the simulator's sweep lands beside zero rather than on it (8.9e-16 V in the CTLE deck of the model bench at tt on this revision), and such a point would shrink the span to nothing.

At tt the CTLE's sweep is so nearly odd about zero that both forms give 0.89259, and 0.8 V of linear slicer input compresses to 769.44 mV either way. A known-answer test on a sweep of slope 2 with b = 5 requires the slope within 1e-9 on three grids, with and without a point at zero.
