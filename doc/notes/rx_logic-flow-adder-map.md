# rx_logic: the platform's adder map in the flow's synthesis

With the stock sky130hd settings the flow's synthesis maps every sum, count
and compare that it recognises to sky130_fd_sc_hd__fa_1 and ha_1 cells, which
the final ABC pass cannot restructure. Each full adder takes about 1.1 ns at
ss_100C_1v60, so the popcounts of ee_vote and prbs_check became chains of five
to six of them. On commit 68b0038 the slow-corner slack was -1.383 ns in
ee_vote and -1.032 ns in prbs_check with the adder map and -noabc, and
-1.816 ns and -1.854 ns with the adder map and the generic ABC pass.
cdr_filter reached -18.246 and -25.534 ns.

flow/config.mk now sets ADDER_MAP_FILE empty, as the flow's own gcd design
does, and keeps SYNTH_ARGS = -noabc. The same RTL then gave 1.108 ns in
ee_vote, 1.514 ns in prbs_check and -10.927 ns in cdr_filter. All four
settings are compared in the logic datasheet, section 9.1.
