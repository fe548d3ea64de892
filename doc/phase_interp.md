# Phase interpolator

## 1. Design

The phase interpolator turns the clock receivers' quadrature 1 GHz CML clocks into the lane's recovered I and Q clocks. The SPICE level phase_interp holds two identical slices (pi_slice) wired alike to the same I and Q clocks. The logic drives the I slice with the lines of code_i and the Q slice with the lines of code_i + 16 (mod 64), so the Q slice applies the I slice's weights one quadrant later and its systematic INL cancels in the data-to-edge spacing.

A slice steers 16 equal unit currents. Unit j goes to the Q tail when therm[j] is high and to the I tail when it is low, so the Q weight is the number of high lines and the I weight the rest. Each tail then passes through one of two sign switches to a straight input pair or to its crossed copy, which drives the opposite outputs. The sign of a pair is therefore chosen in the current, and nothing but the pair gates sits on the clock inputs. The logic changes a sign only while that tail carries no unit, so the sign switches never carry current as they change over.

The pairs switch fully on the receivers' 0.6 Vppd, and each output integrates the steered square currents on its load, a poly resistor and a MIM capacitor with a pole near 300 ps. The outputs then cross zero on a ramp whose position moves evenly with the weights, without input filters. The crossing slope is the tail current over the output capacitance, about 3 mV/ps at tt, so it changes little from code to code.

The output common mode is vdd less the drop across the loads, which must stay inside the converters' input range of 1.2 to 1.5 V at every corner. The unit current comes from a diode fed by ibias and by RB from vdd, so it rises with vdd and falls at high resistance. Two PMOS sources feed each output a fixed copy of ibias (the bleed), and the loads carry the difference. The drop then grows with vdd and shrinks at high resistance, so the common mode moves much less than vdd does, and the bleed also lets the loads be twice as large for the same drop.

Each pair tail has a small sink of its own, so an idle pair keeps its working level and the straight and crossed sinks cancel at the output. The sign switches have half-size dummies on the opposite line, which take back their channel charge when a sign changes.

The clk_ref converter in the clocking level loads the I receiver, and a dummy converter with its clock gate shut loads the Q receiver the same way, so the two slices see clocks in quadrature.

## 2. Ports

The ports of pi_slice are listed below in netlist order.

| Port | Direction | Description |
|---|---|---|
| i_p, i_n | in | I clock from the clock receiver, CML, about 0.6 Vppd at 1.24 to 1.46 V common mode |
| q_p, q_n | in | Q clock, a quarter period after I, same levels |
| therm0 to therm15 | in | unit j drives the Q pair when high and the I pair when low, CMOS levels |
| sign0 | in | high selects the crossed I pair (I weight negative) |
| sign1 | in | high selects the crossed Q pair (Q weight negative) |
| ibias | in | 20 uA from bias_gen into a diode-connected NMOS |
| en | in | high enables, low removes every current and lifts the outputs to vdd |
| out_p, out_n | out | interpolated CML clock to the sampler bank's converters |
| vdd, vss | supply | 1.8 V and ground |

The level phase_interp has the ports `cki_p cki_n ckq_p ckq_n thi0 .. thi15 sgi0 sgi1 thq0 .. thq15 sgq0 sgq1 ibias_i ibias_q en pii_p pii_n piq_p piq_n vdd vss`. Both slices take cki and ckq, the I slice drives pii and the Q slice piq.

The lines need no timing relation to the 1 GHz clock, but only one line of a slice may change in an update. A sign may change only in an update that leaves its pair with no unit before and after.

## 3. Code mapping

The mapping below is `bonedge/interpolator.py`. The quadrant is code / 16 and k = code mod 16. One code is 5.625 degrees of the 1 GHz clock.

| Quadrant | Codes | Q weight | I weight | sign0 | sign1 | Ideal phase (deg) |
|---|---|---|---|---|---|---|
| 0 | 0 to 15 | k | 16 - k | 0 | 0 | 0 to 84.4 |
| 1 | 16 to 31 | 16 - k | k | 1 | 0 | 90 to 174.4 |
| 2 | 32 to 47 | k | 16 - k | 1 | 1 | 180 to 264.4 |
| 3 | 48 to 63 | 16 - k | k | 0 | 1 | 270 to 354.4 |

The I pair is empty at codes 16 and 48 and the Q pair at codes 0 and 32, and these are the codes at which a sign changes. A step across a boundary therefore takes two updates. Going up, the last unit leaves the pair first and its sign changes in the next update. Going down, the sign changes first and the first unit enters in the next update.

## 4. Devices

The devices of a slice are listed below. A slice has 117 transistor instances, 38 of them in 19 kit inverters.

| Device | Size | Role |
|---|---|---|
| MBI | 8/1 um | diode for the 20 uA of ibias |
| MRI | 16/1 um | 40 uA from MBI into the PMOS diode |
| MPD | 11.6/0.5 um PMOS | diode of the bleed mirror |
| MPI | 5.8/0.5 um PMOS | 20 uA of ibias into the unit diode |
| MPB (2) | 8 x 11.6/0.5 um PMOS | bleed, 320 uA into each output |
| RB | res_high_po_0p35, L 13.6 um (about 15 kohm) | vdd-tracking share of the unit current, about 75 uA at tt |
| MPEN | 2/0.15 um PMOS | opens RB when disabled |
| MB | 32/1 um | unit diode |
| MT (16) | 32/1 um | unit currents, about 85 uA at tt |
| MSI, MSQ (16 each) | 3/0.15 um | steering to the I and Q tails |
| MSP, MSN (2 each) | 20/0.15 um | sign switches, tail to straight or crossed pair |
| MDP, MDN (2 each) | 10/0.15 um | charge dummies of the sign switches |
| MK (4) | 3/1 um | 8 uA sink on each pair tail |
| MIP to MQXN (8) | 24/0.15 um | straight and crossed input pairs |
| RL (2) | res_high_po_2p85, L 9 um (about 1.28 kohm) | loads |
| CO (2) | MIM, 9.75 um square (about 200 fF) | output capacitance with the drains and the converter inputs |
| MIOFF, MOFF, MPOFF | minimum | hold the mirrors off when disabled |

## 5. Performance

Every figure below comes from the schematic with its estimated wire loads, in the pi and pi_boundary testbenches of section 6. The pi figures at tt, ss_hot and ss_cold are from the CI run of the sign-off, and those at ff_cold from a rerun of the pi testbench at that corner after its last measurement window was lengthened. The pi figures are the worse of the two slices over all 64 codes.

The figures from the pi testbench at each corner are listed below.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit or target |
|---|---|---|---|---|---|
| INL (deg) | 4.41 | 3.06 | 3.70 | 7.05 | at most 18, aim 12 |
| smallest step (deg) | 3.97 | 4.59 | 4.11 | 2.50 | above 0 |
| largest step (deg) | 7.24 | 7.61 | 7.68 | 9.00 | |
| least output swing (mVppd) | 979 | 792 | 814 | 1222 | |
| least slope at the crossings (mV/ps) | 3.10 | 2.53 | 2.66 | 3.15 | at least 1.5 |
| output common mode (V) | 1.337 to 1.356 | 1.301 to 1.330 | 1.326 to 1.343 | 1.375 to 1.390 | 1.2 to 1.5 |
| Q slice against I slice, from 90 deg (deg) | 0.19 | 0.43 | 0.62 | 1.44 | |
| code 0 read again after the turn (deg) | 0.09 | 0.40 | 0.24 | 0.12 | |
| supply current per slice (mA) | 1.48 | 1.26 | 1.23 | 1.75 | about 1.5 at tt |

The supply current leaves out the 20 uA of ibias, which bias_gen draws. Within each quadrant the steps are largest in its first third and smallest at its end (about 7 and 4 degrees at tt), because the integrated ramps are still slightly curved. At ff_cold the loads and capacitors are lowest, the pole is shortest and the curvature largest, which sets the worst INL. The slope is least a quarter of the way into each quadrant and largest at the boundary codes. The Q slice tracks the I slice within 1.5 degrees at every code, with the dummy converter on the Q receiver in place.

The boundary testbench walks the code through every quadrant boundary both ways, one line per update. The tt and ss_cold runs were made before the converters' last change, and the ss_hot and ff_cold runs after it (doc/runs).

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| largest phase step of any cycle (deg) | 7.96 | 7.93 | 8.06 | 9.94 |
| extra or missing crossings | 0 | 0 | 0 | 0 |
| cycles compared, both slices | 268 | 268 | 268 | 268 |

The largest step at tt is a mid-quadrant code step (36 to 37), taken by one update that lands about 0.5 ns before a crossing. It is 1.1 degrees larger than the same step in the static table, so a line change moves the crossing that follows it by about that much more than its settled step. In a scratch walk at tt with 5 ns between updates, a sign change moved the phase by at most 0.5 degree. At ff_cold the largest step of the walk, 9.94 degrees, is 0.94 degree above the largest step of the static table.

## 6. Testbenches

The pi testbench drives the real clocking level (clock receivers, clk_ref converter and divider) from the lane's bench clocks: 1.3 V common mode and 0.8 V open-circuit swing a side, 100 ps edges behind 50 ohm, Q a quarter period after I. bias_gen takes 20 uA into iref and feeds both slices and the receivers. phase_interp drives the real sampler bank, whose outputs carry 10 fF and a kit latch and whose cki and ckq carry 25 fF and an inv_1, as in the sampler testbench. Each line is driven through 1 kohm.

The code steps from 0 to 63 with the Q slice at code + 16, 2 ns a code, and code 0 comes again at the end. Each code is read in the 1 ns window that starts 1 ns after its lines change. The phase is the rising crossing of the differential output against the bench I clock, and the slope is taken at both crossings from points 10 ps either side. INL is against 5.625 degrees a code with the mean removed, and the smallest step includes 63 to 0. A sign changes at the end of its boundary code, 100 ps before the next code brings the first unit in, as the logic orders it. Away from the boundary codes a slice settles within 0.1 degree about 1.5 ns after a one-code step, and the second reading of code 0 checks the slowest case (section 5).

The pi_boundary testbench uses the same clocks, bias and loads. The I code walks up from 63 to 49 and at each boundary b goes from b - 1 to b + 1, back to b - 1 and on up, while the Q code follows at code + 16. That is 78 updates 1.7 ns apart, so they land at ten different phases of the 1 GHz clock. Every rising crossing of both outputs is taken, a cycle's step is how far its period differs from 1 ns, and a period under 0.5 ns or over 1.5 ns or a missing or extra falling crossing counts as an extra crossing.

Each code costs two clock periods of simulation, one to settle and one to read. A one-period hold would read some codes from the first crossing after the step, as little as 0.5 ns after it, which a scratch walk at tt with 5 ns between updates showed to be up to 0.6 degree away from the settled phase. Code 0 read again after the turn agrees within 0.11 degree at tt and ff_cold. It is 0.41 degree off at ss_hot, where the step 63 to 0 takes the last unit out of the Q pair and the tail returns to its idle level more slowly. That step is the slowest to settle, and the same lag at the other boundary codes is well inside the INL margin.

The cost of each run is listed below. Every run had one core to itself on a shared eight-core machine; the ss_hot and ff_cold runs of pi_boundary shared it with more runs than cores, and only their wall time was recorded.

| Testbench | Corner | Simulated time (ns) | Wall time | CPU time |
|---|---|---|---|---|
| pi | tt | 138 | 12 min 5 s | 11 min 56 s |
| pi | ss_hot | 138 | 12 min 30 s | 12 min 20 s |
| pi | ss_cold | 138 | 12 min 34 s | 12 min 29 s |
| pi | ff_cold | 138 | 12 min 33 s | 12 min 31 s |
| pi_boundary | tt | 140.6 | 11 min 43 s | 11 min 31 s |
| pi_boundary | ss_cold | 140.6 | 12 min 7 s | 11 min 47 s |
| pi_boundary | ss_hot | 140.6 | 18 min 30 s | |
| pi_boundary | ff_cold | 140.6 | 20 min 55 s | |

Both testbenches spend 4.9 to 5.4 s of CPU a simulated nanosecond. The two slices hold 234 transistor instances of the deck, and the clocking level, bias_gen and the clocked sampler bank with its loads hold the rest.

## 7. Verification status

The pi and pi_boundary testbenches were run at each of the four corners, all on the same slice schematic with estimated wire loads. The pi runs and the pi_boundary runs at ss_hot and ff_cold include the converters' last change (a larger tail current, 15.4 fF of clock load at tt instead of 14.3 fF), and the pi_boundary runs at tt and ss_cold were made before it. No mismatch was simulated, so the INL and steps above are systematic only, and the unit-to-unit mismatch of MT sets the random part. The slice has no layout yet. The slice's own enable was not exercised by a testbench: en low opens RB, pulls the unit and bleed mirrors off and leaves the outputs at vdd through RL.

The output swing is 0.8 to 1.75 Vppd over the codes and corners, and the common mode stays within the converters' 1.2 to 1.5 V. The converters have been exercised with these swings as the load of the two testbenches above, in the sampler testbench at tt and ss_cold and in the lane run at the four corners.
