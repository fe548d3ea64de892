# term_leg: resistor multiplier has no effect

The first sizing of the leg placed the fixed part as one res_high_po_1p41 instance with mult=12 and m=12, and the wider trim segments the same way. In a DC sweep at typical the leg measured 755 ohm at code 0 instead of about 63 ohm, and codes 8, 16 and 24 gave almost no change.

The kit's res_high_po wrappers use mult only in the mismatch term, and ngspice does not scale their inner elements by m. The same m on a pfet_01v8 instance does multiply its current, so the trap is specific to the resistor wrappers.

Parallel resistors are now drawn as separate instances (three res_high_po_5p73 for the fixed part), and each trim segment is one resistor whose width sets its binary weight. Resistors in every cell keep mult=1.
