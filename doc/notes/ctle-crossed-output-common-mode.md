# ctle: output common mode below the slicer range at ff_hot_rc_high

The ctle bench at ff_hot_rc_high (ff, 1.71 V, 105 C, resistors and capacitors high) gave an output common mode of 1.093 V averaged over ten clock cycles, with a least value of 1.081 V under slicer kickback, and 1.075 V between the stages. The slicer input range held by the design is 1.10 to 1.45 V at every corner, so the average misses it by 7 mV and the kickback trough by 19 mV. No row of the specification reads this figure, and the bench passed. The other crossed corners gave 1.228 V (ff_hot_low), 1.293 V (ff_cold_rc_high), 1.278 V (ss_cold_rc_low) and 1.237 V (ss_hot_rc_low).

The cause is the one recorded for the locked corners in "ctle_stage: output common mode at the corners". Each tail is a copy of ibias, which bias_gen delivers at 19.85 uA at this corner whatever the process (clocking bench, same corner). The drop across the res_high_po loads therefore follows the resistor corner and the body's temperature coefficient alone. At 1.71 V and 105 C it is 0.617 V with the passives high, against 0.482 V with them low (ff_hot_low), a ratio of 1.28.

A scratch operating point of the two stages with both inputs at 1.2 V, at three corners, gave the figures below.

| Corner         | Output (V) | Between stages (V) | Supply (mA) | Stage 2 tail Vds (V) | Stage 2 tail Vdsat (V) |
|----------------|------------|--------------------|-------------|----------------------|------------------------|
| ff_hot_rc_high | 1.092      | 1.074              | 5.95        | 0.269                | 0.157                  |
| ss_hot         | 1.113      | 1.089              | 5.81        | 0.210                | 0.161                  |
| ff_hot_low     | 1.228      | 1.230              | 6.07        | 0.405                | 0.157                  |

The ff devices carry 2.4 % more tail current than ss at the same supply, temperature and passives, which puts this crossing 21 mV below the locked ss_hot. The tails stay in saturation, so the stages still work. The DC transfer at this corner expands slightly (dc_compression_db = -0.52 dB, against +0.28 to +0.50 dB at the other crossings), and the 1 dB linear range is not reduced (351 mV in, 1013 mV out).

A scratch run of the slicer bench with its common modes moved to 1.00, 1.05 and 1.08 V decided correctly at ff_hot_rc_high and at ss_hot, with an offset of 0.16 mV at each (search resolution 0.31 mV, no mismatch). The offset row's mismatch run was not repeated at these common modes.

Two fixes were open. The tail can take part of its current from a res_high_po from vdd into the bias diode, as the clock receiver does, so that the drop is set by a resistor ratio and follows neither the resistor corner nor the supply. The other way is to extend the slicer range down to 1.05 V once the slicer bench holds the offset row there with mismatch, and this was done: the CTLE is unchanged, and the slicer bench now reads the offset at 1.05 V too (note "strongarm_slicer: input common mode range at the crossed corners"). Shortening the loads alone would push ff_cold above 1.45 V. The bench figures are from the schematic with estimated wire loads and no mismatch, in one run of the `crossed` make target.
