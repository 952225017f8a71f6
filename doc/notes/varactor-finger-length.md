# Minimum-length varactor fingers do not tune between 0.6 and 1.0 V

With 0.13 um fingers the sg13_lv_pmos capacitance at 77 GHz stays almost flat for gate to well voltages from 0.1 to 0.5 V. The fixed overlap and fringe capacitance (most of the 0.88 fF per um of width that the device shows at its lowest) is far larger than the depletion change under the short gate. Through its coupling cap the pair moved 0.06 fF a side from vtune 0.6 to 1.0 V at tt and -0.13 fF at ss_cold, at any width, against the 3.7 fF that the weaker half must reach. Raising the gate bias to the oxide limit did not help.

The fingers are now 1 um long (8 fingers of 1 um), and the weaker half reaches 3.79 fF at ss_cold. The same pair at 0.13 um is kept as a comparison row in the varactor block run. Note that the quasi-static model has no channel resistance, so the Q given for the longer fingers does not show what they cost.
