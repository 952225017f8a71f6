# The antenna diode did not clamp the varactor gates

The supply ramp lifts each varactor gate through its coupling cap by up to 1.6 V, and the gate resistor alone takes nanoseconds to bring it back. The first clamp was the kit's dpantenna from the gate to vbias. Its model is made for reverse bias and carries about 290 kohm of series resistance at 0.78 um square, so the gates still reached 1.6 V and the oxide through the ramp read 1.39 to 1.45 V on the drawn block, against the 1.32 V limit. Its current also lifted vbias to about 0.4 V.

The clamp is now a diode-connected npn13G2 from each gate to ground, which holds the gate to one Vbe and stays off at full swing, and the gate resistors dropped from 10 kohm (rhigh) to 2 kohm (rppd), so the gates return to vbias within about 2 ns.

Run: `signoff run signoff/varactor_pair.toml` (varactor_oxide, extracted) and the varactor admittance at tt (schematic).
