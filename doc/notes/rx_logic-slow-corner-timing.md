# rx_logic: word-clock and calibration logic too slow at the slow corner

The first timing estimate of this revision's flow (`make timing` with the
settings of the logic datasheet, section 9.1, on commit cc30cb7) put the
worst setup slack at ss_100C_1v60 with the 5 % derate at -5.130 ns in pi_code,
-5.034 ns in prbs_check and -1.042 ns in ee_vote on clk_word, and -1.359 ns in
term_cal on clk_ref. cdr_filter, at -9.361 ns, is restructured separately.

ee_vote summed its flags in a loop that added one bit at a time, a chain of
sixteen small adders from the word register. The flags of each bit are now
formed side by side and counted in trees of pairs, with the counts on the
same edge as before.

prbs_check checked a word, counted its misses, added them to the 16-bit
error counter and ran its lock counters in one word clock. Each word's misses
are now counted in halves into flops and added at the next word clock, with
the counter's upper bits incremented from the counter alone and chosen by
the carry of the low five bits. The lock now acts on registered miss, seed
and restart flags a word later, because the OR of the sixteen misses alone
took 3.7 ns in four-input OR cells. The checker's lock therefore comes a word
later (12 word clocks from the first update instead of 11 in the logic bench)
and the worst relock of the bench rose from 31 to 32 word clocks.

term_cal compared its elapsed count with the time-out setting in the same
cycle as the search that the compare steers. The time-out is now taken at
the start of a search, counted down, and its end registered a cycle ahead,
so the behaviour at the ports is unchanged for a setting held during the
search.

pi_code is described in its own note. After these changes the same command
gave 1.433 ns (pi_code), 1.514 ns (prbs_check), 1.108 ns (ee_vote) and
3.711 ns (term_cal) on commit 68b0038, and the logic bench passed with 0
failures in 11 cases.
