# pi_code: the way round turns halfway through a boundary step

The first pi_code assumed that only a code override could leave a slice
halfway through a boundary step with its next code two thermometer lines
away. An exhaustive search of the reachable states in Python, with the
target moving at most one code an update as cdr_filter allows, found four
paths that reach it without an override. Each starts with the slice 32 codes
from its target, where the shorter way round flips from one update to the
next. With kp_track_shift at 0 and a lasting frequency offset the loop can
get there. The rule of the loop contract does not cover the case, so pi_code
returns the lines to the applied code, which is one line away and moves a
sign only while its pair is empty. The same search over arbitrary target
jumps found no update that changes two lines or a loaded sign. The comment
in pi_code was corrected and the exception is stated in the logic datasheet.
