# demux_1to4: master-slave hold at ff_cold

Every latch that feeds a latch of the opposite phase opens on the edge that closes the next one, so the hold time of the second latch is the gate-to-output delay of the first. The tt waveforms showed 186 to 204 ps in the demux and 190 ps at the demux input latches behind the D0 and E0 staircase latches. Scaled by the kit's ff to tt delay ratio of about 0.65, that is about 125 ps, below the 150 ps rule. A dlygate4sd1_1 was placed in each of the nine master-slave links inside demux_1to4, where setup exceeds 1 ns, and a buf_1 after each staircase latch that feeds a demux input latch, where setup at ss_cold leaves less room. The final tt run shows 322 to 340 ps in the demux and 237 to 245 ps at the demux input latches.
