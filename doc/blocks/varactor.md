# varactor_pair block run

The figures below come from the schematic (circuits/varactor_pair.sp with its estimated wire loads) and are written by `python3 blocks/varactor_run.py`.
Each side is driven at 77 GHz against the other, with tp and tn at the corner's vdd, and C = Im(Y)/omega is the capacitance of one side to the differential virtual ground, through its coupling cap.

## Tuning

Each half of the tune range must move at least 3.7 fF a side (1.2 band steps) at every corner. The budget at tt is about 8 fF at vtune 1.0 V and 15 fF more at 0.2 V, judged within 20 %.

| Corner | C(0.2) (fF) | C(0.6) (fF) | C(1.0) (fF) | C(0.2) - C(0.6) | C(0.6) - C(1.0) | Weaker side | Q at 0.2 / 0.6 / 1.0 V |
|---|---|---|---|---|---|---|---|
| tt | 48.16 | 27.39 | 22.03 | 20.77 | 5.37 | meets | 75 / 37 / 28 |
| ss_hot | 48.11 | 28.65 | 22.45 | 19.46 | 6.20 | meets | 76 / 41 / 31 |
| ss_cold | 42.81 | 25.13 | 21.33 | 17.68 | 3.79 | meets | 66 / 35 / 28 |
| ff_cold | 48.66 | 26.88 | 21.86 | 21.78 | 5.02 | meets | 77 / 34 / 26 |

| Budget at tt | Value (fF) | Budget (fF) | |
|---|---|---|---|
| C(1.0) | 22.03 | 8 | **miss** |
| C(0.2) - C(1.0) | 26.13 | 15 | **miss** |

## C-V

C per side in fF against vtune. Frequency rises with vtune, so C must fall across 0.2 to 1.0 V.

| vtune (V) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 0.0 | 55.52 | 55.07 | 54.56 | 55.65 |
| 0.1 | 52.48 | 52.09 | 49.72 | 52.88 |
| 0.2 | 48.16 | 48.11 | 42.81 | 48.66 |
| 0.3 | 42.22 | 42.96 | 35.27 | 42.42 |
| 0.4 | 35.64 | 37.21 | 30.11 | 35.14 |
| 0.5 | 30.58 | 32.21 | 27.08 | 29.93 |
| 0.6 | 27.39 | 28.65 | 25.13 | 26.88 |
| 0.7 | 25.33 | 26.25 | 23.75 | 24.95 |
| 0.8 | 23.89 | 24.58 | 22.73 | 23.61 |
| 0.9 | 22.83 | 23.36 | 21.94 | 22.62 |
| 1.0 | 22.03 | 22.45 | 21.33 | 21.86 |
| 1.1 | 21.41 | 21.78 | 20.87 | 21.28 |
| 1.2 | 20.95 | 21.54 | 20.50 | 20.85 |

## Gate bias and oxide

The oxide figure is the largest gate to well voltage over vtune 0.2 to 1.0 V with the gate swinging as the tank does at 0.29 V peak a side (the gate swing is the tank swing times the AC gain from tp to the gate). Its budget is 1.25 V, inside the 1.32 V limit of the specification. At vtune 1.0 V the gate must stay 0.1 V above the inversion threshold at the bottom of its swing.

| Corner | Gate bias (V) | Gate swing (V) | Oxide (V) | | Lowest gate to well (V) | Floor (V) | |
|---|---|---|---|---|---|---|---|
| tt | 1.148 | 0.245 | 1.139 | meets | -0.096 | -0.248 | meets |
| ss_hot | 1.092 | 0.248 | 1.092 | meets | -0.156 | -0.236 | meets |
| ss_cold | 1.091 | 0.250 | 1.101 | meets | -0.159 | -0.325 | meets |
| ff_cold | 1.205 | 0.240 | 1.183 | meets | -0.036 | -0.229 | meets |

## Gate settling

vcc (at tp and tn) and vctl ramp together in 200 ps with vtune held at 0.2 V through 1 kohm. The time is counted from the end of the ramp until the gate stays within 30 mV of its operating point at vtune 0.2 V. The peak is the largest gate to well voltage during the ramp, when the coupling caps lift the gates.

| Corner | Settling (ps) | Target (ps) | | Peak gate to well (V) | Limit (V) | |
|---|---|---|---|---|---|---|
| tt | 1530 | 300 | **miss** | 1.069 | 1.32 | meets |
| ss_cold | 1968 | 300 | **miss** | 1.058 | 1.32 | meets |

## Variants

The same pair with one change and every size kept, to show why the fingers are not at minimum length and how far the figures above depend on the kit's default (quasi-static) MOS model.

| Variant | Corner | C(0.2) (fF) | C(0.6) (fF) | C(1.0) (fF) | C(0.2) - C(0.6) | C(0.6) - C(1.0) | Q at 0.6 V | Weaker side |
|---|---|---|---|---|---|---|---|---|
| fingers at 0.13 um | tt | 9.88 | 8.26 | 8.20 | 1.62 | 0.06 | 8.7 | **miss** |
| fingers at 0.13 um | ss_cold | 9.37 | 7.98 | 8.12 | 1.39 | -0.13 | 9.0 | **miss** |
| kit RF model (rfmode=1) | tt | 8.72 | 9.39 | 10.08 | -0.66 | -0.69 | 4.0 | **miss** |
| kit RF model (rfmode=1) | ss_cold | 8.74 | 9.41 | 10.09 | -0.67 | -0.68 | 4.1 | **miss** |
