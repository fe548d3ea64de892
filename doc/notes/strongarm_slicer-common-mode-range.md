# strongarm_slicer: input common mode range at the crossed corners

The ctle bench at the crossed corner ff_hot_rc_high (ff, 1.71 V, 105 C, resistors and capacitors high) put the CTLE's output common mode at 1.093 V on average and 1.081 V at the kickback trough, below the 1.10 V at which the slicer's offset had been held. The CTLE's tail currents are copies of bias_gen's current, which hardly moves with process, so the load drop follows the resistor corner and temperature alone (note ctle-crossed-output-common-mode).

The slicer's range now starts at 1.05 V, and the slicer bench finds the offset at 1.05, 1.10, 1.20 and 1.45 V. Without mismatch it stays within 0.78 mV at the four sign-off corners and at ff_hot_rc_high (0.16 mV), and the worst of 32 mismatch samples at tt is 17.66 mV, as before the change (runs slicer105_CORNER, slicer105_x and slicer105_mc, schematic). The fast NMOS input pair keeps its overdrive at 1.05 V, and the slow corners, where the pair has the least overdrive, put the common mode at 1.12 V or above. The CTLE's bias was left as it is, because a resistor-referred tail would move every block figure of the CTLE at every corner.
