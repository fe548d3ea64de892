# strongarm_slicer layout: systematic offset from the routing

## 1. Offset of the first drawn cell

The first layout that passed DRC and LVS (commit f5396e4) gave a systematic offset of up to 14.5 mV without mismatch, against at most 0.47 mV for the schematic. The figures below come from the slicer testbench at tt with the extracted cell (`signoff sim` with a scratch copy of the lane configuration that gives the cell its layout, run slicer-ext).

| Common mode | 1.05 V | 1.10 V | 1.20 V | 1.45 V |
|---|---|---|---|---|
| offset, extracted, commit f5396e4 | -7.66 mV | -8.28 mV | -9.84 mV | -14.53 mV |
| offset, schematic, this revision | 0.16 mV | 0.16 mV | 0.16 mV | 0.47 mV |

The devices were mirrored about the axis, but the buses were not. Each of fp, fn, in_p and in_n had its own met2 track under or over the input pair, so fp ran next to the tail track and fn did not. The sn track of the cross-coupled gates ran next to the precharge clock track and the rn track one pitch further. The extracted wiring of that layout gave fp 9.63 fF against 8.68 fF for fn (3.44 against 2.39 fF of it to tail) and 0.90 fF from clk to sn against 0.68 fF to rn.

## 2. Fix

The drain tracks and the gate tracks of the input pair now change places at the axis, so each track holds fp on one side and fn on the other (in_p and in_n likewise) and both nets see mirrored neighbours. The precharge clock track lies between the rn and sn tracks. A crossing cannot be mirror-symmetric, because one net must pass over the other, and a clock wire over one crossing couples to that net alone. The clock trunk was therefore moved to met4 and split into two branches 3 um either side of the axis around the crossings. The remaining offset depended on which side each crossing jumps on, so the drain crossing jumps on the right and the gate crossing on the left.

The steps were taken in scratch runs of revisions that were not committed, all with the same testbench at tt on the extracted cell. They are listed below as the worst offset of the four common modes.

| Layout | Worst offset |
|---|---|
| tracks crossed at the axis, straight met4 clock trunk | -3.28 mV |
| clock trunk split around the crossings | -1.72 mV |
| drain and gate crossings jumping on opposite sides (this revision) | -0.47 mV |

In this revision the wiring that `signoff extract` finds is 9.32 fF on fp and 9.34 fF on fn, with 0.90 fF from clk to each of sn and rn.

## 3. Rebuild over the previous cell

Magic's `load` reads the strongarm_slicer.mag that an earlier build left in build/layout, so a rebuild drew the new script over the old cell and a removed wire survived. A variant of the script without the clock branches still matched in LVS. The script now deletes the contents of the cell after loading it, and a rebuild over an existing build/layout gives the same extracted netlist as a clean build.

## 4. DRC

Two rule failures were met on the way and fixed in the script. A via pad on the edge vss strap left a 0.045 um notch against the dummy gate strap (met1.2), so the via was moved down. The met3 landing of each via2 and via3 stack was an island under the 0.24 um2 minimum area (met3.6), so the via3 pad was enlarged to 0.5 by 0.5 um.

## 5. Kit cells written back into the PDK

The script first ended with a plain `writeall force`, which saved every cell in memory, so the kit's nand2_2 and tapvpwrvgnd_1 layouts were written back to their place in the PDK (their .mag files there carry the time of those builds). A comparison of the drawn layers of both rewritten cells with the kit's GDS found no difference. The script now writes only strongarm_slicer and its generated devices.
