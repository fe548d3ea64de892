# Sampler bench: an operating-point overflow in one mismatch sample

In the mismatch run of the sampler bench at tt on the extracted bank
(`signoff sim signoff/lane.toml sampler --corner tt --samples 16`, commit
e730ba6), sample 2 printed a skew of 0.0119 UI, but its log held "Error:
1.7773e+224, 2 out of range for ^ in line b.xdut.x196.x0.brbody" in both
operating points, so the run was void and the row read as not measured.
x196 is a res_xhigh_po_0p35 bias resistor of the E0 converter. ngspice's
first, direct Newton iteration of the operating point drove the voltage
across that resistor's body far out of range, the kit's body expression
squared it, and ngspice then found the operating point by gmin stepping.

The bench now sets `.options noopiter`, so the operating point starts with
gmin stepping. The same sample, run again in ngspice from its own deck with
the sign-off's init file, printed no error and gave exactly the same
figures (skew 0.0119 UI at code 16 and 0.0065 UI at code 8).
