# Sampler bench: step direction, toggle direction and early passes

## 1. Step direction

The first run of the shortened search at tt (scratch run x1, this
revision's deck before the fix, schematic) gave no skew. The code 8 search
of D0 ended on its bracket edge, with an aperture 7.7 ps from the code 16
one and a D0 to E0 spacing of 235.2 ps.

Every data step reverses the data, and the search assumed that D0 and D1
always see rising steps and E0 and E1 falling ones. That holds only while
each slicer gets exactly one step a cycle. Once a pass can be skipped (a
step placed again after it fell outside the bracket, a slicer whose search
has ended, or the cycles straddling the code change), the order of rising
and falling steps breaks, and a decision is read with the wrong sign.

Each slicer's bisection now takes the direction of the step it was given
(sense), recorded when the step is placed. The same deck at tt then ended
both searches inside their brackets with an aperture change of 1.4 ps
between the codes (scratch runs x2 and n1).

The bisection still reads each decision with the direction of its own step,
but the direction of every slicer's steps is now fixed, because the offset
moves the aperture in opposite directions for rising and falling steps (note
"Sampler bench: three ss_cold samples without a skew").

## 2. Toggle direction

With a single data change before the toggle cycle, the clock-to-output
delay at tt came out 211.9 ps against 241.8 ps for the deck before this
revision (scratch run n1), and d0_change 535.9 ps against 565.8 ps. The
change had reversed the data whenever the search ended at the low level,
so the decisions rose instead of falling, and the slicer's rising and
falling outputs differ by about 30 ps.

The data now changes once when the search ends at the high level and twice
when it ends at the low one, so every decision falls in the toggle cycle as
before. Run sampler-tt of this revision gives 241.6 ps and 565.7 ps.

## 3. Passes before the first calm cycle

The first mismatch run at ss_hot of the shortened search (16 samples, this
revision's deck before the fix, schematic) gave no skew for samples 7, 13
and 16. Each ended a code 8 search on the edge of its window, 7.8 to 9.0 ps
from its code 16 aperture. A trace of sample 7 showed that its first code 8
pass for D0 was made about 4 ns after the code change, while the crossings still
moved by more than 10 ps a cycle, and put the lower end of the bracket at
39.3 ps. Every later pass then moved the bracket up to its edge at 45.9 ps.

Each search now starts after the first calm cycle of its code, as the deck
before this revision did, and a bracket that closes on an edge of its
window (other than the outer limits of -24 and 104 ps) is moved to centre on
that edge and searched again. Sample 7 then gave an aperture change of 0.7
ps between the codes and a skew of 0.0226 UI (scratch run h_s7). Sample 16
still moved one aperture by 9.0 ps between the codes and gave 0.0344 UI
(scratch run h_s16). The window of the deck before this revision (8 ps
either side of the code 16 aperture) would have stopped that search on its
edge.
With the direction of each slicer's steps fixed, sample 16 moves no
aperture by more than 0.68 ps between the codes and gives 0.0451 UI
(sampler-ss_hot-mc, nominal and 16 samples at ss_hot, of the revision that
fixed the directions).
