# clk_receiver: instance multiplier ignored on res_high_po

The first termination used one res_high_po_5p73 instance per half with m=4, meant as four 200 ohm segments in parallel. In the clocking bench at tt the receiver pins saw 1288 mVppd in place of 800 mVppd, which is about 410 ohm differential. The model set that signoff loads wraps each res_high_po width in a subcircuit that takes mult only as a mismatch parameter, and the instance multiplier m is not applied to it, so a single 205 ohm segment was simulated. The kit's sky130.lib.spice does honour m, which is why a scratch run had shown 100 ohm.

Each half is now four separate instances. MOS instances with m (the tail, m=8) are multiplied correctly in the same runs.
