# Transient step of the lane runs

With `.tran 2p` ngspice held the step at 2 ps, and the front end (channel,
termination, CTLE and slicer loads) took about 50 s for 20 ns at tt. A 10 ps
step moved the slicer-input waveform by at most 4.6 mV against the 2 ps run and
took 18 s; a 5 ps step took longer than either, through rejected time points.
The lane runs use 10 ps. The eye is several hundred millivolts, so the error is
about 1 % of the height.
