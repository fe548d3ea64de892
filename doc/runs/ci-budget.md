# CPU budget of the sign-off run

## 1. Budget

CI runs `signoff run signoff/lane.toml -j 8`, which gives every bench run one
core and starts the runs in the order of the rows, so the four lane runs
start first and set the critical path. The planted faults run after the
benches. The budget below must fit 60 minutes of wall time on eight cores
(480 core-minutes) with the sampler bank's configuration, the logic's flow
and the idle run, which are not built yet, already counted. Figures are CPU
minutes of one run, at each corner where the bench runs.

| Bench or item                    | Runs                        | Budget a run (CPU min) | Budget in all (CPU min) |
|----------------------------------|-----------------------------|------------------------|-------------------------|
| lane (two transistor runs, blocks, calibration, logic) | 4 corners | 34             | 136                     |
| model (calibration, blocks, model) | 4 corners                 | 7                      | 28                      |
| sampler                          | 4 nominal, 48 mismatch      | 1.0                    | 52                      |
| pi                               | 4 corners                   | 4                      | 16                      |
| term                             | 4 corners                   | 3                      | 12                      |
| slicer                           | 32 mismatch samples         | 0.15                   | 5                       |
| rx_input, ctle, channel, logic   | 10                          | 0.5                    | 5                       |
| fault ctle_degeneration_resistor | model at 4 corners          | 7                      | 28                      |
| faults pad_diode_area, pi_code_sign_early | rx_input at 4 corners, logic | 0.5           | 3                       |
| set-up: netlists, RTL, pytest    | 1                           | 4                      | 4                       |
| sampler bank configuration (DRC, LVS, extraction, skew at 4 corners), not built | 1 | 10           | 10                      |
| flow of the logic, not built     | 1 (up to 4 cores)           | 20                     | 20                      |
| idle run on transistors, not built | 4 corners                 | 3                      | 12                      |
| layout and flow faults, not built | 2                          | 10                     | 20                      |
| total                            |                             |                        | 351                     |

The total is 73 % of the 480 core-minutes. The critical path is the lane
at its slowest corner (about 20 minutes of wall time with its two
transistor runs side by side), then the CTLE fault's model runs (about 8
minutes), with the set-up before them.
