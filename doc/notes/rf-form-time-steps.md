# The kit's RF form takes ten times the time steps

With every MOS on the tank in the kit's RF form (rfmode=1), a tuning point that took 3.6 s of CPU took over 90 s. The non-quasi-static charge adds fast internal states, and with gear at reltol=1e-4 ngspice cut its step to about 0.017 ps (35,000 points for 0.6 ns, against 600 without the RF form). Seven band switches alone did it.

We tried three ways out on one tuning point at tt:

| Options | Time points | CPU | Frequency |
|---|---|---|---|
| gear, reltol 1e-4, 0.2 ps | 34,921 | 94 s | 78.097 GHz |
| gear, reltol 1e-3, 0.1 ps | 6,037 | 18 s | 78.039 GHz |
| trap, reltol 1e-3, 0.2 ps | 3,026 | 10 s | 78.043 GHz |

Trapezoidal integration writes the last time point twice at some corners and then fails with "Timestep too small" at the stop time, so every deck now runs gear at reltol=1e-3, and the tuning and edges decks cap the step at 0.1 ps. The frequency sits about 60 MHz below the fine-step figure. A version with trap and xmu=0.4 was also tried, and it moved the frequency by 240 MHz and the swing by 20 %, so it was dropped.

Run: single tuning points from the tuning deck at tt and ff_cold, band 0 at 0.6 V (schematic).
