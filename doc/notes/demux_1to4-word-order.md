# demux_1to4: words out of order

The first demux level run at tt found no word alignment and 157 bit errors in 20 words. The second level released the pair captured at the falling edge of div4 one rising edge later than the pair captured at that rising edge, so q2 and q3 carried bits from before q0 and q1. The outputs were swapped so that the three-latch path (captured at the falling edge, the earlier pair) drives q0 and q1 and the two-latch path drives q2 and q3. The next run checked 20 words with no errors.
