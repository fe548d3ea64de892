# Channel: scaled RLGC ladder mismatched

The first ladder kept the trace's per-metre R and G and scaled its L and C down so that a T line could carry the bulk of the delay. With 3 to 8 sections it missed the distributed trace by more than 2 dB somewhere between 10 MHz and 4 GHz in every case tried, by tens of dB once a tenth of the delay stayed in the ladder, and its return loss fell as low as 1 dB.

The cause is that the small L and C no longer dominate the series R (about 130 ohm per side at 1 GHz) or the shunt G, so the ladder's impedance leaves 50 ohm and the sections behave as an RC line. The loss is now split equally between series R||L pairs and their shunt R-C duals (R / L = G / C), which keeps the image impedance at the odd-mode value while the attenuation is unchanged. Three sections with three pairs, fitted to the trace's S21 with the delay removed, track the trace within 1.1 dB and 8 degrees from 10 MHz to 4 GHz.
