# Lane netlist missed the kit cells of the levels

The first lane run under the sign-off tool stopped in its phase-table step with
"unknown subckt" for sky130_fd_sc_hd__clkbuf_4. The tool writes into the lane's
netlist only the cells reached from the leaf cells the bench lists, and the
kit cells placed directly in the SPICE levels (sampler_bank, demux) are reached
from none of them. The lane bench now lists those kit cells, and a test fails
when a level uses a kit cell that the list lacks.
