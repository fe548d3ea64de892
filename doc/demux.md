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
| cki | in | clkbuf_4 copy of the D0 converter's output in the sampler bank, CMOS 1 GHz |
| rst | in | high holds the divider, release between rising edges of cki |
| data0 to data7 | out | data[2j] is D0 sample j, data[2j+1] is D1 sample j |
| edge0 to edge7 | out | edge[2j] is E0 sample j, edge[2j+1] is E1 sample j |
| clk_250 | out | word clock, the logic captures on its rising edge |
| vdd, vss | supply | 1.8 V and ground |

Sample j = 0 is the earliest, and in time the order is D0 j, E0 j, D1 j, E1 j, D0 j+1. The ports of clk_div are `ck rst div2 div4 div8 vdd vss` and those of demux_1to4 are `d ck div2 div4 q0 q1 q2 q3 vdd vss`. Every output is loaded with 10 fF of logic in the testbench. cki drives one clkinv_4 input and the clock input of clk_div, which includes a 5 fF wire estimate.

## 3. Testbench

The testbench demux clocks the level from the converter that clocks it in the lane. A cml_to_cmos converter is placed as the sampler bank places the D0 converter. Its output drives the clkbuf_4 copy that makes cki and, through an inv_2 and an inv_4, the D0 slicer's clock pin ck_d0, which carries 5 fF and a strongarm_slicer whose input is held 100 mV apart. The converter, its buffers and the slicer have their own supply, as do the data and reset drivers, so idd_ma is the level alone.

The converter is driven by a CML clock with the interpolator's least output swing and least crossing slope over all 64 codes at the corner and the middle of its common-mode range (phase interpolator datasheet, section 5). The clock is a trapezoid with rounded corners of that swing and slope, written as a B-source without breakpoints, behind 50 ohm a side and the 30 fF clock-net wire estimates. The deck receives no corner name, so it recognises the corner from the supply and the temperature. The values used are listed below, with the D0 slicer's clock-to-output delay at a 100 mV input (sampler bank datasheet, section 5).

| Corner | Swing (mVppd) | Slope (mV/ps) | Common mode (V) | Slicer clock to output (ps) |
|---|---|---|---|---|
| tt | 979 | 3.10 | 1.3465 | 241.9 |
| ss_hot | 792 | 2.53 | 1.3155 | 329.3 |
| ss_cold | 814 | 2.66 | 1.3345 | 293.6 |
| ff_cold | 1222 | 3.15 | 1.3825 | 182.2 |

The interpolator's own figures were chosen over placing the clock receivers and the interpolator, as the sampler testbench does. Those blocks cost about 5 CPU seconds per simulated nanosecond in the pi testbench, which would add about 500 CPU seconds to a run of this testbench. The trapezoid carries the converter's own duty-cycle error, which comes from the resistor tail of its input pair, but not a duty-cycle error of the interpolator's output or the exact shape of its integrated ramps. The least swing and slope were taken because the converter's duty-cycle error grows as its input slows, as the comparison in section 4 shows.

The four slicer streams are PRBS7 (x^7 + x^6 + 1, seed all ones) taken in the order D0, E0, D1, E1, from sources 250 ps apart through two inv_2 each. A first run of 10 ns finds the delay from the CML crossing to the rising edge of ck_d0 once the converter's bias has settled. The clock is then shifted so that D0 changes at the ports one slicer clock-to-output after ck_d0 rises, as in the lane, and rst is released half a period before a rising edge of cki. The placement lands 1.6 to 2.3 ps short of the slicer delay at every corner (d0_ck_pin_ps in section 4). The first word at least 8 ns after reset sets the alignment and every later word is compared with the sequence. Setup and hold are measured at vdd/2 for every staircase latch and every demux flop against its closing or capturing edge. The duty-cycle error of cki and of the converter's output is the mean high time over 40 periods at vdd/2, less 500 ps.

## 4. Results at every corner

The figures below come from the testbench at each corner on this revision, on the schematic with estimated wire loads, each made with `signoff sim signoff/lane.toml demux --corner CORNER`. The CPU time is the user and system time of the whole run, on a shared eight-core machine that ran two of these runs side by side with other work. Three runs of the same circuit at each corner took 236 to 306 s (tt), 226 to 249 s (ss_hot), 201 to 279 s (ss_cold) and 243 to 389 s (ff_cold), so the figure follows the load.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| demux_errors (bits) | 0 | 0 | 0 | 0 | 0 |
| words_checked | 20 | 20 | 20 | 20 | |
| setup_margin_ps | 320.4 | 288.9 | 299.0 | 314.4 | 150 or more |
| hold_margin_ps | 288.5 | 369.4 | 344.3 | 225.8 | 150 or more |
| latch_margin_ps, the lesser of the two | 288.5 | 288.9 | 299.0 | 225.8 | 150 or more |
| idd_ma | 0.455 | 0.438 | 0.415 | 0.473 | 1.5 |
| latency_ns, D0 sampling edge to the capturing edge of clk_250 | 7.71 | 7.97 | 8.01 | 7.56 | |
| word_setup_ps, outputs settled before clk_250 rises | 1843 | 1804 | 1752 | 1864 | 1000 or more |
| word_hold_ps, outputs held after clk_250 rises | 2127 | 2176 | 2177 | 2098 | 1000 or more |
| d0_delay_ps, D0 after cki at the ports | 207 | 274 | 248 | 158 | |
| d0_ck_pin_ps, D0 after ck_d0 at the ports | 240.0 | 327.7 | 292.0 | 179.9 | |
| cki_delay_ps, CML crossing to cki | 356 | 481 | 499 | 269 | |
| cki_duty_error_ps | 7.6 | -3.3 | 15.4 | 16.8 | |
| conv_duty_error_ps, converter output | 5.2 | 1.0 | 11.4 | 9.7 | |
| CPU time (s) | 306 | 249 | 263 | 331 | |

The least setup margin is at the first level of the E1 demux at tt and ff_cold, where E1 enters without a staircase latch, and at the first level of the D1 demux at ss_hot and ss_cold. The least hold margin is at the second D0 latch at tt and ff_cold and at the E0 latch at ss_hot and ss_cold. The least margin of all, 225.8 ps, is the hold of the second D0 latch at ff_cold, where the slicer is fastest. With cki from kit inverters the testbench gave 259.8 ps there in the review runs of commit 3dd90cd, because its streams then followed cki by 171 to 192 ps at every corner. They now follow it by the slicer's own delay, from 158 ps at ff_cold to 274 ps at ss_hot. The earlier testbench still gave 339.0 ps of setup and 269.4 ps of hold at tt on commit 6f791ef, in 144 CPU seconds.

A positive duty-cycle error is a high time longer than 500 ps. The sampler testbench, driven by the real clock receivers and interpolator at code 8, gave 6.4, -1.9, 8.7 and 13.3 ps at cki and 3.8, -0.8, 9.6 and 8.5 ps at the converter's output at tt, ss_hot, ss_cold and ff_cold (sampler bank datasheet, section 5). This testbench reads errors 1.2 to 6.7 ps further from zero at cki, the most at ss_cold, where its least-slope clock is 10 % slower than the interpolator's output at code 8. cki rises 356 ps after the crossing at tt against 369 ps in the sampler testbench, whose cki carries 25 fF and an inv_1 in place of the demux.

## 5. Duty-cycle budget of cki

Every slicer fires on the rising edge of its own converter, so the duty-cycle error of a converter does not reach the sampling instants. It reaches the demux through the falling edge of cki, and only the checks below follow that edge.

| Check | Edge from the fall of cki | A shorter high time takes from | A longer high time takes from |
|---|---|---|---|
| First D0 latch (dlxtp_1 on ck_p) | closing edge, ck_p falling | setup | hold |
| d0_retimed, e0_retimed, d1_retimed at div2 and its inverse | opening edge of the staircase latch that drives them | hold | setup |

div2 and the closing edges of the other staircase latches follow the rising edge of cki. A staircase latch whose input changes only while it is open passes the data on rather than its opening edge. D1 changes 101 ps (tt), 142 ps (ss_hot), 85 ps (ss_cold) and 63 ps (ff_cold) after its latch opens, so the opening edge may come that much later before d1_retimed moves, and an earlier opening edge does not move it. d0_high and E0 settle before their latches open at every corner. The testbench takes the least margin on each side, less the 150 ps that every latch must keep (Bonedge receiver lane: architecture, section 6), as the budget left. The duty-cycle error that cki may carry then runs from its present error less the budget on the shorter side to its present error plus the budget on the longer side. The figures per corner are given below, from the same runs as section 4.

| Corner | Least setup (ps) | Least hold (ps) | Duty error of cki (ps) | Least margin on the fall, shorter / longer high time (ps) | Budget left, shorter / longer (ps) | Duty error allowed at cki (ps) |
|---|---|---|---|---|---|---|
| tt | 320.4 | 288.5 | 7.6 | 388.9 / 429.5 | 238.9 / 279.5 | -231.3 to 287.1 |
| ss_hot | 288.9 | 369.4 | -3.3 | 347.6 / 400.2 | 197.6 / 250.2 | -200.9 to 246.9 |
| ss_cold | 299.0 | 344.3 | 15.4 | 397.3 / 341.5 | 247.3 / 191.5 | -231.9 to 206.8 |
| ff_cold | 314.4 | 225.8 | 16.8 | 426.9 / 445.8 | 276.9 / 295.8 | -260.1 to 312.5 |

The shorter side is set by the setup of the first D0 latch at every corner and the longer side by the setup of e0_retimed at the falling edge of div2. Over the four corners the duty-cycle error of cki must therefore lie between -200.9 ps and +206.8 ps. Every figure known for the converter lies well inside that range: 16.8 ps at most in section 4, 20.9 ps at cki in 16 mismatch samples of the sampler testbench at ss_hot (design review of the lane plan, finding S13), and 11.4 ps at cki at the crossed corners. The duty-cycle budget of cki is met at every corner with at least 180 ps to spare.

## 6. Margins by stage

Before the corner runs, the slow and fast corners were estimated from the tt margins by scaling every cell delay with the ratio of the kit's standard-cell timing tables to their tt table, 1.8 at ss_cold (1.71 V, -40 C) and 0.65 at ff_cold (1.89 V, -40 C), and by moving the slicer delay to 250 ps and 150 ps respectively. The offsets of 250, 500 and 750 ps between the sampling clocks do not scale. The estimated worst margins per stage are listed below. The least simulated margin of section 4, 225.8 ps of hold at the second D0 latch at ff_cold, lies 22 ps above that stage's estimate of 204 ps.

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

## 7. Divider

A scratch run of clk_div alone at tt, with ck from kit inverters and 40 fF and 80 fF on div2 and div4, divided correctly up to a 4.5 GHz input (222 ps period). At 5 GHz the divide-by-two stage still toggled and the kit flop of div4 failed. With the ss_cold to tt delay ratio of 1.8 the divider is expected to run to about 2.5 GHz at ss_cold, 2.5 times the 1 GHz it needs. clk_div drew 0.19 mA at 1 GHz in that run, input inverters included.

## 8. Not covered

The testbench was run without mismatch samples, so the converter's mismatch is covered only by the sampler testbench's figure of section 5. The crossed corners are recognised by their supply and temperature, so ff_hot_low, for example, takes the interpolator figures and slicer delay of ss_hot. The slicer streams keep their 250 ps spacing, whereas in the lane an edge slicer with a small input can decide up to 375 ps after its clock, which took the least margins in a lane run at ss_cold 37 to 47 ps below those of the earlier testbench (design review of the lane plan, finding S9). The release of rst at an arbitrary phase of cki was not simulated. The divider's first stage samples rst directly, so a release close to a rising edge of cki can start the divider one cycle early or late and move the word boundary by one sample. The time order of the samples is kept either way. A synchroniser on rst is not part of this cut.
