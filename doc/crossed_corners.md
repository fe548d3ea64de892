# Crossed corners

## 1. Corners

The sign-off corners are tt, ss_hot, ss_cold and ff_cold, with the kit's resistors and capacitors moved with the transistors. The specification allows 1.71 to 1.89 V and -40 to 105 C, and the kit's passives vary apart from its transistors, so each block's testbench is also run once at the crossings listed below. Slow and cold with high passives is the locked ss_cold and is not repeated. These corners are not part of CI.

| Corner          | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|-----------------|---------|------------|-----------------|--------------------------|
| ff_hot_low      | ff      | 1.71       | 105             | low                      |
| ff_hot_rc_high  | ff      | 1.71       | 105             | high                     |
| ff_cold_rc_high | ff      | 1.89       | -40             | high                     |
| ss_cold_rc_low  | ss      | 1.71       | -40             | low                      |
| ss_hot_rc_low   | ss      | 1.71       | 105             | low                      |

The term and rx_input testbenches sweep the temperature themselves (-40, 27 and 105 C) at each corner. For these two, ss_cold_rc_low and ss_hot_rc_low are the same run, and ff_hot_rc_high differs from ff_cold_rc_high in the supply alone.

## 2. Runs

Every figure below comes from one run of `make crossed` on 21 December 2026, from 01:23 to 02:16 UTC. The target runs `signoff sim` with the configuration that adds these corners to the sign-off configuration, once for each testbench and corner, with `--samples 0`, so no mismatch is simulated. Each run used one core and three ran side by side on a shared eight-core machine. The circuits are the schematics with estimated wire loads. No layout was extracted. The logs, with each run's exit status and wall time, are kept under doc/runs/crossed. The few scratch runs named in sections 4 and 5 were made on the same schematics after the target had finished and are not logged there.

Every run exited 0 and every row of the specification and of the project that the eight testbenches read was met at every crossed corner. Two operating points needed true gmin stepping after dynamic gmin stepping failed (one trim step of rx_input at ff_hot_low and 105 C, and demux at ff_cold_rc_high), and both then converged.

## 3. Results

The figures are listed below. The limit column holds the specification's limit or the project's own row where one reads the figure, and the design's budget elsewhere. A range gives the least and greatest value over the temperatures or codes that the testbench covers.

| Testbench | Figure                                            | Limit or budget   | ff_hot_low      | ff_hot_rc_high  | ff_cold_rc_high | ss_cold_rc_low  | ss_hot_rc_low   |
|-----------|---------------------------------------------------|-------------------|-----------------|-----------------|-----------------|-----------------|-----------------|
| term      | trim code from term_cal at -40, 27, 105 C         | 0 to 31, off rail | 4, 6, 8         | 21, 23, 27      | 21, 23, 26      | 4, 5, 7         | 4, 5, 7         |
| term      | calibration fail or time-out                      | none              | none            | none            | none            | none            | none            |
| term      | differential resistance after calibration (ohm)   | 90 to 110         | 98.67 to 101.12 | 97.99 to 102.94 | 99.19 to 102.84 | 99.84 to 101.53 | 99.84 to 101.53 |
| rx_input  | return loss, 0.1 to 2 GHz, worst temperature (dB) | at least 12       | 16.04           | 18.25           | 18.26           | 15.50           | 15.50           |
| ctle      | DC gain / gain at 1 GHz (dB)                      |                   | -2.85 / 8.71    | -1.59 / 10.31   | -0.57 / 13.02   | -1.30 / 11.44   | -1.40 / 11.03   |
| ctle      | output common mode, mean (least) (V)              | 1.10 to 1.45      | 1.228 (1.218)   | 1.093 (1.081)   | 1.293 (1.277)   | 1.278 (1.268)   | 1.237 (1.225)   |
| ctle      | 1 dB linear input at 1 GHz (mV)                   |                   | 342             | 351             | 274             | 257             | 263             |
| ctle      | supply current (mA)                               | 8.0 at tt         | 6.07            | 5.95            | 6.00            | 5.77            | 5.96            |
| slicer    | offset, worst of 1.10, 1.20, 1.45 V (mV)          | at most 60        | 0.16            | 0.16            | 0.16            | 0.78            | 0.47            |
| clocking  | clk_ref period, idle and across the enable (ns)   | 8                 | 8.00            | 8.00            | 8.00            | 8.00            | 8.00            |
| clocking  | receiver output swing (mVppd)                     |                   | 573             | 671             | 691             | 539             | 569             |
| clocking  | receiver output common mode (V)                   | 1.2 to 1.5        | 1.299           | 1.231           | 1.402           | 1.333           | 1.306           |
| clocking  | bias outputs, switched / clock (uA)               | 20                | 19.85 / 19.89   | 19.85 / 19.90   | 19.77 / 19.79   | 19.37 / 19.40   | 19.78 / 19.82   |
| clocking  | switched bias on after en (ns)                    |                   | 20.8            | 20.8            | 21.9            | 23.0            | 21.3            |
| pi        | INL, worse slice (deg)                            | at most 18        | 5.38            | 3.82            | 5.03            | 5.08            | 4.47            |
| pi        | least step (deg)                                  | above 0           | 3.92            | 4.39            | 3.52            | 3.61            | 4.25            |
| pi        | least slope over 64 codes (mV/ps)                 | at least 1.5      | 2.68            | 2.57            | 3.03            | 2.82            | 2.93            |
| pi        | output common mode over 64 codes (V)              | 1.2 to 1.5        | 1.276 to 1.299  | 1.292 to 1.317  | 1.391 to 1.408  | 1.313 to 1.327  | 1.287 to 1.314  |
| sampler   | skew from 90 degrees, code 16 / code 8 (UI)       | at most 0.05      | 0.0034 / 0.0029 | 0.0034 / 0.0032 | 0.0025 / 0.0013 | 0.0010 / 0.0019 | 0.0008 / 0.0015 |
| sampler   | D0 aperture (ps)                                  |                   | 28.0            | 27.4            | 20.7            | 41.1            | 42.8            |
| sampler   | clock to output, 100 mV input (ps)                |                   | 245.5           | 245.7           | 181.6           | 293.6           | 329.2           |
| sampler   | duty-cycle error, cki / D0 converter (ps)         | 2.5               | 9.6 / 4.3       | 7.4 / 2.1       | 11.4 / 6.6      | 10.6 / 11.6     | 0.8 / 2.0       |
| demux     | bit errors in 20 words                            | 0                 | 0               | 0               | 0               | 0               | 0               |
| demux     | latch setup / hold margin (ps)                    | 150               | 331 / 263       | 331 / 263       | 280 / 260       | 359 / 268       | 384 / 273       |
| demux     | word setup / hold at clk_250 (ps)                 | 1000              | 1851 / 2135     | 1851 / 2135     | 1865 / 2097     | 1752 / 2176     | 1803 / 2177     |

The calibration lands at least four codes from either rail at every crossing, and the DC search of rx_input agrees with it within one code. The lowest return loss is at ss with low passives and -40 C, where the whole input measures 575 fF per side at 1 GHz. The demux has no kit resistor or capacitor, so ff_hot_low and ff_hot_rc_high give the same figures.

## 4. Findings

The CTLE output common mode at ff_hot_rc_high is 1.093 V on average and 1.081 V at its least, below the 1.10 V floor that the slicer input range then had. No row failed, and the slicer still decided correctly at 1.00 to 1.08 V in a scratch run at this corner without mismatch. The cause is a tail current that does not track the load resistors (note "ctle: output common mode below the slicer range at ff_hot_rc_high"). The slicer range now starts at 1.05 V, and after this target had run, the slicer testbench was extended to 1.05 V and run again at the four sign-off corners, at ff_hot_rc_high (0.16 mV without mismatch) and with 32 mismatch samples at tt (17.66 mV worst), so the table's slicer row predates that change (note "strongarm_slicer: input common mode range at the crossed corners").

The duty-cycle error of cki exceeds the 2.5 ps budget at four of the five crossings and that of the D0 converter at three, as both do at the locked corners other than ss_hot (Sampler bank, section 5). It does not enter the data-to-edge spacings, because every slicer fires on a rising edge of its own converter, and the skew stays below 0.0035 UI. The largest converter error, 11.6 ps at ss_cold_rc_low, is 2.0 ps above a scratch run at ss_cold, and the note "cml_to_cmos: duty-cycle error at the crossed corners" lists the figures. The budget of cki has since been set from the demux's latch margins on its falling edge, -200.9 to +206.8 ps at the locked corners (Demux, section 5), which every figure of these crossings meets.

## 5. Run times

The wall time of each run is listed below in seconds.

| Testbench | ff_hot_low | ff_hot_rc_high | ff_cold_rc_high | ss_cold_rc_low | ss_hot_rc_low |
|-----------|------------|----------------|-----------------|----------------|---------------|
| term      | 539        | 105            | 107             | 156            | 166           |
| rx_input  | 42         | 27             | 36              | 41             | 42            |
| ctle      | 52         | 44             | 46              | 49             | 47            |
| slicer    | 13         | 12             | 11              | 11             | 10            |
| clocking  | 357        | 363            | 369             | 347            | 333           |
| pi        | 745        | 751            | 807             | 775            | 766           |
| demux     | 253        | 255            | 270             | 240            | 232           |
| sampler   | 185        | 195            | 221             | 196            | 186           |

The term run at ff_hot_low took five times as long as the others because its 27 C transient alone ran for about eight minutes, against half a minute at -40 and 105 C. A second run of the same corner repeated it, with the same figures to the last digit. Its figures are in line with the other temperatures, and the note "term: slow calibration transient at ff_hot_low and 27 C" gives what was found.

## 6. Not run

Mismatch samples were not run at the crossed corners, so the slicer offset and sampling skew rows with samples are covered only at the corners the sign-off runs them. The channel, pi_boundary, model, lane and logic testbenches were not run at the crossings. The sampler testbench drives its data at 1.2 V, so the slicers were not run at the CTLE's 1.08 V output of ff_hot_rc_high except in the scratch run above. No figure here comes from an extracted layout.
