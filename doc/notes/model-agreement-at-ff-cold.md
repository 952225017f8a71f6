# Model agreement at ff_cold

The model (model/vco_model.sv) must give the core's frequency at 0.6 V tune within 1.5 % in every band at every corner. It holds at tt, ss_hot and ss_cold, and misses at ff_cold by about 0.2 points, with band 0 worst. Every figure below comes from `signoff sim signoff/baobab_tank.toml model --corner CORNER --samples 0`, with the four drawn blocks extracted and the buffer, line and rails as schematic, run on 2026-12-23.

## Attempts

| Attempt | Pair and varactor in the model | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| 1 | AC admittance at the operating point | about -7 % (band 0 66.85 GHz against 71.84) | not run | not run | not run |
| 2 | large-signal admittance from a 70 GHz sine at nine swings, as ratios to the AC tables | 0.798 % | 0.545 % | 0.770 % | 1.782 % |
| 3 | as 2, with the pair's large-signal admittance tabulated at 62, 70 and 78 GHz | 0.765 % | 0.142 % | 0.769 % | 1.733 % |

Attempt 1 failed because the cross-coupled pair's small-signal capacitance at its balanced point (41 fF differential at tt) is far above its average over a cycle of the 0.5 V swing (about 25 fF). The swing runs fixed that. The passive part of the model was checked against an AC run of the whole passive tank seen from the pair's tap, with the bank at codes 0 and 7, and agrees within 0.01 % of the admittance from 65 to 75 GHz. The bank's large-signal capacitance moves by under 0.2 % up to 1 V of swing.

## What is left

The error is not a constant offset. In every corner the core's bands span about 25 % more than the model's (at ff_cold 2.67 GHz from band 0 to band 7, against 2.02 GHz), so the error grows towards band 0. The model's swing is also about 8 % above the core's (0.697 V against 0.649 V in band 0 at ff_cold). Both point at the pair in the running oscillator, whose collectors carry a common-mode swing at twice the frequency and harmonics that the sine-driven block run does not give it. A block run of the pair inside its own tank at each band would close that gap, but it would no longer be a block run. The row stays on the pending list with its best figure, 1.733 % at ff_cold.
