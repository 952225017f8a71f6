# The varactor gates held the swing high for ns after the supply ramp

The startup row read 1.098 ns at ss_hot, but its post script took the settled amplitude from 2.5 to 3.0 ns of the ramped run itself. Judged against the same deck held at its operating point, the envelope at ss_hot in bands 0 and 7 at 0.6 V tune stayed 12 to 16 % high to the end of a 6 ns record, and at tt in band 7 about 10 % high. These runs were the start-up deck on the extracted netlists of the core before the fix, run by hand with the gates and vbias written out.

## Cause

The tank's common mode rises with vcc, and the 48 by 12 um coupling caps, about 0.87 pF each, carry the varactor gates with it until the npn13G2 clamps hold them one Vbe up (0.72 V at ss_hot, 0.9 V cold). From there each gate, about 1 pF in all, comes back through its 2 kohm bias resistor, and the current it pushes lifts vbias to about 0.48 V, which returns only through the tail DAC's 1.8 kohm. The common mode of both gates and vbias settles with a time constant near 5.6 ns. A gate 0.2 V above its held level at ss_hot puts the swing 4.4 % high and 0.35 V about 14 % high (held runs with vbias forced, band 7, 0.6 V). vbias held ideal at its 101 mV was not enough on its own, because 2 kohm with 1 pF is still 2 ns.

## What was tried

No passive network gives both a fast common mode and low loss at 77 GHz, because the gate's DC path is the same resistor that loads it differentially. Halving the coupling cap cost about 30 % of the varactor's tuning, and 600 ohm bias resistors added about 7 % to the tank's loss at code 7 and ss_hot. So the gates need a path that is there only after the ramp.

1. The clamp's base lifted from vcc through a small cap, so that it saturates after the ramp and pulls its gate to ground. The swing came within 2 % of the held value at ss_hot, but ngspice stopped with a vanishing time step in the saturated npn13G2 in about one run in four at tt, in every form of the base drive that was tried.
2. A second npn13G2 on each gate, driven through a resistor from a pulse. It converged with a weak drive but cost 300 to 400 MHz and 1.6 % of swing at ss_hot, and a stronger drive stopped again in saturation.
3. sg13_lv_nmos sinks of 2 to 3 um driven by a capacitive pulse from vcc. The pulse sagged too early and the gates were still 0.3 V high at ss_cold.
4. Sinks of 3 um at 0.13 um driven by an inverter. At ff_cold and full swing the gate dips 0.26 V below ground, the sink then conducts from its other side, and band 7 at 1.0 V moved by +109 MHz in the held run.

## Fix

Each gate has an sg13_lv_nmos sink of 4 um at 0.2 um in the RF form. An inverter on vctl drives both while its input, a divider of vcc with 100 fF, charges, so the sinks are on from the ramp until about 1 ns after it and pull the gates and vbias down. The longer channel keeps the sink off at the negative swing. The bias resistors went from 2 to 6 kohm, because they no longer set the settling, and the lower loss pays for the sinks' own. The sinks and their wiring add about 3 fF to each gate, which moved the top of the range down by about 430 MHz at ss_hot, so the line went from 22 to 21.4 pH. With both, held runs of the start-up deck at ss_hot and tt read from 33 to 160 MHz higher than the core before the fix, with the swing within 0.3 % of it.

The sinks pull vbias down with the gates, and with the tail DAC's 10 um mirror, whose gate sat only 0.53 V under vcc at ff_cold, the mirror's gate to drain then reached 1.34 V in the stress run. The mirror is now 4 um, which puts its gate 0.8 to 1.0 V under vcc and moves vbias by 1 mV at code 2. The worst oxide voltage at ff_cold is now the sink's own gate to drain while the tank swings during the pulse, 1.311 V against the 1.32 V limit (stress bench, extracted).

The start-up bench now judges the ramped run against the held run, and a second row runs bands 0 and 7 at 0.2 and 1.0 V. With the fix the startup row reads 0.990 ns at worst (ss_hot, band 7) and startup_tune_ends 1.176 ns (ss_cold, band 7 at 1.0 V), in the clean-clone CI run of 2026-12-25 on the extracted core. The held run kicks with 5 mA, half the tuning deck's pulse, because the full pulse stopped gear with a vanishing time step at the pair in 2 of 8 held runs at tt. The held amplitude at ss_hot in band 7 is the same within 0.1 % for kicks of 2, 5 and 10 mA and holds to 3 ns. The pair's own bench, whose tail is a bare mirror from iref, is less steady: there the held amplitude at ss_hot is 154.8 mV with 5 mA and 165.5 mV with 10 mA.
