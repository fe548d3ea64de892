# term_cal: replica current and tap copy

The replica's current cannot return through ctap_copy. The vcm_bias buffer has an 18 uA tail, and at 5 uA of load its output moves by about 20 mV, so a replica drop of 100 mV or more would have needed a replica of several hundred times the leg. The level therefore passes the replica current on through a PMOS follower to rext, and only a diode-connected copy of the follower draws current (2 uA) from ctap_copy.

In the first cut the copy was one 1/0.5 um device against 8 um fingers in the follower, and the reference was a PMOS diode over a resistor. At tt the tap sat 63 mV above ctap_copy, and the PMOS diode's 1.3 V gate drive left the replica source in triode with 39 uA. The copy now uses the follower's own 4/0.5 um finger at about the same current density, which puts the tap 11 to 22 mV above ctap_copy over the four corners (0.1 to 0.3 % of the replica resistance), and the reference is an NMOS diode over 110 kohm.

With the gate of the follower held at vdd while disabled, the 2 uA sink took 3 us to bring it to its working level after en rose, against the sequencer's 64-cycle bias wait of 512 ns. The gate is now held at vss while disabled, with the copy cut from ctap_copy by a switch, so the copy pulls it up with the buffer's full current. The tap is within 42 mV of ctap_copy 300 ns after en rises and within 19 mV after 500 ns at tt (a transient run of the level alone).
