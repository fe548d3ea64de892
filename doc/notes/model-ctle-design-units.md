# Model: units of the design CTLE

The model's nominal parameters build the CTLE from the stage's design zero,
pole and load pole. The first version divided s = j2πf by the corner
frequencies in hertz, which put every corner 2π too low. The pulse response
then had a negative tail of about 80 mV from the 3rd to the 10th UI, the
peak-distortion eye was closed at every phase and the loop model made 762
errors in 2000 words at 0 ppm. Against the measured CTLE of the ctle bench at
tt (-1.0 dB at DC, 12.1 dB at 1 GHz, peak at 1.07 GHz) the transfer is now
written with jf / f for each corner, and the nominal pulse's cursors come
within 0.013 V of those built from the measured CTLE and input impedance.
