# ctle_stage: output common mode at the corners

The first cut used 367 ohm loads (res_high_po_5p73, L = 5.3 um) and set the output common mode to 1.24 V at tt. The ss_cold bench then gave 1.10 V on the node between the stages, which is the lowest value the lane accepts.

The cause is the fixed tail current into poly loads. At ss_cold the loads rise by about 10% while vdd falls to 1.71 V, so the drop grows as the supply shrinks.

The loads were shortened to L = 5.0 um (350 ohm). The stage now sits at 1.26 V at tt, and the ss_cold bench gives 1.13 V between the stages and 1.14 V at the output.

At ff_cold the same arithmetic gives about 1.43 V, above the 1.3 V limit. This figure is on paper only, because ff_cold was not simulated. No load length satisfies both slow and fast corners, because the supply alone moves the output by 0.18 V. Holding 1.1 to 1.3 V at every corner needs a tail current that tracks the load resistor and the supply, such as a replica load setting the tail or a common-mode loop. Neither is in the first cut.
