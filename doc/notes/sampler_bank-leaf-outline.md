# sampler_bank: leaf outline and stale cell

The script first took each leaf's width from the right-most label. The vdd and vss labels of cml_to_cmos cover only part of its straps, so the converter came out 2.1 um narrower than drawn, and the gap straps of the next column landed on its vss spine. Magic's DRC of the bank reported overlaps between subcells there. The outline is now the bounding box of the leaf, placed once at the origin of a scratch cell.

The same DRC run showed thousands of contact and spacing errors inside the leaves, because `load sampler_bank -force` reads an existing sampler_bank.mag from build/layout, and each run added a second set of leaves on top of the first. The script now deletes its old .mag before it starts. Both were found in Magic's full DRC of the bank before commit 204f51e, which passes with zero errors in Magic and KLayout.
