# Phase interpolator

## 1. Design

The phase interpolator turns the bench's quadrature 1 GHz CML clocks into the lane's recovered I and Q clocks. It contains two identical slices (pi_slice) and a decoder for each (pi_decoder), joined in the SPICE level phase_interp. The I slice follows code_i and the Q slice follows code_q = code_i + 16 (mod 64). Both slices take the same I and Q clocks, so the Q slice uses the same weights as the I slice one quadrant later and its systematic INL largely cancels in the data-to-edge spacing.

A slice is a current-mode interpolator with 16 unit cells on a shared pair of poly loads. Each unit has its own tail, a copy of the slice bias at four times the 20 uA reference, and two steering switches that send the tail current either to an I input pair or to a Q input pair. The number of thermometer bits that are high is the Q weight wq (0 to 16), and the I weight is 16 - wq. The sign of each pair is set by swapping its two inputs with PMOS switches ahead of the pairs. The decoder changes a sign only while that pair carries no current, so that the swap does not disturb the output.

Linear interpolation needs input waveforms whose transitions last about as long as the 250 ps spacing between I and Q. The bench clocks have 100 ps edges, so each pair input passes through a poly resistor and a MIM capacitor sized for a pole near 120 ps, and the loads carry a second pole sized near 130 ps. The pairs are sized for about 0.25 V of overdrive so that they stay close to linear over the shaped input.

The decoder registers the Gray code on the rising edge of its clock, decodes it while the clock is high and passes the decoded outputs through a clocked stage that is open only while the clock is low. The slice therefore sees exactly one thermometer bit change per code step and no decode glitches.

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

The I weight is zero at codes 16 and 48, and the Q weight is zero at codes 0 and 32. These are exactly the codes next to which a sign changes. At these four codes the sign of the idle pair may take either value.

## 4. Decoder

### 4.1 Structure

The decoder is drawn at transistor level and contains 332 transistors. Its stages are listed below.

| Stage | Transistors | Clocked on | Content |
|---|---|---|---|
| Local clock | 4 | none | ckb and ckl from ck, two inverters |
| Code register | 72 | rising edge of ck | six clocked-inverter master-slave flops, each with two output inverters (r0 to r5, r0n to r5n) |
| Odd quadrant | 8 | none | s = r5 xor r4 (b4), one complex gate |
| Thermometer | 224 | open while ck is low | one clocked complex gate per output (10 logic and 2 clock devices) and an output inverter |
| Pair signs | 24 | open while ck is high | two clocked tristate inverters with weak keepers |

A code is captured at a rising edge of ck. The decode settles while ck is high, and the thermometer stage passes it to the slice at the following falling edge, so a step reaches the slice about 0.9 ns after the capturing edge. Every one of the 16 outputs is a five-literal function of s, r3 to r0 and r2n to r0n, because (b4, g3, g2, g1, g0) is the 5-bit Gray code of b[4:0] and wq is a triangle of that value.

### 4.2 Dynamic storage

The code register and the thermometer stage keep their state on gate capacitance for half a clock period (500 ps). A node of about 5 fF that leaks 10 nA, well above the off current of these devices at ss_hot (105 C), moves by 1 mV in that time, so one period of hold is not a concern. The clock must run whenever the outputs are in use. The sign latches are static because they can hold for many periods.

### 4.3 Sign ordering

quad0 is loaded from r4 and quad1 from r5, because the I weight is negative in quadrants 1 and 2 (b5 xor b4) and the Q weight in quadrants 2 and 3 (b5). A sign latch loads while ck is high, judged on the thermometer still held from the previous code. It holds while that code gives its pair exactly one unit (wq = 15 for I, wq = 1 for Q), because a single step from there can reach zero weight and flip the bit. At zero weight it loads the new bit, and the thermometer moves half a period later. On a step out of a zero-weight code (16 to 17, or 16 to 15) the sign therefore changes while the pair still carries no current. Loading at two or more units never changes the sign in normal use and sets it after power-up.

If the code steps on two consecutive clock edges out of a zero-weight code and straight back, the idle sign can toggle for about 100 ps. The pair carries no current at that time. The logic moves the code at most once per word clock (8 ns), so this case does not arise in the lane.

### 4.4 Timing at the corners

Inside the 500 ps high phase the decode passes the flop slave, up to two output inverters, the s gate and one stack of the thermometer gate. The thermometer stage must settle within the 500 ps low phase. At tt its output settles 330 to 440 ps after the falling edge of ck, measured from the bench clock with the first sizing, and the pull-ups were widened afterwards to leave room for ss_cold. Timing at ss_cold and hold at ss_hot have not been simulated.
