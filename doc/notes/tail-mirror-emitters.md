# Tail mirror: too many emitters on iref, and a pass device that would not pass

A plain mirror of 2.4, 3.0, 3.6 and 4.2 mA from 200 uA needs 21 leg emitters beside the reference, 22 on the iref node against the 16 that start-up allows. The legs now run 300 uA an emitter, 1.5 times the reference's density, and each emitter has an rppd that drops 120 mV less Vt ln(1.5). That leaves 15 emitters on the node.

The legs are switched in the base line, which sits near 1 V. An sg13_lv_nmos pass device driven from vctl (1.14 V at the slow corners) would have almost no gate drive there, so the switch is an sg13_lv_pmos with its gate pulled to ground, and an nmos clamps the idle leg's base. At ss_hot the first 1 um pass device dropped 19 mV in the base line and the most significant leg came out 20 % low; it is now 3 um wide. The DAC gives 2.42, 3.01, 3.59 and 4.17 mA at tt and 2.32 to 3.85 mA at ss_hot (operating point with the tail output held at 0.85 V).

The currents come from ngspice operating points of the schematic of tail_dac with its output held at 0.85 V. Those decks were not kept. The stress bench shows the resulting core power at the largest code.
