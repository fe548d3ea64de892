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

## Anti-lock hop

The gears above cannot bound the time spent at anti-lock, so ee_vote now
counts mismatches, pairs without a transition whose edge sample differs
from them, and cdr_filter hops 16 codes while acquiring when they build up
(Lane logic, section 1.2). The count was first checked on the model's front
end alone, with the lines held at each code from lock, 0 ppm, seed 3 and
296 words a code, with the parameters of the block runs base_tt,
base_ss_hot, base_ss_cold and base_ff_cold and with the nominal parameters.
The mean mismatches a word are listed below against the offset from the
lock code of the loop at 0 ppm.

| Offset, codes | nominal | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| -16 | 0.17 | 0.67 | 0.78 | 0.56 | 0.00 |
| -15 | 0.81 | 0.82 | 0.98 | 0.87 | 0.84 |
| -14 | 0.77 | 0.74 | 0.78 | 0.79 | 0.75 |
| -13 | 0.73 | 0.39 | 0.65 | 0.74 | 0.27 |
| -12 | 0.38 | 0.00 | 0.47 | 0.57 | 0.01 |
| -11 | 0.00 | 0.00 | 0.24 | 0.43 | 0.00 |
| -10 | 0 | 0 | 0.01 | 0.08 | 0 |
| -9 to +13 | 0 | 0 | 0 | 0 | 0 |
| +14 | 0 | 0 | 0.01 | 0 | 0 |
| +15 | 0 | 0.00 | 0.45 | 0.04 | 0 |
| +16 | 0.17 | 0.68 | 0.78 | 0.57 | 0.01 |

Not one mismatch was seen within 9 codes of lock at any corner. At tt,
ss_hot, ss_cold and ff_cold the loop's own runs gave none in 102,400
tracking bits each way at 300 ppm, none in the 48 acquire updates of those
bring-ups, and none in 40,000 bits at 0.3 UIpp of 1 MHz jitter either way.
The first count seen in a tracking loop came at 0.4 UIpp, beyond the
tolerance, at tt (4 in a window, 7 data errors) and ss_cold (3 in a window,
5 data errors). The hop is therefore kept out of track, and a threshold of
2 in a window of 8 updates has the whole lock dither and the jitter case as
margin. A hop from anywhere more than 8 codes from lock lands nearer to a
lock point than it started, so a count that fires early on the way in costs
the hold and no more.

The settings tried are listed below. All are from the model with the
parameters of the block runs named above, 50 relock cases, the code error
taken from the applied I code, a window of 8 updates and a hold of 22 unless
stated. The rows up to the per-word vote limit restarted the window one
update later after a hold.

| Threshold, window, hold | Net-vote limit | Gears | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| no hop | | 24, 12, 12 | 59 | 214 | 78 | 64 |
| 3, 8, 24 | none | 24, 12, 12 | 60 | 60 | | |
| 3, 8, 22 | none | 24, 12, 12 | 57 | 58 | 66 | 84 |
| 2, 8, 22 | none | 24, 12, 12 | 56 | 58 | | |
| 4, 8, 22 | none | 24, 12, 12 | 82 | 64 | | |
| 5 and 6, 8, 22 | none | 24, 12, 12 | | 74, 78 | | |
| 3, 8, 20 | none | 24, 12, 12 | 57 | 58 | | |
| 3, 16, 22 | none | 24, 12, 12 | 57 | 58 | | |
| 4 and 6, 16, 22 | none | 24, 12, 12 | | 64, 78 | | |
| 3, 8, 22 | a word's own, 2 | 24, 12, 12 | 65 | 59 | | |
| 3, 8, 22 | none | 20, 12, 12 | 79 | | 75 | |
| 3, 8, 22 | none | 16, 12, 12 | 87 | | 78 | |
| 3, 8, 22 | none | 20, 8, 8 | 86 | | 150 | |
| 3, 8, 22 | none | 16, 8, 8 | 164 | | 143 | |
| 3, 8, 22 | none | 24, 14, 10 | 65 | | 66 | |
| 3, 8, 22 | none | 26, 12, 10 | 59 | | 67 | |
| 3, 8, 22 | none | 24, 10, 14 | 63 | | 64 | |
| 3, 8, 22 | 3 | 24, 12, 12 | 59 | 59 | 66 | 64 |
| 3, 8, 22 | 5 | 24, 12, 12 | 57 | 58 | 66 | 84 |
| 3, 8, 22 | 3 | 24, 10, 14 | 63 | 62 | 64 | 60 |
| 3, 8, 22 | 3 | 24, 11, 13 | 60 | 61 | 66 | 76 |
| 3, 8, 22 | 3 | 24, 9, 15 | 63 | 59 | 59 | 59 |
| 3, 8, 22 | 3 | 24, 8, 16 | 64 | 61 | 59 | 83 |
| 3, 8, 22 | 3 | 22, 10, 16 | 66 | 60 | 57 | 57 |
| 2, 8, 22 | 3 | 24, 10, 14 | 60 | 62 | 64 | 60 |
| 2, 8, 22 | 3 | 24, 9, 15 | 59 | 59 | 59 | 59 |

The nominal parameters, which the logic bench runs, gave 99 word clocks
without a hop and also with the per-word vote limit, whose anti-lock case
never hopped, and 61 with the settings taken, 11 cases hopping. Shorter
coarse gears let the hop come late, into the medium gear. Without a net-vote
limit the hop fired on loops already pulling in (note on the hop while the
loop already pulls in). The second-worst ss_cold case, -300 ppm after 104
word clocks with the far end at 0.2 UI, wakes 12.8 codes from lock and
overshoots to -6 codes in the coarse gear. It sets the ss_cold row at 64 to
66 word clocks with a coarse gear of 24 and a medium gear of 10 or more, and
it needs no hop. A threshold of 2, a net-vote limit of 3 and gears of 24, 9
and 15 were taken.

The model bench with a threshold of 3, a limit of 3 and gears of 24, 10 and
14 gave 62 word clocks at ss_hot. With the settings taken it gave the
figures below (runs model_ss_hot, model_tt, model_ss_cold and model_ff_cold,
schematic blocks, every loop figure from the model).

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| relock, worst of 50 cases, word clocks | 59 | 59 | 59 | 59 |
| cases with a hop after the wake | 12 | 13 | 17 | 6 |
| errors after relock | 0 | 0 | 0 | 0 |
| tracking errors in 204,800 bits | 0 | 0 | 0 | 0 |
| code-error band in track, codes | 4.47 | 4.34 | 4.60 | 6.65 |
| jitter tolerance at 1 MHz, UIpp (-300 ppm) | 0.375 | 0.406 | 0.406 | 0.438 |
| error-rate estimate at that jitter | 8e-11 | 4e-6 | 5e-7 | 5e-7 |

The estimates assume 2 mV rms of noise and 2 ps rms of random jitter, which
no simulation here contains, over 40,000 bits. At ff_cold the band widened
from 5.88 to 6.65 codes at -300 ppm with the new gears, which leave the
noise-free tracking loop in another limit cycle; the +300 ppm run kept 6.14.
At tt the tolerance of 0.375 UIpp is that of the loop before the hop with
the same block parameters.

## Pipelined filter, vote margins and gears

The filter was restructured to close at the slow corner without a word of
latency (Lane logic, section 1.2). The phase now takes the integral from
before the update while the integral takes its own step alongside, which
delays the integral's effect on the phase by one update. With the gains and
gears of the section above unchanged, the model loop then gave 57, 60 and 56
word clocks of relock at tt, ss_hot and ss_cold and 4.38, 4.20, 4.17 and
5.57 codes of dither at the four corners, close to the CI run of commit
92d418a (57, 61, 57 and 58 word clocks, 4.45, 4.16, 4.42 and 5.57 codes).
The dither stayed above the plan's 4 codes at every corner but ss_cold, and
relock left only 4 to 8 word clocks of the specification's 64.

Every trial below is from the model loop in Python with the block parameters
saved by the model bench runs model-tt, model-ss_hot, model-ss_cold and
model-ff_cold of commit 4a848e7 (schematic blocks). Relock is the worst of
the bench's 50 wake cases, the dither is the worse code band of the two
tracking runs of 102,400 bits at 300 ppm either way, and the jitter
tolerance is the bench's bisection at 1 MHz, worse of 300 ppm either way.
Each table says what its cells hold, and a blank cell was not run. Trials
marked with an asterisk ran on a patched copy of the filter whose hop check
left a vote below the margin out of the window's net for that update; the
rule taken counts every vote there, as the logic does.

The tracking gains alone, with no margin, gave the dither and tolerance
below (codes, UIpp; gears of 24, 9 and 15 word clocks, kp_acq_shift 0).

| Rule | kp_track_shift, ki_shift | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| none | 3, 8 | 4.38, 0.406 | 4.20, 0.406 | 4.17 | 5.57, 0.406 |
| none | 3, 9 | 3.79, 0.344 | 3.70, 0.406 | | 5.34, 0.406 |
| none | 3, 10 | 3.56, 0.406 | 3.55, 0.406 | | 5.19, 0.406 |
| none | 4, 8 | 4.14, 0.281 | 4.03, 0.281 | | 6.01, 0.25 |
| none | 4, 9 | 3.02, 0.25 | 3.26, 0.281 | | 4.11, 0.281 |

No pair of gains met 4 codes at ff_cold and 0.3 UIpp together. At ff_cold
the code band includes about 2 codes of the interpolator's nonlinearity, but
the band of the sampling instant itself, read from the front end's instants,
was as wide (4.7 and 5.2 codes at kp_track_shift 3 and ki_shift 9), so the
dither there is the loop's own. Near lock the early and late counts of a
word nearly balance, because the edges of the pattern spread over a few
codes, and a bang-bang step on every such word walks the phase and the
integral about. A margin on the votes, so that a word steps only when its
early and late counts differ by at least the margin, was tried next. Applied
in track only it gave the dither and tolerance below (codes, UIpp; gears of
24, 9 and 15).

| Rule | kp_track_shift, ki_shift | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| margin 2 in track * | 3, 8 | 3.78, 0.375 | | 3.80, 0.406 | 5.88, 0.406 |
| margin 2 in track * | 3, 9 | 3.63, 0.375 | | 3.57, 0.406 | 4.68, 0.406 |
| margin 3 in track * | 3, 9 | 2.88, 0.375 | | 2.98, 0.375 | 4.17, 0.406 |
| margin 3 in track * | 3, 10 | 3.09, 0.375 | 2.84, 0.375 | | 4.14, 0.375 |
| margin 4 in track * | 3, 9 | 2.87, 0.344 | 2.32, 0.375 | 2.75 | 3.60, 0.375 |
| margin 4 in track * | 3, 10 | 2.87, 0.375 | 2.27, 0.344 | 2.37 | 3.34, 0.375 |
| margin 4 in track * | 2, 9 | 3.65, 0.469 | 3.20, 0.469 | | 4.68, 0.531 |

A margin of 4 brought the dither within 4 codes at every corner with the
tolerance kept, but relock rose to 63, 79, 78 and 81 word clocks at
kp_track_shift 3 and ki_shift 9 (75, 78, 80 and 78 at ki_shift 10). The
relock band is the tracking band widened by a code each way, so a smaller
dither also narrows the band that the wake must enter, and the acquire
gears, which had no margin, settled the loop where the votes balance and
then handed it to a track loop that rests anywhere within its margin. The
margin was then applied from a gear on, and the gear lengths were varied
within the wake budget (Lane logic, section 2). The relock and dither below
(word clocks, codes) are with kp_track_shift 3 and ki_shift 9.

| Rule | Gears | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| margin 4 in every gear * | 24, 9, 15 | 58, 3.02 | 64, 2.26 | | 204, 3.52 |
| margin 4 from the fine gear * | 24, 9, 15 | 64, 3.02 | 63, 2.32 | | 59, 3.60 |
| margin 4 from the fine gear * | 20, 13, 15 | 62, 2.87 | 63, 2.41 | 62, 2.75 | 62, 3.50 |
| margin 4 from the medium gear * | 24, 9, 15 | 63, 2.87 | 58, 2.38 | 62, 2.75 | 62, 3.44 |
| margin 3 from the medium gear * | 24, 9, 15 | 62, 2.88 | 60, 2.94 | | 58, 4.17 |
| margin 4 from the medium gear * | 24, 6, 18 | 68, 2.87 | 63, 2.38 | | 64, 3.44 |
| margin 4 from the medium gear * | 22, 9, 17 | 59, 2.87 | 63, 2.38 | | 58, 3.52 |
| margin 4 from the medium gear * | 28, 5, 15 | 66, 2.87 | 69, 2.26 | 63, 2.75 | 63, 3.44 |
| margin 4 from the medium gear * | 20, 9, 19 | 61, 2.87 | 66, 2.32 | 63, 2.75 | 58, 3.44 |
| margin 4 from the medium gear * | 20, 11, 17 | 58, 2.87 | 64, 2.32 | 62, 2.75 | 56, 3.44 |
| margin 4 from the medium gear * | 18, 12, 18 | 53, 2.87 | 58, 2.38 | 60, 2.75 | 66, 3.52 |
| margin 4 from the medium gear * | 18, 15, 15 | 53, 2.87 | 62, 2.38 | 57, 2.75 | 61, 3.52 |
| margin 4 from the medium gear * | 16, 17, 15 | 51, 3.02 | 61, 2.38 | 62, 2.75 | 67, 3.52 |
| margin 4 from the medium gear * | 20, 13, 15 | 56, 2.87 | 61, 2.38 | 57, 2.75 | 58, 3.52 |
| margin 4 from the medium gear * | 22, 11, 15 | 58, 2.87 | 58, 2.38 | 56, 2.75 | 61, 3.52 |
| margin 4 from the medium gear * | 21, 12, 15 | 55, 2.87 | 56, 2.32 | 56, 2.75 | 55, 3.50 |
| margin 4 from the medium gear *, ki_shift 10 | 24, 9, 15 | 63, 2.87 | 61, 2.27 | | 58, 3.29 |
| margin 4 from the medium gear *, ki_shift 10 | 20, 13, 15 | 57, 2.71 | 59, 2.27 | 58, 2.37 | 58, 3.34 |

With the margin in every gear the coarse gear stalled near the anti-lock
point at ff_cold, where the mismatches that trigger the hop are rare, and
from the fine gear on the medium gear's ringing still left the band late.
From the medium gear on, with 21, 12 and 15 word clocks, every corner
relocked within 56. Shorter coarse gears helped some corners and hurt
others, because the worst case moves between the far wakes that need the
coarse pull-in and the near wakes that it overshoots by the loop latency.

Two rules that keep a step on weak votes were also tried with kp_track_shift
3 and ki_shift 9 and gears of 24, 9 and 15. A weak vote (early and late
counts within 4 of each other) taking half the step gave 59, 63 and 68 word
clocks at tt, ss_hot and ff_cold with 3.48, 3.29 and 4.58 codes, and 58, 59
and 60 with 3.02, 3.13 and 3.81 codes when weak votes left the integral
alone (kp_track_shift 2 gave 57, 61, 72 and 3.71, 3.41, 5.34). A weak vote
halving a whole-code step and dropping a smaller one gave 59, 59, 60 and 113
word clocks at tt, ss_hot, ss_cold and ff_cold (gears 20, 13 and 15: 57, 58,
62 and 71).

The margin was then put into the model as the logic has it, a function of
kp_shift so that the bench's reference can check it: 4 votes for any step
under a whole code, 1 for a whole-code step. The relock, dither and
tolerance below (word clocks, codes, UIpp) are from that model with gears of
21, 12 and 15.

| Proportional margin, integral margin | kp_track_shift, ki_shift | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| 4, 4 | 3, 9 | 55, 2.87, 0.375 | 56, 2.32, 0.344 | 56, 2.75, 0.344 | 55, 3.50, 0.375 |
| 4, 4 | 3, 8 | 55, 3.71, 0.344 | 55, 2.69, 0.312 | 56, 3.44, 0.312 | 55, 4.47, 0.375 |
| 5, 5 | 3, 8 | 60, 2.57, 0.344 | 64, 2.56, 0.312 | 61, 2.96, 0.344 | 79, 3.91, 0.344 |
| 6, 6 | 3, 8 | 84, 2.63, 0.312 | 88, 2.89, 0.281 | 68, 3.35, 0.312 | 57, 3.83, 0.375 |
| 4, 5 | 3, 8 | 55, 2.79, 0.344 | 58, 2.36, 0.344 | 57, 2.65, 0.344 | 55, 3.81, 0.375 |
| 4, 6 | 3, 8 | 56, 2.72, 0.375 | 56, 2.50, 0.375 | 57, 2.47, 0.344 | 63, 3.78, 0.406 |
| 4, 6 | 3, 8 (gears 20, 13, 15) | 57, 2.72 | 61, 2.50 | 59, 2.60 | 61, 3.78 |
| 4, 6 | 3, 8 (gears 22, 11, 15) | 56, 2.72 | 57, 2.50 | 57, 2.60 | 63, 3.78 |
| 4, 8 | 3, 8 | 57, 2.49, 0.375 | 59, 2.24, 0.375 | 59, 2.42, 0.375 | 64, 3.52, 0.406 |

ki_shift 9 with one margin of 4 gave the best relock, but it changes the
reset value of GAINS, which the logic bench's register case reads back as
0x830, so the reset gains were kept (kp_acq_shift 0, kp_track_shift 3,
ki_shift 8) and the integral was given its own margin of 5, which halves its
steps near lock much as ki_shift 9 does. A proportional margin of 4 from
kp_shift 1, an integral margin of 5 and gears of 21, 12 and 15 were taken.

The model bench then gave the figures below on this revision (runs
final-model-tt, final-model-ss_hot, final-model-ss_cold and
final-model-ff_cold, `signoff sim signoff/lane.toml model`, schematic block
runs, every loop figure from the model).

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| relock, worst of 50 cases, word clocks | 55 | 58 | 57 | 55 |
| last data error after the wake request, word clocks | 35 | 35 | 35 | 42 |
| cases with a hop after the wake | 10 | 11 | 11 | 8 |
| errors after relock | 0 | 0 | 0 | 0 |
| tracking errors in 204,800 bits | 0 | 0 | 0 | 0 |
| tracking dither at 300 ppm, codes | 2.79 | 2.36 | 2.65 | 3.81 |
| jitter tolerance at 1 MHz, UIpp | 0.344 | 0.344 | 0.344 | 0.375 |
| error-rate estimate at that jitter | 5e-41 | 3e-75 | 4e-65 | 5e-83 |

The worst cases are near wakes that the coarse gear overshoots by the loop
latency (+300 ppm after 150 word clocks of idle at tt and ff_cold, -300 ppm
after 104 word clocks with the far end at 0.4 UI at ss_hot and ss_cold), not
anti-lock wakes. The jitter tolerance fell from 0.375 to 0.406 UIpp to 0.344
to 0.375 UIpp, still above the stretch row's 0.3.
