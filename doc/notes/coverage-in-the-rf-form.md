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

A fifth attempt tried to centre the extracted range on the band by shortening the line, since the extracted layouts put the whole range about 9 GHz low. Each case is an edges run (`signoff sim signoff/baobab_tank.toml edges`) on the extracted core at one corner and nominal supplies, or a start-up run at ss_hot in band 7. The 13.6 pH cases also carry the buffer's new sink bias (doc/notes/buffer-sink-current.md).

| Line | Pair, tail | tt range (edges, extracted) | Start-up at ss_hot, band 7 |
|---|---|---|---|
| 22 pH (kept) | Nx=3, code 2 at 5.6 mA | 67.7 to 73.4 GHz (tuning run) | starts; 1.413 ns is the worst band and corner of the signoff run |
| 15 pH | Nx=3, 5.6 mA | 74.93 to 81.24 GHz | not run |
| 13.5 pH | Nx=3, 5.6 mA | 76.78 to 83.23 GHz (margin +224 MHz) | not run |
| 13.6 pH | Nx=3, 5.6 mA | not run | does not start (1.1 mV after 3 ns) |
| 13.6 pH | Nx=4, 5.6 mA | 75.41 to 81.53 GHz | 1.739 ns, 166 mV settled |
| 13.6 pH | Nx=4, legs 10 % wider | 75.42 to 81.47 GHz | 1.541 ns, 181 mV settled |

The shorter line does centre the typical range, but at 75 GHz the tank's loss at ss_hot (about 21 mS a side, half of it the line's Q of 20) meets the pair's negative conductance (about 22 mS a side in the tank block run), so band 7 no longer starts. A larger pair or more tail current brings start-up back near 1.5 ns, but the added capacitance moves the range down again by about 2 %, and the settled swing of 0.17 to 0.18 V would cut output power further. The line stays at 22 pH, so every band starts at every corner, and the coverage rows stay on the pending list.

What is left to try: a smaller pair or less tail current at code 2 (less diffusion capacitance, at the cost of start-up at ss_hot), a vbias that rises with temperature to pull the ss_hot range up, and a varactor with less fixed capacitance per cell. coverage, coverage_supplies and coverage_mismatch stay on the pending list with these figures.
