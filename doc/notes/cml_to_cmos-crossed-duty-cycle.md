# cml_to_cmos: duty-cycle error at the crossed corners

The sampler bench, run once at each crossed corner without mismatch, gave the duty-cycle errors below at code 8. A positive error is a high time longer than 500 ps. The budget is 2.5 ps for each clock.

| Corner          | D0 converter out (ps) | cki (ps) |
|-----------------|-----------------------|----------|
| ff_hot_low      | 4.3                   | 9.6      |
| ff_hot_rc_high  | 2.1                   | 7.4      |
| ff_cold_rc_high | 6.6                   | 11.4     |
| ss_cold_rc_low  | 11.6                  | 10.6     |
| ss_hot_rc_low   | 2.0                   | 0.8      |

The converter's error at ss_cold_rc_low is the largest met so far. A scratch run of the same bench at the locked ss_cold gave 9.6 ps at the converter and 8.7 ps at cki. The duty cycle at out is set by the PMOS to NMOS ratio of the restoring inverters, and the two devices' drive moves apart with process and temperature, most at the cold corners. ss_cold_rc_low differs from ss_cold in its passives alone, so the extra 2.0 ps come from the kit's resistors and capacitors in the clock path, in the interpolator or in the converter (pair loads and tail, the 26 kohm bias, the MIM coupling). Which of them sets it was not traced.

Not fixed. The error does not enter the data-to-edge spacings, because every slicer fires on the rising edge of its own converter, and the skew stayed at or below 0.0034 UI at every crossing. cki carries the error to the demux, whose latch margins stayed at 260 ps or more. The figures are from the schematic with estimated wire loads, in one run of the `crossed` make target.
