# Output buffer

The buffer is a pair of emitter followers (Nx=2) on the tank nodes, AC-coupled at the bases, with npn sinks of four emitters each. Each emitter drives its 50 ohm output through a 200 fF DC block, a 150 um series line and a 300 um shorted stub at the pad (both 50 ohm lines from the line module). The sinks mirror a diode that takes 0.9 mA from a short pmos mirror, and the mirror copies 400 uA that a two-emitter copy of the tail's reference diode draws from iref.

Figures are from the schematic (`python3 blocks/buffer_run.py`, decks and logs under build/scratch/buffer/). iref is loaded as in the core, with the tail's reference diode, its legs at code 3 and the varactor reference.

## Tank load and gain

tp and tn sit at vcc and are driven 0.5 V a side in antiphase at 77 GHz, with 50 ohm on each output. C and G are the admittance of the larger side. Gain is the weaker output's amplitude over one side's amplitude. The last two columns give the differential tank amplitude that -12 dBm at the output needs, and the power at the 0.2 V that the tank swings in band 7 at ss_hot.

| Corner | C (fF) | G (mS) | Gain | Swing for -12 dBm (V) | Power at 0.2 V (dBm) |
|---|---|---|---|---|---|
| tt | 7.87 | 0.65 | 0.562 | 0.283 | -15.01 |
| ss_hot | 9.50 | 1.07 | 0.503 | 0.316 | -15.97 |
| ss_cold | 8.03 | 0.63 | 0.537 | 0.296 | -15.39 |
| ff_cold | 6.56 | 0.49 | 0.611 | 0.260 | -14.28 |

The input capacitance at tt is 7.87 fF a side against at most 8 fF (meets). The lowest gain is 0.503 at ss_hot.

A follower's input capacitance at 77 GHz is about its Cbc plus tau_f over its emitter load, whatever its size, so a lower emitter load for more gain costs capacitance on the tank. In a sweep of the two line lengths at tt, Nx=4 at 7 mA reached a gain of 0.78 only with 17 fF a side, and Nx=2 gave no more than 0.58 within 8 fF. At the swing of band 7 at ss_hot the output therefore stays below -12 dBm, and the output_power row needs more swing from the tank.

## Supply current

vcc, vccbuf and iref ramp from zero in 200 ps, and the buffer's current from vccbuf is followed for 6 ns. Settling is the time after the ramp at which the current last leaves 5 % of its value at the end of the run. The last 2 to 4 % arrive over nanoseconds, which we take to be the devices warming up.

| Corner | vccbuf (V) | Settled (mA) | Settling (ps) | | 0.3 ns after | 1 ns after | iref short 0.1 ns after (mV) |
|---|---|---|---|---|---|---|---|
| tt | 1.8 | 8.24 | 19 | meets | 97.1 % | 97.6 % | -0.1 |
| tt | 1.71 | 8.09 | 184 | meets | 96.3 % | 97.9 % | 0.5 |
| tt | 1.89 | 8.38 | 84 | meets | 97.8 % | 97.2 % | -0.7 |
| ss_hot | 1.71 | 7.28 | 22 | meets | 97.8 % | 98.6 % | 1.0 |
| ss_hot | 1.89 | 7.49 | 169 | meets | 100.8 % | 98.4 % | -0.6 |
| ss_cold | 1.71 | 7.70 | 351 | **miss** | 92.4 % | 99.0 % | 22.5 |
| ss_cold | 1.89 | 7.98 | 306 | **miss** | 94.7 % | 98.6 % | 20.3 |
| ff_cold | 1.71 | 8.56 | 26 | meets | 95.8 % | 97.3 % | -1.9 |
| ff_cold | 1.89 | 8.93 | 107 | meets | 95.9 % | 95.9 % | -2.6 |

The settled current runs from 7.28 mA (ss_hot, 1.71 V) to 8.93 mA (ff_cold, 1.89 V). The slowest settling is 351 ps (ss_cold, 1.71 V) against 300 ps. At ss_cold the iref node is still short of its final voltage after the ramp (last column), and the copy that biases the sinks follows it.
