# pi_decoder: transistor count and simulation time

The first decoder was built from 30 kit flip-flops and 43 kit gates, about 1150 transistors. The two decoders made up about 2200 of the 2550 transistors of phase_interp, and a 20 ns transient of phase_interp took about ten minutes. The lane has to run 180 ns at four corners, so the decoder had to shrink by a factor of three or more.

The cause was the kit cells. A dfxtp_1 holds a static master and slave with its own clock inverters (24 transistors), and the thermometer was built from two-input gates and a mux per output with a second register bank behind it.

The decoder was redrawn at transistor level with 332 transistors. The code register is six clocked-inverter flops. Each thermometer output is one five-literal complex gate with a clock device at each side of its output node, so it is open only while ck is low and doubles as the output register. The two sign latches are static and load only while the held thermometer gives their pair zero weight, or two units or more. The ports and the meaning of every output are unchanged. The pipeline is shorter (about 0.9 ns from the capturing edge in place of 4 to 6 ns), so the pi and pi_boundary benches now take the capture edge from the decoder clock itself in place of the divided clock, and pi takes the crossing from 1.5 ns after that edge.

The figures at tt are listed below. The older figures are those recorded in the note on decoder simulation time.

| Figure | Before | After |
|---|---|---|
| Transistors per decoder | about 1150 | 332 |
| 20 ns transient of phase_interp | about 10 min | 1 min 32 s |
| pi bench | about 35 min | 12 min |

A standalone transient of one decoder at tt stepped the code through all 64 codes upward and back down, which covers every one-step change and every quadrant boundary in both directions. Every output took its expected value, changed at most once per step and stayed within 44 mV of its rail when it was not meant to change, and each sign changed only while the held thermometer gave its pair zero weight. That run used the first sizing (pull-ups 1.26 um, output NMOS 0.42 um, clock inverters 4/2) and holding the signs only at zero weight, which left a sign wrong from power-up until its pair first reached zero weight. The hold rule and the sizes were changed after it.

The pi_boundary bench gave extra_crossings = 0 and max_step_deg = 86.9 at tt. The large step is the deliberate jump from one boundary to the next at 18, 36 and 54 ns. With the old latency of 4 to 6 ns that jump reached the slice after the end of each 15 ns window, and it now arrives about 1 ns after the jump, inside the window. Away from those jumps the largest step between successive periods in the same run is 5.3 degrees. The windows must move about 3 ns earlier and end before the next jump (for example 3 to 17 ns after the start of each 18 ns block) before max_step_deg reflects the boundary steps again. That change has not been made or run.
