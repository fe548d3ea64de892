# Channel: precursor and the dielectric of the reference trace

The channel ladder was fitted and checked from the pulse's 50 % crossing onward, so nothing held its precursor. Against the distributed trace its first precursor (cursor -1) was 0.039 of the peak where the trace gave 0.087. With the trace in place of the ladder, the model's eye at tt fell from 570 to 502 mV (peak distortion) and from 662 to 602 mV (PRBS7), as the design review's reading of the logic, model and corners found (finding S6). The lane and the model share the ladder, so the model agreement row could not see the difference.

## 1. Cause

The ladder was not the main fault. The reference trace had a loss tangent held constant over frequency, with a constant permittivity, which is not causal. Its pulse rises before a signal could cross 0.4 m even at the speed of light in vacuum (1.53 ns into the record). Before that instant it already reaches 0.25 % of its peak, and at cursor -2 (2.48 ns) it stands at 0.94 %. Most of its precursor is this early energy. A passive ladder behind a delay line cannot follow it. A fit of the same ladder to that trace from 2 UI before the arrival, with the precursor region weighted equally or three times, still ended at 0.040 and 0.041 for cursor -1.

The trace now has a wideband Debye dielectric (Djordjevic-Sarkar form, poles from 1 kHz to 1 THz) with the same permittivity (4.0) and loss tangent (0.022) at 1 GHz, and its loss at 1 GHz is unchanged at 14.115 dB. Its permittivity rises to 4.39 at 1 MHz and falls to 3.87 at 10 GHz. The pulse before the vacuum arrival is now below 1e-5 of the peak, and cursor -1 is 0.0416. With the lowest pole anywhere from 10 Hz to 1 MHz and the highest from 100 GHz to 10 THz, cursor -1 stays between 0.0410 and 0.0416.

Against this causal trace the ladder of main held the precursor (cursor -1 within 0.17 % of the peak) but not the tail. Its tail after 3 UI summed 7.6 % short and was 0.93 % of the peak low at 3 UI. Its eye figures were therefore low at tt and ff_cold and high at the slow corners (section 3), rather than optimistic throughout.

## 2. Fix

The fit and the pulse check now start 2 UI before the trace's 50 % crossing. The check samples each pulse at whole UIs from its own main cursor (its peak, refined by a parabola through three samples), so a pure shift is seen only by the 50 % crossing check. Cursors -2 and -1 must each lie within 0.01 of the trace's peak of the trace's cursors. That limit is a quarter of the trace's cursor -1, so a precursor halved (an error of 0.021) fails by a factor of two, and it is about 16 times the spread of the causal trace over the pole positions above. An error of 0.021 at cursor -1 alone lies within the main lobe's 3 % limit. The other limits are those of the tail check (Channel: ladder tail above the distributed trace).

The ladder keeps its two sections, four loss pairs and 47 reactive elements, and was refitted to the causal trace by bonedge/channel.py, which wrote channel/channel.spice and doc/plots/channel_loss.png.

## 3. Results

The cursors of the channel's pulse response (1 V, 500 ps with 60 ps edges, 50 ohm per side) are listed below as fractions of each pulse's own main cursor. All are channel model figures. The ladders' are ngspice transients of the netlists (`python3 -m bonedge.channel --compare` on this revision, and the netlist of main through the same deck), and the traces' are FFTs of their S21.

| Pulse | Peak (mV) | -2 | -1 | 0 | +1 | +2 |
|---|---|---|---|---|---|---|
| trace, constant loss tangent | 197.07 | 0.0094 | 0.0867 | 1 | 0.3873 | 0.1884 |
| trace, wideband Debye | 195.67 | 0.0000 | 0.0416 | 1 | 0.4151 | 0.2047 |
| ladder of main | 197.99 | 0.0000 | 0.0394 | 1 | 0.4086 | 0.1865 |
| refitted ladder | 196.33 | 0.0000 | 0.0367 | 1 | 0.4193 | 0.2019 |

The check of the refitted netlist against the causal trace is given below, from the same run.

| Figure | Limit | Ladder of main | Refitted ladder |
|---|---|---|---|
| 50 % crossing | 10 ps | -7.4 ps | -0.2 ps |
| Peak, of the trace's | 2 % | +1.19 % | +0.34 % |
| Main lobe, any instant from -2 UI, of the peak | 3 % | +2.49 % | +0.47 % |
| Cursor -2, of the peak | 1 % | -0.00 % | -0.00 % |
| Cursor -1, of the peak | 1 % | -0.17 % | -0.47 % |
| Tail after 3 UI, any instant, of the peak | 0.5 % | -0.93 % | +0.20 % |
| Tail sum after 3 UI | 2 % | -7.62 % | -0.22 % |

The loss at 1 GHz is 14.128 dB (channel bench at tt, `signoff sim signoff/lane.toml channel --corner tt`, this revision), against 14.114 dB for the ladder of main.

The model was run at each corner on this revision with `signoff sim signoff/lane.toml model --corner CORNER` (runs model-tt, model-ss_hot, model-ss_cold and model-ff_cold), with the bench's thread pool replaced, through a Python site hook outside the repository, by one that runs each block deck in turn, so that one simulator ran at a time. Each run's block parameters were then replayed with `python3 -m bonedge.model --parameters`, with the pulse of the ladder of main in place, on the code of main. The trace rows take the same run's parameters through the model bench's own lock point, budgets and PRBS7 eye from a script, with the trace's S21 in place of the netlist's. The eyes at tt are listed below. All are model figures from schematic block runs (trim 15, lock code 3).

| Channel in the model | Peak-distortion eye | PRBS7 eye |
|---|---|---|
| ladder of main | 569.9 mV, 0.663 UI | 661.6 mV, 0.717 UI |
| refitted ladder | 599.0 mV, 0.686 UI | 683.9 mV, 0.737 UI |
| trace, constant loss tangent | 501.5 mV, 0.674 UI | 601.7 mV, 0.724 UI |
| trace, wideband Debye | 600.6 mV, 0.692 UI | 682.0 mV, 0.735 UI |

The refitted ladder is within 1.6 and 1.9 mV of the causal trace, so the eyes at tt rise by 29 and 22 mV instead of falling by a tenth. The model's nominal parameters (no simulation) give the same picture: 576.4 and 668.2 mV with the ladder of main, 604.2 and 689.2 mV with the refitted ladder, 607.0 and 688.5 mV with the causal trace, and 508.0 and 608.6 mV with the constant loss tangent.

The model rows that the channel moves are listed below for every corner, with the ladder of main on the code of main against the refitted ladder on this revision, from the same runs.

| Corner | Peak-distortion eye (mV) | PRBS7 eye (mV) | Relock (word clocks) | Jitter tolerance (UIpp) |
|---|---|---|---|---|
| tt | 569.9 to 599.0 | 661.6 to 683.9 | 59 to 60 | 0.344 to 0.406 |
| ss_hot | 693.0 to 688.8 | 828.3 to 807.1 | 61 to 60 | 0.406 to 0.406 |
| ss_cold | 701.2 to 697.1 | 826.5 to 807.7 | 64 to 61 | 0.375 to 0.406 |
| ff_cold | 519.8 to 542.3 | 608.8 to 622.8 | 121 to 60 | 0.406 to 0.406 |

Tracking and errors after relock stay at 0 errors at every corner. The relock figure at ff_cold comes from the channel alone: the code of main with the refitted ladder also gives 60, and this revision's code with the ladder of main gives 121. The worst wake at ff_cold is now at -300 ppm after 150 word clocks of idle, and the wake at +300 ppm after 3000 word clocks that stayed near the anti-lock point no longer sets the figure. The loop's handling of that point is unchanged, so the margin rests on the eye's shape at that corner.

The transistor lane was run once at tt with the refitted ladder (`signoff sim signoff/lane.toml lane --corner tt`, run lane-tt, this revision, schematic, block decks one at a time as above). It locked at code_i 3 with trim 15 and gave 0 errors in 296 bits, an eye of 630.6 mV and 0.731 UI at the data sampling instant, a model eye of 663.0 mV over the same bits and instants (5.14 % model agreement) and 13.21 pJ/bit, at 4.94 CPU seconds a bit. The project's results from the CI run of commit 8b004f2, on the ladder of main, were 620.6 mV, 0.708 UI and 5.27 % at code_i 2. The lane was not run at the other corners.
