# cml_to_cmos: duty error on outb

outb was first made as bn OR NOT en_gate through a NOR gate and an inverter. A clock-gate run at tt showed outb high for 575 ps and low for 425 ps in every cycle, because the series PMOS of the NOR rises much slower than its NMOS falls. outb is now taken from out through one inverter, so it lags out by one gate delay and has the duty cycle of out.
