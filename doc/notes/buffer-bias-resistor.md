# Buffer drew 28 mA instead of 16 mA

The sink bias resistor of the output buffer was sized from the sheet resistance alone, as 260 ohm per square times l/w. The rppd model adds 35 ohm um of head resistance at each end and its effective width is 6 nm wider, so 2 x 1.78 um gave 266 ohm where 480 ohm was meant. The diode then ran 3.2 mA and the sinks 13 mA each.

The resistor is now 2 x 3.42 um, checked against the operating point (16.7 mA for the whole buffer at tt). Every rppd in the design is sized from R = 260 l / (w + 6 nm) + 70 ohm um / w.

The currents come from an ngspice operating point of the schematic of vco_top at tt. That deck was not kept. The stress bench reports the total and the core power, and the buffer is their difference.
