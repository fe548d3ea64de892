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

Every figure below is from the schematic with the estimated wire loads of the lane's clock nets (clock_wires, 30 fF on each receiver output and each interpolator output), in the pi and pi_boundary testbenches of section 6. The pi figures are from runs of this revision at the four corners. They are the worse of the two slices over all 64 codes.

The figures from the pi testbench at each corner are listed below.

| Figure                                     | tt             | ss_hot         | ss_cold        | ff_cold        | Limit or target    |
|--------------------------------------------|----------------|----------------|----------------|----------------|--------------------|
| INL (deg)                                  | 3.04           | 1.86           | 2.42           | 5.83           | at most 18, aim 12 |
| smallest step (deg)                        | 4.63           | 4.84           | 4.65           | 3.17           | above 0            |
| largest step (deg)                         | 7.32           | 7.38           | 7.37           | 7.98           |                    |
| least output swing (mVppd)                 | 871            | 702            | 733            | 1092           |                    |
| least slope at the crossings (mV/ps)       | 2.85           | 2.38           | 2.43           | 3.15           | at least 1.5       |
| output common mode (V)                     | 1.340 to 1.361 | 1.304 to 1.336 | 1.329 to 1.348 | 1.378 to 1.394 | 1.2 to 1.5         |
| Q slice against I slice, from 90 deg (deg) | 0.26           | 0.47           | 0.43           | 0.50           |                    |
| code 0 read again after the turn (deg)     | 0.14           | 0.48           | 0.27           | 0.07           |                    |
| supply current per slice (mA)              | 1.48           | 1.26           | 1.23           | 1.75           | about 1.5 at tt    |

The supply current leaves out the 20 uA of ibias, which bias_gen draws. Within each quadrant the steps are largest at its start and smallest at its end (7.0 and 4.7 degrees at tt), because the integrated ramps are still slightly curved. At ff_cold the loads and capacitors are lowest, the pole is shortest and the curvature largest, which sets the worst INL. The slope is least about a quarter of the way into each quadrant and largest near the boundary codes. The Q slice tracks the I slice within 0.51 degree at every code, with the dummy converter on the Q receiver in place.

The wire estimates load both the slices' inputs and their outputs. Against the earlier runs without them, the least swing at ss_cold fell from 814 to 733 mVppd and the least slope from 2.66 to 2.43 mV/ps, and the least slope of all corners, now at ss_hot, from 2.53 to 2.38 mV/ps. The extra output capacitance lengthens the pole, so the ramps are less curved and the INL fell at every corner (from 7.05 to 5.83 degrees at ff_cold).

The boundary testbench walks the code through every quadrant boundary both ways, one line per update. Its tt and ss_cold figures below are from runs of this revision with the wire estimates. The ss_hot and ff_cold runs were not repeated, and their figures are from the earlier runs without the wire estimates (doc/runs).

| Figure                                | tt   | ss_hot | ss_cold | ff_cold |
|---------------------------------------|------|--------|---------|---------|
| largest phase step of any cycle (deg) | 7.70 | 7.93   | 7.84    | 9.94    |
| extra or missing crossings            | 0    | 0      | 0       | 0       |
| cycles compared, both slices          | 268  | 268    | 268     | 268     |

At tt the largest step of the walk comes at the crossing 0.64 ns after the update that takes the I code from 48 to 49 (the Q code from 0 to 1), the first unit into a pair whose sign has just changed. It is 0.39 degree above the largest step of the static table. At ss_cold the largest step follows an update inside a quadrant (I code 20 to 21) by 0.43 ns and is 0.47 degree above the static table's, so a line change moves the crossing that follows it by about that much more than its settled step. In a scratch walk at tt with 5 ns between updates, a sign change moved the phase by at most 0.5 degree. At ff_cold, without the wire estimates, the largest step of the walk was 0.94 degree above the largest step of the static table of that run.

## 6. Testbenches

The pi testbench drives the real clocking level (clock receivers, clk_ref converter and divider) from the lane's bench clocks: 1.3 V common mode and 0.8 V open-circuit swing a side, 100 ps edges behind 50 ohm, Q a quarter period after I. The bench clocks are breakpoint-free trapezoids with the edges of the PULSE sources they replace, a triangle wave clipped by a smooth limiter that rounds each corner over about 5 ps. bias_gen takes 20 uA into iref and feeds both slices and the receivers. clock_wires loads the receiver and interpolator outputs as in the lane. phase_interp drives the real sampler bank, whose outputs carry 10 fF and a kit latch and whose cki and ckq carry 25 fF and an inv_1, as in the sampler testbench. Each line is driven through 1 kohm.

The code steps from 0 to 63 with the Q slice at code + 16, 2 ns a code, and code 0 comes again at the end. Each code is read in the 1 ns window that starts 1 ns after its lines change. The phase is the rising crossing of the differential output against the bench I clock, and the slope is taken at both crossings from points 10 ps either side. INL is against 5.625 degrees a code with the mean removed, and the smallest step includes 63 to 0. A sign changes at the end of its boundary code, 100 ps before the next code brings the first unit in, as the logic orders it. Away from the boundary codes a slice settles within 0.1 degree about 1.5 ns after a one-code step, and the second reading of code 0 checks the slowest case (section 5).

The pi_boundary testbench uses the same clocks, bias and loads. The I code walks up from 63 to 49 and at each boundary b goes from b - 1 to b + 1, back to b - 1 and on up, while the Q code follows at code + 16. That is 78 updates 1.7 ns apart, so they land at ten different phases of the 1 GHz clock. Every rising crossing of both outputs is taken, a cycle's step is how far its period differs from 1 ns, and a period under 0.5 ns or over 1.5 ns or a missing or extra falling crossing counts as an extra crossing.

Each code costs two clock periods of simulation, one to settle and one to read. A one-period hold would read some codes from the first crossing after the step, as little as 0.5 ns after it, which a scratch walk at tt with 5 ns between updates showed to be up to 0.6 degree away from the settled phase. Code 0 read again after the turn agrees within 0.14 degree at tt and ff_cold. It is 0.48 degree off at ss_hot, where the step 63 to 0 takes the last unit out of the Q pair and the tail returns to its idle level more slowly. That step is the slowest to settle, and the same lag at the other boundary codes is well inside the INL margin.

Both testbenches run with a 20 ps step cap and keep only the vectors their figures read. Against the same deck with PULSE clocks and a 10 ps cap, the pi figures at tt and ss_cold moved by at most 0.05 degree for every angle, 1.1 mV for the least swing, 0.006 mV/ps for the least slope and 0.2 mV for the common mode. Code by code a phase moved by at most 0.3 degree and a swing fell by at most 8.3 mV, because points 20 ps apart miss the top of the peaks. The pi_boundary figure moved by 0.04 degree at tt. doc/notes/pi-bench-cost.md records where the time went.

The cost of each run is listed below. Every run used one core of a shared eight-core machine under `signoff sim`, with other runs beside it, and the CPU time is the sum of user and system time. The runs marked before are of the previous decks with the wire estimates placed.

| Testbench   | Corner  | Deck   | Simulated time (ns) | Wall time   | CPU time   |
|-------------|---------|--------|---------------------|-------------|------------|
| pi          | tt      | before | 138.1               | 8 min 56 s  | 8 min 55 s |
| pi          | ss_cold | before | 138.1               | 9 min 12 s  | 9 min 10 s |
| pi_boundary | tt      | before | 140.6               | 12 min 17 s | 9 min 27 s |
| pi          | tt      | now    | 138.1               | 4 min 23 s  | 4 min 11 s |
| pi          | ss_hot  | now    | 138.1               | 4 min 29 s  | 4 min 28 s |
| pi          | ss_cold | now    | 138.1               | 4 min 29 s  | 4 min 18 s |
| pi          | ff_cold | now    | 138.1               | 6 min 40 s  | 6 min 39 s |
| pi          | ff_cold | now    | 138.1               | 5 min 57 s  | 5 min 57 s |
| pi_boundary | tt      | now    | 140.6               | 5 min 23 s  | 4 min 13 s |
| pi_boundary | ss_cold | now    | 140.6               | 4 min 44 s  | 4 min 44 s |

The pi runs now take 7331 to 7428 time points and 36,000 to 47,000 Newton iterations, the most at ff_cold, the one corner over 5 CPU minutes. Its two runs gave the same figures. The two slices hold 234 transistor instances of the deck, and the clocking level, bias_gen and the clocked sampler bank with its loads hold the rest.

## 7. Verification status

The pi testbench was run on this revision at the four corners and the pi_boundary testbench at tt and ss_cold, all on the slice schematic with the wire estimates of clock_wires. The pi_boundary runs at ss_hot and ff_cold are from an earlier revision without the wire estimates and were not repeated. No mismatch was simulated, so the INL and steps above are systematic only, and the unit-to-unit mismatch of MT sets the random part. The slice has no layout yet. The slice's own enable was not exercised by a testbench: en low opens RB, pulls the unit and bleed mirrors off and leaves the outputs at vdd through RL.

The output swing is 0.70 to 1.60 Vppd over the codes and corners, and the common mode stays within the converters' 1.2 to 1.5 V. The converters have been exercised with these swings as the load of the two testbenches above, in the sampler testbench at tt and ss_cold and in the lane run at the four corners.
