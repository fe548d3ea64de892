# ctle: linear range into the slicers

The two stages are degenerated heavily at low frequency and lightly near the peak, so the CTLE compresses first at its peaking frequency, where the output swing reaches the limit set by the tail currents and the loads. The ctle bench therefore drives a 1 GHz sine of rising amplitude through 50 ohm per side and reads the fundamental at the pair gates and at the output by correlation over four cycles. The 1 dB point is interpolated between the two amplitudes around it, with the gain at 50 mV as the reference. The CTLE is biased from bias_gen and loaded by four clocked strongarm_slicer instances with 30 fF of route per side.

The 1 dB points of the schematic are given below as peak differential amplitudes, with the large-signal loss of the DC transfer at 0.8 V differential input beside them (a negative loss is expansion).

| Corner  | Input at 1 dB (mV) | Output at 1 dB (mV) | DC loss at 0.8 V (dB) |
|---------|--------------------|---------------------|-----------------------|
| tt      | 284                | 999                 | 0.06                  |
| ss_hot  | 238                | 978                 | 0.21                  |
| ss_cold | 251                | 1054                | -0.61                 |
| ff_cold | 260                | 861                 | 0.67                  |

The lane swings the slicer input to about 0.76 V differential, which is below the 1 dB output at every corner. At ff_cold, the least linear corner, a 0.70 V output fundamental is compressed by 0.5 dB. Long runs settle at the low-frequency gain (about -1 dB at tt), and the DC transfer loses less than 0.7 dB up to 0.8 V of input, so the flat tops of long runs in the lane are not clipping.
