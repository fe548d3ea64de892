# CPU budget of the sign-off run

## 1. Budget

CI runs `signoff run signoff/lane.toml -j 8`, which gives every bench run one
core and starts the runs in the order of the rows, so the four lane runs
start first and set the critical path. The lane bench takes a second core
for its two transistor runs, which signoff does not count. The planted
faults run after the benches. The budget below must fit 60 minutes of wall
time on eight cores (480 core-minutes) with the sampler bank's
configuration, the logic's flow and the idle run, which are not built yet,
already counted. Budget and measured figures are CPU minutes of one run, at
each corner where the bench runs. The measured figures are the nominal runs
at tt of doc/runs/cpu (`make cpu`, GNU time, user plus system), except the
lane's, which are the worst of its runs at the four corners, and the
sampler's, which is the worst per run of its mismatch runs at tt, ss_hot and
ss_cold. All were made with other simulations on the machine.

| Bench or item                    | Runs in CI                  | Budget a run | Measured a run | Budget in all | Measured in all |
|----------------------------------|-----------------------------|--------------|----------------|---------------|-----------------|
| lane (two transistor runs, blocks, calibration, logic) | 4 corners | 34   | 31.2 to 33.9   | 136           | 126             |
| model (calibration, blocks, model) | 4 corners                 | 7            | 5.3            | 28            | 21              |
| sampler                          | 4 nominal, 48 mismatch      | 1.5          | 1.2 to 1.5     | 78            | 72              |
| pi                               | 4 corners                   | 5            | 3.2            | 20            | 13              |
| demux                            | 4 corners                   | 3            | 2.4            | 12            | 10              |
| term                             | 4 corners                   | 1.5          | 1.1            | 6             | 4               |
| slicer                           | 32 mismatch samples         | 0.15         | 0.09           | 5             | 3               |
| rx_input, ctle, channel, logic   | 4, 4, 1, 1                  | 0.5          | 0.02 to 0.4    | 5             | 3               |
| fault ctle_degeneration_resistor | model at 4 corners          | 7            | 5.3            | 28            | 21              |
| faults pad_diode_area, pi_code_sign_early | rx_input at 4 corners, logic | 0.5 | 0.3 to 0.4     | 3             | 2               |
| set-up: netlists, RTL, pytest    | 1                           | 2            | about 1        | 2             | 1               |
| sampler bank configuration (DRC, LVS, extraction, skew at 4 corners), not built | 1 | 10  | not built      | 10            |                 |
| flow of the logic, not built     | 1 (up to 4 cores)           | 20           | not built      | 20            |                 |
| idle run on transistors, not built | 4 corners                 | 3            | not built      | 12            |                 |
| layout and flow faults, not built | 2                          | 10           | not built      | 20            |                 |
| total                            |                             |              |                | 385           | 276 built       |

The total is 80 % of the 480 core-minutes. The critical path is the lane
at its slowest corner (17 to 20 minutes of wall time, 13 to 15 of them the
two transistor runs side by side), then the CTLE fault's model runs (about 6
minutes), with the set-up before them. The lane's runs and the sampler's
mismatch runs were cut first: the lane from one 340-bit run of about 45
minutes to two 192-bit runs side by side, and the sampler deck from 3.1 to
3.7 CPU minutes a run to 1.2 to 1.5. The first budget gave the sampler 1.0
CPU minute a run and the pi bench 4, which the decks did not reach, so the
table carries 1.5 and 5.

## 2. Measured in CI

A clean-clone CI run of commit faf70e4 on eight cores (`CI=true bash
.ci/run` with an empty HOME, beside the shared folder) took 40.4 minutes of
wall time: about a minute of set-up and tests, 32.4 minutes of benches and
7.6 minutes of planted faults. The four lane benches started first and took
24 to 25.5 minutes each, 19.6 to 20.6 of them the two transistor runs side by
side with the sampler's mismatch runs on the other cores. That run failed on
its faults, because a check on the model's new CTLE fit stopped the model
bench under the CTLE fault. After the mend, a clean-clone CI run of commit
92d418a passed in 40.6 minutes: 31.1 minutes of benches and 9.1 of faults,
with the same figures.

