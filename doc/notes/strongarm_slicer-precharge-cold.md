# strongarm_slicer: decision memory at ss_cold

The slicer testbench at three common modes read an offset of -15.8 mV at
ss_cold and 1.45 V with no mismatch, against 0.5 mV at tt. The bench always
reaches a test decision from a low one. Approached from a high decision
instead, the same corner read +16.4 mV, so the slicer carried about 16 mV of
memory of its last decision at 1.45 V, and 3 to 5 mV at 1.10 and 1.20 V.

At the start of an evaluation that followed a low decision, sn sat 30 mV
above rn and the pair drains 3 mV apart: the 1/0.15 um precharge devices
did not return the internal nodes to equal levels within the 500 ps low
phase at -40 C and 1.71 V. Precharge devices of 2/0.15 um brought the
memory to 0.8 mV or less at every common mode at ss_cold, and the nominal
offset to within the 0.3 mV search step at the other corners, for about
4 fF more clock load.

The first version of the bench read each decision 550 ps after its clock
edge. At ss_cold a low decision near the threshold had not yet reached out_p
by then, which shifted the two directions by different amounts. The bench
now reads each decision 200 ps before the next evaluation.
