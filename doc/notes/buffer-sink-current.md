# Buffer sink current moved with vccbuf and the corner

The buffer's sinks mirrored a diode that a resistor fed from vccbuf. That current follows vccbuf minus a Vbe over a resistor that has its own corner, so the buffer drew 12.5 mA at ss_cold with vccbuf at 1.71 V and 20.0 mA at ff_cold with 1.89 V. The weaker end starves the followers at the corner where the tank already swings least.

The diode is now fed from iref. A copy of the tail's reference transistor and its 600 ohm draws 200 uA from vccbuf through a pmos diode, and a pmos mirror of 1:8.75 puts 1.75 mA into the diode, which the sinks copy four times over. The pmos diode was first drawn 4 um by 1 um, far too small for 200 uA, and the copy transistor saturated with its collector near 0.15 V. At 40 um by 0.5 um it sits about 0.3 V over threshold.

The buffer now draws 15.4 to 17.1 mA from vccbuf over the four corners with vccbuf at 1.71 and 1.89 V. These currents come from ngspice operating points of the buffer alone on the schematic, driven from 1.8 V at its inputs, with the tail's reference diode on iref. That deck was not kept.
