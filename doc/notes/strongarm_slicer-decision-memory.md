# strongarm_slicer: offset that followed the last decision

The first cut showed a systematic offset of 22.6 mV in the slicer testbench at tt with no mismatch, always against the ramp. The ramp rises from a run of zero decisions, so a slicer that prefers its last decision reads as offset.

Two causes were found. The decision nodes drove pin A of the NAND latch, whose gate load changes with the state of the other input, and moving them to pin B (the bottom device of the stack) cut the offset to 2.6 mV. When the input pair was then enlarged to 8/0.25 um for matching, the 0.5 um precharge devices no longer reset the pair drains within the low phase, and the mismatch run centred near -40 mV. Precharge devices of 1 um brought the nominal figure to 0.6 mV, which is the 1 mV step of the ramp.
