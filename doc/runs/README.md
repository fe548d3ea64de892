# Runs of the review benches

Each file holds what `signoff sim signoff/lane.toml BENCH --corner CORNER` printed for one bench at one corner, on the schematics with estimated wire loads, and the run's exit status and wall time. The clocking, demux and pi_boundary runs were made on commit 3dd90cd and the term runs on commit 7ff49bb, the revision with the comparator's offset storage. No mismatch sample was run. `make reviews CORNER=NAME` repeats a corner.

The folder cpu holds one nominal run of each bench at tt made by `make cpu`, with the bench's output, its wall time and the user and system CPU of the run and every process it started (GNU time). Those runs were made with other simulations on the machine, so their times are upper figures. The lane's file is its run lane-tt of commit eaf54ac, made with the same command while the other three corners ran beside it, the sampler's is of commit 78ea7f4, and the other files are of commit 7e80829. ci-budget.md sets each bench's CPU budget against them.
