# pi_decoder: transistor-level simulation time

A first 20 ns transient of phase_interp took about ten minutes. The two decoders hold 2236 of the 2558 transistors and set the cost, while the two slices alone run at about 0.5 s of CPU per simulated ns.

The pi testbench steps the code once per register clock (2 ns), which is the shortest hold that still leaves a settled crossing for every code. Under signoff sim it was stopped by the 30 minute limit at tt. The same deck run directly in ngspice took about 44 minutes of CPU on the shared machine, and the pi_boundary deck was stopped the same way. A shortened pi_boundary deck (76.5 ns after a 4 ns probe) took about 31 minutes of CPU when run directly. Both bench entries need a longer limit (minutes = 60). A lane run that includes both decoders will pay the same cost for each simulated ns.
