# The pair must sit at the middle of the tank's capacitance

With the rails drawn to the blocks' real extents (about 57 um from the line's end to the buffer) and the pair at the line's end, the oscillator did not start at ss_hot in any band, and at tt band 7 grew to only 25 mV. The bank and the varactor hang 20 to 45 um of rail away from the pair, so the pair sees the line in parallel with a rail-and-capacitor branch, not one parallel tank, and its loop gain at the resonance falls below one.

With the pair between the bank and the varactor, the same tank starts everywhere: at tt band 7 swings 0.8 V differential and at ss_hot 0.35 V. The floorplan is now line, bank, pair, varactor and buffer, and the line module writes the rails in that order. The rails keep their port order, so vco_top did not change.

Run: single tuning points at tt and ss_hot with the tank_bus sections in both orders (schematic).
