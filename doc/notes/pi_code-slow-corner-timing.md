# pi_code: decodes and compares on the path from code_i

pi_code missed the word clock by 5.130 ns at the slow corner in the first
timing estimate (`make timing`, settings of the logic datasheet, section
9.1, commit cc30cb7). Its update formed the lines of the target from code_i,
compared them with the slice's lines, subtracted the applied code from the
target to choose the way round, decoded the lines of the neighbouring code
and tested the change for a single line with value & (value - 1), all in one
word clock. The subtractions became ripple chains.

Forming both neighbouring updates from the slice's own flops, so that code_i
only chooses among them, and reading the lines from tables indexed by the
applied code left 0.9 ns missing. Keeping the lines of the two neighbouring
codes in flops took the decode out of the update, and a tree of any-set and
several-set pairs replaced the subtraction in the single-line test. The
compare of lines with the target's lines was then the longest path from
code_i. In every state reachable from reset the lines equal a code's lines
only when they are whole and the code is the applied one, so a whole flag and
a compare of six bits replace it. Synthesis still rebuilt the compare of
code_i with the applied code as a ripple of majority gates and folded the
selects into deep gates with the updates, so the compare groups and the
selects are kept as nets.

That left 0.04 to 0.8 ns of slack, depending on changes elsewhere in the
design, with the single-line test on the slice's lines the longest path. In
every reachable state the update itself also follows from the whole flag and
whether the step crosses a quadrant boundary. The slice then takes the
neighbouring code, the first line of a boundary step from a table, or the
applied code's lines, and no test of lines remains. An exhaustive search of
the 72 reachable states under all 64 targets in the Python reference of the
loop contract (tests/test_pi_code_states.py) confirms the rule, and the
slack on commit 68b0038 is 1.433 ns.

The first table form looped over all 64 codes in a function, which made the
logic bench and the equivalence test about ten times slower in Icarus (25 s
for 5000 cycles of the test). The tables are now constants indexed by the
registers. tests/logic/pi_code_equivalence_tb.sv runs pi_code against its
first form for 20000 cycles with no difference, and the logic bench passed
with 0 failures in 11 cases and 18873 updates checked against the one-line
rules.
