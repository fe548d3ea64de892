# cdr_filter: hop while the loop already pulls in

The first hop fired on the mismatch count alone. At ff_cold it turned a case
that relocked by itself in 64 word clocks into 84 (model, parameters of run
base_ff_cold, +300 ppm after 3000 word clocks of idle, far end at 0 UI). The
loop woke at -14.7 codes, where the votes already pointed the right way, and
moved a code a word toward lock while the window collected the mismatches of
-13 to -10 codes. The hop came 18 updates after the release at -7.9 codes and
landed at +8.1, from which the medium and fine gears needed 50 word clocks.

A count taken over a window describes where the loop was during the window,
so a hop is now refused when the votes of the window, the present one
included, add to more than 3 either way. Near the anti-lock point the votes
are mixed and the net stays small, while a loop pulling in at a code a word
adds a vote every update. With the limit at 3 the ff_cold case no longer
hopped and the worst ff_cold figure went back to 64. A limit of 5 left it
at 84.

The limit also stopped the logic bench's anti-lock case from hopping at its
first wake. The bench runs the nominal front end, which gives only 0.17
mismatches a word exactly at anti-lock and 0.8 a word at -15 codes, where
its votes lean early. The case now idles again with the same far-end step
until a wake hops, up to six times.
