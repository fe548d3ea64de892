# cdr_filter: timing at the slow corner

The word-clock paths of cdr_filter did not close at ss_100C_1v60. A Yosys
and OpenSTA estimate of cdr_filter alone, mapped by ABC to the slow library
with a 5 % derate, ideal clocks and no wires (commit 4a848e7), needed
18.6 ns against 8 ns, close to the 18.25 ns of the design review. The path
ran from the early and late counts through the vote, the gain shift, the
integral's addition and clamp, the proportional addition and clamp, to the
phase register.

The filter now forms every candidate from registers and the static
settings, and the counts' compares, the gear and the hop only select among
them (Lane logic, section 1.2). The phase takes the integral from before
the update, so the integral's own step runs alongside, and each sum covers
the fraction alone, its carry picking the code from code - 1, code and
code + 1. No word of latency was added. The figures below are the worst
setup slack of cdr_filter's clk_word endpoints at the slow library with the
5 % derate from `make timing` (the flow's synthesis with SYNTH_ARGS =
-noabc, then OpenSTA), each on the working tree of the commit named, with
the change of the row made on top where it was not kept. Up to commit
c9d1f76 the flow mapped sums to the platform's full and half adder cells;
from the merge d862c2f on, as the make target now runs it, it leaves the
adders to ABC (Lane logic, section 9.1).

| Structure | Commit | Slack, ns |
|---|---|---|
| candidates on the fraction, carry trees written as functions, AND-OR selection, gains decoded in the word | 878759e | -2.85 |
| the same with the vote margins of the loop | 1a20fc7 | -2.70 |
| carry-select halves in each sum | on 878759e | -3.68 |
| every level of each carry tree a kept wire | eec230a | -2.19 |
| the tie's sum first, each gear's sum stepped from it | on eec230a | -3.88 |
| the chosen sum's carry picking the code after the selection | on eec230a | -3.99 |
| integral and hop-threshold sums on kept trees too, no hop term in the integral's condition | c9d1f76 | -2.36 |
| the gear's gain selected before one pair of sums | on c9d1f76 | -3.71 |
| commit c9d1f76's filter, adders left to ABC | d862c2f | -0.335 |
| the gain decode written as one comparison a bit | on d862c2f | -0.93 |
| the gear's gain selected before one pair of sums | on d862c2f | -0.69 |
| the same with the decode of the row above | on d862c2f | -0.87 |
| the chosen sum's carry picking the code after the selection | on d862c2f | -1.13 |
| the unused fourth acquire gear (acquire_step 3) dropped | on d862c2f | -0.96 |
| the decode's test of a shift beyond 12 left to the shift itself | on 3070fde | -1.10 |

Before the make target existed, the flow's synthesis was run by hand on
earlier structures. With the candidate sums written with `+` and selected
through if-else, synthesis shared one adder behind the selection, which put
the vote, the hop and the gear in front of the carry chain again; the
AND-OR selection, with no multiplexer, leaves nothing to share. ABC also
folded the written-out carry trees back into carry chains until their
levels were kept wires.

Gains registered from the settings would take the decode (2.1 ns of the
worst path) out of the word, but they were dropped. A gain register lags a
GAINS write made while the loop runs by one update, and the logic bench's
scoreboard, which takes each update's gains from the settings of that word,
reported the update after case 4's write of kp_track_shift (run logic of
the working tree before commit 60c7a1f).

At commit eec230a the integral endpoints had -1.30 ns, and at c9d1f76
-0.07 ns. With the adders left to ABC the integral endpoints have
+0.043 ns. Every change of structure moved the worst slack by 0.3 to
0.8 ns either way, because the whole design is mapped in one ABC run, so
the rows below the merge are not a ranking of the structures.

At commit c00d0d1 six code bits of the phase register, phase[17:12], kept
-0.126 to -0.335 ns, on a path from kp_acq_shift through the gain decode,
the carry-save level, the carry tree and the selection of the code by the
carry. The fix moves the decode into rx_regs: the gains are clk_word
registers loaded on the same edge as the shifts, from the same release copy
or handshake shadow, so a GAINS write made while the loop runs still
reaches the next update and the scoreboard finds no lag. `make timing` at
commit 784bd00 gives +0.291 ns at phase[13], the worst path now starting at
the phase register's fraction, and the logic bench passes with 0 failures in
15 cases.

The margin is not robust to unrelated changes. Merging rx_regs' two
settings loads into one branch with one gain decode, which leaves every
register's function the same and passes the logic bench, gave -1.280 ns at
phase[14] in `make timing` (clk_ref 1.641 ns), because the whole design is
mapped in one pass. That rewrite was not kept. The flow bench, with its
repair and resizing after placement, has to show the margin.
