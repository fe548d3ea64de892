# Model: level held before bit 0

The model's waveform summed the bits held before bit 0 through the stored pulse, which ends 120 UI after its peak. The rest of the tail was lost, so the level held before bit 0 stood short of its settled value by 0.87 mV per unit level at tt (411.00 against 411.87 mV, block parameters of the model bench at tt on this revision) and by 2.06 mV with the nominal parameters. A settled sum had been computed for this and was never used, and a second sum over the bits older than the stored span read the pulse beyond its end and always added zero.

## 1. Cause and fix

The lane's far end holds the first bit's level from its operating point, so at the start of the lane's transient the slicer input is the full settled value of that level. The waveform is now b0 s + Σ (bi - b0) p(t - i UI) over the bits from 0 on, where s is the response to a unit level held for ever, taken from the slicer transfer at DC. The first term is the level held before bit 0, and the sum moves it by the steps that follow. The form is exact while the stored pulse reaches back to bit 0 (the first 120 UI). Later, the bits older than the stored span are taken as holding the first level, so an error of up to s minus the stored pulse's area over one UI remains, the same 0.87 mV at tt.

## 2. Results

With the nominal parameters the waveform now matches a superposition of the whole 262 ns pulse within 0.010 mV over the first 100 UI, against 0.89 mV before. Replayed with the block parameters of the model bench at tt, the eye heights move by no more than 0.01 mV, because the error was nearly a constant offset, and the PRBS7 eye width by at most 0.003 UI (0.717 to 0.714 UI with the ladder of main). Two known-answer tests cover the fix: a first-order low pass whose stored pulse stops at 4 UI with 2 % of a unit step still to come, and the nominal set's first sample, which must equal the DC divider of far end, trace and termination times the CTLE's gain at DC.
