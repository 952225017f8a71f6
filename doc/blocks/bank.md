# band_bank block run

A unit of the bank is a cap_cmim on each side with an rfnmos switch between the bottom plates and a clamp from each plate to ground. A clear bit holds its plates at the bias level of its driver (about 0.7 V) through 7.8 kohm, and a set bit pulls them to ground.

The figures below are written by `python3 blocks/bank_run.py`. They come from the schematic (circuits/band_bank.sp), which has no wire loads now that the bank is drawn, except the column of extracted codes, which comes from the netlist that `signoff extract signoff/band_bank.toml` writes.
Each side is driven at 77 GHz against the other, with tp and tn at the corner's vdd, and C = Im(Y)/omega and Q = Im(Y)/Re(Y) are taken from the admittance of one side to the differential virtual ground.

## Unit

One unit (bit 0 with its driver), in the kit's RF form as drawn and, for comparison, in the quasi-static form. Ron is Re(1/Y) of the switch alone, on at vctl and driven drain against source at 77 GHz. The plan asks about 11 fF on and 6.4 fF off a side at tt, a ratio of about 1.7, and Q on of at least 8 at ss_hot. The unit's cap and switch are still those of the first budget, so C on misses until the tank budget resizes them.

| Corner | Form | Ron (ohm) | C on (fF) | C off (fF) | Ratio | Q on | Q off | C on | Ratio | Q on |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | RF | 51.4 | 5.98 | 3.58 | 1.67 | 14.0 | 37.3 | **miss** | meets |  |
| tt | quasi-static | 51.5 | 5.98 | 3.60 | 1.66 | 13.9 | 76.1 |  |  |  |
| ss_hot | RF | 69.1 | 6.44 | 3.81 | 1.69 | 9.7 | 32.9 |  |  | meets |
| ss_hot | quasi-static | 69.4 | 6.44 | 3.84 | 1.68 | 9.6 | 74.6 |  |  |  |

## Bits

Each bit is simulated alone with its own driver, in the RF form.

| Bit | Units | Corner | C on (fF) | C off (fF) | Step (fF) | Q on | Q off |
|---|---|---|---|---|---|---|---|
| 0 | 1 | tt | 5.98 | 3.58 | 2.40 | 14.0 | 37.3 |
| 1 | 2 | tt | 11.96 | 7.16 | 4.80 | 14.0 | 37.3 |
| 2 | 4 | tt | 23.92 | 14.32 | 9.61 | 14.0 | 37.3 |
| 0 | 1 | ss_hot | 6.44 | 3.81 | 2.63 | 9.7 | 32.9 |
| 1 | 2 | ss_hot | 12.89 | 7.62 | 5.26 | 9.7 | 32.9 |
| 2 | 4 | ss_hot | 25.77 | 15.25 | 10.53 | 9.7 | 32.9 |

## Codes

The whole bank per band code, C per side and its Q, with the fixed offset cap of about 2.1 fF a side. The model and the tank budget take these figures. The extracted column adds the wiring of the drawn bank.

| Code | C tt (fF) | Q tt | C ss_hot (fF) | Q ss_hot | C tt extracted (fF) | Q tt extracted |
|---|---|---|---|---|---|---|
| 0 | 27.22 | 40.5 | 29.05 | 35.8 | 35.93 | 77.6 |
| 1 | 29.62 | 29.5 | 31.68 | 23.3 | 37.83 | 44.1 |
| 2 | 32.02 | 24.0 | 34.31 | 18.0 | 39.87 | 31.3 |
| 3 | 34.43 | 20.7 | 36.94 | 15.0 | 41.74 | 25.3 |
| 4 | 36.83 | 18.5 | 39.58 | 13.1 | 43.71 | 21.2 |
| 5 | 39.23 | 16.9 | 42.21 | 11.9 | 45.61 | 18.6 |
| 6 | 41.63 | 15.7 | 44.84 | 10.9 | 47.61 | 16.7 |
| 7 | 44.03 | 14.7 | 47.47 | 10.2 | 49.48 | 15.3 |

## Supply current

A clear bit draws from vctl only the current that flows through both followers of its bias node, so the current is largest at code 0. The power budget allows 0.1 mA for every bias divider of the core together (0.3 mA with iref, less the 0.2 mA of iref).

| Corner | Code 0 (uA) | Code 7 (uA) | Allowance (uA) | |
|---|---|---|---|---|
| tt | 3.8 | 0.00 | 100 | meets |
| ff_cold | 7.5 | 0.01 | 100 | meets |

## Switch voltages

The tank swings 0.35 V peak a side at 77 GHz for 20 cycles, and the last 10 are measured. Ripple is the largest deviation of a bit 2 plate (the drain of the largest switch) from its mean with every bit set. The oxide row of the drawn bank (bank_swing, every code and corner, through the ramp) is the sign-off figure, and these rows only explain it.

| Figure | Corner | Value | Limit | |
|---|---|---|---|---|
| on-state drain ripple, bit 2 | ff_cold | 19.5 mV | under 40 mV | meets |
| gate to drain, bit 2 on | ff_cold | 1.279 V | 1.32 V | meets |
| lowest plate, code 7 | ff_cold | -0.019 V | above -0.3 V | meets |
| lowest plate, code 0 | ff_cold | 0.620 V | above -0.3 V | meets |

## Plate settling

vcc (at tp and tn), vctl and the band pins (through 1 kohm) ramp together in 200 ps at code 5, so both plate states are present. The time is counted from the end of the ramp until the last plate stays within 30 mV of its final value. The lowest plate is taken over the whole run.

| Corner | Settling (ps) | Target (ps) | | Lowest plate (V) | Limit (V) | |
|---|---|---|---|---|---|---|
| tt | 133 | 300 | meets | 0.000 | above -0.3 | meets |
| ss_cold | 192 | 300 | meets | 0.000 | above -0.3 | meets |
