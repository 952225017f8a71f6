# Varactor gates settle in 1.5 ns, not 0.3 ns

When vcc ramps, the coupling caps (140 fF a side) lift both varactor gates together, and they return through their 2 kohm bias resistors and the divider (about 1 kohm of source resistance). With about 190 fF on each gate this is a time constant near 0.8 ns. The gate stays outside 30 mV of its operating point until 1.53 ns after the ramp at tt and 1.97 ns at ss_cold. The peak gate to well voltage during the ramp is only 1.07 V, because vctl rises at the same time.

The bias resistor also loads the gate at 77 GHz. Settling in 0.3 ns needs about 0.5 kohm on each gate and a divider with a few hundred ohms of source resistance, which drops the pair's Q at vtune 1.0 V to about 7 and costs several hundred uA of divider current. We kept Q (28 to 75 over the tune range at tt) and left this as a miss, because the start-up row judges the amplitude and the gate bias only moves the frequency while it settles.

The figures come from the settling deck of the varactor block run on the schematic (`python3 blocks/varactor_run.py`).
