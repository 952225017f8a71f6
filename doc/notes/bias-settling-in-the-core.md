# Bias nodes settle slower in the core than in the block runs

The buffer block run loads iref with a copy of the tail DAC's emitters, each leg's base tied straight to iref and every collector on vcc. In that run the buffer's current settles within 0.3 ns of the ramp at every corner but ss_cold. In the core it does not. We ran the startup bench at tt and ss_cold in band 7 on the extracted core with the buffer's supply current, iref, vbias and the tail node also written out (a local copy of benches/startup.sp, `signoff sim ... startup --at band=7`):

| Time after the ramp | Buffer current, tt | iref, tt | vbias, tt | Buffer current, ss_cold | iref, ss_cold |
|---|---|---|---|---|---|
| 0.1 ns | 4.11 mA | 0.797 V | 547 mV | 3.55 mA | 0.789 V |
| 0.3 ns | 4.62 mA | 0.897 V | 517 mV | 2.58 mA | 0.936 V |
| 0.5 ns | 7.17 mA | 0.925 V | 485 mV | 5.63 mA | 0.989 V |
| 0.8 ns | 7.88 mA | 0.920 V | 426 mV | 7.65 mA | 0.998 V |
| 2.8 ns | 8.01 mA | 0.918 V | 322 mV | 7.66 mA | 0.996 V |

So the buffer reaches only 58 % of its current 0.3 ns after the ramp at tt and 34 % at ss_cold, and it is within 2 % of its settled value only 0.8 ns after the ramp. The amplitude still settles in time (startup read 0.689 ns at tt and 0.815 ns at ss_cold in these runs), because the tank starts from its noise and the buffer comes on while it grows.

Two things make iref slow. First, about 250 fF of emitter and pass-device capacitance hangs on the node, and 200 uA alone charges it to 0.92 V in about a nanosecond. The node's own time constant after that is the reference's 600 ohm of degeneration plus 1/gm, about 0.18 ns. Second, in the full DAC the bit legs' base lines charge through their pmos pass devices, which the block run's copy leaves out. In a deck of the tail DAC and the buffer alone, with the legs' collectors fed from vcc through 100 ohm, the tail current took 0.63 to 0.74 ns to come within 5 % at tt and ss_cold, so it follows iref just as slowly.

vbias was worse. The ramp lifted each varactor gate through its 48 by 12 um coupling cap, the gate clamps and resistors dumped that charge into vbias, and the gates then returned through their 2 kohm and the DAC's 1.8 kohm with a time constant of about 3 ns, so vbias still sat at 0.32 V at tt 3 ns after the ramp, against 93 mV settled. The varactor's start-up sinks now pull the gates and vbias down within about 1 ns of the ramp, and the last 40 to 80 mV return through the 6 kohm gate resistors (doc/notes/varactor-gates-after-the-ramp.md).

## What was tried

A cap_cmim from vcc to iref delivers the node's charge during the ramp. In the deck of the tail DAC and the buffer, a 6 um cap left ss_cold 20 mV short and overshot ss_hot by 22 mV 0.1 ns after the ramp, and the overshoot decays just as slowly, so the buffer took 302 to 544 ps over the four corners. The node's final voltage moves by about 0.25 V over the corners while the kick follows vcc, so no single size fits. Cutting the reference's and the legs' degeneration to a third (about 200 ohm) took the node's shortfall at 0.1 ns from 54 to 18 mV at tt, but the tail and the buffer still took 0.65 to 0.75 ns, and the tail fell from 6.43 to 4.62 mA at code 3 and vbias rose from 93 to 127 mV, so neither change was kept.

The fix belongs with the tail DAC's next revision, which must also give vbase for the base-coupled pair: the bit legs' base lines must not load iref through their pass devices during the ramp, and the reference node needs a charging path that stops at its own final voltage.
