# cdr_filter: relock time and acquisition gears

The model bench missed the relock row with 87 word clocks at tt and 75 at
ss_cold. Three causes added up. The loop stood still for 27 word clocks after
the wake request (16 of bias settle, 8 clk_ref cycles before the freeze
request fell and 3 in the synchroniser). Acquisition at one code a word with
about six words from a sample to the lines it moves swung code_i about 5
codes either side of lock. The integral also ran during acquisition, wound up
on the large pull-in and took tens of words to unwind. The tracking gains
(kp_track_shift 2, ki_shift 7) left 5.8 codes of dither at 300 ppm.

The logic now counts the frozen word clocks on clk_word: the freeze request
falls one clk_ref cycle after en_clk, and a hold of three word clocks after
the synchroniser keeps at least four whole word clocks frozen, 6 in the
model instead of 11. Acquisition runs in three gears with the integral held,
24 word clocks at kp_acq_shift, 12 at kp_acq_shift + 1 and 12 at
kp_acq_shift + 2, and tracking uses kp_track_shift 3 and ki_shift 8.

The attempts are listed below. All are from the model with the parameters
of run model at tt, 50 relock cases, the band from 51,200 tracking bits
each way at 300 ppm, 6 frozen words unless stated.

| Tracking gains | Acquire gears (word clocks, integral) | Dither, codes | Worst relock |
|---|---|---|---|
| 2, 7 | 32 at one code, running, 11 frozen words | 5.8 | 89 |
| 4, 10 | 32 at one code, held | 3.0 | 107 |
| 4, 10 | 16, 8, 8, held | 3.0 | 128 |
| 4, 10 | 20, 8, 8, held | 3.0 | 91 |
| 4, 10 | 24, 8, 8, held | 3.0 | 62 |
| 4, 10 | 28, 8, 8, held | 3.0 | 64 |
| 4, 10 | 24, 12, 12, held | 3.0 | 67 |
| 4, 10 | four gears of 14 to 20, then 6 to 8 each | 3.0 | 254 to 331 |
| 4, 9 | 24, 8, 8, held | 3.4 | 61 |
| 4, 9 | 24, 8, 8, held in the coarse gear only | 3.4 | 67 |
| 4, 9 | 20, 10, 10, held | 3.5 | 175 |
| 4, 9 | 24, 6, 6, held | 3.3 | 69 |
| 3, 9 | 24, 8, 8, held | 4.2 | 79 |
| 3, 9 | 24, 12, 12, held | 4.2 | 64 |
| 3, 9 | 20, 12, 12, held | 4.2 | 110 |
| 3, 8 | 24, 8, 8, held | 4.2 | 65 |
| 3, 8 | 24, 12, 12, held | 4.3 | 58 |
| 3, 8 | 20, 8, 8, held | 4.3 | 70 |
| 3, 8 | 20, 12, 12, held | 4.8 | 57 |

Tracking gains alone gave these dithers at 300 ppm: 5.4 to 7.2 codes at
kp_track_shift 2, 4.2 to 9.9 at 3, and 3.0 (ki_shift 10), 3.4 (9) and
5.4 (8) at 4. ki_shift 11 at kp_track_shift 4 did not settle within 400
words, and kp_track_shift 5 made errors at ki_shift 6, 7 and 11.

kp_track_shift 4 and ki_shift 9 with gears of 24, 8 and 8 were taken first.
The model bench at tt (run relock_tt_first) then gave 61 word clocks of
relock and 3.58 codes of dither, but the jitter tolerance at 1 MHz fell from
0.406 to 0.25 UIpp, below the specification's stretch row of 0.3 UIpp. At
1 MHz, 0.3 UIpp and 300 ppm the far end moves up to 0.39 codes a word, and
1/16 code a word of proportional gain cannot slew that fast before the
integral follows. The tolerance of the model with the parameters of run
model at tt (40,000 bits a step, worse of 300 ppm either way, bisection to
0.05 UIpp) is listed below for the tracking gains tried.

| kp_track_shift, ki_shift | 4, 9 | 4, 8 | 3, 9 | 3, 8 | 3, 7 | 2, 9 | 2, 8 | 2, 7 |
|---|---|---|---|---|---|---|---|---|
| jitter tolerance, UIpp | 0.25 | 0.31 | 0.38 | 0.41 | 0.25 | 0.47 | 0.47 | 0.38 |

kp_track_shift 3 and ki_shift 8 keep the tolerance and bring the dither
from 5.8 to about 4.3 codes. The budget of 2 codes is not reached with a
loop delay of about six words and these gains.

Gears that end on a reversal of the vote instead of a count were also
tried. They ended the coarse gear early on the mixed votes near the
anti-lock point and gave 78 to 307 word clocks.

With these settings the model bench gave 58 word clocks at tt (run
relock_tt) and 77 at ss_cold (run relock_ss_cold), with no error after
relock, a tracking band of 4.38 and 4.66 codes and a tolerance of 0.406 and
0.375 UIpp. At ss_cold 48 of the 50 cases relocked within 59 word clocks,
and the worst was -300 ppm after 3000 word clocks of idle with the far end
at 0.8 UI.

The worst cases are those that wake within a code or two of the anti-lock
point, half a UI from lock (at -300 ppm after 3000 word clocks of idle, far
end at 0.2 and 0.6 UI). The mean vote there is only 0.5 to 0.7 over about
three codes, against a full vote within a code of the lock point, so the
loop lingers near it for about 20 word clocks before the pull-in starts.
Most cases relock in about 50 word clocks, and the anti-lock cases set the
row, which a fixed gear schedule does not bound.
