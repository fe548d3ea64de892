# Logic bench: relock measured against a drifting code

The first idle case counted relock from the wake request to the word after
which code_i stayed within two codes of its final value. At -100 ppm the code
drifts 0.05 codes a word, and after each wake the acquire gain (one code an
update) with the loop's five words of latency rings by up to six codes before
the integral settles, so the case reported 200 to 280 word clocks although
no bit was wrong after the 35th. A straight-line fit to the code did not
remove the ringing. Relock is now the word after which the received words
break the PRBS31 recurrence no more and the checker stays locked, counted
from the wake request. The ten idle entries of the run then relocked in 34.0
to 34.9 word clocks.
