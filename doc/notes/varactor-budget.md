# Varactor needs about 22 fF at vtune 1.0 V, not 8 fF

To give each half of the tune range at least 3.7 fF a side at every corner, the pair must present 22.0 fF a side at vtune 1.0 V and 48.2 fF at 0.2 V (tt), against a budget of about 8 fF and 15 fF more. The upper half of the C-V lies in the flat part of depletion, and the weakest corner is ss_cold, where it moves 3.79 fF. Longer fingers and a higher gate bias improve the ratio only a little. Estimated from the device C-V, 3 um fingers would still need about 16 fF at vtune 1.0 V.

The budget cannot hold together with the weaker-side rule even on the large-area C-V of the design review (DR-3) (2.1, 2.9 and 7.0 fF/um2 at vtune 1.0, 0.6 and 0.2 V). Fitting 8 fF at 1.0 V and 23 fF at 0.2 V through a coupling cap needs about 4.1 um2 of gate and 116 fF in series, and the upper half then moves 2.8 fF.

The block is sized by the weaker-side rule and the budget misses are kept in the results of its block run. The 14 fF a side above budget at vtune 1.0 V lowers the top of the typical range by about 6 % unless the tank is changed to suit.

The C-V figures come from the varactor block run on the schematic (`python3 blocks/varactor_run.py`, doc/blocks/varactor.md). The 3 um and large-area estimates are hand calculations from that C-V, not simulations.
