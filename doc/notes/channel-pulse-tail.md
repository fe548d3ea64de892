# Channel: ladder tail above the distributed trace

The channel test compared the netlist with the Python model of the same ladder over the first 5 ns, so the ladder's pulse was never checked against that of the trace it stands for. Against the pulse response of the distributed trace with its vias and connector (an FFT of its exact ABCD S21), the ngspice pulse of the ladder was 2.9 % of the peak too high at 6.4 UI after the peak, the tail after 3 UI summed to 63 % more than the trace's, and the 50 % crossing was 21 ps late. At 5 UI the ladder gave 15.4 mV against 10.2 mV.

The ladder had been fitted to log S21 from 30 MHz to 4 GHz, with most of the points above 300 MHz. That fit spent its freedom above 1 GHz, where a 500 ps pulse has little energy, and left the loss at 10 and 30 MHz, which sets the tail, 0.6 and 0.7 dB below the trace's. The fit now minimises the difference between the two pulse responses over 40 UI after the arrival, with the tail after 3 UI weighted three times, and holds the loss to the trace's at 1 GHz and, more loosely, from 1 to 4 GHz. With the same three pairs and three sections this fit still left the tail 1.2 % and the main lobe 4.4 % of the peak off, so a fourth pair was added and the sections cut from three to two. The netlist has 47 reactive elements instead of 45, and it is no slower in a 170 ns run at a 10 ps step (0.41 s against 0.55 s of CPU for the channel alone, one run each).

The pulse test now simulates the committed netlist and compares it with the trace over 20 UI after the arrival, using the limits below. Peak and timing are taken on the pulse response of a 1 V, 500 ps pulse with 60 ps edges, from 50 ohm per side into 50 ohm per side.

| Figure                                  | Limit    | Before   | After    |
|-----------------------------------------|----------|----------|----------|
| Peak, of the trace's 197.1 mV           | 2 %      | -0.47 %  | +0.47 %  |
| 50 % crossing                           | 10 ps    | +20.7 ps | +1.2 ps  |
| Main lobe, any instant, of the peak     | 3 %      | -5.45 %  | -2.00 %  |
| Tail after 3 UI, any instant, of the peak | 0.5 %  | +2.90 %  | -0.22 %  |
| Tail sum after 3 UI                     | 2 %      | +62.9 %  | -0.89 %  |
| Loss at 1 GHz                           | 14.0 to 14.5 dB | 14.22 dB | 14.11 dB |

The trace's dielectric has a loss tangent that is constant with frequency, which is not causal. Its pulse response starts well before the earliest possible arrival at 2.87 ns (0.3 mV at 1.0 ns and 1.9 mV at 2.5 ns), and no circuit can follow it there. The comparison therefore starts at the trace's 50 % crossing. Before it the netlist is up to 3.9 % of the peak below the trace, and at 1 UI before the peak it gives 14.2 mV against 17.2 mV. The same spread limits the main lobe. Fitted against the same trace with a wideband Debye dielectric of the same loss tangent and permittivity at 1 GHz, the ladder's main-lobe error falls to 0.45 % of the peak, so most of the 2.0 % left is the reference's and not the ladder's.
