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
