# phase_interp: pi bench read a boundary code before it settled

The pi bench first stepped each boundary code with its thermometer line and its sign line switching together, and it reads code 0 a second time at the end of the turn. The two readings of code 0 differed by 0.69 degree (0.40 degree after the sign switches were reworked), while a run that held code 0 for 30 ns drifted by only 0.09 degree after the first 7 ns.

When both lines moved at once, the leaving unit's current still flowed while the sign switches changed over, and the tails took several nanoseconds to recover. The logic never does this: it changes a sign only in an update that leaves the pair empty before and after. The bench now changes each sign at the end of the boundary code, 100 ps before the next code brings the first unit in, and the two readings of code 0 agree within 0.11 degree.
