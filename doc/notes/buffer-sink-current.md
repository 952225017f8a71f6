# Buffer sink current moved with vccbuf and the corner

The buffer's sinks mirrored a diode that a resistor fed from vccbuf. That current follows vccbuf minus a Vbe over a resistor that has its own corner, so the buffer drew 12.5 mA at ss_cold with vccbuf at 1.71 V and 20.0 mA at ff_cold with 1.89 V. The weaker end starves the followers at the corner where the tank already swings least.

The diode is now fed from iref. Three copies of the tail's reference transistor, with a third of its 600 ohm, draw 600 uA from vccbuf through a pmos diode, and a pmos mirror of about 1:2.9 puts 1.75 mA into the diode, which the sinks copy four times over. The buffer now draws 15.7 to 17.9 mA from vccbuf over the four corners with vccbuf at 1.71 and 1.89 V.

## Two failures on the way

The first pmos diode was 4 um by 1 um, far too small for 200 uA, and the copy transistor saturated with its collector near 0.15 V.

The second try drew 200 uA through a diode of 40 um by 0.5 um into a mirror of 350 um by 0.5 um. It held its current, but the mirror's gate charge took over 4 ns to build up from 200 uA after the supply ramp, and the stress bench averages power from 0.9 to 1.2 ns. The clean-clone CI run on that circuit read power_total as 12.96 mW at tt, because the buffer was still nearly off. The row passed, but on a buffer that was not biased yet. With 600 uA and 0.25 um length the buffer reaches 95 % of its current within 1 ns of the ramp at tt and 97 % at ss_cold.

The currents come from ngspice operating points and 6 ns ramp transients of the buffer alone on the schematic, driven from vcc at its inputs, with the tail's reference diode on iref. Those decks were not kept.
