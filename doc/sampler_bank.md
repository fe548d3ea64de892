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

strongarm_slicer (ports in_p, in_n, clk, out_p, out_n, vdd, vss) is a StrongARM latch followed by a NAND SR latch. It evaluates while clk is high and precharges while it is low, and the SR latch holds each decision for the whole cycle. The input pair is 8/0.25 um in four fingers and sets both the offset and the input load. All four internal nodes are precharged by 2/0.15 um devices, which return them to equal levels within the low phase at ss_cold, so no memory of the previous decision is left. The decision nodes drive pin B of the NAND gates, the bottom device of each stack, because pin A loads them differently with the latch state and adds hysteresis.

## 4. CML-to-CMOS converter

cml_to_cmos (ports in_p, in_n, en, out, outb, vdd, vss) first takes the crossing of in_p and in_n with a resistor-loaded NMOS pair (4/0.3 um, 4 kohm loads, 1.7 kohm tail), which draws about 200 uA and swings about 0.8 V per side. Its outputs are coupled through 5 by 5 um MIM capacitors onto two gain inverters (4/0.15 and 8/0.15 um) biased through 26 kohm at the trip point of a replica of the same size. Restoring inverters (4/0.15 um PMOS, 1.2/0.15 um NMOS) with cross-coupled keepers follow, and the PMOS to NMOS ratio of the restoring stage sets the duty cycle at out.

The threshold mismatch of the gain inverters is the largest source of skew in the bank, because it is divided by the slope at the coupled node. At ss_cold the gain devices' thresholds add up to nearly the supply, so the inverters run near threshold at their trip point and their delay follows the mismatch steeply. The pair current is set for a slope of about 2.5 mV/ps at the coupled node at ss_cold (2.1 mV/ps at tt) to divide it, figures from a single-converter testbench on the schematic (runs ssc_final and tt_tail22). The gain inverters and the replica are sized for the same reason, and the clock gate uses nand2_2 and inv_4 so that its edges are fast and its own mismatch small.

The clock gate passes en through a latch open while the clock is high and then a latch open while it is low, and gates the clock with a NAND and an inverter. The gate input can only change early in the low phase, so raising or lowering en never cuts a pulse. outb is out inverted once and lags it by one gate delay.

## 5. Performance

The figures below are from the schematic with estimated wire loads. The slicer testbench drives one slicer through 200 ohm per side and finds the input at which out_p goes high by bisection at input common modes of 1.05, 1.10, 1.20 and 1.45 V, each test decision following a low one. The sampler testbench clocks the bank through the clock receivers (clocking) and the interpolator (phase_interp), fed by trapezoidal CML clocks with 100 ps edges and 50 ohm a side, and biased from bias_gen with 20 uA into iref. The clock-net wire estimates of clock_wires (30 fF on each receiver and interpolator output) are placed as in the lane. The testbench finds the sampling instant of each slicer by bisection on a 100 mV data step, at interpolator code 16 (a quadrant boundary) and code 8 (mid-quadrant), and reports the worst deviation of the four spacings from 250 ps at either code.

The slicer figures are listed below. They come from the slicer testbench without mismatch at the four corners and with 32 mismatch samples at tt (runs slicer105_CORNER and slicer105_mc, after 1.05 V was added), on the schematic, except the sigma row, which is from run sampler-slicer-tt before 1.05 V was added.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit or budget | Testbench |
|---|---|---|---|---|---|---|
| offset, no mismatch, worst of 1.05, 1.10, 1.20, 1.45 V | 0.47 mV | 0.47 mV | 0.78 mV | 0.16 mV | | slicer |
| offset, worst of 32 samples and four common modes | 17.7 mV | not run | not run | not run | 60 mV, budget 20 mV | slicer |
| offset sigma, 32 samples, at 1.10 / 1.20 / 1.45 V | 5.7 / 6.0 / 7.7 mV | not run | not run | not run | 6 mV budget | slicer |
| input capacitance, precharge and decided (1 GHz, 1.2 V) | 7.0 and 18.0 fF | 6.9 and 17.6 fF | 6.9 and 17.9 fF | 7.2 and 18.3 fF | | slicer |

The sampler figures are listed below. They come from this revision's runs of the sampler testbench on the schematic with estimated wire loads (section 7), the nominal run at each corner and 16 mismatch samples at tt, ss_hot and ss_cold. A positive duty-cycle error is a high time longer than 500 ps.

| Figure | tt | ss_cold | ss_hot | ff_cold | Limit or budget |
|---|---|---|---|---|---|
| skew, no mismatch, code 16 / code 8 | 0.0019 / 0.0019 UI | 0.0036 / 0.0017 UI | 0.0012 / 0.0016 UI | 0.0011 / 0.0012 UI | 0.05 UI |
| skew, worst of 16 mismatch samples (either code) | 0.0398 UI (sample 13) | 0.0478 UI (sample 16) | 0.0503 UI (sample 13) | not run | 0.05 UI, budget 0.04 UI |
| aperture (D0 instant after its clock pin's vdd/2 crossing) | 29.6 ps | 40.5 ps | 42.7 ps | 20.2 ps | |
| clock to output, 100 mV input | 241.6 ps | 293.5 ps | 329.3 ps | 182.3 ps | |
| bank supply current, toggling data | 3.06 mA | 2.20 mA | 2.83 mA | 3.87 mA | 3.5 mA budget at tt |
| duty-cycle error of cki | 5.8 ps | 9.6 ps | -1.5 ps | 12.9 ps | -200.9 to +206.8 ps, from the demux margins |
| duty-cycle error of the D0 converter out | 3.3 ps | 10.5 ps | -0.3 ps | 7.9 ps | |
| interpolator output common mode, code 16 / code 8 | 1.352 / 1.348 V | 1.340 / 1.338 V | 1.324 / 1.315 V | 1.386 / 1.385 V | 1.2 to 1.5 V |
| interpolator output swing, code 16 / code 8 | 1244 / 902 mVppd | 1048 / 746 mVppd | 964 / 707 mVppd | 1603 / 1173 mVppd | |
| interpolator output slope, code 16 / code 8 | 3.28 / 3.13 mV/ps | 2.78 / 2.61 mV/ps | 2.56 / 2.51 mV/ps | 4.44 / 3.92 mV/ps | at least 1.5 mV/ps |

The sampling instants at tt without mismatch (nominal run of sampler-tt-mc), taken from the bench I clock's rising crossing, are given below.

| Slicer | Code 16 (ps) | Spacing to the next | Code 8 (ps) | Spacing to the next |
|---|---|---|---|---|
| D0 | 873.5 | 249.5 | 762.1 | 249.5 |
| E0 | 1123.0 | 251.0 | 1011.6 | 250.9 |
| D1 | 1374.0 | 249.4 | 1262.5 | 249.6 |
| E1 | 1623.3 | 250.2 | 1512.1 | 250.0 |

The clock-net wires delay every instant by about 31 ps at tt and 32 ps at ss_cold, and lower the interpolator's slope at code 8 from 3.57 to 3.13 mV/ps at tt and from 2.96 to 2.61 mV/ps at ss_cold (nominal runs at tt and ss_cold of this revision and of the revision before, whose testbench had no wires).

The bisection ends when each bracket is narrower than 0.5 ps, its last passes are made after the spacings move less than 0.2 ps in a cycle, and the instants are read once they move less than 0.2 ps in a cycle. Runs held 40 ns before the code 16 search and 25 ns after the code change, until the spacings repeated exactly, gave spacings within 0.8 ps (tt) and 1.1 ps (ss_cold) of the nominal runs above, and within 1.3 and 2.4 ps of the testbench before this revision with the wires placed (scratch runs long8_tt, long8_ss_cold, ref_tt and ref_ss_cold, schematic). The skew figures are therefore good to about 0.003 UI. A 2 ps time step moved no spacing by more than 0.25 ps in an earlier revision of the testbench, and that comparison was not repeated. D0 and D1 are found on rising data steps and E0 and E1 on falling ones, at both codes. The data step is 100 mV, so a slicer's offset moves its instant in the mismatch samples, by up to about 10 ps at ss_cold and in opposite directions for the two step directions. The mismatch skew includes this term (note "Sampler bench: three ss_cold samples without a skew"). A larger signal at the slicer input moves the instant less.

## 6. Interface

The loads and timing that neighbouring blocks see are listed below, at tt with the interpolator at code 8. The slicer loads come from the slicer runs in section 7 and the rest from the nominal run of sampler-tt-mc, all on the schematic.

| Item | Value |
|---|---|
| din load, per side, one slicer | 7.0 fF in precharge, 18.0 fF after a decision (small signal, 1 GHz) |
| din load, per side, whole bank | 28 to 72 fF |
| clock load on pii_p (two converter inputs) | 15.4 fF in parallel with 195 kohm at 1 GHz, converters at their trip point |
| converter delay, CML crossing to out at vdd/2 | 230 ps |
| CML crossing to cki and ckq rising | 372 ps |
| d0, e0, d1, e1 change after the I rising crossing at pii | 566, 815, 1065 and 1315 ps |

Each output holds its value for one whole 1 GHz cycle after it changes. The testbench loads d0 to e1 with 10 fF of wire and a kit latch input each, and cki and ckq with 25 fF of wire and an inv_1. The wire estimates of the CML clock nets come from clock_wires.

## 7. Verification status

The runs behind the figures above are listed below. All are on the schematic with estimated wire loads, made with `signoff sim signoff/lane.toml BENCH --corner CORNER` (with `--samples` for the mismatch runs). The slicer runs are of an earlier revision and the sampler runs of this one.

| Run | Corners | What it gave |
|---|---|---|
| slicer, no mismatch | tt, ss_hot, ss_cold, ff_cold | offsets and input capacitance above |
| slicer, 32 mismatch samples | tt | worst and sigma of the offset above |
| sampler, no mismatch (the nominal runs of sampler-tt-mc, sampler-ss_hot-mc and sampler-ss_cold-mc, and sampler-ff_cold) | tt, ss_cold, ss_hot, ff_cold | every sampler figure above but the worst skew |
| sampler, 16 mismatch samples (sampler-tt-mc, sampler-ss_hot-mc, sampler-ss_cold-mc) | tt, ss_hot, ss_cold | worst skew above |

The sampler mismatch samples at ff_cold, the slicer's mismatch samples at the corners other than tt, and the bank's behaviour with en_clk toggled were not run for this section. Every one of the 16 mismatch samples at tt, ss_hot and ss_cold gives a skew. At ss_hot, sample 13 gives 0.0503 UI at code 16, so the own row at ss_hot is not met. The excess is less than the testbench's accuracy of about 0.003 UI, and the same sample gave 0.0498 UI before the step directions were fixed. Most of its skew is slicer offset read on the 100 mV step, and in the worst samples the figure moves by up to about 0.02 UI when the step directions are reversed (note "Sampler bench: three ss_cold samples without a skew"). The duty-cycle error of cki does not enter the data-to-edge spacings, because every slicer fires on a rising edge of its own converter. It reaches the demux through cki's falling edge, and its budget is set from the demux's least latch margins on that edge less 150 ps, -200.9 to +206.8 ps over the four corners (Demux, section 5), which every figure above meets. No layout is drawn yet.
