# The bank's seven rows in 28 um

The rails run along the stack of blocks, and everything inside a block that carries the tank's signal lengthens them with inductance that RC extraction does not see. The first bank layout stacked its units and drivers 78 um along the rails. At the larger unit (2.94 um caps, a 27 um switch) even the caps alone at minimum pitch needed 30 um for seven rows.

Each switch is now drawn as two mirrored halves of 13.5 um (three fingers each), one on each side of the axis, and neighbouring rows share the halves' guard rings, which gives a 3.98 um row pitch. The caps alternate between an inner and an outer column under each rail, and the drivers, tracks and bias resistors sit to the left of the units. One device of six fingers had given the two plates unequal junctions (off Q 36 on tp against 105 on tn), which the mirrored halves remove.

The larger unit put more charge on each plate, and bit 2 took 371 ps to settle at ss_cold, so the clamps went from 1 um to 2 um (259 ps), at 0.12 fF of off capacitance. Extraction adds about 21 fF a side at code 0, mostly the 8 um rails over the cap columns and 4.7 fF of plate-to-plate coupling a unit in the switch's Metal1 strips.

Run: `signoff run signoff/band_bank.toml` and `python3 blocks/bank_run.py` (extracted and schematic, doc/blocks/bank.md).
