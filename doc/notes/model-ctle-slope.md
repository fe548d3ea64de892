# Model: slope of the CTLE's DC sweep at zero

The compression curve is normalised by the DC sweep's slope at zero input. That slope was taken between the point below zero and the second point above it when zero was a point of the sweep, a span from -h to +2h. A square-law part b u² of the sweep then added b h to the slope, so a sweep of slope 2 with b = 5 on a 10 mV grid read 2.05.

The slope is now a centred difference over equal spans either side of zero, each as long as the nearer of the closest sweep points below and above zero, with the output interpolated at both ends. A sweep point within a thousandth of a step of zero is not taken as an end, because the simulator's sweep lands beside zero rather than on it (8.9e-16 V in the CTLE deck of the model bench at tt on this revision), and such a point would shrink the span to nothing.

The sweep point beside zero also made the old form one-sided the other way, from -2h to +h. On the block parameters of the model bench runs at each corner (this revision, runs model-tt, model-ss_hot, model-ss_cold and model-ff_cold), the slope is listed below for both forms.

| Corner | Old form | Centred | Old over centred |
|---|---|---|---|
| tt | 0.89259 | 0.89259 | 0.000 % |
| ss_hot | 1.12211 | 1.12194 | +0.015 % |
| ss_cold | 1.02604 | 1.02598 | +0.005 % |
| ff_cold | 0.85519 | 0.85431 | +0.103 % |

With both model repairs together and the refitted channel ladder, the eyes at ff_cold move from 541.7 to 542.3 mV (peak distortion) and from 622.2 to 622.8 mV (PRBS7), and at the other corners by at most 0.12 mV. A known-answer test on a sweep of slope 2 with b = 5 requires the slope within 1e-9 on three grids, with and without a point at zero.
