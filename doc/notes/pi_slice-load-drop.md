# pi_slice: output common mode and slope bound by the load drop

With plain poly loads and a tail of ibias plus a share from RB, scratch runs of both slices on the clock receivers (17 codes, 20 fF loads) gave the output common mode and least slope below.

| Corner  | Common mode (V) | Least slope (mV/ps) |
|---------|-----------------|---------------------|
| tt      | 1.36            | 2.01                |
| ss_hot  | 1.26 to 1.29    | 1.74                |
| ss_cold | 1.30 to 1.32    | 1.72                |
| ff_cold | 1.45 to 1.46    | 2.08                |

The drop across the loads stayed near 0.44 V at every corner, because the tail current rose as fast as the load resistance fell. The supply's 90 mV either way then went straight into the common mode, which left 45 mV below the converters' 1.5 V at ff_cold and 60 mV above their 1.2 V at ss_hot. The same drop also bounds the swing, because a larger drop at tt would have pushed ss_hot below 1.2 V, and so the least slope stayed near 1.7 mV/ps at the slow corners against the 1.5 mV/ps limit.

Two PMOS current sources now feed the outputs with a copy of ibias alone (eight copies of 40 uA each), and the units carry ibias plus a larger share from RB. The loads carry the difference. That difference rises with vdd, because the RB share does, and the bleed, which does not scale with the resistor corner, takes away more of the drop at high resistance. The loads could then grow from about 640 ohm to 1.28 kohm and the output MIM shrink from 14 to 9.75 um, so the slope rose while the pole stayed near 300 ps. The same scratch runs gave 1.31 to 1.40 V and a least slope of 2.5 to 3.0 mV/ps over the four corners. The pi bench figures of the finished slice are in the phase_interp datasheet.
