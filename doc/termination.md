# Termination and calibration

## 1. Design

The line is terminated by two term_leg legs of 50 ohm, one from each pad to the centre tap, inside rx_term. Each leg is a fixed part and five binary-weighted res_high_po segments, each switched by a PMOS at the centre-tap end with its n-well on the tap, so the switches see the line common mode as gate drive. A higher code on trim[4:0] lowers the resistance, from about 64 ohm at code 0 to 40 ohm at code 31 at tt.

The code is found by the calibration loop. term_replica is the leg copied as 32 of its own segments in series in every branch, 1.6 kohm at the 50 ohm code. One current runs from a PMOS source into the replica top, through the replica to its tap, through a PMOS follower and out through rext, a 1.6 kohm precision resistor to ground off chip. The follower holds the replica's tap at the voltage of ctap_copy, the buffered centre-tap copy of vcm_bias, so the replica switches see the legs' gate drive. Because one current crosses both resistors, the replica drop equals the rext drop exactly when the replica is 32 legs, whatever the current. cal_comparator compares the two drops, and the logic term_cal searches the code on its decisions, MSB first, and then compares once more at the result.

The comparator never puts the two drops on transistor pairs. Four 0.4 pF capacitors sample the replica and rext nodes while strobe is low, and when strobe rises their bottom plates swap nodes, so the floating inputs move by the difference of the two drops. A static three-stage preamplifier with its first-stage offset stored on capacitors feeds a StrongARM latch, which decides when strobe falls, 16 ns after the swap.

## 2. Ports

The ports of term_replica are listed below. They follow term_leg, with the scalar trim_b0 to trim_b4 in place of a bus.

| Port | Direction | Description |
|---|---|---|
| top | inout | replica top, the pad end of every branch |
| ctap_copy | inout | switch end and n-wells, held at the centre-tap voltage by the level |
| trim_b0 to trim_b4 | in | active-low switch drive, segment k on while trim_bk is low |
| vdd, vss | supply | vdd is unused and kept for the port order |

The ports of cal_comparator are listed below.

| Port | Direction | Description |
|---|---|---|
| rep_p, rep_n | in | replica top and tap, near 1.2 V |
| ext_p, ext_n | in | rext and its ground, near 0 V |
| clk | in | strobe: sample while low, decide on the falling edge |
| en | in | low holds the sampling phase and turns the bias off |
| out | out | high when rep_p - rep_n exceeds ext_p - ext_n (cal_hi), held until the next decision |
| vdd, vss | supply | 1.8 V and ground |

The ports of the SPICE level term_cal are listed below in netlist order.

| Port | Direction | Description |
|---|---|---|
| trim0 to trim4 | in | trim code, CMOS, the same lines as rx_term's |
| strobe | in | comparator clock from the logic |
| en | in | high enables the reference, the replica current and the comparator |
| ctap_copy | in | from rx_term (vcm_bias) |
| rext | analog | pin to the precision resistor |
| cal_hi | out | comparator decision |
| vdd, vss | supply | 1.8 V and ground |

The ports of the logic module term_cal are listed below. It runs on clk_ref, and every output comes straight from a flop.

| Port | Direction | Description |
|---|---|---|
| clk, rst_n | in | clk_ref (125 MHz) and asynchronous reset |
| start | in | a rising edge starts a search, ignored while busy |
| settle_cycles[7:0] | in | cycles from a trim change to its strobe, 8 by default, values below 1 act as 1 |
| timeout_cycles[9:0] | in | limit on the whole search, 1023 by default |
| cal_hi | in | comparator output, taken through two flops |
| strobe | out | comparator clock, high for two cycles per comparison |
| trim[4:0] | out | code, 16 after reset and at the start of a search |
| busy, done, fail, timed_out | out | status, held until the next start |

## 3. Replica

Every branch of the leg is copied as 32 of the leg's own segments in series, so each branch keeps the leg's width, length and head share. The replica then tracks 32 legs over the resistor corners and temperature, including the heads, whose spread differs from the body's. The switches are the leg's widths divided by 32 at the same 0.15 um length. The branches are listed below.

| Branch | Leg segment | Replica | Leg switch | Replica switch |
|---|---|---|---|---|
| fixed, three in parallel | res_high_po_5p73, L 2.11 um | 32 in series each | none | none |
| weight 1 | res_high_po_0p35, L 2.067 um | 32 in series | 24 um | 0.75 um |
| weight 2 | res_high_po_0p69, L 2.090 um | 32 in series | 48 um | 1.5 um |
| weight 4 | res_high_po_1p41, L 2.070 um | 32 in series | 96 um | 3 um |
| weight 8 | res_high_po_2p85, L 2.058 um | 32 in series | 192 um | 6 um |
| weight 16 | res_high_po_5p73, L 2.049 um | 32 in series | 384 um | 12 um, two fingers |

The ratio of replica to leg is given below at three codes. The figures come from a DC run of term_replica against one term_leg on the schematic, both taps at 1.2 V, the leg at 50 mV and the replica at 200 mV. This is a design run, not one of the sign-off benches.

| Corner | Leg, code 0 / 15 / 31 (ohm) | Replica, code 0 / 15 / 31 (ohm) | Worst deviation of replica / 32 legs, codes 0 to 31 |
|---|---|---|---|
| tt | 64.09 / 49.72 / 40.13 | 2050.9 / 1591.2 / 1283.7 | -0.05 % |
| ss_cold | 71.12 / 55.50 / 45.01 | 2275.9 / 1774.7 / 1438.1 | -0.17 % |
| ss_hot | 74.94 / 57.89 / 46.64 | 2398.0 / 1853.2 / 1492.5 | +0.03 % |
| ff_cold | 54.09 / 42.20 / 34.16 | 1730.9 / 1349.6 / 1091.7 | -0.12 % |

In 32 mismatch samples at tt (code 16, same run) the ratio moved by 0.45 % (one sigma) and by at most 0.95 %, against the 1.5 % of the replica-to-leg item of the budget. The replica resistance moves by 0.25 % (tt) and 0.7 % (ss_cold) for 50 mV on its tap, through the switches.

## 4. Replica current and tap

The level term_cal holds the reference, the replica current and the tap copy, as listed below with their sizes.

| Part | Devices | Reason |
|---|---|---|
| reference | 110 kohm res_xhigh_po from vdd into a 5/2 um NMOS diode | about 10 uA at tt, one NMOS threshold below vdd |
| replica source | PMOS 12 x 16/1 um from a 16/1 um diode | 90 uA at tt, 67 to 110 uA over the corners; the value is not critical |
| follower | PMOS 60 x 4/0.5 um, n-well on the tap | carries the replica current from the tap to rext |
| tap copy | PMOS 4/0.5 um diode from ctap_copy at 2 uA | same finger and current density as the follower, so the tap sits near ctap_copy |
| gate hold | 2 pF MIM on the follower gate | the tap recovers from the comparator's charge in the follower's own 1/gm |
| disable | switches on the reference, the copy source, the follower gate and the tap | no node floats while en is low |

The operating point of the loop at code 15 is listed below, from an operating-point run of rx_term and the level on the schematic (a design run).

| Corner | Replica current (uA) | Replica drop (mV) | Tap above ctap_copy (mV) | Top (V) |
|---|---|---|---|---|
| tt | 89 | 141 | 12 | 1.34 |
| ss_cold | 67 | 118 | 22 | 1.33 |
| ss_hot | 73 | 136 | 11 | 1.33 |
| ff_cold | 110 | 148 | 18 | 1.35 |

After en rises, the tap is within 42 mV of ctap_copy in 300 ns and within 19 mV in 500 ns at tt (a transient run of the level). en must therefore be high for at least 500 ns before a search starts, which the sequencer's 64-cycle bias wait provides at bring-up. While en is high the calibration draws about 150 uA at tt; en should be high only from that wait to the end of a search.

## 5. Comparator

The comparator works in two phases of its clock, as listed below. The internal phases come from two clkdlybuf4s50_1 cells (about 0.6 ns each at tt) and kit gates.

| Phase | x_p, x_n, g_p, g_n | Bottom of C1, C2 (x_p) | Bottom of C3, C4 (x_n) | Latch |
|---|---|---|---|---|
| clk low | held at vdd | rep_p, ext_n | rep_n, ext_p | holds the last decision |
| clk high, after one delay | floating | rep_n, ext_p | rep_p, ext_n | precharged |
| clk falls | floating | as above | as above | decides, SR latch updated |
| two delays after the fall | held at vdd again | back to the first nodes | back to the first nodes | holds |

x_p therefore moves by (ext - rep) and x_n by (rep - ext), 0.83 of the difference between them at tt. At the threshold neither input moves, so the nonlinear gate capacitance of the first stage adds no error, and a mismatch of the MIM capacitors enters only as their ratio, 0.03 % for 14 x 14 um. The sizes are listed below.

| Part | Size | Reason |
|---|---|---|
| C1 to C4 | 14 x 14 um MIM, about 0.39 pF | sets the swing on x against 0.1 pF of first-stage gate |
| bottom switches | PMOS 8/0.15 um at the rep nodes, NMOS 2/0.15 um at the ext nodes | the rep nodes sit near 1.2 V; the two kinds switch at about the same speed, so x_p and x_n move together |
| input reset | PMOS 2/0.15 um to vdd, matched pairs | their charge is common mode |
| stage 1 | NMOS pair 16/1 um, 21 uA tail, 30 kohm res_xhigh_po loads | static, so no clocked charge reaches x; gain 6.7, with the pair saturated at gates of vdd |
| offset storage | C11, C12 14 x 14 um MIM into g_p, g_n, held at vdd while sampling | stores the output offset of stage 1 |
| stages 2 and 3 | NMOS pairs 16/1 and 2/0.5 um, 11 uA tails, 60 kohm loads, 50 fF on the last outputs | 270 from x to the latch with C11 and C12; the 50 fF take up the latch's kick |
| latch | StrongARM, pair 4/0.5 um, 2/0.15 um precharge, NAND SR latch, buf_2 output | decides on the falling edge of clk |
| bias | 200 kohm res_xhigh_po into a 2/2 um diode, about 5 uA | tails by mirror ratio, off with en |

A transient run of the comparator alone at tt gave a gain of 220 from the difference of the drops to the latch input, 45 mV at the latch for 0.2 mV, and 39 uA of supply current while enabled. Its input-referred offset is listed below as a share of the replica drop, from a bisection of the rext value at which the decision changes, with the level, rx_term and 1 pF on rext, at code 15 on the schematic (a design run). 0.1 % is 0.14 mV at tt.

| Run | Samples | Mean | Sigma | Least | Greatest |
|---|---|---|---|---|---|
| no mismatch, tt | 1 | +0.39 % | | | |
| mismatch, tt | 16 | +0.26 % | 0.26 % | -0.46 % | +0.60 % |

The worst sample, +0.60 % (0.85 mV), is within the 1.5 % of the budget. Mismatch samples at other corners were not run.

## 6. Calibration logic

A search follows the steps below. Each comparison takes settle_cycles + 5 cycles: the settle count, two cycles of strobe high, and three cycles until the decision has passed the two synchroniser flops and is read.

1. On a rising edge of start, busy is set, done, fail and timed_out are cleared and trim is set to 16.
2. For bits 4 down to 0, the bit under test is set, the comparison is made, and the bit is kept if cal_hi is high (the replica is above rext, so the code must rise).
3. One more comparison is made at the result. fail is set only when the code is 31 and cal_hi is still high, or the code is 0 and cal_hi is still low. The rail code is kept.
4. done is set and busy cleared.

The result is the highest code whose replica is still above rext, so the error is at most one step (1.9 %) and lies on the high side of 100 ohm, less the comparator's offset. If the elapsed cycle count reaches timeout_cycles first, the search stops with done, fail and timed_out set and trim holding the bits decided so far, with the bit under test cleared. With the defaults a search takes 78 cycles, 626 ns from the rising edge of start to done in the term bench. The module passes `verilator --lint-only -Wall` and `yosys -p "read_slang rtl/term_cal.sv; synth -top term_cal"` with no warning, and `make all` compiles it for d_cosim into build/term_cal.vvp with a 1 ns / 1 ps time scale given in its command file.

## 7. Results

The term bench runs term_cal in ngspice's d_cosim (Icarus) against rx_term, the level term_cal and the CTLE as load, all on the schematic. clk_ref is a 125 MHz clock with 0.3 ns edges through 50 ohm, the logic's outputs reach the trim lines and strobe through 100 ps bridges and 1 kohm, and rext is 1.6 kohm with 1 pF. After the search the same transient holds the code and steps the line source through 40 ns plateaus at 1.1 and 1.3 V common mode with 0.25 V of differential swing at the pads. The results are listed below, from `signoff sim signoff/lane.toml term` with `--corner tt`, `--corner ss_cold` and `--corner ss_hot,ff_cold`, each at -40, 27 and 105 C. ss_hot differs from ss_cold only in temperature, so at the three temperatures of the row it gave the same figures as ss_cold, and it is not listed again.

| Corner | Temperature (C) | Code | done / fail / timed_out | Rdiff at 1.1 / 1.3 V (ohm) | Search (ns) | Supply, calibrating / idle (uA) |
|---|---|---|---|---|---|---|
| tt | -40 | 13 | 1 / 0 / 0 | 102.21 / 100.39 | 626.3 | 191.1 / 47.1 |
| tt | 27 | 15 | 1 / 0 / 0 | 100.12 / 99.07 | 626.2 | 195.9 / 47.7 |
| tt | 105 | 17 | 1 / 0 / 0 | 100.13 / 99.07 | 626.6 | 201.1 / 48.6 |
| ss_cold | -40 | 22 | 1 / 0 / 0 | 103.69 / 99.86 | 626.4 | 150.5 / 36.9 |
| ss_cold | 27 | 22 | 1 / 0 / 0 | 102.88 / 101.90 | 626.3 | 155.1 / 37.5 |
| ss_cold | 105 | 25 | 1 / 0 / 0 | 101.54 / 100.32 | 626.6 | 159.5 / 38.2 |
| ff_cold | -40 | 4 | 1 / 0 / 0 | 101.03 / 100.75 | 626.2 | 245.0 / 60.7 |
| ff_cold | 27 | 5 | 1 / 0 / 0 | 101.22 / 100.23 | 626.2 | 250.6 / 61.4 |
| ff_cold | 105 | 7 | 1 / 0 / 0 | 100.70 / 100.43 | 626.6 | 256.3 / 63.1 |

The differential resistance lies from 99.07 to 103.69 ohm, within the specification's 90 to 110 ohm. The supply current is that of vdd for rx_term and the level, with the CTLE and its bias on a separate supply. The bench took 1.9 minutes at tt and 2.6 minutes at ss_cold with two runs at a time.

## 8. Accuracy

The termination accuracy items of the budget are compared below with what was measured. The trim step is the leg's own, and the others come from the runs above.

| Item | Budget | Measured |
|---|---|---|
| trim step, one-sided | 2.2 % | at most 1.9 % at tt |
| comparator offset | 1.5 % | +0.39 % without mismatch, -0.46 to +0.60 % over 16 samples at tt |
| replica to leg | 1.5 % | 0.17 % worst over four corners, 0.95 % worst of 32 samples at tt |
| switch resistance, 1.1 and 1.3 V common mode | 1 % | up to 1.9 % from the value at 1.2 V (ss_cold, -40 C), from the spread of the two Rdiff values |
| total, worst case | 6.2 % | -0.9 to +3.7 % in the term bench |

The switch item is larger than its budget at ss_cold and -40 C, where the PMOS switches have the least gate drive, but the total stays within the budget. A calibration does not follow temperature: at a fixed code the leg rises by 4.5 % from -40 to 105 C (4.4 % at ss_cold, DC runs of term_leg at code 14). Recalibration at wake is the register option for this drift.

## 9. Not run

Mismatch samples of the comparator and of the replica were run at tt only. The lane with the calibration level in place, the enable settling at corners other than tt, and the recovery of rext with more than 1 pF of board capacitance were not run for this section. No layout is drawn.
