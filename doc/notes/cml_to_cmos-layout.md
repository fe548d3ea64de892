# cml_to_cmos: layout faults found while drawing

The faults below were reported by Magic's full rules (drc(full)) on the drawn cell, by the kit's KLayout deck in `signoff run signoff/sampler_bank.toml --only drc,lvs,pex`, or by the build log. Each was fixed in the layout script, and the final revision passes drc, lvs and pex for cml_to_cmos in that run.

1. The first script saved its output with `writeall force`, and the build log listed the six kit cells among the cells written. Magic wrote them back to the PDK's mag folder, from which they had been read. The script now saves only cml_to_cmos and its generated devices.
2. dlxtp_1 and dlxtn_1 each carry a metal1 wire of their own just below the D pin, and the metal1 around the first contacts on D came 0.11 to 0.125 um from it (met1.2, 0.14 um). The en_sync wire, first drawn on metal1, also crossed the wire inside dlxtn_1. Each D contact now has metal1 0.23 um tall and 0.29 um wide at the far edge of the pin, with its via 0.57 um away from the pin centre, and en and en_sync run on metal2.
3. The n-tap strip under the vdd strap was first 0.315 um from the nsdm of the flipped tapvpwrvgnd_1 cells (KLayout nsdm.1, 0.38 um), and moved down it came 0.25 um from the PMOS drains (diff/tap.3, 0.27 um). The strip is now 0.35 um tall and fits between both.
4. The on wire on metal3 passed 0.85 um below the MIM of C2, and capm.11 asks 1.34 um to unrelated metal3. Both capacitors were moved up by 0.6 um.
5. The bias resistors were 0.46 um from the pair's gate contacts, against 0.48 um for high-resistance poly (poly.9). Moved up by 0.1 um, they came 0.39 um from the substrate tie below the NMOS row, which was then moved up by 0.1 um.
6. The pair's top gate contacts, which no wire uses, are smaller than the metal1 minimum area (met1.6) on their own and were grown to 0.29 by 0.34 um.
