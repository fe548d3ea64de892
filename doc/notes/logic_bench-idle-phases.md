# Logic bench: idle entries at every code phase

With the anti-lock hop and acquire gears of 24, 9 and 15 word clocks, case 4
of the logic bench (idle_wake) failed on its own phase search: 16 idle
entries froze at boundary, mid-quadrant and other codes but never near the
63 to 0 wrap nor halfway through a boundary step. No entry hopped, and every
relock was 30 to 31 word clocks. The code fell through the wrap at -100 ppm,
so the first entry, requested at code 62 or 63, froze at code 60, just
outside the wrap phase. The later entries, at boundary codes, never landed
halfway through a step either, which needs a freeze inside one update.

The wrap request now fires at codes 62, 63, 1 and 2, so it serves a code
moving either way, and the case may make up to 32 entries. The run after the
change froze near the wrap at entry 5 and halfway through a boundary step at
entry 18.
