# demux: D0 hold lost to the clock buffer

In the first level the D0 latch that is transparent while cki is low took its input straight from the D0 latch that is transparent while cki is high. Its enable ck_p comes through two clock inverters and closes about 130 ps after cki, while D0 changes only the slicer delay after cki, so the tt waveforms showed D0 changing 122 ps after the closing edge. A dlygate4sd1_1 between the two latches gave 265 ps of hold at tt but was estimated to leave too little setup further down the D0 path at ss_cold, so it was replaced by a buf_1. The final tt run shows 210 ps of hold at that latch.
