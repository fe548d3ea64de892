# Model: relock code error after a hop

The first model runs with the anti-lock hop counted data errors after relock
in every case that hopped, 115 bits over the 50 cases at ss_hot with the
parameters of run base_ss_hot. The relock count took its code error from
code_i, which jumps 16 codes at a hop while pi_code still walks the lines
there one line an update. code_i entered the lock band at the hop, and the
data errors of the walk, sampled at the old phase, were then counted as
errors after relock.

The code error of the relock cases and of the tracking runs behind their
band is now taken from the applied I code, which is the code the I slice's
lines carry and so the sampling phase. With that measure the same runs gave
no error after relock. Without a hop, code_i and the applied code differ by
at most a code for an update or two, and the loop without the hop gave 214
word clocks at ss_hot against 208 with code_i, and 59, 78 and 64 at tt,
ss_cold and ff_cold (model, parameters of runs base_tt, base_ss_cold and
base_ff_cold). At ss_cold the case at -300 ppm after 104 word clocks of idle
with the far end at 0.2 UI gave 66 word clocks with the applied code and 65
with code_i, so the second-worst ss_cold case missed the specification's
relock row with either measure.
