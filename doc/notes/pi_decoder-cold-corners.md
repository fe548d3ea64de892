# Interpolator fails at -40 C

The pi bench in the CI run gave INL of 219 degrees at ss_cold and 221 at
ff_cold, with negative smallest steps, against 3.8 degrees at tt and 2.7 at
ss_hot. Both failing corners are at -40 C, and the decoder was rebuilt at
transistor level with clocked complex gates whose timing was argued on paper
for the slow corner and not simulated cold.

The cause was the decoder's sign latches. Their node z was pulled up through
three 1.26/0.15 um PMOS in series against a 0.42/1 um NMOS keeper and settled
at 0.49 V (ss_cold) and 0.65 V (ff_cold), below the trip point of 0.82 to
0.88 V, so a latch could not be written from 1 to 0 and a pair added with the
wrong sign over 16 to 32 codes.

The decoders are removed. The logic drives each slice's thermometer and sign
lines from its own flops, one line per update, and the slice chooses the sign
in the current domain. The pi bench on the rebuilt slice gave INL of 3.76
degrees at ss_cold and 7.12 at ff_cold, with smallest steps of 4.08 and 2.46
degrees (schematic, one run at each corner).
