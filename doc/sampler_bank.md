# Sampler bank

## 1. Design

The sampler bank takes the CTLE output (din) and the interpolator's I and Q clocks and makes four decisions in every 1 GHz cycle. D0 and D1 sample on the rising and falling edges of the I clock, and E0 and E1 on the rising and falling edges of the Q clock. The bank is the SPICE level sampler_bank, built from four strongarm_slicer cells, four cml_to_cmos cells and kit clock buffers.

Each slicer has its own converter, and the converters of D1 and E1 take their CML pair swapped. Every slicer is then clocked by the rising edge of an identical path, so the duty-cycle error of a converter or buffer does not enter the data-to-edge spacings. Only the CML clocks themselves and the mismatch of the four paths can move one sampling instant against another. The cost is two more converters (about 0.7 mA each) against a design in which two converters use out and outb.

Each converter drives its slicer through an inv_2 and an inv_4. The D0 and E0 converters also drive clkbuf_4 copies (cki, ckq) for the demux and the logic, and the D1 and E1 converters carry an unloaded clkbuf_4 each, so all four converters see the same load.

## 2. Ports

The ports of sampler_bank are listed below in netlist order.

| Port | Direction | Description |
|---|---|---|
| din_p, din_n | in | slicer input from the CTLE, common mode 1.05 to 1.45 V |
| pii_p, pii_n | in | interpolated I clock, CML, common mode near 1.35 V |
| piq_p, piq_n | in | interpolated Q clock, as pii |
| en_clk | in | clock enable, active high, glitch-free |
| d0, d1 | out | data decisions on the rising and falling I edges |
| e0, e1 | out | edge decisions on the rising and falling Q edges |
| cki, ckq | out | CMOS copies of the D0 and E0 slicer clocks |
| vdd, vss | supply | 1.8 V and ground |

A decision is high when din_p was above din_n at the sampling instant. With en_clk low every converter output is held low, the slicers stay in precharge and d0 to e1 keep their last value.

## 3. Slicer

strongarm_slicer (ports in_p, in_n, clk, out_p, out_n, vdd, vss) is a StrongARM latch followed by a NAND SR latch. It evaluates while clk is high and precharges while it is low, and the SR latch holds each decision for the whole cycle. The input pair is 8/0.25 um in four fingers and sets both the offset and the input load. All four internal nodes are precharged by 2/0.15 um devices, which were widened on the schematic against a memory of the last decision at ss_cold (note "strongarm_slicer: decision memory at ss_cold"). The drawn slicer's threshold still follows its last decision at the slow corners (section 5.5). The decision nodes drive pin B of the NAND gates, the bottom device of each stack, because pin A loads them differently with the latch state and adds hysteresis.

## 4. CML-to-CMOS converter

cml_to_cmos (ports in_p, in_n, en, out, outb, vdd, vss) first takes the crossing of in_p and in_n with a resistor-loaded NMOS pair (4/0.3 um, 4 kohm loads, 1.7 kohm tail), which draws about 200 uA and swings about 0.8 V per side. Its outputs are coupled through 5 by 5 um MIM capacitors onto two gain inverters (4/0.15 and 8/0.15 um) biased through 26 kohm at the trip point of a replica of the same size. Restoring inverters (4/0.15 um PMOS, 1.2/0.15 um NMOS) with cross-coupled keepers follow, and the PMOS to NMOS ratio of the restoring stage sets the duty cycle at out.

The threshold mismatch of the gain inverters is the largest source of skew in the bank, because it is divided by the slope at the coupled node. At ss_cold the gain devices' thresholds add up to nearly the supply, so the inverters run near threshold at their trip point and their delay follows the mismatch steeply. The pair current is set for a slope of about 2.5 mV/ps at the coupled node at ss_cold (2.1 mV/ps at tt) to divide it, figures from a single-converter testbench on the schematic (runs ssc_final and tt_tail22). The gain inverters and the replica are sized for the same reason, and the clock gate uses nand2_2 and inv_4 so that its edges are fast and its own mismatch small.

The clock gate passes en through a latch open while the clock is high and then a latch open while it is low, and gates the clock with a NAND and an inverter. The gate input can only change early in the low phase, so raising or lowering en never cuts a pulse. outb is out inverted once and lags it by one gate delay.

## 5. Layout

The bank is drawn in Magic by layout/sampler_bank.tcl (`make build/layout/sampler_bank.gds`). It places four copies of one column side by side in time order D0, E0, D1, E1 and draws every wire between the cells. The leaves strongarm_slicer (15.0 by 22.4 um) and cml_to_cmos (20.0 by 31.2 um) come from their own scripts, and the kit cells are instances of the kit's layouts. The bank measures 109.0 by 76.3 um. It is DRC clean in the kit's KLayout deck and Magic's full rules, and LVS clean against spice/sampler_bank.spice with 512 devices and 15 ports, in `signoff run signoff/sampler_bank.toml --only drc,lvs,pex` of this revision. The layout is shown in doc/plots/sampler_bank_layout.png, made by layout/plot.py from the bank's GDS.

### 5.1 Columns

Each column holds the converter at the bottom, a kit row above it (tap, clkbuf_4, inv_2, inv_4, tap) and the slicer on top. The columns are translated copies, not mirror images, so the four paths from the CML bus to the slicer clock pins are drawn identically. The converter's out rises on metal2 to the inputs of the clkbuf_4 and the inv_2, the inv_2 drives the inv_4 on metal1, and the inv_4 output rises 1 um above the row and crosses to the slicer's clk pin on a 0.2 um metal2 track. Every column carries a clkbuf_4 on its converter output (copy_i in D0, copy_q in E0, dummies in D1 and E1), so all four converters see the same load. Each clkbuf_4 drives a metal4 lane in the gap to the left of its column, down across the CML bus. The lanes of D0 and E0 reach the bottom edge as cki and ckq, away from din, and those of D1 and E1 end at the lower edge of the bus, so the four converters and copy buffers see the same wiring.

### 5.2 Buses

The CML pairs and en_clk enter at the bottom edge, at the left corner, on metal2 entries that all rise to the top CML line, and run under the converters as eight metal3 lines 0.5 um wide at a 1 um pitch. From the bottom they are vss, piq_n, piq_p, vss, pii_n, pii_p, vss and en_clk, so each pair lies between two vss lines. Every converter input drops on metal2 from its pin to the lowest CML line, whichever line it joins, and meets its own line through one via. The eight taps therefore have the same length and cross the same lines. D1 and E1 take their pair swapped. din_p and din_n enter at the top edge on entries of equal length and run above the slicers between two vss lines, and each slicer input rises on metal2 to the upper din line with one via on its own. The decisions leave at the top edge straight above their slicers and cross the din lines at right angles.

### 5.3 Supply

Every gap between columns, and each side of the bank, holds a vss and a vdd strap on metal4, 1.2 um wide. The straps of the leaves and the rails of the kit rows are carried into the gaps on their own metal and joined to the gap straps by via stacks, and the vss lines of the buses are tied to the vss straps where they cross. The tap cells at both ends of each kit row tie the substrate and n-well under the kit cells, and the leaves carry their own ties.

### 5.4 Extracted nets

The capacitance of the bank's own nets is listed below, from `signoff extract signoff/sampler_bank.toml sampler_bank` of this revision (extracted layout, capacitance only, total to every other net). It includes the leaves' wiring on the pins that these nets reach.

| Net | Capacitance |
|---|---|
| ck_d0, ck_e0, ck_d1, ck_e1 | 9.179 fF each |
| conv_d0, conv_e0, conv_d1, conv_e1 | 4.561 fF each |
| pii_p, pii_n, piq_p, piq_n | 27.96, 28.09, 28.05, 28.01 fF |
| din_p, din_n | 43.18, 42.69 fF |
| en_clk | 41.63 fF |
| cki, ckq | 9.48 fF |
| d0, e0, d1, e1 | 3.37 fF each |

The bank's wiring totals 894.8 fF, against 54.1 fF in each slicer and 102.1 fF in each converter. The 0.49 fF between din_p and din_n is the slicers' own, whose in_p carries 0.13 fF more than in_n.

### 5.5 Extracted against schematic

The performance of the extracted bank is given in section 6. The figures below set the extracted bank at tt (run bank-tt of commit e730ba6, extracted layout, capacitance only) against the schematic with estimated wire loads, from the nominal run of sampler-tt-mc before the layout. The schematic column is kept for comparison only.

| Figure at tt | Extracted | Schematic |
|---|---|---|
| clock to output, 100 mV input | 335.3 ps | 241.6 ps |
| converter delay, CML crossing to out | 317.1 ps | 230 ps |
| CML crossing to cki and ckq rising | 508.4 ps | 372 ps |
| aperture, D0 | 44.6 ps | 29.6 ps |
| d0, e0, d1, e1 change after the I rising crossing | 767, 1017, 1267, 1517 ps | 566, 815, 1065, 1315 ps |
| clock load on pii_p at 1 GHz | 43.2 fF | 15.4 fF |
| interpolator output slope (pii), code 8 | 2.86 mV/ps | 3.13 mV/ps |
| bank supply current, toggling data | 3.90 mA | 3.06 mA |

The extracted leaves are slower than their schematics. At tt the converter adds 87 ps and the slicer 94 ps, so the decisions change 200 ps later after the I crossing, and cki and ckq rise 136 ps later. The CML bus adds about 28 fF to each interpolator output, which lowers the interpolator's slope at code 8 from 3.13 to 2.86 mV/ps at tt. The bank draws 3.90 mA at tt, above its 3.5 mA budget. The four clock nets agree within 0.001 fF, and the four apertures agree within 1.7 ps at every corner without mismatch.

At the slow corners the extracted slicer's threshold follows its own last decision. In a traced copy of the earlier testbench at ss_hot, D0 read a step 64.05 or 64.32 ps after its clock pin as late when the pass followed a decision of the old level, and read steps from 64.74 to 67.19 ps as early after one decision of the new level, a shift of about 3 ps on the 100 mV step. This was not seen at tt. The slicer testbench cannot show it, because its test decisions all follow a low one, and its size in millivolts has not been measured. The sampler testbench now makes every pass follow a decision of the old level (section 6), and its earlier extracted figures at ss_cold and ss_hot, which depended on the history of the search, are replaced by those of section 6 (note "Sampler bench: searches on the extracted bank").

## 6. Performance

The slicer figures below are from the schematic, and the sampler figures from the extracted bank. The slicer testbench drives one slicer through 200 ohm per side and finds the input at which out_p goes high by bisection at input common modes of 1.05, 1.10, 1.20 and 1.45 V, each test decision following a low one. The sampler testbench clocks the bank through the clock receivers (clocking) and the interpolator (phase_interp), fed by trapezoidal CML clocks with 100 ps edges and 50 ohm a side, and biased from bias_gen with 20 uA into iref. The clock-net wire estimates of clock_wires (30 fF on each receiver and interpolator output) are placed as in the lane. The testbench finds the sampling instant of each slicer by bisection on a 100 mV data step, at interpolator code 16 (a quadrant boundary) and code 8 (mid-quadrant), and reports the worst deviation of the four spacings from 250 ps at either code.

The slicer figures are listed below. They come from the slicer testbench without mismatch at the four corners and with 32 mismatch samples at tt (runs slicer105_CORNER and slicer105_mc, after 1.05 V was added), on the schematic, except the sigma row, which is from run sampler-slicer-tt before 1.05 V was added.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit or budget | Testbench |
|---|---|---|---|---|---|---|
| offset, no mismatch, worst of 1.05, 1.10, 1.20, 1.45 V | 0.47 mV | 0.47 mV | 0.78 mV | 0.16 mV | | slicer |
| offset, worst of 32 samples and four common modes | 17.7 mV | not run | not run | not run | 60 mV, budget 20 mV | slicer |
| offset sigma, 32 samples, at 1.10 / 1.20 / 1.45 V | 5.7 / 6.0 / 7.7 mV | not run | not run | not run | 6 mV budget | slicer |
| input capacitance, precharge and decided (1 GHz, 1.2 V) | 7.0 and 18.0 fF | 6.9 and 17.6 fF | 6.9 and 17.9 fF | 7.2 and 18.3 fF | | slicer |

The sampler figures are listed below. They come from the sampler testbench on the extracted bank, capacitance only, with the receivers, interpolator and bias on their schematics. The nominal figures are from runs bank-ss_cold, bank-ss_hot and bank-ff_cold of commit 370181a and bank-tt of commit e730ba6, and the mismatch figures from runs mc-tt, mc-ss_cold and mc-ss_hot with 16 samples each (section 8). A positive duty-cycle error is a high time longer than 500 ps.

| Figure | tt | ss_cold | ss_hot | ff_cold | Limit or budget |
|---|---|---|---|---|---|
| skew, no mismatch, code 16 / code 8 | 0.0019 / 0.0024 UI | 0.0037 / 0.0044 UI | 0.0021 / 0.0011 UI | 0.0029 / 0.0018 UI | 0.05 UI |
| skew, worst of 16 mismatch samples (either code) | 0.0430 UI (sample 15, code 16), sample 2 not counted (section 8) | 0.0465 UI (sample 14, code 8) | 0.0509 UI (sample 15, code 16) | not run | 0.05 UI, budget 0.04 UI |
| aperture, D0, E0, D1, E1 (instant after the clock pin's vdd/2 crossing, code 16) | 44.6, 43.9, 44.8, 43.8 ps | 58.4, 59.9, 58.8, 58.7 ps | 60.5, 61.5, 61.0, 61.2 ps | 31.4, 30.4, 31.9, 30.2 ps | |
| largest aperture change between the codes | 0.61 ps | 2.38 ps | 0.42 ps | 0.70 ps | |
| clock to output, 100 mV input | 335.3 ps | 409.4 ps | 458.3 ps | 251.1 ps | |
| converter delay, CML crossing to out | 317.1 ps | 462.9 ps | 423.6 ps | 233.1 ps | |
| CML crossing to cki and ckq rising | 508.4 ps | 734.6 ps | 687.7 ps | 384.9 ps | |
| bank supply current, toggling data | 3.90 mA | 2.97 mA | 3.42 mA | 4.70 mA | 3.5 mA budget at tt |
| duty-cycle error of cki | 6.7 ps | 13.4 ps | -0.5 ps | 13.5 ps | -200.9 to +206.8 ps, from the demux margins |
| duty-cycle error of the D0 converter out | 5.4 ps | 16.9 ps | 4.8 ps | 9.3 ps | |
| interpolator output common mode, code 16 / code 8 | 1.354 / 1.349 V | 1.343 / 1.339 V | 1.327 / 1.317 V | 1.389 / 1.386 V | 1.2 to 1.5 V |
| interpolator output swing (pii), code 16 / code 8 | 1139 / 819 mVppd | 959 / 680 mVppd | 881 / 644 mVppd | 1492 / 1066 mVppd | |
| interpolator output slope (pii), code 16 / code 8 | 2.97 / 2.86 mV/ps | 2.51 / 2.39 mV/ps | 2.32 / 2.31 mV/ps | 3.99 / 3.61 mV/ps | at least 1.5 mV/ps |
| clock load on pii_p at 1 GHz, converters at their trip point | 43.2 fF | 43.5 fF | 42.5 fF | 43.4 fF | |
| d0, e0, d1, e1 change after the I rising crossing | 767, 1017, 1267, 1517 ps | 1033, 1283, 1531, 1781 ps | 1032, 1282, 1531, 1781 ps | 578, 828, 1078, 1328 ps | |

The Q slice's interpolator figures agree with the I slice's within 2 mV and 0.02 mV/ps.

The sampling instants at tt without mismatch (run bank-tt), taken from the bench I clock's rising crossing, are given below.

| Slicer | Code 16 (ps) | Spacing to the next | Code 8 (ps) | Spacing to the next |
|---|---|---|---|---|
| D0 | 6.5 | 249.3 | 891.9 | 250.1 |
| E0 | 255.8 | 250.9 | 1141.9 | 251.0 |
| D1 | 506.7 | 249.3 | 1392.9 | 248.8 |
| E1 | 756.0 | 250.4 | 1641.7 | 250.2 |

On the schematic, the clock-net wires delayed every instant by about 31 ps at tt and 32 ps at ss_cold, and lowered the interpolator's slope at code 8 from 3.57 to 3.13 mV/ps at tt and from 2.96 to 2.61 mV/ps at ss_cold (nominal runs of an earlier revision with and without the wires).

The testbench stops four times a cycle and reads each slicer's decision 900 ps after its own clock pin's crossing, when the extracted slicer's output has settled at every corner. Every bisection pass follows a decision of the old level by the same slicer, because the extracted slicer's threshold follows its last decision at the slow corners (section 5.5). A slicer that last decided the new level is first given a clearing step 40 ps past its bracket, whose decision is not used. The bisection ends when each bracket is narrower than 0.5 ps, its last passes are made after the spacings move less than 0.2 ps in a cycle, and the instants are read once they move less than 0.2 ps in a cycle. The search fails the run, and no skew is printed, when a clock-pin crossing is missed, a search ends on the outer limits or slides more than twice, or the run reaches its step or time bound. On the schematic and an earlier testbench, runs held 40 ns before the code 16 search and 25 ns after the code change gave spacings within 0.8 ps (tt) and 1.1 ps (ss_cold) of the nominal runs, so the skew figures were taken as good to about 0.003 UI. That comparison was not repeated on the extracted bank, where the new testbench moved the nominal skew at tt by 0.0005 and 0.0007 UI against the old one. A 2 ps time step moved no spacing by more than 0.25 ps in an earlier revision of the testbench, and that comparison was not repeated either. D0 and D1 are found on rising data steps and E0 and E1 on falling ones, at both codes. The data step is 100 mV, so a slicer's offset moves its instant in the mismatch samples, in opposite directions for the two step directions. The mismatch skew includes this term (note "Sampler bench: three ss_cold samples without a skew"). A larger signal at the slicer input moves the instant less.

## 7. Interface

The loads and timing that neighbouring blocks see are listed below, at tt with the interpolator at code 8. The slicer loads come from the slicer runs in section 8 and the rest from the nominal run of sampler-tt-mc, all on the schematic.

| Item | Value |
|---|---|
| din load, per side, one slicer | 7.0 fF in precharge, 18.0 fF after a decision (small signal, 1 GHz) |
| din load, per side, whole bank | 28 to 72 fF |
| clock load on pii_p (two converter inputs) | 15.4 fF in parallel with 195 kohm at 1 GHz, converters at their trip point |
| converter delay, CML crossing to out at vdd/2 | 230 ps |
| CML crossing to cki and ckq rising | 372 ps |
| d0, e0, d1, e1 change after the I rising crossing at pii | 566, 815, 1065 and 1315 ps |

Each output holds its value for one whole 1 GHz cycle after it changes. The testbench loads d0 to e1 with 10 fF of wire and a kit latch input each, and cki and ckq with 25 fF of wire and an inv_1. The wire estimates of the CML clock nets come from clock_wires.

## 8. Verification status

The runs behind the figures above are listed below. The slicer runs are on the schematic, of an earlier revision, made with `signoff sim signoff/lane.toml slicer`. The sampler runs are on the extracted bank (extracted layout, capacitance only), with the receivers, interpolator and bias on their schematics. The nominal runs were made with `signoff sim signoff/sampler_bank.toml sampler --corner CORNER --samples 0 --out build/sim/bank-CORNER` and the mismatch runs with `signoff sim signoff/lane.toml sampler --corner CORNER --samples 16 -j 3 --out build/sim/mc-CORNER`.

| Run | Commit | Corners | What it gave |
|---|---|---|---|
| slicer, no mismatch | earlier | tt, ss_hot, ss_cold, ff_cold | offsets and input capacitance, schematic |
| slicer, 32 mismatch samples | earlier | tt | worst and sigma of the offset, schematic |
| DRC, LVS and extraction of the bank and both leaves (`signoff run signoff/sampler_bank.toml --only drc,lvs,pex`) | earlier, same layout | | no failure, wiring and net capacitance in section 5 |
| sampler, no mismatch (bank-ss_cold, bank-ss_hot, bank-ff_cold) | 370181a | ss_cold, ss_hot, ff_cold | every sampler figure of section 6 but the worst mismatch skew, extracted |
| sampler, 16 mismatch samples (mc-ss_hot) | 370181a | ss_hot | worst mismatch skew at ss_hot, extracted |
| sampler, 16 mismatch samples (mc-ss_cold, mc-tt) | e730ba6 | ss_cold, tt | worst mismatch skew at ss_cold and tt, extracted |
| sampler, no mismatch (bank-tt) | e730ba6 | tt | every sampler figure of section 6 at tt but the worst mismatch skew, extracted |
| sampler, nominal run of sampler-tt-mc, before the layout | earlier | tt | schematic column of section 5.5 |
| sampler with the planted clock-route fault, E1's clock route drawn 200 um past the bank's edge and back (fault-tt) | earlier, testbench before 370181a | tt | skew 0.0901 UI at code 16 and 0.0906 UI at code 8, E1 about 45 ps late, ck_e1 28.68 fF, extracted |

The testbench of commit e730ba6 differs from that of 370181a only in comments and in a guard that acts on a clock-pin crossing missed at start-up (note "Sampler bench: searches on the extracted bank", section 4). The runs of 370181a listed above met no such crossing, and the 17 runs at ss_cold, like the nominal run at tt (bank-tt, and scratch run v2-tt of the testbench of 370181a), gave the same figures at both commits. Every nominal run gives a skew with brackets under 0.5 ps and spacings that moved 0.02 ps or less in their last cycle, and every one of the 48 mismatch samples gives a skew. The worst samples are sample 15 at tt (0.0430 UI at code 16) and sample 14 at ss_cold (0.0465 UI at code 8), so both rows are met by every sample that the sign-off tool counted. At tt, sample 2 printed 0.0119 UI but was not counted, because ngspice reported an overflow ("out of range for ^") in both operating points of that sample, before the search and before the AC run. It came from the body expression of a bias resistor of the E0 converter in the first, direct iteration of the operating point, and the testbench now starts the operating point with gmin stepping (note "Sampler bench: an operating-point overflow in one mismatch sample"), which gave the same figures with no error. At ss_hot, sample 15 gives 0.0509 UI at code 16, so the own row at ss_hot is not met. The excess is less than the testbench's accuracy of about 0.003 UI, and the schematic gave 0.0503 UI for sample 13 at the same corner. Most of a mismatch sample's skew is slicer offset read on the 100 mV step, and in the worst samples of the schematic the figure moved by up to about 0.02 UI when the step directions were reversed (note "Sampler bench: three ss_cold samples without a skew").

The CI run of commit 04058c2 (`make test` on a clean clone, extracted bank, capacitance only) repeated these runs through the sign-off tool: skew 0.0024 (tt), 0.0023 (ss_hot), 0.0036 (ss_cold) and 0.0029 UI (ff_cold), worst of codes 16 and 8, and worst mismatch samples of 0.0430 UI (tt, sample 15, sample 2 now counted at 0.0119 UI), 0.0465 UI (ss_cold, sample 14) and 0.0509 UI (ss_hot, sample 15). With the planted clock-route fault the same run gave 0.0917 UI at tt and 0.1142 UI at ss_hot, E1 late by about 45 ps at tt, but at ss_cold and ff_cold the testbench's searches on the faulted bank ran to the run's 90 ns bound without settling and gave no figure. The testbench is made for spacings near 250 ps, and following a column 45 to 70 ps late was not attempted.

The sampler mismatch samples at ff_cold, the slicer's mismatch samples at the corners other than tt, the slicer's memory of its last decision in millivolts, and the bank's behaviour with en_clk toggled were not run for this section. The duty-cycle error of cki does not enter the data-to-edge spacings, because every slicer fires on a rising edge of its own converter. It reaches the demux through cki's falling edge, and its budget is set from the demux's least latch margins on that edge less 150 ps, -200.9 to +206.8 ps over the four corners (Demux, section 5), which every figure above meets.
