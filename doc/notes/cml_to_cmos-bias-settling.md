# cml_to_cmos: slow bias settling after start

In the first cut each gain inverter was biased through a 370 kohm resistor from its own output. In the sampler testbench the D0 to D1 spacing started about 11 ps short and took more than 20 ns to settle to its final value, so a search in the first few cycles read a false skew of 0.018 UI at tt.

The resistor carried the switching output of the inverter, so the bias of each coupled node moved with the clock pattern and settled with the loop's slow time constant. The coupled nodes are now biased from a shorted replica of the gain inverter through 26 kohm. No signal current flows in the resistors, the bias settles within about 8 ns, and the searches in the testbench start at 9 ns.
