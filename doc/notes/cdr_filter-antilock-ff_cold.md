# cdr_filter: no hop at the anti-lock point at ff_cold

The model bench's run at ff_cold gave 121 word clocks of relock against the specification's 64, in the run before CI (model_pre_ff_cold, commit 13bcef8) and in the CI run of commit 8b004f2. The worst case (+300 ppm after 3000 word clocks of idle, far end at 0 UI) woke within a code of the anti-lock point and stayed there through the three acquire gears without a hop.

At ff_cold the edge samples give mismatches only at offsets of -15 to -13 codes from lock (up to 0.82 a word), on one side of the anti-lock point, and none at 16 codes either way or at +13 to +15 (Python sweep of the model at 0 ppm with the block parameters of that run). The eye is wide, so the data samples at the crossings resolve consistently. The loop saw 2 mismatches in 48 acquire updates, in two different windows, and never reached the threshold of 2. The vote limit did not block the hop.

Not fixed in this revision. A revision with a reset threshold of 1, in which only the last update of a window can hop with the net-vote limit applied to the whole window, hopped at word clock 30 in this case and gave 59 (tt), 61 (ss_hot), 64 (ss_cold) and 56 (ff_cold) word clocks in Python replays with the same block parameters, and 0 failures in the logic bench. It has not been through the model bench or CI, and the ss_cold figure, set by a wake 12.8 codes from lock that takes no hop, is still at the limit.
