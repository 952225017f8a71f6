# Buffer sink current moved with vccbuf and the corner

The buffer's sinks mirrored a diode that a resistor fed from vccbuf. That current follows vccbuf minus a Vbe over a resistor that has its own corner, so the buffer drew 12.5 mA at ss_cold with vccbuf at 1.71 V and 20.0 mA at ff_cold with 1.89 V. The weaker end starves the followers at the corner where the tank already swings least.

The diode is now fed from iref. A copy of the tail's reference transistor, with the same 600 ohm, draws 200 uA from vccbuf through a pmos diode of 40 um by 0.5 um, and a pmos mirror of 350 um by 0.5 um puts 1.75 mA into the diode, which the sinks copy four times over. The buffer now draws 15.4 to 17.1 mA from vccbuf over the four corners with vccbuf at 1.71 and 1.89 V.

## Failures on the way

The first pmos diode was 4 um by 1 um, far too small for 200 uA, and the copy transistor saturated with its collector near 0.15 V.

The mirror as it stands holds its current, but its gate charge takes over 4 ns to build up from 200 uA after the supply ramp (0.4 mA at 1 ns and 13 mA at 4 ns at tt, for the buffer alone). The stress bench averages power from 0.9 to 1.2 ns, so the clean-clone CI run of this circuit read power_total as 12.96 mW at tt, with the buffer still nearly off. The row passes, but on a buffer that is not biased yet, and the startup bench also runs before the buffer comes on. This is on the pending list.

A faster version was tried: three copy transistors with a third of the resistor draw 600 uA, through pmos devices of 0.25 um length (60 um diode, 175 um mirror). The buffer then reaches 95 % of its current within 1 ns of the ramp at tt, draws 15.7 to 17.9 mA over the corners and vccbuf, and power_total read 38.5 mW at tt (`signoff sim` of the stress bench). But with the buffer coming on during start-up, the startup row read 1.501 ns at ss_hot in band 7, against 1.5 ns, in a CI run of that circuit, so it was not kept.

The currents come from ngspice operating points and 6 ns ramp transients of the buffer alone on the schematic, driven from vcc at its inputs, with the tail's reference diode on iref. Those decks were not kept.

## Bias within the ramp

The mirror is now small enough to follow iref. A two-emitter copy with half the resistor draws 400 uA through a 0.25 um pmos diode, a 26 um mirror puts 0.9 mA into the sinks' diode, and 60 fF from the pmos gate to ground keeps the gate from riding up with vccbuf during the ramp. The followers are Nx=2 at 3.6 mA a side, because a follower's input capacitance at 77 GHz is about its Cbc plus tau_f over its emitter load, whatever its size. The buffer alone now reads 7.87 fF a side at tt, draws 7.3 to 8.9 mA a side over the corners and vccbuf, and settles within 0.3 ns of the ramp at every corner but ss_cold, where the iref node itself is still about 20 mV short after the ramp and the current takes 351 ps (`python3 blocks/buffer_run.py`, schematic, doc/blocks/buffer.md). With the buffer on during start-up, band 7 at ss_hot settled at 1.098 ns on the extracted core (`signoff sim signoff/baobab_tank.toml startup --corner ss_hot --at band=7`).
