# Whole-lane transient over the CI budget

In the CI run on a clean clone, the lane bench did not finish within its
100-minute limit at any corner. Its trim, front-end and phase-table steps had
finished, and the 180 ns whole-lane step had used over 70 CPU-minutes at each
corner with the four corners running together. The first cut of the
interpolator decoders and the demux used kit flip-flops and latches (about 2200
and 1500 transistors), and both were rebuilt at transistor level with 664 and
612, but the lane still holds about 2500 transistors switching at 1 GHz. The
lane rows stand open, and the bench limit is 60 minutes so that CI stays
within its budget, until the lane runs faster.
