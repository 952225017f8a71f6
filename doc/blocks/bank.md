# band_bank block run

The figures below come from the schematic (circuits/band_bank.sp with its estimated wire loads) and are written by `python3 blocks/bank_run.py`.
Each side is driven at 77 GHz against the other, with tp and tn at the corner's vdd, and C = Im(Y)/omega and Q = Im(Y)/Re(Y) are taken from the admittance of one side to the differential virtual ground.

## Bits

Each bit is simulated alone with its own driver. The budget per side is 6.2 fF a unit on and 3.1 fF a unit off at tt, and C is judged against it within 5 %. Q must be at least 8 at ss_hot.

| Bit | Units | Corner | C on (fF) | C off (fF) | Step (fF) | Q on | Q off | Budget on / off (fF) | C on | C off | Q on |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1 | tt | 6.18 | 3.87 | 2.30 | 14.1 | 84.4 | 6.2 / 3.1 | meets | **miss** |  |
| 1 | 2 | tt | 12.35 | 7.75 | 4.60 | 14.1 | 84.6 | 12.4 / 6.2 | meets | **miss** |  |
| 2 | 4 | tt | 24.70 | 15.51 | 9.19 | 14.1 | 85.0 | 24.8 / 12.4 | meets | **miss** |  |
| 0 | 1 | ss_hot | 6.63 | 4.12 | 2.51 | 9.7 | 82.8 | 6.2 / 3.1 |  |  | meets |
| 1 | 2 | ss_hot | 13.26 | 8.24 | 5.02 | 9.7 | 83.1 | 12.4 / 6.2 |  |  | meets |
| 2 | 4 | ss_hot | 26.52 | 16.51 | 10.01 | 9.7 | 83.6 | 24.8 / 12.4 |  |  | meets |

## Codes

The whole bank per band code, C per side and its Q, with the fixed offset cap of about 2.1 fF a side. The model and the tank budget take these figures.

| Code | C tt (fF) | Q tt | C ss_hot (fF) | Q ss_hot |
|---|---|---|---|---|
| 0 | 29.30 | 91.5 | 31.23 | 90.2 |
| 1 | 31.60 | 44.5 | 33.74 | 34.5 |
| 2 | 33.90 | 30.8 | 36.25 | 22.5 |
| 3 | 36.21 | 24.3 | 38.76 | 17.3 |
| 4 | 38.49 | 20.4 | 41.24 | 14.3 |
| 5 | 40.79 | 17.9 | 43.75 | 12.5 |
| 6 | 43.09 | 16.2 | 46.26 | 11.2 |
| 7 | 45.39 | 14.9 | 48.77 | 10.2 |

## Supply current

Every clear bit draws its plate dividers from vctl, so the current is largest at code 0. The power budget allows 0.1 mA for every bias divider of the core together (0.3 mA with iref, less the 0.2 mA of iref).

| Corner | Code 0 (uA) | Code 7 (uA) | Allowance (uA) | |
|---|---|---|---|---|
| tt | 526 | 0.00 | 100 | **miss** |
| ff_cold | 634 | 0.01 | 100 | **miss** |

## Switch voltages

The tank swings 0.29 V peak a side at 77 GHz for 20 cycles, and the last 10 are measured. Ripple is the largest deviation of a bit 2 plate (the drain of the largest switch) from its mean with every bit set.

| Figure | Corner | Value | Limit | |
|---|---|---|---|---|
| on-state drain ripple, bit 2 | ff_cold | 16.5 mV | under 40 mV | meets |
| gate to drain, bit 2 on | ff_cold | 1.276 V | 1.32 V | meets |
| lowest plate, code 7 | ff_cold | -0.016 V | above -0.3 V | meets |
| lowest plate, code 0 | ff_cold | 0.489 V | above -0.3 V | meets |

## Plate settling

vcc (at tp and tn), vctl and the band pins (through 1 kohm) ramp together in 200 ps at code 5, so both plate states are present. The time is counted from the end of the ramp until the last plate stays within 30 mV of its final value.

| Corner | Settling (ps) | Target (ps) | |
|---|---|---|---|
| tt | 191 | 300 | meets |
| ss_cold | 278 | 300 | meets |
