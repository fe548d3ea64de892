# Model: worst relock at ss_hot

The model bench gave 208 word clocks of relock at ss_hot (run
model-ss_hot), against 58 at tt and 77 at ss_cold. The 50 cases were
rerun in Python with the saved block parameters of that run and the same
tracking references (band -1.87 to 1.76 codes at -300 ppm). 49 cases relocked
within 58 word clocks. The worst was -300 ppm after 3000 word clocks of idle
with the far end at 0.6 UI, at 208. The figure is a loop transient and not
an artefact of the count.

## 1. What the worst case does

The case wakes with the code error at 15.9 codes, the anti-lock point half a
UI from lock. At -300 ppm, 3000 word clocks of idle, the 16 of bias settle and
the 9 frozen words drift the far end about 16 codes modulo one UI, so all ten
cases with 3000 word clocks of idle wake within a code of anti-lock. The
phases of the worst case are listed below.

| Word clocks from the wake request | Code error, codes | What happens |
|---|---|---|
| 17 to 70 | 13.8 to 16 | all three acquire gears spent at anti-lock, votes mixed, 1 to 6 data errors a word |
| 71 to 140 | 13.8 down to -3 | track pull-in at about 1/8 code a word, last data error at 98 |
| 141 to 207 | -3 to -5.3 | overshoot, votes all early, no data error |
| from 208 | within -2.9 to 2.8 | steady dither |

During the pull-in about 60 late votes take the integral from 576 down to
-400 (2^-12 code a word). The far end needs about 629 at -300 ppm, so the
code overshoots by 5 codes and stays 3 to 5 codes off the lock position for
65 word clocks while the integral winds back. The votes there are all early,
which is a displaced loop and not its dither. The data errors alone end at
word clock 98, so the case misses the specification's relock row of 64 word
clocks even without the band.

## 2. Checks of the count

The count was checked against each suspected artefact. Before idle the same
case stayed within -1.66 to 1.63 codes of its reference, inside the band,
so the reference centre, the shift by the far-end delay and the count of
the far end's drift during idle agree. The integral returns to 624 after
relock, the value before idle. The error repeats every 32 codes, and code_i
moves at most one code a word, so neither the two lock points nor the wrap
of the code can add word clocks. A sweep of fixed codes at 0 ppm gives a vote
and an error rate at each offset from lock that agree with the votes and
errors seen at 12 and at -4 to -5 codes in the case.

At ff_cold the same code gave 63 word clocks (run model-ff_cold). The
worst case there, -300 ppm after 104 word clocks with the far end at 0.2 UI,
acquires normally, and its figure is set by one word at 4.3 codes during the
last acquire gear, against a band of -3.8 to 4.1 codes.

## 3. Fix

No change was made to the logic at first. A fixed gear schedule does not
bound the time that the loop spends at anti-lock, and a tracking pull-in of
14 codes at 1/8 code a word will unwind the integral. A remedy needs the
acquire gears to tell anti-lock from lock and leave it (for example, a hop
of 16 codes), and the early and late counts of a word cannot do that alone,
because both points give mixed votes. Such a change needs the logic
testbench and its reference model to follow, with a rerun at every corner,
and was left for the change of section 4.

The count itself now comes from one function with known-answer tests, and
the bench prints the worst case's offset, idle and far-end delay with the
word clocks to the word after its last data error (relock_error_word_clocks),
so the two parts of a relock figure can be told apart. With that bench the
model gave 208 word clocks at ss_hot (run relock-figure-ss_hot, last data
error ending at 99) and 63 at ff_cold (run relock-figure-ff_cold, 39), with
no error after relock and none in tracking at either corner.

## 4. Anti-lock hop

The logic now tells anti-lock from lock by the mismatch count of ee_vote and
hops half a UI while acquiring (Lane logic, section 1.2). The code error of
the relock cases is now taken from the applied I code, for the reason given
in the note on the relock code error after a hop. With the hop, a threshold
of 2 mismatches in 8 updates, a limit of 3 on the window's net votes, and
acquire gears of 24, 9 and 15 word clocks, the model bench at ss_hot gave 59
word clocks (run model_ss_hot), with 13 of the 50 cases hopping, no error
after relock, no tracking error in 204,800 bits, a code-error band of 4.34
codes and 0.406 UIpp of tolerance at -300 ppm. The case listed in section 1
now hops 25 word clocks after the wake request, 3 updates after the release,
its last data error is at word clock 33, and it stays in the band from 43. The worst case is now -300 ppm
after 60 word clocks of idle with the far end at 0.8 UI, which wakes 12.5
codes from lock, acquires without a hop and enters the band at 59.

The same bench gave 59 word clocks at tt, ss_cold and ff_cold as well (runs
model_tt, model_ss_cold and model_ff_cold), with no error after relock at
any corner. The tuning behind these settings is recorded in the note on the
relock time and acquisition gears.
