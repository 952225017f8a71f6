# Bank plates took 0.8 ns to settle after the supply ramp

When vcc ramps in 200 ps the tank lifts every bottom plate of the bank through its cap_cmim, by about 0.6 V. A set bit must bring its plates back to ground before the switch conducts, and with only the 14 kohm plate dividers the plates of bit 2 were still outside 20 mV of their final value 0.83 ns after the ramp at tt and 1.09 ns at ss_cold. The divider also loads the plate at 77 GHz, so it could not simply be made smaller.

Each plate now has a 0.5 um sg13_lv_nmos clamp to ground driven by the switch gate, and the gate inverter of the driver is 8 um (pmos) so that the bit 2 gates rise within the ramp. The clamps add 0.07 fF to the unit's off capacitance. The last plate now settles within 30 mV in 191 ps at tt and 278 ps at ss_cold (`python3 blocks/bank_run.py`).

The dividers still set how fast a clear bit's plates return to vctl/2, and they draw 526 uA from vctl at code 0 (tt), against about 100 uA that the power budget leaves for every divider of the core. Core power stays well inside its limit, but the budget line is exceeded.

All figures come from the schematic, in the settling and supply-current decks of the bank block run.
