# cdr_filter: two lock points a UI apart

The register case moved the loop 24 codes away with a code override and
expected it back at its old code after the release. It settled 32 codes away
instead. The 64 codes span one clock period, two UI, so every eye has two
lock points 32 codes apart, and a release more than 16 codes from one of them
falls to the nearer one, which is the other. The data then arrive one bit
later, which the checker's self-synchronisation absorbs. The case now accepts
either lock point, and the error counter read after the override includes the
errors of the words sampled on the transitions.
