# Phase interpolator

## 1. Design

The phase interpolator turns the bench's quadrature 1 GHz CML clocks into the lane's recovered I and Q clocks. It contains two identical slices (pi_slice) and a decoder for each (pi_decoder), joined in the SPICE level phase_interp. The I slice follows code_i and the Q slice follows code_q = code_i + 16 (mod 64). Both slices take the same I and Q clocks, so the Q slice uses the same weights as the I slice one quadrant later and its systematic INL largely cancels in the data-to-edge spacing.

A slice is a current-mode interpolator with 16 unit cells on a shared pair of poly loads. Each unit has its own tail, a copy of the slice bias at four times the 20 uA reference, and two steering switches that send the tail current either to an I input pair or to a Q input pair. The number of thermometer bits that are high is the Q weight wq (0 to 16), and the I weight is 16 - wq. The sign of each pair is set by swapping its two inputs with PMOS switches ahead of the pairs. The decoder changes a sign only while that pair carries no current, so that the swap does not disturb the output.

Linear interpolation needs input waveforms whose transitions last about as long as the 250 ps spacing between I and Q. The bench clocks have 100 ps edges, so each pair input passes through a poly resistor and a MIM capacitor sized for a pole near 120 ps, and the loads carry a second pole sized near 130 ps. The pairs are sized for about 0.25 V of overdrive so that they stay close to linear over the shaped input.

The decoder registers the Gray code on its clock, decodes it and registers the decoded outputs as well. The slice therefore sees at most one thermometer bit change per code step and no decode glitches.

The main devices of a slice are listed below.

| Device | Size | Role |
|---|---|---|
| MB | 2/0.5 um | bias diode for the 20 uA reference |
| MT (16) | 4 x 2/0.5 um | unit tails, 80 uA each by ratio |
| MSI, MSQ (16 each) | 1/0.15 um | steering switches, driven rail to rail |
| MIP, MIN, MQP, MQN (16 each) | 1/0.15 um | I and Q input pairs |
| MSS, MSX (4 each) | 4/0.15 um PMOS | straight and crossed input switches for the signs |
| RF, CF (4 each) | res_high_po_0p69, L 0.8 um, and 100 fF MIM | input shaping |
| RL (2) | res_high_po_1p41, L 1.7 um (about 670 ohm) | loads |
| CO (2) | 85 fF MIM | output pole, with the 40 fF load and wire |

## 2. Ports

The ports of pi_slice are listed below in netlist order.

| Port | Direction | Description |
|---|---|---|
| i_p, i_n | in | I clock, CML, 0.4 to 0.8 Vppd at 1.2 to 1.5 V common mode |
| q_p, q_n | in | Q clock, 90 degrees after I, same levels |
| therm0 to therm15 | in | unit j drives the Q pair when high and the I pair when low |
| quad0 | in | high swaps the I pair inputs (I weight negative) |
| quad1 | in | high swaps the Q pair inputs (Q weight negative) |
| ibias | in | 20 uA into a diode-connected NMOS |
| en | in | high enables, low removes every tail current |
| out_p, out_n | out | interpolated CML clock |
| vdd, vss | supply | 1.8 V and ground |

The ports of pi_decoder are listed below in netlist order.

| Port | Direction | Description |
|---|---|---|
| g0 to g5 | in | code in Gray code, g0 least significant, one bit changes per step |
| ck | in | CMOS clock of the other slice, rising edges register the code |
| therm0 to therm15 | out | thermometer code for pi_slice |
| quad0, quad1 | out | pair signs for pi_slice |
| vdd, vss | supply | 1.8 V and ground |

The level phase_interp has the ports `cki_p cki_n ckq_p ckq_n gi0 to gi5 gq0 to gq5 ck_for_i ck_for_q ibias_i ibias_q en pii_p pii_n piq_p piq_n vdd vss`. The I decoder is clocked by ck_for_i (the Q clock in CMOS from the sampler bank) and the Q decoder by ck_for_q (the I clock in CMOS).

## 3. Code mapping

The code is b = gray-to-binary(g), the quadrant is b[5:4] and k = b[3:0]. The weights and signs of each quadrant are given below. A high therm[j] means j < wq.

| Quadrant | Codes | wq | I weight | quad0 | quad1 | Ideal phase (deg) |
|---|---|---|---|---|---|---|
| 0 | 0 to 15 | k | 16 - k | 0 | 0 | 0 to 84.4 |
| 1 | 16 to 31 | 16 - k | k | 1 | 0 | 90 to 174.4 |
| 2 | 32 to 47 | k | 16 - k | 1 | 1 | 180 to 264.4 |
| 3 | 48 to 63 | 16 - k | k | 0 | 1 | 270 to 354.4 |

The I weight is zero at codes 16 and 48, and the Q weight is zero at codes 0 and 32. These are exactly the codes next to which a sign changes. At these four codes the sign of the idle pair keeps its previous value.

## 4. Decoder

### 4.1 Registers

The decoder contains a divide-by-two flop on ck and four banks of registers on the divided clock (ck2), as listed below.

| Register | Bits | Loads on | Content |
|---|---|---|---|
| XDIV | 1 | ck | ck2, toggling on each rising edge of ck |
| XG | 6 | ck2 | g5 to g0 as received |
| XK | 5 | ck2 | b4 and the binary value of g3 to g0 |
| XS | 2 | ck2 | quad0 = g4 and quad1 = g5, loaded only at a nonzero weight of that pair |
| XT | 16 | ck2 | therm0 to therm15 |

A code is captured by XG at a rising edge of ck2. The signs and XK follow one ck2 period later and the thermometer one period after that, so a step reaches the slice 4 to 6 ns after it arrives. Every path between registers has a full ck2 period (2 ns).

### 4.2 Half-rate clock

The registers run on ck divided by two. The logic moves a code at most once per 125 MHz word clock (8 ns), so every step is still captured. Halving the clock halves the clock power of the 29 registers, and it gives each decode stage 2 ns in place of 1 ns.

### 4.3 Sign ordering

A sign register loads the new sign only when the new code gives its pair a nonzero weight, and it loads one ck2 period before the thermometer register. On a step into a zero-weight code (15 to 16) the sign holds and only the thermometer changes. On a step out of it (16 to 17, or 16 to 15) the sign changes first, while the pair still carries no current, and the weight follows 2 ns later. The I sign register is loaded from g4 and the Q sign register from g5, because the I weight is negative in quadrants 1 and 2 (b5 xor b4) and the Q weight in quadrants 2 and 3 (b5).

### 4.4 Registered outputs

The thermometer is registered because an unregistered decoder would glitch at the slice. With the k bits decoded through xor gates, a step from 7 to 8 changes g3 alone but flips all four binary bits at different times, so the decoded weight can pass through 15 and 11 for a gate delay each. Up to eight units would be steered to the wrong pair for that time, which is comparable to the whole output swing and could add a crossing. Behind XT the slice sees exactly one thermometer bit change per step.

## 5. Performance at tt

The figures below come from the pi testbench at tt (1.80 V, 27 C) on the schematic netlists. The clocks are 0.6 Vppd at 1.35 V common mode through 50 ohm per side with 100 ps edges, each output is loaded with 2 x 20 fF of MIM, and each ibias pin receives 20 uA. Phase is the output's rising differential zero crossing after the I input's, at the phase_interp pins.

| Figure | Value | Limit or target |
|---|---|---|
| INL, worst of both slices (inl_deg) | 3.60 deg | 18 deg, target 12 deg |
| Smallest step (min_step_deg) | 3.13 deg | above 0 |
| Largest step (max_step_deg) | 6.88 deg | |
| Q minus I phase, worst deviation from 90 deg (dq_spacing_deg) | 0.50 deg | |
| Smallest output swing over all codes (swing_mv) | 463 mVppd | 400 to 800 mVppd |
| Largest output swing (swing_max_mv) | 714 mVppd | 400 to 800 mVppd |
| Output common mode (cm_v) | 1.40 V | 1.2 to 1.5 V |
| Supply current, both slices and decoders (idd_ma) | 2.90 mA | 4.0 mA |
| Fixed delay, I input to output at code 0 (delay_ps) | 252 ps | |

INL is taken against a line of the ideal slope (5.625 degrees a code) whose offset is the mean of the deviations. The swing is smallest at mid-quadrant codes (9, 25, 41 and 57) and largest at the quadrant boundaries. The testbench also prints the phase and swing of both slices at every code.

The pi_boundary testbench steps code_i through 15 to 16 and back, 31 to 32 and back, 47 to 48 and back and 63 to 0 and back, so that code_q crosses a boundary at every step as well. The bits of each code reach the decoder up to 300 ps apart, and the changing bit of each step is timed onto a capture edge of one of the two decoders. Its results at tt are given below.

| Figure | Value | Limit |
|---|---|---|
| Largest phase step between successive output periods (max_step_deg) | 4.40 deg | |
| Output crossings more or fewer than one per period (extra_crossings) | 0 | 0 |

## 6. Limits and open items

Only the typical corner has been simulated. The output common mode is set by a fixed tail current into poly loads, so it follows the supply and the resistor corner. Scaling the 0.40 V drop measured at tt by the resistor spread gives roughly 1.24 V at ss_hot and 1.56 V at ff_cold, and the latter is above the 1.5 V limit. The swing moves with the loads in the same way. A tail current that tracks the load resistance would hold both, and it is not in the first cut. The 2 ns decoder paths have not been checked at the slow corners, and no mismatch samples have been run.

The decoder's divider has no reset, so which edge of ck starts a ck2 period depends on power-up. This changes the latency by 1 ns and nothing else.

Both testbenches take longer than the 30 minute default limit of a bench at tt, because of the two decoders (2236 of the 2558 transistors). Their entries need a longer limit.
