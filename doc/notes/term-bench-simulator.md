# term: simulator settings for the calibration transient

With d_cosim and the bridges in the deck, ngspice cut trtol to 1 for the whole circuit. The run took three times the CPU and stopped with a time step too small at the pad ESD diodes, whose 0.05 ohm metal resistor makes a femtosecond node pair. `set xtrtol=7` keeps the usual trtol.

A PULSE clk_ref put four breakpoints into every clock period. At each, the step was cut to about 1 fs against the pad network, which took 17 times the CPU at tt and 27 C (349 s), and with KLU the run stopped with a time step too small at tt and -40 C and at ss_cold and 27 C. clk_ref now has smooth 0.3 ns edges from a behavioural source, and the deck solves with Sparse 1.3 in place of KLU. At ss_cold and 105 C the plain first iteration of the operating point overflowed an expression in a resistor model and printed an error before gmin stepping recovered it, so the deck goes straight to gmin stepping (noopiter). The bench now takes 1.9 minutes at tt and 2.6 minutes at ss_cold, three runs each, two at a time.

A second analysis after the transient, to measure the legs with DC sweeps, found no ports on the co-simulator: d_cosim loads Icarus once per run. The legs are therefore measured in the same transient, on 40 ns plateaus after the search.
