# Demultiplexer

## 1. Design

The demux level takes the four slicer outputs of the sampler bank at 1 Gb/s each and delivers eight data bits, eight edge bits and their 250 MHz word clock clk_250. It contains a retiming staircase, one shared clock divider (clk_div) and four 1:4 demultiplexers (demux_1to4), joined in the SPICE level demux.

Within one period of cki the D0 slicer samples at the rising edge, E0 250 ps later, D1 at the falling edge and E1 at 750 ps, and each output follows its own clock edge by the slicer delay. The staircase brings the four streams onto the rising edge of cki, so that all four change together and every word holds D0, E0, D1 and E1 of the same sample. Its last step is the input latch of each demux_1to4, which is transparent while cki is high. Before that step D1 passes one latch that is transparent while cki is low, E0 one latch of the same phase, and D0 a latch transparent while cki is high followed by one transparent while it is low, because D0 is sampled first and has to wait longest. The staircase is shown below in latch steps.

| Stream | Sampled at (ps into the cki period) | Level latches | Demux input latch |
|---|---|---|---|
| D0 | 0 | high (NAND), buf_1, low (dlxtn_1), buf_1 | high (NAND) |
| E0 | 250 | low (dlxtn_1), buf_1 | high (NAND) |
| D1 | 500 | low (NAND), buf_1 | high (NAND) |
| E1 | 750 | none | high (NAND) |

All four samples of one period leave the demux input latches at the rising edge of cki that starts the next period.

Latches that take a stream while it is still moving at the 1 Gb/s rate are built from four kit nand2_1 gates, because the kit's timing tables put a kit latch at about 0.6 ns from input to output at ss_cold. The two kit dlxtn_1 latches open on the edge that closes the demux input latch, and their slower gate-to-output delay plus one buf_1 sets that latch's hold time.

clk_div counts the falling edges of cki (the level feeds it ck_n), so div2 and div4 change about half a period after the retimed data. Its divide-by-two stage is a true single-phase clocked flop, since the kit's timing tables put a kit flop at about 1 ns from clock to inverted output plus setup at ss_cold. The divide-by-four and divide-by-eight stages are kit dfrbp_1 flops clocked on the falling edge of the stage before, so each has a whole input period to toggle. While rst is high, div2, div4 and div8 are held low. After rst falls, div2 rises at the first rising edge of ck, div4 at the second and div8 at the fourth.

Each demux_1to4 splits its stream into even and odd bits on div2 and each of those into two on div4, with kit dlxtp_1 and dlxtn_1 latches. Both halves of a split leave on the rising edge of the divided clock, the half captured at the falling edge through a third latch. Every latch that feeds a latch of the opposite phase passes through a dlygate4sd1_1 to add hold time. q0 is the earliest bit of a word. clk_250 is div4 inverted, so it rises 2 ns after the outputs change.

## 2. Ports

The ports of the level demux are listed below in netlist order.

| Port | Direction | Description |
|---|---|---|
| d0, d1, e0, e1 | in | slicer SR-latch outputs, CMOS |
| cki | in | D0 slicer clock, CMOS 1 GHz |
| rst | in | high holds the divider low, released away from falling edges of cki |
| data0 to data7 | out | data[2j] is D0 sample j, data[2j+1] is D1 sample j |
| edge0 to edge7 | out | edge[2j] is E0 sample j, edge[2j+1] is E1 sample j |
| clk_250 | out | word clock, the logic captures on its rising edge |
| vdd, vss | supply | 1.8 V and ground |

Sample j = 0 is the earliest, and in time the order is D0 j, E0 j, D1 j, E1 j, D0 j+1. The ports of clk_div are `ck rst div2 div4 div8 vdd vss` and those of demux_1to4 are `d ck div2 div4 q0 q1 q2 q3 vdd vss`. Every output is loaded with 10 fF of logic in the testbench, and cki sees one clkinv_4 input.

## 3. Results at tt

The figures below come from the testbench demux at tt (1.80 V, 27 C). It drives cki and the four slicer streams through kit inverters, each stream changing 200 ps after its sampling instant with a PRBS7 sequence taken in the order D0, E0, D1, E1. The first word read 8 ns or more after reset sets the alignment and every later word is compared with the sequence. Setup and hold are measured at vdd/2 for every latch of the staircase and the demultiplexers, against the closing edge of its enable, from 10 ns after reset to the end of the 100 ns run.

| Figure | Value | Limit |
|---|---|---|
| demux_errors (bits) | 0 | 0 |
| words_checked | 20 | |
| setup_margin_ps | 348 | 150 or more |
| hold_margin_ps | 210 | 150 or more |
| idd_ma | 0.79 | 1.5 |
| latency_ns, D0 sampling edge to the capturing edge of clk_250 | 8.24 | |
| word_setup_ps, outputs settled before clk_250 rises | 1725 | 1000 or more |
| word_hold_ps, outputs held after clk_250 rises | 2180 | 1000 or more |
| d0_delay_ps, D0 after cki at the ports | 201 | 200 |

## 4. Timing at the slow and fast corners

Only tt was simulated. The other corners are estimated from the tt waveforms by scaling every cell delay with the ratio of the kit's standard-cell timing tables to their tt table, and by moving the slicer delay across its range of 150 to 250 ps. At ss_cold (1.71 V, -40 C) the ratio is taken as 1.8, the value of the latches between the 1.76 V and 1.60 V tables at -40 C (gates are nearer 1.6). At ff_cold (1.89 V, -40 C) it is taken as 0.65, the value of the 1.95 V table, which is faster than 1.89 V. Setup is estimated with a slicer delay of 250 ps and hold with 150 ps at both corners, the worse case for each.

The estimated margins are listed below in picoseconds as setup / hold, the worst of the four streams where a row covers several latches. The tt column is measured, the others are estimates.

| Latch | Closes on | tt | ss_cold | ff_cold |
|---|---|---|---|---|
| D0, transparent high (NAND) | ck_p falling | 416 / 577 | 476 / 418 | 318 / 575 |
| D0, transparent low (dlxtn_1) | ck_p rising | 724 / 210 | 666 / 168 | 678 / 157 |
| E0, transparent low (dlxtn_1) | ck_p rising | 683 / 304 | 743 / 145 | 585 / 302 |
| D1, transparent low (NAND) | ck_n falling | 348 / 643 | 340 / 550 | 279 / 611 |
| demux input, D0 and E0 | ck_p falling | 665 / 244 | 470 / 439 | 751 / 159 |
| demux input, D1 | ck_p falling | 682 / 237 | 602 / 217 | 645 / 174 |
| demux input, E1 | ck_p falling | 665 / 327 | 725 / 168 | 567 / 325 |
| first level, from the input latch | div2 | 485 / 422 | 473 / 360 | 490 / 449 |
| first level, master to slave | div2 | 1154 / 322 | 477 / 580 | 1450 / 209 |
| second level, from the first | div4 | 1076 / 870 | 1136 / 765 | 1049 / 915 |
| second level, master to slave | div4 | 2740 / 338 | 1731 / 608 | 3181 / 219 |

The hold column at ss_cold pairs the slowest cells with the fastest slicer, which bounds it from below. Only the E0 latch, which takes a slicer output while ck_p lags cki by the clock buffer, falls under 150 ps there (145 ps). With the slicer at 250 ps, as it is expected to be at ss_cold, it holds about 245 ps. The tightest fast-corner figures are the D0 low latch (157 ps) and the demux input latches behind the D0 and E0 staircase latches (159 ps). These rest on a uniform delay ratio and must be confirmed by running the testbench at ss_cold and ff_cold.

## 5. Divider

A scratch run of clk_div alone at tt, with ck from kit inverters and 40 fF and 80 fF on div2 and div4, divided correctly up to a 4.76 GHz input (210 ps period). At 5 GHz the divide-by-two stage still toggled and the kit flop of div4 failed. With the ss_cold to tt delay ratio of 1.8 the divider is expected to run to about 2.6 GHz at ss_cold, 2.6 times the 1 GHz it needs. clk_div drew 0.19 mA at 1 GHz in that run, input inverters included.

## 6. Not covered

The slow and fast corners, mismatch samples and the release of rst at an arbitrary phase of cki were not simulated. The divider's first stage samples rst directly, so a release close to a falling edge of cki can start the divider one cycle early or late and move the word boundary by one sample. The time order of the samples is kept either way. A synchroniser on rst is not part of this cut.
