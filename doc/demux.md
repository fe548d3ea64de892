# Demultiplexer

## 1. Design

The demux level takes the four slicer outputs of the sampler bank at 1 Gb/s each and delivers eight data bits, eight edge bits and their 250 MHz word clock clk_250. It contains a retiming staircase, one shared clock divider (clk_div) and four 1:4 demultiplexers (demux_1to4), joined in the SPICE level demux. It holds 612 transistors, counting each kit cell by its netlist in the PDK.

The transistor count is split as shown below.

| Part | Cells | Transistors |
|---|---|---|
| demux_1to4, four instances | 9 TSPC flops and 2 inverters each | 412 |
| Staircase | 2 dlxtp_1, 2 dlxtn_1 | 72 |
| Clock buffers | 2 clkinv_4 (ck_n, ck_p), 1 clkinv_2 (clk_250) | 25 |
| clk_div | TSPC stage, 2 dfrbp_1, 2 inv_1, 3 inv_4 | 103 |
| Total | | 612 |

Within one period of cki the D0 slicer samples at the rising edge, E0 250 ps later, D1 at the falling edge and E1 at 750 ps, and each output follows its own clock edge by the slicer delay. The first level of every demux_1to4 samples its stream on both edges of div2, which clk_div (clocked by cki) places about 300 ps after each edge of cki at tt. The staircase moves D0, E0 and D1 into the window that E1 already occupies, so that every word holds D0, E0, D1 and E1 of the same sample. Each staircase latch is either transparent while its input changes or opens only after the input has settled, so no latch output moves on the edge that closes the next stage and no delay cell is needed. The staircase is listed below.

| Stream | Latches in the level | Output settles at tt |
|---|---|---|
| D0 | dlxtp_1 on ck_p (follows D0 while cki is high), then dlxtp_1 on ck_n (open while cki is low) | 240 to 290 ps after cki falls, one period later |
| E0 | dlxtn_1 on ck_p (open while cki is low) | 250 to 350 ps after cki falls |
| D1 | dlxtn_1 on ck_p (open while cki is low) | 160 to 230 ps after D1 changes |
| E1 | none | with E1 |

Each demux_1to4 contains nine positive-edge TSPC flops of 11 transistors (three dynamic stages and a static output inverter) and two inverters for the falling edges of div2 and div4. The first level captures the stream at the rising edge of div2 (even) and at the falling edge (odd_capture), and odd_capture is moved to the rising edge (odd). The second level captures even and odd at both edges of div4, and the pair captured at the falling edge, which is the earlier one, is moved to the rising edge. q0 and q1 carry that earlier pair and q2 and q3 the later one, so q0 is the earliest bit of a word and all four outputs change together shortly after div4 rises. Every flop samples at least 340 ps away from its input's change at tt. The ck port of demux_1to4 is kept for the port order and carries only its wire estimate. clk_250 is div4 inverted, so it rises 2 ns after the outputs change.

clk_div is unchanged. Its divide-by-two stage is a true single-phase clocked flop and its divide-by-four and divide-by-eight stages are kit dfrbp_1 flops clocked on the falling edge of the stage before. While rst is high, div2, div4 and div8 are held low.

## 2. Ports

The ports of the level demux are listed below in netlist order.

| Port | Direction | Description |
|---|---|---|
| d0, d1, e0, e1 | in | slicer SR-latch outputs, CMOS |
| cki | in | D0 slicer clock, CMOS 1 GHz |
| rst | in | high holds the divider, release between rising edges of cki |
| data0 to data7 | out | data[2j] is D0 sample j, data[2j+1] is D1 sample j |
| edge0 to edge7 | out | edge[2j] is E0 sample j, edge[2j+1] is E1 sample j |
| clk_250 | out | word clock, the logic captures on its rising edge |
| vdd, vss | supply | 1.8 V and ground |

Sample j = 0 is the earliest, and in time the order is D0 j, E0 j, D1 j, E1 j, D0 j+1. The ports of clk_div are `ck rst div2 div4 div8 vdd vss` and those of demux_1to4 are `d ck div2 div4 q0 q1 q2 q3 vdd vss`. Every output is loaded with 10 fF of logic in the testbench. cki drives one clkinv_4 input and the clock input of clk_div, which includes a 5 fF wire estimate.

## 3. Results at every corner

The figures below come from the testbench demux at each corner, on the schematic with estimated wire loads (runs in doc/runs). It drives cki and the four slicer streams through kit inverters, each stream carrying a PRBS7 sequence taken in the order D0, E0, D1, E1. The first word at least 8 ns after reset sets the alignment and every later word is compared with the sequence. Setup and hold are measured at vdd/2 for every staircase latch and every demux flop against its closing or capturing edge. A run takes 4 to 7 minutes of wall time.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| demux_errors (bits) | 0 | 0 | 0 | 0 | 0 |
| words_checked | 20 | 20 | 20 | 20 | |
| setup_margin_ps | 339.0 | 384.0 | 358.9 | 280.2 | 150 or more |
| hold_margin_ps | 269.4 | 273.0 | 267.7 | 259.8 | 150 or more |
| idd_ma | 0.456 | 0.439 | 0.415 | 0.474 | 1.5 |
| latency_ns, D0 sampling edge to the capturing edge of clk_250 | 7.71 | 7.97 | 8.01 | 7.56 | |
| word_setup_ps, outputs settled before clk_250 rises | 1844 | 1804 | 1752 | 1865 | 1000 or more |
| word_hold_ps, outputs held after clk_250 rises | 2127 | 2177 | 2176 | 2097 | 1000 or more |
| d0_delay_ps, D0 after cki at the ports | 188 | 177 | 171 | 192 | |

The testbench's cki driver ends in an inv_4, because with an inv_2 the added divider load delayed cki by about 37 ps and D0 changed only 161 ps after it at the ports. The least setup margin is at ff_cold and the least hold margin at ff_cold too, both well above the 150 ps rule.

## 4. Margins by stage

Before the corner runs, the slow and fast corners were estimated from the tt margins by scaling every cell delay with the ratio of the kit's standard-cell timing tables to their tt table, 1.8 at ss_cold (1.71 V, -40 C) and 0.65 at ff_cold (1.89 V, -40 C), and by moving the slicer delay to 250 ps and 150 ps respectively. The offsets of 250, 500 and 750 ps between the sampling clocks do not scale. The estimated worst margins per stage are listed below. The simulated worst margins of section 3 lie above the least estimate (204 ps of hold at ff_cold), because the testbench's slicer streams keep the kit inverters' delay rather than the estimate's slicer delay.

| Stage | Limiting check | tt (ps) | ss_cold (ps) | ff_cold (ps) |
|---|---|---|---|---|
| D0 first latch, closes at ck_p fall | setup | 398 | 403 | 405 |
| D0 second latch, closes at ck_n fall | hold | 270 | 399 | 204 |
| E0 latch, closes at ck_p rise | hold | 330 | 307 | 330 |
| D1 latch, closes at ck_p rise | setup | 410 | 425 | 413 |
| First level, d0_retimed at div2 | hold | 433 | 379 | 456 |
| First level, e0_retimed at div2 | setup | 437 | 387 | 459 |
| First level, d1_retimed at div2 | setup | 374 | 360 | 389 |
| First level, e1 at div2 | setup | 341 | 501 | 281 |
| Second level, at div4 | hold | 699 | 460 | 800 |

The tightest estimated check is the hold of the second D0 latch at ff_cold, which is the slicer delay plus about 80 ps at tt of latch delay less clock delay. The TSPC nodes are dynamic and the longest time a node is left floating is 2 ns, in the flops clocked by div4. A scratch run of demux_1to4 alone at ss_hot (1.71 V, 105 C) with ideal clocks and the input held at each level showed the worst droop on x, from 1.71 V to 1.30 V at the end of the 2 ns high phase. y stayed above 1.64 V and a low z stayed below 58 mV, and the outputs stayed within 12 mV of the rails. The demux also carries every word of the lane runs at the four corners.

## 5. Divider

A scratch run of clk_div alone at tt, with ck from kit inverters and 40 fF and 80 fF on div2 and div4, divided correctly up to a 4.5 GHz input (222 ps period). At 5 GHz the divide-by-two stage still toggled and the kit flop of div4 failed. With the ss_cold to tt delay ratio of 1.8 the divider is expected to run to about 2.5 GHz at ss_cold, 2.5 times the 1 GHz it needs. clk_div drew 0.19 mA at 1 GHz in that run, input inverters included.

## 6. Not covered

The slow and fast corners, mismatch samples and the release of rst at an arbitrary phase of cki were not simulated. The divider's first stage samples rst directly, so a release close to a rising edge of cki can start the divider one cycle early or late and move the word boundary by one sample. The time order of the samples is kept either way. A synchroniser on rst is not part of this cut.
