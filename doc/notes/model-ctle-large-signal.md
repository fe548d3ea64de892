# Model: CTLE delay and gain under large signal

With the phase table on the clock-net wire estimates, the two-run lane at
ss_cold (commit 4088436, schematic) locked at code_i 54 and gave an eye of
684.7 mV against 834.0 mV for the model at the same instants, a model
agreement of 21.8 % against the 20 % row, and an rms difference of the
samples of 116.5 mV. Read from the same run's waveforms, the model's
slicer-input crossings came 10.2 ps (tt), 12.2 ps (ss_cold) and 13.9 ps
(ss_hot) before the transistors', and its amplitude was 9.6, 18 and 14 %
high.

The model took the CTLE from an AC run and a DC sweep, both with unclocked
slicers as load. In the lane the CTLE swings about 0.8 V differential into
four clocked StrongARM slicers, whose kickback and input capacitance change
with their state, and its stages slew. Neither an AC run nor a memoryless
DC curve holds that delay or that loss of gain. Because the loop locks on
the model, the early model put the transistors' samplers early too, on the
rising side of their eye, where a few picoseconds cost tens of millivolts.

The model's blocks now include a transient of the CTLE at the corner with
four slicers clocked at 1 GHz in quadrature, its core nodes driven with the
model's own linear core waveform for 100 PRBS7 bits from rest. The model's
prediction for the same bits (linear transfer, then DC compression) is
fitted to the transient output from bit 20 on by a delay and a gain, and
the model's slicer-input pulse carries that delay and its compression curve
that gain. At ss_cold (run model-ss_cold on branch ctlefit, schematic) the
fit gave 13.26 ps and 0.884, the rms difference of the transient and the
model fell from 87.0 to 27.0 mV, the lock code moved from 55 to 56, and the
run cost 26.6 CPU seconds more.

A first version held the fitted gain between 0.5 and 1.5 as a check of the
fit. Under the planted fault that draws the CTLE's degeneration resistor ten
times too long, the fit gave 0.419 at tt in the CI run of commit faf70e4,
the check stopped the model bench, and a stopped bench catches no fault. The
parameters now refuse only a gain that is not positive and a delay of 100 ps
or more, which no fit within the 60 ps search can give.
