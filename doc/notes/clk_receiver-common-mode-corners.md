# clk_receiver: output common mode out of range at the corners

With a tail mirrored from ibias alone and the loads returned to vdd, the output common mode is vdd less the tail current times the load resistance. Supply and resistor corners then move it the same way, and scratch runs of the receiver alone (with the kit's sky130.lib.spice) gave 1.54 V at ff_cold and 1.21 V at ss_hot against the CML range of 1.2 to 1.5 V.

A 51 kohm res_high_po (R6) from vdd into the bias diode now supplies about half of the diode current. That half of the tail scales with vdd over R6, so its drop across the loads is set by a resistor ratio and no longer follows the resistor corner. Scratch runs of the receiver with the sign-off model set gave 1.35 V at tt, 1.27 V at ss_cold, 1.24 V at ss_hot and 1.46 V at ff_cold. The clocking bench has been run at tt only.
