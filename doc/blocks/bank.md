# band_bank block run

A unit of the bank is a 2.94 um cap_cmim on each side with a 27 um switch (six 4.5 um fingers) between the bottom plates and a clamp from each plate to ground. A clear bit holds its plates at the bias level of its driver (about 0.7 V) through 7.8 kohm, and a set bit pulls them to ground.

## Layout

The seven units sit in rows 3.98 um apart under the tank rails, which run along y on TopMetal1, tp left of the axis and tn right, each 8 um wide with a gap of 1.64 um (the TopMetal1 spacing rule). Each switch is drawn as two mirrored rfnmos halves of three fingers, one each side of the axis, and neighbouring rows share the halves' guard rings. The caps alternate between an inner and an outer column under each rail, because a cap with its Metal5 is taller than the row pitch. Each plate crosses the axis once on Metal4, and the switch strips stay on Metal1. The clamps and bias resistors sit beside the halves in each row, and the drivers and tracks are to the left of the rows, so nothing of the bank is below the units.

| Figure | Value |
|---|---|
| cell, x by y | 91.46 by 28.24 um |
| rows carrying tp and tn, along y | 28.24 um |
| tp pin, TopMetal1, centre | x = -4.82 um, top edge |
| tn pin, TopMetal1, centre | x = 4.82 um, top edge |
| band0 to band2, vctl, gnd pins | Metal3, bottom edge, left of the rows |

The figures below are written by `python3 blocks/bank_run.py`. They come from the schematic (circuits/band_bank.sp), which has no wire loads now that the bank is drawn, except the column of extracted codes, which comes from the netlist that `signoff extract signoff/band_bank.toml` writes.
Each side is driven at 77 GHz against the other, with tp and tn at the corner's vdd, and C = Im(Y)/omega and Q = Im(Y)/Re(Y) are taken from the admittance of one side to the differential virtual ground.

## Unit

One unit (bit 0 with its driver), in the kit's RF form as drawn and, for comparison, in the quasi-static form. Ron is Re(1/Y) of the switch alone, on at vctl and driven drain against source at 77 GHz. The plan asks about 11 fF on and 6.4 fF off a side at tt, a ratio of about 1.7, and Q on of at least 8 at ss_hot.

| Corner | Form | Ron (ohm) | C on (fF) | C off (fF) | Ratio | Q on | Q off | C on | Ratio | Q on |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | RF | 22.7 | 13.24 | 7.83 | 1.69 | 14.2 | 48.1 | **miss** | meets |  |
| tt | quasi-static | 22.8 | 13.23 | 7.82 | 1.69 | 14.1 | 145.4 |  |  |  |
| ss_hot | RF | 30.5 | 14.29 | 8.35 | 1.71 | 9.8 | 41.1 |  |  | meets |
| ss_hot | quasi-static | 30.7 | 14.28 | 8.35 | 1.71 | 9.7 | 143.1 |  |  |  |

## Bits

Each bit is simulated alone with its own driver, in the RF form.

| Bit | Units | Corner | C on (fF) | C off (fF) | Step (fF) | Q on | Q off |
|---|---|---|---|---|---|---|---|
| 0 | 1 | tt | 13.24 | 7.83 | 5.41 | 14.2 | 48.1 |
| 1 | 2 | tt | 26.47 | 15.66 | 10.81 | 14.2 | 48.1 |
| 2 | 4 | tt | 52.94 | 31.32 | 21.62 | 14.2 | 48.1 |
| 0 | 1 | ss_hot | 14.29 | 8.35 | 5.94 | 9.8 | 41.1 |
| 1 | 2 | ss_hot | 28.58 | 16.70 | 11.88 | 9.8 | 41.1 |
| 2 | 4 | ss_hot | 57.16 | 33.40 | 23.77 | 9.8 | 41.1 |

## Codes

The whole bank per band code, C per side and its Q. The model and the tank budget take these figures. The extracted column adds the wiring of the drawn bank.

| Code | C tt (fF) | Q tt | C ss_hot (fF) | Q ss_hot | C tt extracted (fF) | Q tt extracted |
|---|---|---|---|---|---|---|
| 0 | 54.80 | 48.1 | 58.45 | 41.1 | 75.72 | 97.6 |
| 1 | 60.21 | 31.6 | 64.39 | 24.0 | 79.97 | 47.4 |
| 2 | 65.62 | 24.5 | 70.33 | 17.9 | 84.43 | 32.4 |
| 3 | 71.02 | 20.6 | 76.27 | 14.7 | 88.63 | 25.3 |
| 4 | 76.43 | 18.1 | 82.21 | 12.7 | 92.99 | 21.1 |
| 5 | 81.84 | 16.4 | 88.15 | 11.4 | 97.24 | 18.3 |
| 6 | 87.24 | 15.2 | 94.09 | 10.5 | 101.64 | 16.4 |
| 7 | 92.65 | 14.2 | 100.03 | 9.8 | 105.85 | 14.9 |

## Supply current

A clear bit draws from vctl only the current that flows through both followers of its bias node, so the current is largest at code 0. The power budget allows 0.1 mA for every bias divider of the core together (0.3 mA with iref, less the 0.2 mA of iref).

| Corner | Code 0 (uA) | Code 7 (uA) | Allowance (uA) | |
|---|---|---|---|---|
| tt | 3.8 | 0.01 | 100 | meets |
| ff_cold | 7.5 | 0.03 | 100 | meets |

## Switch voltages

The tank swings 0.35 V peak a side at 77 GHz for 20 cycles, and the last 10 are measured. Ripple is the largest deviation of a bit 2 plate (the drain of the largest switch) from its mean with every bit set. The oxide row of the drawn bank (bank_swing, every code and corner, through the ramp) is the sign-off figure, and these rows only explain it.

| Figure | Corner | Value | Limit | |
|---|---|---|---|---|
| on-state drain ripple, bit 2 | ff_cold | 19.1 mV | under 40 mV | meets |
| gate to drain, bit 2 on | ff_cold | 1.279 V | 1.32 V | meets |
| lowest plate, code 7 | ff_cold | -0.019 V | above -0.3 V | meets |
| lowest plate, code 0 | ff_cold | 0.618 V | above -0.3 V | meets |

## Plate settling

vcc (at tp and tn), vctl and the band pins (through 1 kohm) ramp together in 200 ps at code 5, so both plate states are present. The time is counted from the end of the ramp until the last plate stays within 30 mV of its final value. The lowest plate is taken over the whole run.

| Corner | Settling (ps) | Target (ps) | | Lowest plate (V) | Limit (V) | |
|---|---|---|---|---|---|---|
| tt | 187 | 300 | meets | 0.000 | above -0.3 | meets |
| ss_cold | 259 | 300 | meets | 0.000 | above -0.3 | meets |
