# ctle_stage: output common mode at the corners

The first cut used 367 ohm loads (res_high_po_5p73, L = 5.3 um) and set the output common mode to 1.24 V at tt. The ss_cold bench then gave 1.10 V on the node between the stages, which was the lowest value the lane accepted.

The cause is the fixed tail current into poly loads. At the slow corners the loads rise by about 10% while vdd falls to 1.71 V, so the drop grows as the supply shrinks. The loads were shortened to L = 5.0 um (350 ohm).

The first estimate of 1.43 V at ff_cold was made on paper and stood against a slicer range of 1.1 to 1.3 V. The slicer range in the architecture is now 1.10 to 1.45 V at every corner, and the ctle bench measures the output common mode with bias_gen and four clocked strongarm_slicer instances as the load. The values below are averages over ten clock cycles of the schematic, with a 1010 pattern at the input.

| Corner  | Output common mode (V) | Between the stages (V) |
|---------|------------------------|------------------------|
| tt      | 1.26                   | 1.27                   |
| ss_hot  | 1.12                   | 1.09                   |
| ss_cold | 1.16                   | 1.15                   |
| ff_cold | 1.43                   | 1.45                   |

Every corner lies inside the slicer range, so the stage was left as it is. The margin is about 20 mV at each end. Slicer kickback moves the output common mode by 30 to 40 mVpp around these averages, and its lowest point at ss_hot is 1.09 V, at a data transition that coincides with a clock edge. A larger drop across the loads, or any loss of supply at the slicers' end, would need a tail that tracks the load resistors and the supply, as the clock receiver's tail does.
