# A base-coupled pair does not start on the present tank

We tried a pair whose bases are driven from the opposite collectors through cap_cmim and biased from a new vbase node of the tail DAC, to flatten the pair's capacitance over swing and keep its negative conductance at large swing. It does not start in band 7 at ss_hot on the present tank, so the cross-coupled pair with tied bases stays in the core.

## What was built

- Pair: npn13G2 Nx=3, bases coupled through 7 by 7 um cap_cmim (about 75 fF) and biased through rppd 0.5 by 3.5 um from vbase. The layout was drawn and passed DRC and LVS (`signoff run signoff/vco_pair.toml --only drc,lvs`, 6 devices and 5 ports).
- vbase: a shunt regulator in the tail DAC. An npn takes what a resistor from vcc leaves after the pair's base current, and a fixed sink through a resistor from vbase to its base sets the tail's headroom above one Vbe, so the base current never flows in the resistor that sets it.

## What was seen

The first headroom sink was a pmos copy of the vbias mirror into an nmos mirror. At ss_hot its gate was still charging long after the ramp (0.16 V of Vgs at 0.3 ns), the sink carried almost nothing, and vbase fell to one Vbe (0.84 V) with the tail at 0.09 V. A pmos feed in place of the vcc resistor latched with the tail saturated. An npn sink from iref (Nx=1, emitter rppd 0.5 by 9 um) fixed the bias: vbase settles at 1.36 V at ss_hot (1.24 V at 0.5 ns) with 0.53 V on the tail.

With the bias fixed, start-up in band 7 at ss_hot, code 2, 0.6 V tune, on the schematic (the startup deck with the pair's subcircuit changed in its run folder):

| Pair | Settled swing, differential (V) | Settles at (ns) |
|---|---|---|
| tied bases, Nx=3 | 0.362 | 1.66 |
| coupled, Nx=3, 7 um cap | decays | no start |
| coupled, Nx=3, 10 um cap | 0.003 at 3 ns, still growing | no start |
| coupled, Nx=3, 14 um cap | 0.308 | 2.58 |
| coupled, Nx=3, 20 um cap | 0.341 | 2.10 |
| coupled, Nx=2, 7 um cap | decays | no start |

At tt in band 0 the 7 um version settled at 2.345 ns (`signoff sim signoff/baobab_tank.toml startup --corner tt --schematic --at band=0`, with the pmos headroom sink). The tank budget run on the schematic gave this pair Q_pair 0.97 at tt and 1.67 at ss_hot with 52.9 and 55.4 fF a side, and a start-up margin of 1.06 at code 7, 1.0 V and ss_hot.

## Cause

The coupling cap and the device's own input capacitance divide the drive to the base, by about a half at 7 um, so the pair's negative conductance falls by about that much while the tank's loss stays. On the present tank (about 290 fF a side at code 7 and ss_hot on the schematic, Q_rest near 6.7) that leaves no margin. A larger cap gives back the gain, but with it the capacitance and the base-collector forward swing that the coupling was meant to avoid, and at 20 um it still settles 0.6 ns past the start-up limit of 1.5 ns.

## Fix

Not landed. The coupled pair needs a tank with less fixed capacitance, so it waits for the compact core, and its vbase regulator takes the npn headroom sink, not the pmos one.

## Sizing for the compact core

The pair was then driven alone by a differential sine at 77 GHz from the tail DAC at code 2 (the tank budget run's pair deck, schematic), with the npn headroom sink on vbase:

| Pair at ss_hot | C small signal (fF) | G (mS) | Q_pair | Q_pair at 0.6 V | C at 0.6 V (fF) |
|---|---|---|---|---|---|
| Nx=3, 7 um cap | 54.6 | -16.19 | 1.63 | 2.39 | 40.8 |
| Nx=3, 10 um cap | 63.0 | -18.06 | 1.69 | 2.59 | 43.7 |
| Nx=2, 5 um cap | 36.6 | -12.15 | 1.46 | 1.84 | 30.2 |
| Nx=2, 7 um cap | 44.2 | -14.07 | 1.52 | 2.01 | 33.3 |
| Nx=2, 10 um cap | 49.5 | -15.15 | 1.58 | 2.14 | 35.1 |
| Nx=1, 4 um cap | 22.5 | -8.16 | 1.34 | 1.60 | 21.2 |
| tied bases, Nx=3 (the core's pair) | 82.6 | -19.82 | 2.02 | 5.21 | 61.7 |

Q_pair falls as the current density rises and as the coupling cap shrinks, and Nx=1 gives too little conductance, so Nx=2 with a 5 um cap is the size we take forward. It holds 36.6 to 30.2 fF a side over 0.05 to 0.6 V at ss_hot and 34.4 to 25.6 fF at tt, against 81.0 to 49.9 fF at tt and 82.6 to 61.7 fF at ss_hot for the tied pair, so its capacitance moves about a third as much with swing. Base resistors of 1 um and 1.75 um instead of 3.5 um changed the small-signal Q_pair by under 0.01 and Q_pair at 0.6 V by up to 0.06. At code 3 the same pair reads 1.42 to 1.48. With this pair, the present extracted bank and varactor and the present rails, the tank budget run gives a start-up margin of 0.79 at code 7, 1.0 V and ss_hot (Q_rest 9.1, 291.9 fF a side), so the tank's largest capacitance must come down to about 183 fF a side at ss_hot before the pair starts with the margin of 1.25.

The headroom was checked without oscillation, with the collectors on vcc, 2.9 ns after the ramp, over tt, ss_hot, ss_cold, ff_cold and ff at 125 C with 1.71 V. The first sink (emitter rppd 0.5 by 9 um, head resistor 0.5 by 33 um) gives vbase 1.30 to 1.44 V and the tail 0.44 to 0.50 V. Halving both resistors gives 0.38 to 0.40 V of tail, and quartering them 0.32 to 0.33 V. With the first sink vbase is still 0.04 to 0.25 V short 0.3 ns after the ramp (most at ss_cold), because the iref node that feeds its sink is slow (doc/notes/bias-settling-in-the-core.md). The headroom under oscillation and the peak Vce and Vcb at ff_cold are not yet run.
