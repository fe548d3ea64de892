# Interpolator fails at -40 C

The pi bench in the CI run gave INL of 219 degrees at ss_cold and 221 at
ff_cold, with negative smallest steps, against 3.8 degrees at tt and 2.7 at
ss_hot. Both failing corners are at -40 C, and the decoder was rebuilt at
transistor level with clocked complex gates whose timing was argued on paper
for the slow corner and not simulated cold. The cause has not been traced in
the waveforms yet; the rows pi_inl and pi_monotonic stand open.
