# sampler_bank: mismatch skew at ss_cold

The sampler testbench with 16 mismatch samples at ss_cold gave a worst skew
of 0.0607 UI (sample 16, code 8, E0 to D1 spacing 280.4 ps), against the
0.05 UI limit. The other 15 samples gave 0.017 to 0.048 UI, and the same
samples at tt gave 0.0446 UI at worst. The apertures of sample 16 were within
7 ps of each other, so the error sat in the clock paths ahead of the slicer
clock pins.

## Cause

A testbench of one converter with its inv_2 and inv_4 slicer buffers, a
clkbuf_4 and a slicer clock load was driven by an 850 mVppd sine at 1 GHz and
1.334 V common mode through 640 ohm and 30 fF, like the interpolator output
at code 8. Over 30 mismatch samples at ss_cold (scratch run ssc_base, on
the schematic), the delay from the CML crossing to the clock pin had a
spread of 7.3 ps sigma, against 3.4 ps at tt (run tt_base). The split by
stage is given below.

| Stage | Mean delay (ps) | Sigma (ps) |
|---|---|---|
| pair, CML crossing to op and on crossing | 51.8 | 2.2 |
| coupling, op and on crossing to xp crossing vrep | -25.2 | 1.3 |
| gain inverter, xp crossing to ap at vdd/2 | 127.4 | 7.8 |
| gain inverter, xn crossing to an at vdd/2 | 144.7 | 4.7 |
| restoring stage, ap to bp | 99.5 | 2.5 |
| clock gate, bp to out | 123.0 | 1.9 |
| slicer buffers, out to clock pin | 130.5 | 2.4 |
| whole path | 506.9 | 7.3 |

A regression of the delay on the operating-point thresholds put 0.52 ps/mV
on the gain NMOS M1 and 0.26 to 0.29 ps/mV on the gain PMOS M2 and M4. The
replica, the pair and M3 had at most 0.11 ps/mV each. At ss_cold (1.71 V,
-40 C) the gain devices have thresholds of 0.79 V (NMOS) and 0.90 V (PMOS),
which add up to the supply, so an inverter held at its trip point runs near
threshold. Its drive then follows threshold mismatch almost exponentially, and
the mismatch moves the edge by about twice what the trip-point shift alone
would give. The edge at the coupled node rose at only 1.8 mV/ps.

## Alternatives

The single-converter testbench at ss_cold gave the spreads below, each over
30 samples (scratch runs ssc_lvt to ssc_tail27_c7, on the schematic).

| Change | Sigma (ps) | Converter current, ss_cold (uA) |
|---|---|---|
| none | 7.3 | 453 |
| gain stage and replica in LVT devices (4/0.15 and 8/0.35 um) | 6.5 | 632 |
| gain stage and replica NMOS in LVT only | 5.3 | 467 |
| gain devices at twice the width | 6.8 | 496 |
| gain devices at L = 0.3 um | 37 | 475 |
| tail resistor at L = 2.7 um (about 2.1 kohm) | 4.3 | 505 |
| tail resistor at L = 2.2 um (about 1.7 kohm) | 3.9 | 524 |
| tail resistor at L = 2.7 um and 7 by 7 um coupling capacitors | 4.2 | 504 |

LVT devices give the gain stage more overdrive, but their threshold
mismatch in the kit is nearly twice that of the standard devices. Wider
devices load the coupled node and cut its slope to 1.3 mV/ps, and at
L = 0.3 um the gain stage became too slow to square the edge. A larger pair
current raises the swing and the slope at the coupled node (2.5 mV/ps with
the 1.7 kohm tail), which divides every trip-point error in the gain stage,
and it also shortens the delay.

## Attempts

Each attempt was run with the sampler testbench, 16 mismatch samples at
ss_cold and at tt, on the schematic.

| Attempt | Change | Worst skew, ss_cold | Worst skew, tt | Bank current, tt | Runs |
|---|---|---|---|---|---|
| before | | 0.0607 UI (sample 16) | 0.0446 UI (sample 13) | 2.94 mA | sampler-ssc, sampler-final-mc-tt |
| 1 | tail R5 from L = 4.9 to 2.2 um, about 200 uA a pair | 0.0429 UI (sample 13) | 0.0416 UI (sample 13) | 3.14 mA | skew-a1, skew-a1-tt |
| 2 | as 1, restoring NMOS M5 and M7 from 1 to 1.5 um | 0.0432 UI (sample 13) | 0.0417 UI (sample 13) | 3.14 mA | skew-a2, skew-a2-tt |
| 3 | as 1, restoring NMOS M5 and M7 from 1 to 1.2 um | 0.0417 UI (sample 13) | 0.0425 UI (sample 13) | 3.14 mA | skew-a3, skew-a3-tt |

Attempt 1 met the limit and cut sample 16 to 0.0386 UI, but the duty-cycle
error without mismatch at ss_cold grew from 13.7 to 15.4 ps at the D0
converter and from 12.7 to 14.3 ps at cki. A stronger restoring NMOS shortens
the high time of out at every corner and leaves the skew as it was. At
1.5 um (attempt 2) the duty-cycle error of cki fell to 1.3 ps at tt and
2.0 ps at ss_cold but went to -9.9 ps at ss_hot, and at ff_cold the
spacings kept moving by more than 0.2 ps a cycle until the end of the run
(run skew-final-nom, made for attempt 2), so that testbench gave no skew.
The cause of the ff_cold failure was not found. Attempt 3 takes 1.2 um,
with which the testbench settles at ff_cold as it did with 1 um, and it is
the design kept.

## Fix

The tail resistor R5 of cml_to_cmos is now L = 2.2 um (about 1.7 kohm,
200 uA), and the restoring NMOS M5 and M7 are 1.2 um wide. The
single-converter testbench at ss_cold (run ssc_final) gives 3.9 ps sigma
against 7.3 ps, with the gain inverter stage at 4.7 ps (xp) and 3.1 ps (xn),
and a delay 46 ps shorter. The sampler testbench gives the figures below.
The mismatch figures come from runs skew-a3 and skew-a3-tt, and the others
from the nominal runs inside them.

| Figure | Before, tt | Now, tt | Before, ss_cold | Now, ss_cold |
|---|---|---|---|---|
| worst skew, 16 mismatch samples | 0.0446 UI | 0.0425 UI (sample 13) | 0.0607 UI | 0.0417 UI (sample 13) |
| bank supply current | 2.94 mA | 3.14 mA | 2.00 mA | 2.30 mA |
| duty-cycle error of the D0 converter out | 8.4 ps | 3.8 ps | 13.7 ps | 9.6 ps |
| duty-cycle error of cki | 10.8 ps | 6.4 ps | 12.7 ps | 8.7 ps |
| converter delay, CML crossing to out | 238 ps | 226 ps | 370 ps | 323 ps |
| clock load on pii_p at 1 GHz | 14.3 fF | 15.4 fF | 14.5 fF | 15.6 fF |
| interpolator slope, code 8 | 3.58 mV/ps | 3.57 mV/ps | 2.97 mV/ps | 2.96 mV/ps |

The crossings of the interpolator outputs and of the slicer clock pins were
measured again in the sampler runs of the original design and of attempt 2,
at the same seeds, to split each spacing. In sample 16 at ss_cold and code
8, the E0 to D1 spacing of 280.4 ps held 3.8 ps from the interpolator and
24.8 ps from the difference of the two clock paths, and with the larger tail
current the clock path difference fell to 13.3 ps (spacing 268.8 ps). The
worst sample is now sample 13 at both corners. Its D0 to E0 spacing at code
16 (271.6 ps at ss_cold in attempt 2) holds 0.6 ps from the clock paths,
5.9 ps from the interpolator and 15.0 ps from the apertures of the D0 and E0
slicers, whose offset moves the instant on the 100 mV data step. Further
skew margin must come from the slicer offset, not from the converters.
