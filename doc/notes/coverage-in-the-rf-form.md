# Coverage at ss_hot and ff_cold in the RF form

With every tank device in the kit's RF form the tank misses coverage at both ends of the corner range. The best of the attempts below (attempt 3, the design as it stands) gives, on the schematic with `signoff sim ... tuning --samples 0`:

| Corner | Band 7 at 1.0 V | Band 0 at 0.2 V | Coverage margin |
|---|---|---|---|
| tt | 74.65 GHz | 84.21 GHz | +2214 MHz |
| ss_cold | 73.03 GHz | 82.92 GHz | +920 MHz |
| ss_hot | 70.26 GHz | 79.23 GHz | -2775 MHz |
| ff_cold | 77.63 GHz | 86.92 GHz | -625 MHz |

The range at tt spans 9.6 GHz, and the corners spread it by -5.9 % (ss_hot) to +3.1 % (ff_cold), so it would need about 13.2 GHz. Two things hold the span down. The fixed capacitance a side is large: the pair alone is about 72 fF at code 2 (small signal, tt), the buffer input 11 fF and the rails about 10 fF, against 55.6 to 94 fF of bank and 53 to 70 fF of varactor. And the RF-form varactor's ratio through its coupling cap is only 1.32, against 1.47 in the quasi-static form.

Attempts, each a full tuning run at four corners on the schematic:

1. Varactor of 16 cells, line 38 pH at the line's end with 32 um of rail, pair at the line's end. tt ran from 67.0 to 77.5 GHz, so the whole range sat 9 GHz low, and three points at ss_hot did not start.
2. The same with the line cut to 20 pH and the rails drawn to the blocks' real lengths (56 um). The pair no longer started at ss_hot in any band (doc/notes/pair-position-on-the-rails.md).
3. The pair moved between the bank and the varactor, 12 varactor cells, line 22 pH. The table above.

A fourth trial with a bank unit 1.6 times larger and a 16 pH line (edges bench only) moved the whole range up by 8 % but kept the same span, because the bank's on-to-off ratio and the fixed capacitance set it, not the unit size.

What is left to try: a smaller pair or less tail current at code 2 (less diffusion capacitance, at the cost of start-up at ss_hot), a vbias that rises with temperature to pull the ss_hot range up, and a varactor with less fixed capacitance per cell. coverage, coverage_supplies and coverage_mismatch stay on the pending list with these figures.
