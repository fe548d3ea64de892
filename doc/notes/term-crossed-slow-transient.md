# term: slow calibration transient at ff_hot_low and 27 C

The term bench at ff_hot_low (ff, 1.71 V, passives low) took 539 s of wall time in the `crossed` run, against 105 to 166 s at the other crossed corners. Its -40 and 105 C runs took about half a minute each and its 27 C run about eight minutes. A second run of the same corner under `signoff sim` took 7 min 20 s, again set by 27 C, and gave the same figures to the last digit (trim code 6, 99.15 and 98.90 ohm). The figures are in line with the other temperatures, so only the run time is affected.

A scratch run of the same deck with the same simulator settings, stopped at 600 ns, saved the comparator's nodes. The time step stays near the 0.5 ns limit through the search except from 538 to 561 ns, where ngspice accepted about 900 points every 4 ns (steps of about 4.5 ps). That window starts at the falling strobe of the least significant bit's decision, the only decision of this search at which cal_hi falls from high to low, and ends when the next trim code is applied at 560 ns. The comparator decided cleanly, with 0.27 V between the preamplifier outputs at the strobe, and no analog node rings in the window. The preamplifier output e_n recovers smoothly from 1.13 to 1.40 V. The strobe, cal_hi and trim lines alternate by microvolts from point to point, which is numerical noise around their rails. The earlier decisions of the same search took 54 to 99 points in the 20 ns after their strobe, against 4481 for this one.

The cause was not found. The step may be held down by the co-simulated logic or its bridges after cal_hi changes state, rather than by the analog circuit, but this was not traced. Run without the sign-off command's simulator settings, the same deck at 27 C took 34 s and its -40 C run was stopped after 20 CPU minutes at 239 of 936 ns, so the window moves with small changes to the run.

Not fixed. The term bench has no time limit of its own in the sign-off configuration, and its longest run seen is eight minutes. Tracing the accepted and rejected steps and the d_cosim events in this window is the next step.
