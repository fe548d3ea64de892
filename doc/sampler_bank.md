# Sampler bank

## 1. Design

The sampler bank takes the CTLE output (din) and the interpolator's I and Q clocks and makes four decisions in every 1 GHz cycle. D0 and D1 sample on the rising and falling edges of the I clock, and E0 and E1 on the rising and falling edges of the Q clock. The bank is the SPICE level sampler_bank, built from four strongarm_slicer cells, four cml_to_cmos cells and kit clock buffers.

Each slicer has its own converter, and the converters of D1 and E1 take their CML pair swapped. Every slicer is then clocked by the rising edge of an identical path, so the duty-cycle error of a converter or buffer does not enter the data-to-edge spacings. Only the CML clocks themselves and the mismatch of the four paths can move one sampling instant against another. The cost is two more converters (about 0.4 mA each) against a design in which two converters use out and outb.

Each converter drives its slicer through an inv_2 and an inv_4. The D0 and E0 converters also drive clkbuf_4 copies (cki, ckq) for the demux and the interpolator decoders, and the D1 and E1 converters carry an unloaded clkbuf_4 each, so all four converters see the same load.

## 2. Ports

The ports of sampler_bank are listed below in netlist order.

| Port | Direction | Description |
|---|---|---|
| din_p, din_n | in | slicer input from the CTLE, common mode 1.1 to 1.3 V |
| pii_p, pii_n | in | interpolated I clock, CML, 0.4 to 0.8 Vppd, common mode 1.2 to 1.5 V |
| piq_p, piq_n | in | interpolated Q clock, as pii |
| en_clk | in | clock enable, active high, glitch-free |
| d0, d1 | out | data decisions on the rising and falling I edges |
| e0, e1 | out | edge decisions on the rising and falling Q edges |
| cki, ckq | out | CMOS copies of the D0 and E0 slicer clocks |
| vdd, vss | supply | 1.8 V and ground |

A decision is high when din_p was above din_n at the sampling instant. With en_clk low every converter output is held low, the slicers stay in precharge and d0 to e1 keep their last value.

## 3. Slicer

strongarm_slicer (ports in_p, in_n, clk, out_p, out_n, vdd, vss) is a StrongARM latch followed by a NAND SR latch. It evaluates while clk is high and precharges while it is low, and the SR latch holds each decision for the whole cycle. The input pair is 8/0.25 um in four fingers and sets both the offset and the input load. All four internal nodes are precharged, which removes the memory of the previous decision. The decision nodes drive pin B of the NAND gates, the bottom device of each stack, because pin A loads them differently with the latch state and adds hysteresis.

## 4. CML-to-CMOS converter

cml_to_cmos (ports in_p, in_n, en, out, outb, vdd, vss) first takes the crossing of in_p and in_n with a resistor-loaded NMOS pair (4/0.3 um, 4 kohm loads, 3.1 kohm tail), which draws 140 uA and swings about 0.5 V per side at 1.35 V common mode. Its outputs are coupled through 5 by 5 um MIM capacitors onto two inverters biased at the trip point of a shorted replica through 26 kohm. Restoring inverters with cross-coupled keepers average the edges of the two halves, and the PMOS to NMOS ratio of the restoring stage trims the duty cycle at out.

The clock gate passes en through a latch open while the clock is high and then a latch open while it is low, and gates the clock with a NAND and an inverter. The gate input can only change early in the low phase, so raising or lowering en never cuts a pulse. outb is out inverted once and lags it by one gate delay.

## 5. Performance at typical

The figures below are from the schematic at tt (1.80 V, 27 C) with the estimated wire loads. The slicer testbench drives one slicer through 200 ohm per side and ramps the input by 1 mV per cycle. The sampler testbench drives the bank from quadrature 1 GHz CML clocks of 0.6 Vppd at 1.35 V common mode through 50 ohm per side, and finds each sampling instant by bisection on a 100 mV data step.

| Figure | Value | Limit or target | Testbench |
|---|---|---|---|
| slicer offset, no mismatch | 0.6 mV (one ramp step) | | slicer |
| slicer offset, worst of 32 mismatch samples | 15.6 mV | 60 mV, budget 20 mV | slicer |
| slicer offset sigma, 32 samples | 6.1 mV | 6 mV budget | slicer |
| sampling skew, no mismatch | below 0.001 UI (all spacings 250 ps within the 0.5 ps search step) | 0.05 UI | sampler |
| sampling skew, worst of 16 mismatch samples | 0.037 UI | 0.05 UI | sampler |
| aperture (D0 instant after its clk pin at vdd/2) | 26.1 ps | | sampler |
| clock to output, 100 mV input | 208 ps | | sampler |
| bank supply current, toggling data | 2.19 mA | 3.5 mA budget | sampler |
| duty-cycle error of cki | -1.5 ps | 2.5 ps | sampler |
| duty-cycle error of the D0 converter out | +3.1 ps | 2.5 ps | sampler |

The sampling instants of the four slicers, each taken from the I rising crossing that starts its cycle, are given below for the run without mismatch.

| Slicer | Instant (ps) | Spacing to the next (ps) |
|---|---|---|
| D0 | 367.9 | 250.0 |
| E0 | 617.9 | 250.0 |
| D1 | 867.9 | 250.0 |
| E1 | 1117.9 | 250.0 |

## 6. Interface

The loads and timing that neighbouring blocks see are listed below, all at tt.

| Item | Value |
|---|---|
| din load, per side, one slicer | 7.0 fF in precharge, 17.9 fF after a decision (small signal, 1 GHz) |
| din load, per side, whole bank | 28 to 72 fF |
| clock load on each of pii_p, pii_n, piq_p, piq_n | 14.5 fF in parallel with 266 kohm at 1 GHz (two converter inputs) |
| converter delay, CML crossing to out at vdd/2 | 247 ps |
| CML crossing to the slicer clk pin | 342 ps |
| CML crossing to cki and ckq rising | 404 ps |
| d0 change after the I rising crossing | 581 ps |
| e0 change after the I rising crossing | 830 ps |
| d1 change after the I rising crossing | 1079 ps |
| e1 change after the I rising crossing | 1329 ps |

Each output holds its value for one whole 1 GHz cycle after it changes. Measured from cki, d0 changes about 176 ps after cki rises and d1 about the same time after cki falls, and e0 and e1 follow ckq in the same way. The testbench loads d0 to e1 with 10 fF of wire and a kit latch input each, and cki and ckq with 25 fF of wire and an inv_1.

## 7. Verification status

Every figure above comes from the schematic at tt. The slicer testbench also ran without mismatch at ss_hot, ss_cold and ff_cold, where the offset read 1.6, 4.6 and 0.6 mV. The sampler testbench has not been run at the other corners, and the bank has no layout yet. The converter's duty-cycle error was measured only at 0.6 Vppd and 1.35 V common mode in the bank. A separate run of one converter with en toggled at 22 phases of the clock gave no output pulse shorter than 497 ps, and this run is not part of a project testbench.
