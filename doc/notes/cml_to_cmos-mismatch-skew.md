# cml_to_cmos: sampling skew under mismatch

With the CML clock coupled straight onto the gain inverters, the sampler testbench at tt gave a skew of 0.001 UI without mismatch, but 0.056 to 0.131 UI in the six mismatch samples that finished, against the 0.05 UI limit. The rising edge of each converter moved by up to 50 ps from its neighbours.

Each edge was set by a single-ended inverter crossing its own trip point, on a clock slope of about 1.5 mV/ps at the coupled node, so a few tens of millivolts of threshold mismatch between the gain inverter and its replica became tens of picoseconds. Doubling the inverter width and length cut the spread by less than half. A resistor-loaded NMOS pair (4/0.3 um, 3.1 kohm tail) now takes the crossing of in_p and in_n, and its 0.5 V outputs are coupled onto the inverters. In a four-sample check the slicer clock edges stayed within 10 ps of each other.
