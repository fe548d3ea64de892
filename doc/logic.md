# Lane logic

## 1. Design

The lane logic is synthesisable SystemVerilog in rtl/, one module a file, under the top rx_logic. It joins the demux's 8 data and 8 edge samples at 250 MHz into 16-bit words, votes early or late on every transition, filters the votes into the interpolator code code_i and drives the thermometer and sign lines of both interpolator slices from its own flops. It also calibrates the termination, checks a PRBS7 or PRBS31 pattern, holds the register block and sequences bring-up, idle and wake.

The modules are listed below.

| Module | Clock | Function |
|---|---|---|
| rx_gearbox | clk_250, clk_word | 8 + 8 bits at 250 MHz to 16 + 16 bits, time order kept, and clk_word = clk_250 / 2 |
| rx_clock_buffer | clk_word | kept kit clock buffer (sky130_fd_sc_hd__clkbuf_4) in synthesis, a plain assignment in simulation |
| ee_vote | clk_word | early and late counts of a word's transitions, and its mismatch count |
| cdr_filter | clk_word | proportional plus integral filter on an 18-bit phase accumulator, anti-lock hop while acquiring |
| pi_code | clk_word | one flop for every interpolator line, one line a slice moved per update |
| prbs_check | clk_word | self-synchronising PRBS7 and PRBS31 checker, lock flag, saturating error counter |
| term_cal | clk_ref | binary search of the termination trim with a final comparison and a time-out |
| rx_regs | clk_ref, clk_word | APB register block and the handshakes that carry its settings and status |
| rx_seq | clk_ref, clk_word | bring-up, idle and wake sequencer, freeze handshake and hold, acquire gears |
| rx_sync | any | two-flop synchroniser cell, used for every crossing between clk_ref and clk_word and for the resets |

### 1.1 Clocks and resets

clk_250 comes from the demux and runs only while en_clk is high and div_rst is low. clk_word is clk_250 divided by two in the flop `gearbox.divider` and leaves it through the kept clock buffer `gearbox.word_clock_buffer`. The generated clock is declared on that buffer's output pin (gearbox.word_clock_buffer.buffer/X in the flat netlist), because clock-tree synthesis fails on a generated clock declared at a divider's own output. The buffer is instantiated only under SYNTHESIS, which the flow's slang front end and read_slang define, and is a plain assignment in Icarus and Verilator. clk_ref is the 125 MHz output of the clock receivers, which run on ibias_on, so it runs from reset whatever en_bias does. clk_ref and clk_word are plesiochronous.

rst_n resets every flop at once. Each domain leaves reset through its own rx_sync on its own clock, so the word-clock domain stays in reset until clk_word first runs, after the first en_clk.

The gearbox takes the first half-word on the clk_250 edge that raises clk_word and joins the word on the edge that lowers it. Its word register on clk_word then holds word n from edge n. Nothing that clk_word samples changes on a rising edge of clk_word, so the generated clock has no hold race with clk_250 in simulation or in the netlist.

### 1.2 Loop

Word n is the word that the gearbox register holds from edge n of clk_word. ee_vote registers its counts at edge n+1, cdr_filter updates at edge n+2 with them, and pi_code steps at edge n+3 toward the code_i registered at edge n+2. The demux capture and the gearbox take one word clock of the two that the loop contract counts as front-end latency.

The loop latency is 5 word clocks from the last sample of a word to the line change that answers it: 2 in the front end (the demux capture and the gearbox) and one register each in ee_vote, cdr_filter and pi_code. This is the one statement of it. The model loop holds it as LATENCY_WORDS, the bench's reference takes it from there, and cdr_filter holds the same figure. The hold after the release (section 2) and the hop's hold below are derived from it in all three.

ee_vote takes, for k = 0 to 15, the data sample before the bit, the edge sample between and the data sample of the bit, with the previous word's d[15] and e[15] held in flops for k = 0. A transition is voted early when the edge sample equals the old bit, which means the clock is early and the code must rise, and late when it equals the new bit. A pair without a transition whose edge sample differs from it counts as a mismatch. Near a lock point that edge sample lies between two equal bits and agrees with them. Near the anti-lock point, half a UI from lock, the data samples sit on the crossings, and the two around a short bit can both take its neighbours' value while the edge sample, at the bit's centre, keeps its own. The early and late votes are mixed at both points, so only the mismatch count tells them apart.

cdr_filter keeps an 18-bit phase (6 code bits and 12 fraction bits, wrapping every 64 codes) and a signed integral in units of 2^-12 code a word. Its votes need a margin of early over late counts, or of late over early, as listed below.

| Vote | Margin | Used for |
|---|---|---|
| vote | 1 while kp_shift = 0, else 4 | the proportional step |
| integral_vote | 5 | the integral step |

Each is +1 when early_count - late_count reaches its margin, -1 when late_count - early_count does, and 0 otherwise. Every unfrozen update computes

    delta     = clamp(vote * (4096 >> kp_shift) + integral, -4095, +4095)
    phase'    = (phase + delta) mod 2^18,   code_i = phase'[17:12]
    integral' = clamp(integral + integral_vote * (4096 >> ki_shift), -2047, +2047)

so code_i moves at most one step an update. The phase takes the integral from before the update, and the integral takes its own step in the same update. While acquire is high, kp_shift is kp_acq_shift + acquire_step and the integral is held (integral' = integral), so a large pull-in does not wind it up and the frequency learnt before idle is kept. Otherwise kp_shift is kp_track_shift. A code override loads phase = {code, 12'b0} on every word clock while it is enabled and holds the integral. Freeze holds every register of cdr_filter and pi_code, and freeze_ack follows freeze one edge later, after the edge that held them.

The margins keep a word whose votes nearly balance from moving the phase or the integral. In track the loop then rests within the spread of the edge crossings instead of stepping on every word, and the integral stops hunting on such words. The whole-code step of the coarse gear at reset keeps a margin of 1, so pull-in from far off is unchanged. The note on relock acquisition gives the figures of the rules and gains tried.

The update adds no word of latency. Every candidate is formed in parallel from registers: the fraction plus the integral for a tie, the same plus and minus the gain of each of the five gears (4096 >> (kp_acq_shift + 0 to 3), and 4096 >> kp_track_shift), and the fraction plus and minus 4095 for a clamped whole-code step. Each is a 15-bit sum of one carry-save level and a Kogge-Stone carry tree whose levels are kept wires, so that technology mapping cannot fold it back into a carry chain. The carry of the sum, -1, 0 or +1, picks the code from code - 1, code and code + 1, which come from the code register. The gear, the counts' compares and the hop then only select among the candidates. rx_regs decodes the gains (4096 >> kp_acq_shift, 4096 >> kp_track_shift and 4096 >> ki_shift, zero beyond a shift of 12) into clk_word registers loaded on the same edge as the shifts themselves, so no shift lies in the update path and a GAINS write made while the loop runs still reaches the next update (case 4 writes kp_track_shift in track). A gain register inside cdr_filter would have applied that write one update late. The acquire gears' gains are the first gain shifted by 1 to 3, which costs only wires, and a gear keeps the margin of 1 exactly when its gain is a whole code.

`make timing` (section 9) gives cdr_filter a worst setup slack of +0.291 ns on clk_word at the slow library with the 5 % derate at commit 784bd00, at phase[13]. The worst path runs from the phase register's fraction through the carry-save level, the carry tree of a candidate sum and the selection of the code by its carry. With the gains decoded inside cdr_filter from the shift settings (commit c00d0d1) it was -0.335 ns, at six of the phase register's code bits, and that path began at kp_acq_shift. The note on slow-corner timing of cdr_filter gives the structures tried.

While acquire is high, cdr_filter also sums over windows of 8 updates the mismatch counts (window_sum) and the votes (window_net, +1 for each early vote and -1 for each late one). An update at which the window's mismatches reach hop_threshold while its votes, its own included, add to at most 3 either way hops: it adds 16 codes (half a UI) to the phase in place of its vote, as below.

    hop       = acquire and hold = 0 and hop_threshold != 0
                and window_sum + mismatch_count >= hop_threshold
                and |window_net + sign(early_count - late_count)| <= 3
    vote      = 0 while hop or hold != 0, and integral_vote alike
    phase'    = (phase + delta + (hop ? 16 * 4096 : 0)) mod 2^18
    hold'     = 22 after a hop, else max(hold - 1, 0)

The window's net vote uses the sign of early_count - late_count without the margin. The limit on the votes keeps a loop that already pulls away from the anti-lock point from hopping on the mismatches of a few words before, which would land it up to 8 codes from lock. The hold counts the vote as a tie for the 22 updates after the hop, 17 while pi_code walks to the new code (one of them at a quadrant boundary) and 5, the loop latency, while the words sampled on the way leave the pipeline, so the stale votes cannot drag the code back. The window is cleared on a hop, while holding, outside acquire and after its 8th update, so a second hop needs a full new count at the new phase. A code override clears the window and the hold. No hop is taken in track, so the tracking loop and its jitter tolerance are those of the loop without it. hop_threshold is 2 at reset (register HOP) and 0 turns the hop off.

Because 64 codes span one clock period of two UI, every eye has two lock points 32 codes apart, and a hop of half a UI from either side of an anti-lock point lands within a few codes of one of them.

### 1.3 Interpolator lines

pi_code keeps each slice's applied code and its 18 lines, every line a flop that drives its port of rx_logic with no logic after it. The I slice moves toward code_i and the Q slice toward (code_i + 16) mod 64. In each unfrozen update a slice whose lines already equal those of its target stays put. Otherwise it takes the neighbouring code on the shorter way round (up on a tie). If that code's lines differ from the present ones in one line, the line changes and the slice takes that code. At a quadrant boundary the lines differ in a thermometer line and a sign. The sign changes first when its pair carries no unit, else the thermometer line does, and the slice takes the new code once its lines equal the new code's. A boundary step therefore takes two updates and a sign moves only while its pair carries no unit before and after.

One case lies outside that rule. When a slice is halfway through a boundary step and its target is 32 codes away, the shorter way round can turn, and the next code then differs in two thermometer lines. pi_code then returns the lines to the applied code, which is one line away. This needs a target running a whole half turn ahead of the slice, which a code override, or kp_track_shift at 0 with a lasting frequency offset, can produce.

The line ports were checked on the Yosys generic netlist of rx_logic (synth -top rx_logic): every one of the 36 line bits is the Q output of a flop. `make timing` counts them again on the flow's netlist (section 9).

Both neighbouring updates of a slice are formed from its own flops, and code_i only selects among staying put, the update up and the update down. The lines of the two codes next to the applied code are kept in flops (lines_up, lines_down) and follow the applied code, and a flag records whether the lines are whole, with no boundary step half done. Three facts of the reachable states make the updates short. Whole lines belong to the applied code, and no half-done state carries the lines of any code, so a slice has settled exactly when its lines are whole and its applied code is the target. A slice takes the neighbouring code unless its lines are whole and the step crosses a quadrant boundary, or they are half done and the step turns away from the boundary. In the first case it takes the first line of the boundary step, from a table of the 64 codes, and in the second its lines return to the applied code's. An exhaustive search of the 72 states reachable from reset under all 64 targets, in the Python reference of the loop contract (tests/test_pi_code_states.py), confirms all three, and tests/logic/pi_code_equivalence_tb.sv runs pi_code against its first form, which compared lines directly, for 20000 cycles of steps, hops, jumps and freezes with no difference in any output.

### 1.4 PRBS checker

prbs_check predicts each bit from the 31 bits before it, s[n] = s[n-7] xor s[n-6] for PRBS7 and s[n-31] xor s[n-28] for PRBS31, in time order with bit 0 of a word first. Out of lock the history is the received bits, so the checker finds the pattern's state by itself. After 8 words without a wrong prediction and with a non-zero history it locks, and from then on the history runs on its own predictions, so one wrong bit counts once. Four words in a row with errors drop the lock, and the checker resynchronises on its own. Freeze and a change of pattern also drop it. The 16-bit error counter saturates and counts only in lock.

The lock runs one word behind the words checked. Each word's miss, seed and restart flags are registered first, and the lock's counters act on them at the next word clock, so the lock rises on the word clock after the eighth clean word. The error counter also runs one word behind. Each word's misses are counted in halves into flops and added at the next word clock, and a clear drops the word waiting to be counted as well.

### 1.5 Calibration

term_cal is started by a rising edge of its start input and searches the trim code MSB first with cal_hi through its own two-flop synchroniser, then makes one more comparison at the result. The result is the highest code whose replica is above rext, and failure is set only when code 31 still asks for a higher code or code 0 still asks for a lower one, with the rail code kept. A termination whose nearest code is 31 therefore calibrates to 30 without failure, one step (about 1.6 %) high. The time-out of CAL_TIMING is taken when a search starts and counted down, so a new setting applies from the next search. The sequencer waits for busy to rise and fall, and gives up after 16 clk_ref cycles if busy never rises. The trim output is term_cal's own trim flops unless the trim override is enabled, so the settle count applies to the replica exactly.

## 2. Sequences

The sequencer runs on clk_ref and counts in clk_ref cycles, except the frozen word clocks at release and the acquire gears, which rx_seq counts on clk_word. Bring-up starts at reset release with no register access. Its states are listed below.

| State | Code | Outputs | Leaves when |
|---|---|---|---|
| START | 0 | en_bias low, en_clk low, div_rst high, freeze requested | the first clk_ref edge after reset |
| BIAS | 1 | en_bias high | 64 cycles at bring-up and restart, 16 at wake |
| CALIBRATE | 2 | term_cal started | busy has risen and fallen |
| CLOCKS | 3 | en_clk high, div_rst low | the next cycle, which lowers the freeze request |
| RUN | 4 | freeze released after the hold, acquire gears for 48 word clocks, then track | idle request or restart, once the release is acknowledged or its wait has timed out |
| FREEZE | 5 | freeze requested | freeze_ack rises after a seen release, or the wait times out |
| CLOCK_OFF | 6 | en_clk low | 4 cycles |
| IDLE | 7 | div_rst high, en_bias low | idle request cleared, or restart |

At bring-up the sequence is START, BIAS for 64 cycles, CALIBRATE, CLOCKS and RUN. Calibration failure sets its status bits and the sequence goes on with the rail code.

The freeze request crosses into clk_word through rx_sync, which passes its fall on the second word clock at the earliest. A hold counter on clk_word then keeps the loop frozen for three more word clocks, so at least four whole word clocks run frozen after the clocks start, whatever the phase of clk_ref. The acquire gears then run from the release as listed below, and the loop tracks with kp_track_shift and ki_shift.

| Gear | Word clocks | kp_shift | Integral |
|---|---|---|---|
| coarse | 21 | kp_acq_shift (one code a word at reset) | held |
| medium | 12 | kp_acq_shift + 1 | held |
| fine | 15 | kp_acq_shift + 2 | held |
| track | from then on | kp_track_shift | ki_shift |

An anti-lock hop (section 1.2) can come in any of the three gears and does not move the gear count, so its hold can reach into track.

The hold of three word clocks is the loop latency (section 1.2) less the synchroniser's two word clocks at the earliest. The first update then acts on a word whose samples were all taken after the clocks started, and a longer latency would lengthen the hold alike in rx_seq (HOLD_WORDS), the model loop and the logic bench.

The wake is budgeted at most 56 word clocks from the wake request to the last acquire gear, which leaves 8 of the specification's 64 for the loop to settle in the fine gear. The lines of the budget are listed below, with clk_ref cycles counted as word clocks and the synchroniser at its longer count.

| Line | Word clocks | From the wake request |
|---|---|---|
| bias settle (WAKE_SETTLE) | 16 | 16 |
| freeze release through rx_sync | 3 | 19 |
| hold after the release, the loop latency less 2 | 3 | 22 |
| coarse gear | 21 | 43 |
| medium gear | 12 | 55 |
| the fine gear's first step reaches the lines through pi_code | 1 | 56 |

The other four word clocks of the latency lie inside the frozen words. The model loop counts the same lines. With these gears and the margins of section 1.2, the model bench (runs final-model-tt, final-model-ss_hot, final-model-ss_cold and final-model-ff_cold of this revision, model loop on schematic block runs) relocked all 50 wake cases within 55 (tt), 58 (ss_hot), 57 (ss_cold) and 55 (ff_cold) word clocks, the last data error at most 42 word clocks after the wake request, with no error after relock.

Idle entry takes the freeze request into clk_word through rx_sync, where cdr_filter and pi_code hold every register, and freeze_ack comes back through rx_sync. Only then is en_clk lowered, and four cycles later div_rst is raised and en_bias lowered. The clock gate in the converters finishes its last pulse, and trim, both slices' lines and applied codes, code_i and the integral stay in their registers.

At wake the sequence is BIAS for 16 cycles, CALIBRATE when RECAL_AT_WAKE is set, CLOCKS and RUN, with the hold and the acquire gears from the held codes and integral. Relock is counted from the wake request. A restart (CONTROL bit 0) from RUN goes through FREEZE and CLOCK_OFF to BIAS for 64 cycles and calibrates again. From IDLE it wakes with calibration.

### 2.1 Handshake time-outs

Every wait of rx_seq on the word-clock domain ends within 64 clk_ref cycles (512 ns), so a lane whose clk_250 has stopped can still be idled or restarted. A time-out sets STATUS bit 6, which stays set until a restart or a reset. The waits are listed below.

| Wait | State | Ends normally when | At the time-out |
|---|---|---|---|
| release of the freeze | RUN | freeze_ack falls, having been seen high since CLOCKS | the release is given up, and idle and restart requests are honoured |
| freeze | FREEZE | freeze_ack rises after a seen release | en_clk is lowered as after an acknowledge, and idle or restart go on |
| calibration | CALIBRATE | busy rises and falls | term_cal ends its search at its own time-out (CAL_TIMING), and the sequencer goes on after 16 cycles if busy never rises |

freeze_ack is read in order. The release counts only when freeze_ack falls after it has been seen high since the clocks started, because a low left by a loop whose clock stopped unfrozen says nothing about the wake. The freeze counts only after a seen release, so a stale high from before the release cannot lower en_clk under a running loop. With a running word clock both arrive within about ten cycles, and the normal sequences are unchanged.

div_rst presets the freeze synchroniser in clk_word while it is high. A freeze that timed out has left the loop unfrozen when its clock stopped, and the preset makes the next wake or restart start frozen, with the hold and the acquire gears. The preset rises four cycles after en_clk has stopped the clock and falls before the divider can give the first word clock, so it changes only while clk_word is stopped. The asynchronous clock groups of flow/constraint.sdc leave its path from div_rst untimed.

### 2.2 Settings written while frozen

The loop settings (GAINS, HOP, CODE_OVERRIDE, and the pattern and clear bits of CONTROL) reach clk_word by two paths. rx_regs keeps a release copy that follows the registers in START, BIAS, CALIBRATE, CLOCKS and IDLE, while no word clock can take it, and is static from the cycle the freeze request falls until the clocks have stopped again. rx_seq pulses settings_load on the word clock after the synchronised freeze falls, and the word side loads the copy then. The hold keeps the loop frozen for that word clock, so settings written while the loop is frozen apply to the first update after the release, and no word is added to the wake. HOLD_WORDS must be at least 1 for this.

In RUN the toggle handshake of section 5 carries every write, in about five word clocks. A transfer still pending at the release carries an older copy, so the release load acknowledges it unread and the clk_ref side sends a fresh one. A write made after the freeze request has fallen travels by the toggle handshake, and can reach the loop after the first update.

## 3. Ports

The ports of rx_logic are listed below. `edge` is a SystemVerilog keyword, so the edge-sample input is named edges.

| Port | Direction | Width | Description |
|---|---|---|---|
| rst_n | in | 1 | asynchronous reset, low active |
| clk_250 | in | 1 | demux word clock, running only while en_clk is high and div_rst low |
| data | in | 8 | data[2j] is the D0 sample of clk_250 cycle j and data[2j+1] the D1 sample |
| edges | in | 8 | edges[2j] is the E0 sample and edges[2j+1] the E1 sample |
| clk_ref | in | 1 | 125 MHz control clock, running from reset |
| cal_hi | in | 1 | comparator output, high when the replica is above rext |
| trim | out | 5 | termination code, higher code lower resistance |
| therm_i, sign_i | out | 16, 2 | I slice lines, each from its own flop |
| therm_q, sign_q | out | 16, 2 | Q slice lines, each from its own flop |
| en_bias | out | 1 | bias enable, low in reset and idle |
| en_clk | out | 1 | clock gate enable, low in reset and idle |
| div_rst | out | 1 | divider reset, high in reset and idle |
| cal_strobe | out | 1 | comparator clock from term_cal |
| psel, penable, pwrite | in | 1 | APB control on clk_ref |
| paddr | in | 8 | byte address, bits 1 and 0 ignored |
| pwdata | in | 32 | write data |
| prdata | out | 32 | read data, registered in the setup phase |
| pready | out | 1 | tied high, no wait states |

## 4. Registers

The registers are 32 bits wide at word addresses on the APB port. Fields not listed read as 0 and ignore writes. Read-only status arrives through a handshake from clk_word and is refreshed about every 7 clk_ref cycles while clk_word runs, and holds its last value while the clocks are stopped. Loop settings written while the loop is frozen apply from the first update after the release (section 2.2). The register map is given below.

| Address | Register | Bits | Access | Reset | Description |
|---|---|---|---|---|---|
| 0x00 | CONTROL | 0 | write 1 | 0 | restart: bring-up again from bias settle, with calibration |
| | | 1 | rw | 0 | idle request, cleared to wake |
| | | 2 | rw | 0 | recalibrate at wake |
| | | 3 | rw | 0 | pattern, 0 PRBS7, 1 PRBS31 |
| | | 4 | write 1 | 0 | clear the error counter |
| 0x04 | GAINS | 3:0 | rw | 0 | kp_acq_shift |
| | | 7:4 | rw | 3 | kp_track_shift |
| | | 11:8 | rw | 8 | ki_shift |
| 0x08 | CODE_OVERRIDE | 5:0 | rw | 0 | code loaded into the phase |
| | | 8 | rw | 0 | enable |
| 0x0C | TRIM_OVERRIDE | 4:0 | rw | 16 | trim driven in place of the search result |
| | | 8 | rw | 0 | enable |
| 0x10 | CAL_TIMING | 7:0 | rw | 8 | settle cycles between a trim change and its strobe |
| | | 25:16 | rw | 1023 | time-out of the whole search, clk_ref cycles, taken at the start of a search |
| 0x14 | STATUS | 0 | ro | 0 | calibration done |
| | | 1 | ro | 0 | calibration failed |
| | | 2 | ro | 0 | calibration timed out |
| | | 3 | ro | 0 | checker locked |
| | | 4 | ro | 0 | idle |
| | | 5 | ro | 0 | acquire, any gear |
| | | 6 | ro | 0 | handshake time-out, freeze_ack missed the freeze or its release by 64 clk_ref cycles (section 2.1), cleared by a restart |
| | | 11:8 | ro | 0 | sequencer state, as in section 2 |
| 0x18 | ERRORS | 15:0 | ro | 0 | error counter |
| 0x1C | CODES | 5:0 | ro | 0 | code_i |
| | | 12:8 | ro | 0 | trim lines |
| | | 21:16 | ro | 0 | applied code of the I slice |
| | | 29:24 | ro | 0 | applied code of the Q slice |
| 0x20 | INTEGRAL | 31:0 | ro | 0 | cdr_filter integral, sign-extended, 2^-12 code a word |
| 0x24 | HOP | 5:0 | rw | 2 | hop_threshold, mismatches within one window of 8 updates that hop the phase while acquiring, 0 turns the hop off |

## 5. Clock-domain crossings

Every signal that changes between clk_ref and clk_word passes an rx_sync. Buses cross as quasi-static copies under a toggle handshake, whose request and acknowledge bits are synchronised and whose copy changes only after the other side has taken the last one. The crossings are listed below.

| Signal | From | To | Scheme |
|---|---|---|---|
| rst_n release | asynchronous | clk_ref, clk_250, clk_word | one rx_sync per domain, reset asserted at once |
| freeze request | clk_ref (rx_seq) | clk_word | rx_sync, reset high |
| freeze_ack | clk_word (cdr_filter) | clk_ref | rx_sync, reset high |
| gains, hop threshold, code override, pattern, clear toggle | clk_ref (rx_regs) | clk_word | 27-bit copy, toggle handshake through two rx_sync |
| the same, release copy | clk_ref (rx_regs) | clk_word | 27-bit copy static from the fall of the freeze request, loaded on settings_load, which follows the freeze rx_sync |
| div_rst preset of the freeze rx_sync | clk_ref (rx_seq) | clk_word | asynchronous preset, changing only while clk_word is stopped |
| error count, code_i, applied codes, integral, lock, acquire | clk_word | clk_ref (rx_regs) | 52-bit copy, toggle handshake through two rx_sync |
| cal_hi | analog comparator | clk_ref | two flops inside term_cal |

The data path from clk_250 to clk_word is synchronous, clk_word being generated from clk_250. The interpolator lines and trim go to analog cells and have no timing relation to their clocks.

## 6. Lint

`make rtl`, part of `make all`, synthesises the whole top with Yosys (read_slang, hierarchy, synth and check -assert, every warning an error) and lints it with `verilator --lint-only -Wall`. Yosys first reads the kit's typical library as cells, because read_slang defines SYNTHESIS and the clock buffer is then a kit cell. Both are clean with rtl/term_cal.sv in place.

## 7. Bench

`python3 -m bonedge.logic` is the command bench `logic`. It builds rx_logic in Icarus Verilog 13.0, runs the cocotb 2.1.0 cases of tests/logic/rx_logic_cases.py, then the plain SystemVerilog reset test tests/logic/reset_tb.sv, and prints figures as `name = number`. It works in $SIGNOFF_DIR, or build/logic when run by hand, and exits with code 2 when a simulation cannot run (a missing tool, a compile error, a simulator stop, a missing result). A failed check is a figure. `--dump` keeps every word clock of each case as JSON.

The bench drives clk_ref at 8.002 ns, 250 ppm slow of the word clock, from time zero. A lane coroutine stands for the analog lane. It runs clk_250 at 4 ns only while en_clk is high and div_rst low, and every word clock it reads the interpolator lines, asks the model's front end (bonedge.model.loop.FrontEnd at its nominal parameters) for a word and drives its two half-words. It keeps asking for a word every 8 ns while the clocks are stopped, because the far end keeps sending. The bench's front end has a latency of one word and the demux capture adds one, the two words of the loop contract. The comparator decides on each falling edge of cal_strobe, as cal_comparator does, and answers 1 ns later with cal_hi high when the replica R(code) = 1 / (7.5 mS + code * 5 mS / 31) is above rext, which spans 133 ohm at code 0 to 80 ohm at code 31. Icarus shows a zero-width low pulse on cal_strobe in a cycle where term_cal holds it high, which the bench ignores because the flop never makes it.

The lane can be told that clk_250 has failed, and it then gives no clock whatever en_clk and div_rst say. It can also flip edge samples between two equal data bits in the first words after a clock start, which gives the anti-lock detector a set number of mismatches without changing a vote.

A monitor records the loop registers after every clk_word edge. At the end of each reset the scoreboard checks every update of ee_vote (votes and mismatch count), cdr_filter (phase, integral, the detector's window and hold, and each hop), freeze_ack and pi_code against a Python reference of the loop contract (tests/logic/reference.py). An edge before which div_rst preset the freeze while the clock was stopped is scored as frozen. Over all cases it also checks that no update changes two lines of a slice, that a sign changes only while its pair carries no unit before and after, that the lines always carry the weights of a code, and that the Q slice sits exactly 16 codes after the I slice whenever both have settled (15 to 17 during a step).

The cases are listed below. Each counts in cases_run only when it runs to its end, and failures sums the failed checks of every case plus one for each case that stopped.

| # | Case | Stimulus | What is checked |
|---|---|---|---|
| 1 | bring_up | 0 ppm, far end delayed 0.3 UI, 1500 word clocks | outputs in reset, en_bias within 4 cycles of release, first strobe at least 64 cycles after en_bias, trim and calibration status, en_clk after the last strobe, at least 4 whole word clocks frozen, 48 updates of acquire in gears of 21, 12 and 15, checker lock within 160 word clocks of the first update, no PRBS31 error after lock in the received words or the error counter, status |
| 2 | track_plus_300ppm | +300 ppm, 2600 word clocks | at least 2000 word clocks after lock with no error, code_i falling at 0.1536 codes a word within 10 %, integral within 20 % of it |
| 3 | track_minus_300ppm | -300 ppm, as case 2 | as case 2, code_i rising |
| 4 | idle_wake | -100 ppm, up to 32 idle entries of 40 word clocks until each phase has frozen, the last ones at kp_track_shift 0 and ki_shift 7 when only the halfway phase is missing | freeze_ack before en_clk falls, en_bias and div_rst after it, no word clock in idle, phase, integral, lines and applied codes held from freeze to release, at least 4 whole word clocks frozen at wake, trim held, relock within 64 word clocks of the wake request, no counted error across idle, lock after wake, frozen at a mid-quadrant code, at a boundary code, halfway through a boundary step and near the 63 to 0 wrap |
| 5 | registers | 0 ppm | reset values, gains read back and applied on clk_word, hop threshold read back as 6 bits and applied on clk_word, 0 included, code override reached by code_i and both slices and read back, integral read back, loop back at a lock point after release, trim override and release, three inverted bits counted as 3 and cleared, status and control read back, recalibration at wake against 90 ohm, restart with calibration and relock |
| 6 | calibration_inside_rails | rext between codes 0 and 1, between 30 and 31, and 100 ohm | done without failure or time-out at codes 0, 30 and 15, clocks on after calibration |
| 7 | calibration_beyond_rails | rext 2 % beyond each rail, 160 and 60 ohm, and a settle of 255 cycles | failure at the rail code 0 or 31, time-out with the bits decided so far, clocks on and the loop locked on the rail code |
| 8 | bias_off_at_reset | reset held 2 us with clk_ref running | no clk_250 while the clocks are off, bring-up with no register access, bias, calibration and clocks in order, no word clock before en_clk |
| 9 | model_match | +200 ppm, far end delayed 0.35 UI, 1200 word clocks | code_i and both applied codes equal to bonedge.model.loop.Loop on the same front-end calls, word for word from the first update |
| 10 | one_line | -300 ppm, 17 code overrides across every boundary both ways | the rules of the scoreboard over every case, at least 10000 updates, boundary steps up and down at codes 0, 16, 32 and 48 in both slices |
| 11 | antilock_wake | 0 ppm, far end delayed 0.6 UI, then 0.47 UI more during each idle of 40 word clocks, so the loop wakes near the anti-lock point, up to 6 entries until a wake hops | no hop at bring-up, exactly one hop after the last wake, while acquiring, moving the phase by +16 codes besides the integral, the checks of case 4 at that wake with relock within 64 word clocks, code_i and both applied codes equal to bonedge.model.loop.Loop started from the frozen registers, word for word from the release |
| 12 | clock_stop_bring_up | clk_250 failed from reset, then a restart from RUN, an idle request, and a restart from idle with the clock repaired | RUN with bias and clocks on and the time-out bit set after the release wait, restart reaching BIAS and idle reaching IDLE with en_clk lowered only after the 64-cycle freeze wait (the stale acknowledge not taken), en_clk low and div_rst high there, en_bias low in idle, calibration again at restart, no word clock while failed, and after the repair at least 4 whole word clocks frozen, lock, no pattern error, the bit cleared by the restart, and an idle entry and wake with the checks of case 4 |
| 13 | clock_stop_idle_entry | -100 ppm, clk_250 failed as idle is requested, a wake with the clock repaired, then clk_250 failed while running and a restart, repaired after the release wait | IDLE reached by the freeze time-out with the loop never frozen, en_clk, en_bias low and div_rst high, the bit set and held through a wake, the wake frozen for at least 4 whole word clocks and relocked within 64 word clocks, the restart through BIAS with calibration, and after the repair an idle entry with a fresh acknowledge and the checks of case 4 |
| 14 | settings_in_idle | 0 ppm, GAINS 0x943 and HOP 0 written in bias settle at bring-up, the same written in idle with the far end moved 0.15 UI and 3 forced mismatches in each of the first 24 words, then GAINS 0x830 and HOP 2 written in idle with the same mismatches | the written gains and threshold in clk_word at the first update after each release, the first 8 updates after the first wake equal to the reference at the written gains and threshold with at least 4 of them voting and no hop (the threshold before the write would have hopped), and after the second wake a hop at the first update (which the threshold before the write would not have taken) |
| 15 | calibration_read_wait | rext between codes 21 and 22, 10 and 11, 15 and 16, and 16 and 17, whose searches alternate their decisions | the trims at the six strobes equal to the binary search's trials and result, the trim code, done without failure or time-out |

In case 4 relock is the first word after which the received words break the PRBS31 recurrence no more and the checker stays locked, counted in word clocks from the APB write that clears the idle request.

The reset test starts rx_logic with every flop unknown and both clocks running, holds rst_n low for 100 ns with the line samples changing, releases it and counts the output bits that are x or z in reset and over the 50 clk_ref cycles after release. It prints the worst count as reset_unknown_outputs.

## 8. Results

The figures below come from the logic bench (`signoff sim signoff/lane.toml logic --out build/sim/logic`, run logic) of commit 784bd00, with the vote margins, the acquire gears, the anti-lock hop, the word-clock hold and the tracking gains of sections 1.2 and 2, RTL in Icarus against the model's front end at its nominal parameters, with no noise, jitter or slicer offset beyond what that front end holds. The run took about 35 s of wall time.

| Figure | Value |
|---|---|
| failures | 0 |
| cases_run | 15 |
| reset_unknown_outputs | 0 |
| trim at 100 ohm | 15 |
| locked code, bring-up | 56 |
| word clocks from the first update to lock | 8 |
| bits compared after lock, bring-up | 24112 |
| frequency offset tracked, +300 and -300 ppm cases | +299.1 and -299.9 ppm |
| bits compared after lock, each tracking case | 41616 |
| relock from the wake request, worst of the idle entries of case 4 | 31.9 word clocks |
| anti-lock wake of case 11: entries, hop after the release, relock | 1, at the first update, 40.6 word clocks |
| words compared with the model loop, differing, cases 9 and 11 | 1201 and 251, 0 |
| updates checked against the one-line rules | 20694 |
| relock after an idle entry whose freeze timed out, case 13 | 31.2 word clocks |
| word clock of the first edge with settings written in idle, and of the first update, counted from the first word clock after the wake, case 14 | 3 and 6 (4 and 7 for settings written in bias settle at bring-up) |

No bit error was seen after lock in these runs. They are too short to show a low error rate, and the model's front end carries no random noise or jitter.

## 9. Timing estimate

`make timing` synthesises rx_logic with the stock OpenROAD flow's own Yosys script (platform sky130hd, slang front end, flow/config.mk) and times the netlist in OpenSTA (flow/sta.tcl) once with the slow library (ss_100C_1v60) and once with the fast one (ff_n40C_1v95), one library loaded at a time. Clocks are ideal, no wire load is applied, and the derate is 1.05 late and 0.95 early. `python3 -m bonedge.timing` reads the reports and prints the worst setup slack of each clock at both corners, the worst hold slack at the fast corner, the recovery slack of the resets, the ten worst setup endpoints and the worst endpoint of each instance at the slow corner, and the number of interpolator line ports that a flop drives. It exits with code 2 when a tool, library, netlist or report is missing or cannot be read. The estimate is a design aid and no sign-off row. The whole run takes about 19 s of wall time, 12 s of them synthesis.

The constraints of flow/constraint.sdc are listed below. The delays on rst_n, cal_hi and the line ports only leave the flow no port without one, and their false paths still hold. config.mk also sets CORNERS = slow fast with the same two libraries for the flow's later steps. The flow's floorplan step ran with these settings on this revision as a check of the settings, and its only unconstrained endpoint is the first flop of the cal_hi synchroniser.

| Constraint | Setting |
|---|---|
| clk_250 | 4 ns period on port clk_250 |
| clk_word | clk_250 divided by 2, on pin gearbox.word_clock_buffer.buffer/X |
| clk_ref | 8 ns period on port clk_ref |
| Asynchronous clock groups | clk_250 with clk_word, and clk_ref |
| False paths | from rst_n and cal_hi, to therm_i, sign_i, therm_q and sign_q |
| Input delay | 1 ns to clk_250 on data and edges, 2 ns to clk_ref on the APB inputs, 0 ns to clk_ref on rst_n and cal_hi |
| Output delay | 2 ns to clk_ref on prdata, pready, trim, en_bias, en_clk, div_rst and cal_strobe, 0 ns to clk_word on the line ports |
| Drive and load | sky130_fd_sc_hd__buf_2 on every input, 5 fF on every output |

### 9.1 Synthesis settings

The flow is run with SYNTH_ARGS = -noabc and ADDER_MAP_FILE empty. The four settings below were compared on the RTL of this revision by the same command with the settings given on its command line. With the platform's adder map every sum and count becomes a chain of full and half adder cells (about 1.1 ns each at the slow corner for sky130_fd_sc_hd__fa_1), which failed the popcounts of ee_vote and prbs_check. Without it, the two ABC settings give the same worst slack in ee_vote, pi_code and prbs_check (1.108 and 1.105 ns). -noabc is kept for its better clk_ref slack. Its worse clk_word figure comes from cdr_filter alone. The table gives the slow-corner setup slack.

| Adder map | Generic ABC pass | Cells | clk_word, whole | Worst of ee_vote, pi_code, prbs_check | term_cal | clk_ref, whole |
|---|---|---|---|---|---|---|
| platform's | run | 3862 | -25.534 ns | -1.854 ns (prbs_check) | 2.427 ns | 1.710 ns |
| platform's | -noabc | 3890 | -18.246 ns | -1.383 ns (ee_vote) | 3.464 ns | 1.826 ns |
| none | run | 4539 | -10.107 ns | 1.105 ns (ee_vote) | 1.753 ns | 1.746 ns |
| none | -noabc (kept) | 4510 | -10.927 ns | 1.108 ns (ee_vote) | 3.711 ns | 2.364 ns |

These four were run before cdr_filter was restructured (commit c30c679), so its -10.927 ns is that of the first loop filter.

The whole design is flattened and mapped in one ABC run, so a change in one module moves the worst slack of the others. During this work the worst pi_code endpoint moved from 0.73 to 0.04 ns when only prbs_check changed, and a margin below about 1 ns is therefore no guarantee.

### 9.2 Slack before and after

The RTL before is that of commit 4a848e7 with the clock buffer added (commit cc30cb7), timed by `make timing ADDER_MAP_FILE=` on a copy of that commit so that both use the settings of section 9.1. The RTL after is that of commit 784bd00, timed by `make timing`. Both are the synthesised netlist with ideal clocks, not a placed or extracted layout. The slack of each clock is given below.

| Clock | Corner | Before | After | Worst endpoint after |
|---|---|---|---|---|
| clk_250 | slow, setup | 0.916 ns | 0.916 ns | gearbox.joined_data[11] |
| clk_word | slow, setup | -9.361 ns | 0.291 ns | filter.phase[13] |
| clk_ref | slow, setup | -1.359 ns | 2.042 ns | registers.cal_settle[6] |
| clk_250 | fast, setup and hold | 2.775 and 0.195 ns | 2.775 and 0.195 ns | |
| clk_word | fast, setup and hold | 2.778 and 0.195 ns | 3.695 and 0.195 ns | |
| clk_ref | fast, setup and hold | 4.585 and 0.195 ns | 4.729 and 0.195 ns | |

The netlist before has 4294 cells and 593 flops, and after 8786 cells and 735 flops, most of the growth in cdr_filter's parallel candidate sums. The worst setup endpoint of each instance at the slow corner is listed below.

| Instance | Clock | Before | After | Change |
|---|---|---|---|---|
| filter (cdr_filter) | clk_word | -9.361 ns | 0.291 ns | candidate sums in parallel, gains decoded in rx_regs, section 1.2 |
| interpolator (pi_code) | clk_word | -5.130 ns | 1.260 ns | section 1.3 |
| prbs (prbs_check) | clk_word | -5.034 ns | 1.544 ns | section 1.4 |
| vote (ee_vote) | clk_word | -1.042 ns | 1.157 ns | flags of each bit counted in trees of pairs |
| gearbox (rx_gearbox) | clk_word | 2.947 ns | 2.947 ns | clock buffer |
| gearbox (rx_gearbox) | clk_250 | 0.916 ns | 0.916 ns | none |
| calibration (term_cal) | clk_ref | -1.359 ns | 3.386 ns | time-out counted down, section 1.5 |
| registers (rx_regs) | clk_ref | 1.331 ns | 2.042 ns | release copy of the settings, section 2.2 |
| sequencer (rx_seq) | clk_ref | 2.332 ns | 3.089 ns | handshake time-outs, section 2.1 |

ee_vote and pi_code keep their behaviour cycle for cycle, so no word is added to the loop. The recovery checks of the resets fail by 12.227 ns at the slow corner and by 0.968 ns at the fast corner at filter.hold[0] (by 6.995 ns and not at all before). The synchronised word reset drives several hundred reset pins from one flop with no buffer, which gives it a slew of 17 ns and a delay of 13 ns at the slow corner. The flow's design repair buffers such a net, so the estimate does not judge it.

## 10. Planted faults

tests/faults/pi_code_sign_early.patch makes pi_code take a boundary step in one update, changing the sign and the thermometer line together. In the CI run of commit c44baaf it turned the bench's failures from 0 to 18, with all 15 cases running to their end. The equivalence test of tests/test_pi_code_equivalence.py also applies the patch and requires pi_code to differ from its first form. The [[fault]] entry pi_code_sign_early in signoff/lane.toml expects the row logic_failures to fail.

tests/faults/term_cal_read_wait.patch cuts term_cal's READ_WAIT from 2 to 0, so that each step of the search reads the comparator's decision of the step before. Applied to a copy of this revision, it turned the bench's failures from 0 to 18 (trim codes wrong in cases 1, 5, 6, 7 and 15, and the trims at the strobes of case 15 off the search from the second strobe on). tests/test_logic_read_wait.py runs case 15 on term_cal and on a copy with the patch, and expects it to pass and to fail.

## 11. Not covered

No gate-level netlist was simulated. Timing is estimated on the synthesised netlist with ideal clocks and no wires (section 9), and the flow bench with placement, clock tree and extracted wires is not built yet. The time-outs of section 2.1 were run with clk_250 stopped altogether, not with a word clock that runs too slowly for a 64-cycle wait, which would stop the clocks of a loop that is still running. The bench runs the model's front end at its nominal parameters only, not at the parameters of a corner's block runs. Those nominal parameters give few mismatches exactly at the anti-lock point (0.17 a word, against 0.56 to 0.78 at tt, ss_hot and ss_cold), so case 11 may need several wakes to see a hop, and the hop at the corners is shown by the model bench alone. No case sets hop_threshold to 0 and wakes at the anti-lock point itself (case 14 forces the mismatches instead), and no hop in the medium or fine gear is checked in the RTL beyond the scoreboard's word-by-word contract. No case is arranged to reach the turn-round exception of section 1.3, because a register write cannot land inside the one update that a boundary step spends halfway. The exception is covered in the Python reference only, by a known-answer test and by an exhaustive search of the reachable states.
