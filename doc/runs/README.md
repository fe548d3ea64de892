# Runs of the review benches

Each file holds what `signoff sim signoff/lane.toml BENCH --corner CORNER` printed for one bench at one corner, on the schematics with estimated wire loads, and the run's exit status and wall time. The clocking, demux and pi_boundary runs were made on commit 3dd90cd and the term runs on commit 7ff49bb, the revision with the comparator's offset storage. No mismatch sample was run. `make reviews CORNER=NAME` repeats a corner.
