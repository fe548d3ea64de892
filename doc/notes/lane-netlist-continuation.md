# Lane netlist lost the continuation of long port lists

The first transistor lane run outside the sign-off tool stopped in the phase-table
step with "Too many parameters for subcircuit type pi_decoder". xschem comments
out its top cell's `.subckt` line as `**.subckt`, and a port list longer than one
line continues on `*+` lines. The lane's own netlist builder restored the first
line only, so pi_decoder and pi_slice kept a few of their ports. The builder now
restores the `*+` lines with the `.subckt` line, as the sign-off tool does.
