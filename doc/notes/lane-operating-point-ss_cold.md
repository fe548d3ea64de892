# lane: operating point at ss_cold

After the channel was refitted, the first two-run lane at ss_cold stopped at
its start: dynamic gmin stepping, true gmin stepping and source stepping all
failed, an expression of a resistor model overflowed (7.2e187 squared), and
the transient's own operating point then stopped with a time step too small
at the pad's ESD diode (run lane-ss_cold, merge 4ac846c, schematic). The same
deck with the channel netlist of commit 6f791ef completed dynamic gmin
stepping, with PULSE or breakpoint-free bench clocks alike, while PULSE
clocks with the new netlist failed as before. The new ladder has
the same elements with other values, so the failure is the fragile operating
point of the pads and termination at -40 C, which the ladder's values tipped
over, not a fault of the channel.

The lane's transistor decks now set `rshunt=1e12`, a 1 Tohm resistor from
every node to ground. With it the failing deck completed dynamic gmin
stepping and started its transient. The shunt draws at most 2 pA at 1.8 V
a node.
