# Lane model

## 1. Design

The lane model is the Python package `bonedge.model`. It stands for the analog lane from the far end to the four slicer decisions, and for the clock-recovery logic around it, word by word. Its parameters come only from block simulations that the same run makes at its own corner, on transistors. The model gives the peak-distortion eye and the voltage and timing budgets at the point where the loop locks, the PRBS7 eye by the lane's own method for the comparison with the transistor lane, and the loop figures that a transient lane cannot reach: tracking of 300 ppm, relock from idle and jitter tolerance.

The slicer input is built by superposition. One bit slot of the far end is taken through the channel, the input impedance of pads and termination and the CTLE's measured transfer, which gives the linear pulse response on the lane's own time axis. The slicer input for any bit pattern is the sum of shifted pulses, passed through the CTLE's large-signal transfer. A slicer decides on the sign of that waveform, plus its offset, at the instant that the interpolator lines, the phase table and the slicer's aperture set.

The package is organised as below.

| Module | Contents |
|---|---|
| parameters | the parameter set of one corner, its JSON file, and the nominal set built without simulation |
| blocks | the block simulations at the corner and the phase table between simulated codes |
| pulse | the far-end bit, the channel network, the input impedance and the pulse response |
| ctle | the design transfer of the CTLE and its large-signal compression |
| eye | superposition, the peak-distortion eye, the PRBS eye and the budget items |
| loop | the front end, ee_vote, cdr_filter, pi_code, the sequencer timing and the runs behind the loop figures |

`block_parameters(setup, trim)` runs the block simulations for a set-up of `bonedge.decks` and returns the parameters, and `waveform(parameters, bits, time)` gives the slicer input at absolute times for bits sent from t = 0, as the lane's far end sends them. The lane bench uses both.

## 2. Parameters from the blocks

Every parameter is taken from a deck that the run writes and simulates at its corner through the shared set-up of `bonedge.decks`, with the corner's header and the leaf netlists. The decks are listed below with their CPU time at tt (run model-tt, `signoff sim signoff/lane.toml model --corner tt`, schematic, with other runs on the machine). The decks run one after another, one thread each, and the bench prints the CPU of each.

| Deck | Circuit | Gives | CPU at tt |
|---|---|---|---|
| calibration | the term bench's deck: term_cal in d_cosim against term_replica and cal_comparator, then the legs at the code found | trim code, Rdiff at the code | about 40 s |
| input | rx_term with the CTLE, its bias and four slicers as load, AC 10 MHz to 4 GHz through a 100 ohm port at 1.2 V | differential input impedance, core over pad voltage | about 1.3 s |
| ctle | CTLE driven at its core nodes at 1.2 V common mode, 30 fF per side and four slicers as load, AC 1 MHz to 20 GHz and a DC sweep of -1 to +1 V differential in 10 mV steps | small-signal transfer, DC transfer | about 6.7 s |
| model_table | clock receivers, both interpolator slices, the clock-net wire estimates and the sampler bank, one I code every 2.5 ns | phase of each slicer's clock pin at I codes 0, 4, 8 to 60 | about 164 s |
| aperture | as model_table at code 0, with a small data step walked through each slicer's edge | sampling instant of each slicer after its clock pin | about 111 s |
| ctle_transient | CTLE with four slicers clocked at 1 GHz in quadrature, core nodes driven with the model's core waveform for 100 PRBS7 bits | large-signal delay and gain of the CTLE (section 4) | about 27 s at ss_cold |

The trim code is the one that term_cal finds against the replica and comparator at the corner, in the same deck as the lane's and the term bench's calibration, so the model and the lane see the same code. The slicers in the input and ctle decks are unclocked, as in the lane's own front-end run. The phase table is simulated at every fourth code, and the phase at the codes between is taken from a periodic cubic spline of the phase less the ideal code step, which follows an INL that repeats every quadrant within 1.5 ps (unit test). The E slicers' phases are stored against the Q slice's own code, so a Q slice that lags the I slice during a boundary step reads its own phase. The slicer offsets are taken as zero in the loop.

With `parameters=None` the front end uses nominal parameters built without simulation: the channel netlist, an ideal 100 ohm termination, the CTLE from its design zero (130 MHz), pole (300 MHz) and load pole (4 GHz) per stage at -0.49 dB, no compression, the ideal interpolator phases and zero apertures and offsets. The parameters save to and load from a JSON file, so the logic bench can take a corner's parameters in another process.

## 3. Pulse response

The far end sends one bit as a trapezoid of 1 UI at half height with 100 ps ramps centred on the bit boundaries, 1.0 V differential open circuit, behind 50 ohm per side. In the odd-mode half circuit the pad voltage over the source voltage is Z / (A Z + B + R (C Z + D)), where A, B, C and D are the channel's ABCD (bonedge.channel's network with the vias, the delay line, the ladder and the connector, read back from the committed netlist), R is 50 ohm and Z is half the measured differential input impedance. The core voltage is the pad voltage times the measured core ratio, and the slicer input is the core voltage times the CTLE's measured transfer. The reflections from the pad capacitance and the trim error are therefore in the pulse.

The product is taken on a 2 ps grid of 2^17 points (262 ns) and brought to time by an inverse FFT, with the bit placed 2 ns into the record so that its precursors do not wrap. The pulse is kept from 2 UI before it first exceeds 10^-4 of its peak to 120 UI after the peak, on absolute time with bit 0 sent from 0 to 1 UI, so it lines up with the transistor lane. Measured responses are interpolated in log magnitude and linear phase. Below their first point the phase falls linearly to zero at DC, and above the last point a transfer follows the slope and group delay of its last decade, while the input impedance continues as the conductance and capacitance of its last point.

The slicer input for a pattern is the sum over bits of b times the pulse delayed by the bit's slot, with b = +1 for a one and -1 for a zero. Bits before the first hold its level, as the lane's far end does from its operating point, so that level enters at its settled value s, the slicer input for a unit level held for ever from the transfer at DC, and the waveform is b_0 s plus the sum of (b_i - b_0) times the pulse delayed by slot i. The loop's front end takes the same form.

## 4. CTLE large-signal transfer

The lane swings the slicer input to about 0.76 V differential, beyond the CTLE's linear range, so the linear waveform x is passed through a compression curve taken from the DC sweep F(u). The sweep is offset to zero at zero input and scaled by G / F'(0), where G is the magnitude of the AC transfer at its lowest frequency, so that its slope at zero equals the AC gain. The slicer input is then y = (G / F'(0)) F(x / G), which leaves small signals unchanged and compresses large ones as the DC sweep does. Beyond the sweep the end slopes continue.

The bench prints the largest linear slicer input over the lane's 340-bit PRBS7 pattern, the same point after compression and the loss between them in dB.

Neither an AC run nor a memoryless DC curve holds the CTLE's delay and loss of gain when it swings about 0.8 V differential into four clocked slicers, whose kickback and input capacitance change with their state. A transient block run therefore drives the CTLE's core nodes with the model's own linear core waveform for 100 PRBS7 bits from rest, with the four slicers clocked at 1 GHz in quadrature, and fits the model's prediction for the same bits to the transient output from bit 20 on by a delay d and a gain g (least squares, delay searched over 60 ps either way). The slicer-input pulse is then delayed by d and the compression curve scaled by g, so every eye, budget and loop figure carries them. At ss_cold the fit gave 13.3 ps and 0.884 and took the rms difference from 87 to 27 mV (note model-ctle-large-signal); the bench prints both as ctle_large_signal_delay_ps and ctle_large_signal_gain.

## 5. Eyes

The peak-distortion eye samples the pulse at one phase and every whole UI from it. Its worst one is the main cursor less the sum of the other cursors' magnitudes, and its worst zero the negative of that. Both levels pass through the compression curve, and the height is their difference. The phase is swept over one UI either side of the pulse peak in 1 ps steps, and the width is the span of phases with a positive height around the best one, with its ends interpolated to zero.

The PRBS7 eye is read exactly as the lane reads its own: the model's waveform over the lane's 340-bit PRBS7 pattern on a 5 ps grid, sampled at each data slicer's instants after 40 bits of settling, the lowest one less the highest zero, and the width from the zero crossings folded into one UI (`bonedge.measure.inner_eye`). A peak-distortion eye of a long skin-loss tail lies below a PRBS7 eye by method alone, because PRBS7 never holds the worst pattern of a tail longer than six bits. A unit test shows both methods equal on a pulse of six postcursors and the peak-distortion eye lower on a synthetic tail falling as k^-1.5.

## 6. Budgets

The budgets are taken at the lock point that the loop model finds at 0 ppm, each data slicer at its own sampling phase. The vertical budget at tt is shown below (model bench of the CI run of commit faf70e4, tt, schematic block runs, model figures).

| Item | Model at tt | Target or limit |
|---|---|---|
| inner eye, peak distortion, at the lock point | 578 mVppd | 220 mVppd target, 120 mVppd limit |
| reflections | 12.2 mV | below 15 mV |
| slicer offset, assumed | 20 mV | the specification's worst of 32 samples |
| inner eye less twice the offset | 538 mV | |

The reflection figure is the peak distortion of the difference between the pulse with the measured input and the pulse with an ideal 100 ohm termination and no pad, with the main cursor left out, on the linear waveform. The slicer offset is an assumption of the budget at the specification's worst untrimmed figure, since the model bench runs no mismatch samples.

The timing budget at tt is shown below (same run).

| Item | Model at tt | Target or limit |
|---|---|---|
| inner eye width, peak distortion | 0.686 UI | 0.60 UI target, 0.45 UI limit |
| dither of code_i in track at 0 ppm | 2 codes (0.063 UI) peak to peak | within 4 codes |
| skew of the four spacings from 90 degrees at the lock codes | 0.007 UI | 0.04 UI target, 0.05 UI limit |
| lock point against the eye centre | -0.011 UI | |
| margin, nearer eye edge less half the dither | 0.301 UI | |

The dither is the span of code_i over 2000 words after lock, and the lock code is the circular median of the applied I code over the same words. The skew takes the phase table and apertures at the lock code of each slice.

## 7. Loop model

### 7.1 Front end

`FrontEnd(ppm, sj_amplitude_ui, sj_frequency_hz, pattern, seed, latency_words, initial_phase_ui, parameters)` returns one word of 16 data and 16 edge bits for each call of `word(lines_i, lines_q)`, sampled with the lines given latency_words calls earlier. The lines are decoded to a code through the slice's weights, so a boundary half-step, whose empty pair's sign does not count, has the phase of the boundary code. Each slicer keeps an unwrapped sampling instant that moves the short way round when its code changes, so a code that turns through a whole period adds or removes one clock cycle, as the recovered clock does.

Cycle k of the local clock starts at k times 1 ns times (1 + ppm 10^-6) on the far end's time axis, so a positive offset moves the bits earlier against the clock and the code falls. The four instants of a cycle are the cycle start plus each slicer's phase and aperture, D0, E0, D1 and E1 in that order, and d[2j], e[2j], d[2j+1], e[2j+1] come from cycle j of the word. Sinusoidal jitter and the initial phase delay the far end by 0.5 sj_amplitude_ui UI sin(2 pi f t) and initial_phase_ui UI. Each sample is the sign of the compressed slicer input plus the slicer's offset, so crossing jitter comes from the real intersymbol interference. The front end also keeps, for each data sample, the bit it falls on (from the peak-distortion eye centre), its instant and its signed margin, and it counts slips where a data sample's bit is not the one after the previous sample's.

### 7.2 Logic

`Loop` follows the registers of the logic (ee_vote, cdr_filter and pi_code, described in Lane logic, section 1.2) word for word, so the logic bench can compare code trajectories with it. At step n the front end is given the lines held before clock edge n and returns word n. At that edge ee_vote registers the counts of word n-1 with the previous word's d[15] and e[15], cdr_filter updates with the counts of word n-2, and each slice of pi_code steps toward the code_i registered at edge n-1 (the Q slice toward code_i + 16). The votes and mismatch count, the vote margins (early and late counts must differ by 4 for a step under a whole code and by 5 for an integral step), the proportional and integral arithmetic in 2^-12 code with the phase taking the integral from before the update, the clamps of the integral (2047) and the step (4095), the acquire gears with the integral held, the anti-lock hop with its window, net-vote limit and hold, freeze, code override and pi_code's one line per update are those of the RTL, including the case halfway through a boundary step where the shorter way turns round and the lines go back to the applied code. Every step records code_i, both applied codes, the lines, the counts, whether the update hopped and the data errors against the bits sent.

### 7.3 Sequencer timing

The model counts clk_ref cycles as word clocks, because both run at 125 MHz, and takes three edges for each two-flop synchroniser. The freeze request falls one clk_ref cycle after en_clk rises, and the word-clock hold of the logic follows the synchroniser. The sequences are given below in word clocks, with the gains and the hop threshold at their register defaults (kp_acq_shift 0, kp_track_shift 3, ki_shift 8, hop_threshold 2).

| Step | Word clocks |
|---|---|
| wake settle, clock stopped | 16 |
| freeze release through the synchroniser, then the hold (the loop latency of 5 words less 2) | 3 and 3 |
| coarse acquire, one code a word, integral held | 21 |
| medium acquire, half a code a word, integral held | 12 |
| fine acquire, a quarter code a word, integral held | 15 |
| anti-lock hop in any acquire gear, 16 codes, then the vote held (17 walk updates and the latency of 5 words) | 22 |
| track, 1/8 code a word and 1/256 code a word of integral per vote | from then on |
| idle entry: freeze request through the synchroniser, then frozen until the acknowledge returns | 3 and 3 |

### 7.4 Loop figures

Tracking runs 102,400 PRBS31 bits each way at 300 ppm after 400 words of lock, and counts data errors against the bits sent plus slips. Relock locks, enters idle, idles for 4, 60, 104, 150 or 3000 word clocks (0.6, 9.2, 16.0, 23.0 and 12.8 codes of drift modulo one UI at 300 ppm), wakes and tracks 400 words, with the far end delayed by 0, 0.2, 0.4, 0.6 or 0.8 UI and at 300 ppm either way, which is 50 cases. Each case's code error is the applied I code plus the far end's drift, against the lock position of the tracking run at the same offset, modulo one UI. The applied code is taken and not code_i, because after a hop code_i runs up to 16 codes ahead of the lines that set the sampling phase, and the tracking runs use the same measure. The lock dither is the band of that error over the whole tracking run, widened by one code each way because a finite run samples the dither and does not bound it. Relock is counted from the wake request to the word after which the code error stays in the lock dither and the checker sees no more errors, and errors after relock are the data errors once the code error has stayed in the band. The bench names the worst case and gives the word clocks to its last data error as well, because a case can miss the row on its errors, on its code error, or on both. It also counts the cases that hopped after the wake.

Jitter tolerance is the largest 1 MHz sinusoidal jitter with no error or slip over 40,000 PRBS31 bits after lock, found by bisection to 0.05 UIpp between 0 and 8 UIpp at 300 ppm either way. The error rate is an estimate: each data sample errs with probability Q(m / sigma), where m is its margin and sigma adds 2 mV rms of random noise and 2 ps rms of random jitter through the waveform's slope at that instant, and the estimate is the mean over the 40,000 bits. Neither the noise nor the jitter is simulated anywhere in the project. A run of 40,000 bits shows no low error rate by itself.

## 8. Figures

The bench `python3 -m bonedge.model` prints the figures below, each as `name = number`, and exits non-zero when a simulation fails or a figure cannot be formed. Figures of the block runs (trim_code, input_*, ctle_*_db, aperture_*) are from the schematic, and every other figure is from the model.

| Figure | Meaning |
|---|---|
| trim_code, cal_fail, cal_timed_out, trim_rdiff_ohm | code that term_cal found, its status bits, and the differential resistance at that code farther from 100 ohm of the two line common modes |
| block_cpu_s | CPU seconds of the block decks |
| input_rdiff_ohm, input_cap_ff, input_return_loss_db | input at 10 MHz, capacitance per side at 1 GHz, least return loss from 100 MHz to 2 GHz |
| ctle_dc_gain_db, ctle_gain_1ghz_db, ctle_peak_ghz | CTLE small-signal transfer into the slicers |
| ctle_large_signal_delay_ps, ctle_large_signal_gain | delay and gain of the CTLE's transient with clocked slicers against the model |
| aperture_d0_ps to aperture_e1_ps | sampling instant after each clock pin |
| ctle_linear_peak_mv, ctle_compressed_peak_mv, ctle_compression_db | compression at the largest slicer input of the lane's PRBS7 pattern |
| lock_code_i, lock_code_q, dither_codes | lock point at 0 ppm and the span of code_i in track |
| eye_height_pd_mv, eye_width_pd_ui | peak-distortion eye at the lock point |
| reflections_mv, slicer_offset_assumed_mv, vertical_margin_mv | vertical budget |
| dither_ui, skew_ui, lock_offset_ui, timing_margin_ui | timing budget |
| eye_height_prbs7_mv, eye_width_prbs7_ui | PRBS7 eye by the lane's method at the lock point |
| tracking_errors, tracking_bits, tracking_slips | 300 ppm either way (rows track_errors, track_bits) |
| tracking_codes_fast, tracking_codes_slow, tracking_dither_codes | codes moved in each run and the widest code-error band |
| relock_word_clocks, errors_after_relock | worst relock and total errors after it (rows relock_time, relock_errors) |
| relock_settle_word_clocks, relock_error_word_clocks, relock_cases | worst word clocks to the lock dither alone and to the word after the last data error alone, cases run |
| relock_hop_cases | cases with an anti-lock hop after the wake |
| jtol_uipp, jtol_ppm, jtol_bits | jitter tolerance at 1 MHz (row jtol) and its offset and bits |
| jtol_ber_estimate, jtol_ber_log10 | estimated error rate at the tolerated jitter (row jtol_ber) |
| jtol_required_uipp, jtol_required_errors, jtol_required_ber_log10 | errors and estimate at 0.3 UIpp |
| assumed_noise_mv_rms, assumed_jitter_ps_rms | assumptions of the estimates |
| loop_cpu_s | CPU seconds of the model after the block runs |

## 9. Results

The figures below come from the model bench of one CI run of `signoff run signoff/lane.toml` on a clean clone of commit c44baaf, at the four corners side by side with the other benches, with blocks on the schematic and every figure but the trim code and the CTLE's large-signal fit from the model. The trim code, fit, eyes, reflections and compression are the same as in the CI run of commit faf70e4. The logic ran with the vote margins, the acquire gears, the anti-lock hop, the word-clock hold and the tracking gains of sections 7.2 and 7.3.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| trim code | 15 | 25 | 22 | 4 | |
| CTLE large-signal delay and gain | 10.5 ps, 0.965 | 14.9 ps, 0.910 | 13.3 ps, 0.884 | 9.2 ps, 0.998 | |
| lock code_i | 2 | 58 | 56 | 8 | |
| PRBS7 eye at the lock point | 660 mV, 0.737 UI | 770 mV, 0.687 UI | 750 mV, 0.679 UI | 622 mV, 0.808 UI | |
| peak-distortion eye at the lock point | 578 mV, 0.686 UI | 653 mV, 0.630 UI | 648 mV, 0.630 UI | 540 mV, 0.752 UI | 120 mV, 0.45 UI |
| reflections | 12.2 mV | 15.1 mV | 16.3 mV | 11.7 mV | below 15 mV, target |
| CTLE compression at the largest PRBS7 input | 0.61 dB (793 to 739 mV) | 1.95 dB (1048 to 837 mV) | 1.98 dB (1041 to 829 mV) | 0.59 dB (648 to 606 mV) | |
| dither of code_i at 0 ppm, span over 2000 words | 2 codes | 1 code | 2 codes | 2 codes | |
| tracking errors, bits | 0 in 204,800 | 0 in 204,800 | 0 in 204,800 | 0 in 204,800 | 0, at least 200,000 |
| code-error band in track at 300 ppm | 2.79 codes | 2.36 codes | 2.65 codes | 3.81 codes | 4 codes, own row |
| relock, worst of 50 cases | 55 word clocks | 58 word clocks | 57 word clocks | 55 word clocks | 64 |
| cases with a hop after the wake | 10 | 11 | 11 | 8 | |
| errors after relock | 0 | 0 | 0 | 0 | 0 |
| jitter tolerance at 1 MHz | 0.344 UIpp (-300 ppm) | 0.344 UIpp (-300 ppm) | 0.344 UIpp (-300 ppm) | 0.375 UIpp (-300 ppm) | 0.3 UIpp, stretch |
| error-rate estimate at the tolerated jitter | 5e-41 | 3e-75 | 4e-65 | 5e-83 | |
| errors and estimate at 0.3 UIpp | 0, 10^-177 | 0, 10^-127 | 0, 10^-105 | 0, 10^-181 | |

The lane bench of the same CI run compared the model's slicer input with the transistors' at the lane's own instants over 256 bits: the eye heights agree within 0.57 to 6.83 % (row model_agreement), the samples within 26.6 to 33.3 mV rms (own row model_rms_error) and the data sampling phase that the model's table and apertures give within 1.4 to 5.8 ps of the transistors' crossings (own row model_phase_error). Before the CTLE carried its large-signal delay and gain, the same comparison at ss_cold gave 21.8 % and 116.5 mV (note model-ctle-large-signal).

The relock row is met at every corner with 6 to 9 word clocks of margin. The worst cases wake near a lock point at 300 ppm and take no hop; the anti-lock wakes hop and relock sooner. Every rule and gain setting tried is listed in the note on relock acquisition (doc/notes/cdr_filter-relock-acquisition.md).

The tracking gains trade the dither against the jitter tolerance. Without vote margins, kp_track_shift 3 and ki_shift 8 gave a band of 4.16 to 5.57 codes (CI run of commit faf70e4), and kp_track_shift 4 with ki_shift 9 brought it to 3.58 codes at tt but dropped the tolerance to 0.25 UIpp, because at 1 MHz, 0.3 UIpp and 300 ppm the far end moves up to 0.39 codes a word. The margins keep the gains and the tolerance's headroom: a word whose early and late counts differ by less than 4 moves no phase and by less than 5 no integral, so the loop rests within the spread of the crossings in track, while a sinusoidal excursion still gives full votes. The tolerance fell from 0.375 to 0.406 UIpp to 0.344 to 0.375 UIpp.

## 10. Assumptions and limits

The model is linear up to the compression curve, which is memoryless and taken from DC. The slicers in the AC decks are unclocked, so their kickback and the change of input capacitance with their state are left out. The slicer offsets are zero in the loop and 20 mV in the budget. No noise enters the decisions, and the error-rate estimates rest on the assumed noise and jitter of section 7.4. The far end's PRBS31 runs from seed 1, and every run is deterministic. The channel is the project's own model, and no compliance with a standard is claimed. Every corner has been run with this bench with the anti-lock hop.
