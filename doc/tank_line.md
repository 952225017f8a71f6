# Tank line

The tank inductor is a shorted slow-wave coplanar stripline (S-CPS). The VCO core sees it between ta and tb, and its short is the centre tap ct, which is tied to vcc. We don't draw it. It enters the simulations as a lumped RLGC ladder that the `tankline` package writes, and its sizing follows "Design of a 77-GHz LC-VCO With a Slow-Wave Coplanar Stripline-Based Inductor", Section III.A.

## Sizing

A shorted line shorter than a quarter wave looks like an inductor of Leq = Zc tan(beta l)/omega, with beta = omega sqrt(eps_eff)/c0. Its impedance including loss is Zc tanh(gamma l) with gamma = alpha + j beta, and its Q follows from that. The attenuation is alpha = alpha_DC + alpha_f sqrt(f/f0).

We take Zc = 76 ohm from the S-CPS of Section III.B of the same paper and an effective permittivity of 14, which reproduces the paper's 107 pH at 80 GHz for 98.4 um (Section III.C; a line module test checks it). The module then solves two things:

- the length for a differential Leq of 21.4 pH at 79.5 GHz, which comes out at 22.41 um (beta l = 0.14 rad there);
- one common factor on the paper's typical loss (0.2 and 0.4 dB/mm, f0 = 60 GHz) that gives Q = 20 at 77 GHz. The factor is 3.97, so alpha is 0.793 + 1.586 sqrt(f/60 GHz) dB/mm, or 2.59 dB/mm at 77 GHz.

The line is short because the rails that join it to the blocks add about 34 pH of their own (see Tank rails), and the tank's capacitance is large in the kit's RF form.

The paper's own line reaches a Q of 60. The gap down to 20 is our allowance for metal loss at 125 C.

Because tan(beta l) grows faster than beta l, Leq rises across the band, by 0.2 % for this short line. The tank capacitance budget takes Leq(f) into account, so a change of Zc, eps_eff or length must be followed by a new look at the band edges.

## Ladder

The ladder has 12 symmetric T sections. Each section puts half its series R and L in each strip (split again into two quarters on either side of the shunt), with C and G between the strips at the middle. Both strips end on ct. The loop values per section are listed below.

| Element | Per section |
|---|---|
| Series R (loop) | 0.0423 ohm |
| Series L (loop) | 1.772 pH |
| Shunt C | 0.307 fF |
| Shunt G (written as a resistor) | 136.4 kohm |

Note that a fixed R cannot follow the sqrt(f) loss, so R and G are fitted at 77 GHz and the ladder's Q is exact there only. Away from 77 GHz its Q scales nearly with frequency and drifts from the closed form (see the table). We split alpha evenly between R and G (R/L = G/C). This keeps Zc real, as the Zc tanh(gamma l) form assumes. With all of the loss in R the ladder's Q comes out near half the closed form's.

The ladder has no temperature coefficient, so it is the same at every corner.

To build it:

```
python3 -m tankline tank build/tank_line.sp
```

`--length-um` replaces the solved length and `--sections` the section count. A length, frequency or count that is zero, negative or not finite is refused, as is a line with beta l at or past pi/2 at the fit frequency. In each case the command exits non-zero and writes no file.

## Leq and Q

The figures below come from `python3 -m tankline table`, so they belong to the line module alone and not to a simulation of the core. The closed-form columns use the equations above with the sqrt(f) loss. The ladder columns are the input impedance of the written ladder from the module's ABCD cascade.

| Frequency (GHz) | Leq, closed form (pH) | Leq, ladder (pH) | Q, closed form | Q, ladder |
|---|---|---|---|---|
| 73.8 | 21.38 | 21.38 | 19.47 | 19.19 |
| 77 | 21.39 | 21.39 | 20.00 | 20.00 |
| 79.5 | 21.40 | 21.40 | 20.40 | 20.63 |
| 85.6 | 21.42 | 21.42 | 21.36 | 22.17 |

73.8 and 85.6 GHz are the bottom and top of the typical tuning range in the plan. At the top the ladder overstates Q by about 4 %, which is optimistic for start-up and amplitude in band 0.

## Tank rails

The blocks hang off a pair of rails that runs from the line's open end, in floorplan order: bank, pair, varactor, buffer. The pair sits between the bank and the varactor, at the middle of the tank's capacitance (doc/notes/pair-position-on-the-rails.md). RC extraction gives the rails no inductance, so the module writes them as `tank_bus`, one balanced through section of two T sections a tap, from the rails' width and gap and the length before each tap. Their Zc follows from conformal mapping, Zc = (120 pi / sqrt(eps_eff)) K(k)/K(k') with k = S/(S + 2W), and they take the line's eps_eff and loss per mm, with all of the loss in the series R because plain metal rails have no dielectric loss to speak of.

| Tap | Rail before it (um) | L, loop (pH) | C (fF) | R, loop (ohm) |
|---|---|---|---|---|
| bank | 15 | 8.91 | 3.94 | 0.425 |
| pair | 18.6 | 11.04 | 4.88 | 0.527 |
| varactor | 11.6 | 6.89 | 3.04 | 0.329 |
| buffer | 12 | 7.12 | 3.15 | 0.340 |

The rails are 6 um strips 2 um apart (Zc 47.6 ohm at eps_eff 14). The lengths come from the extents planned for each block along the rails (bank 30 um, pair 7.1 um, varactor 16 um, each tap at its block's middle). The drawn blocks came out at 28.2, 7.1 and 13.4 um, inside those, so the rails as modelled are a little long. The rails themselves are not drawn yet. The subcircuit keeps its ports in one order (line, pair, bank, varactor, buffer) whatever the floorplan order, so vco_top wires it by name.

```
python3 -m tankline bus build/tank_bus.sp
```

## Buffer matching lines

The same module writes the output buffer's matching sections as single-ended lines, with the series elements in the signal conductor and C and G to gnd. A line can be a series two-port (`.subckt NAME a b gnd`), a shorted shunt stub or an open one (`.subckt NAME a gnd`). The table of stubs is `BUFFER_STUBS` in `tankline/design.py`, and it holds starting values for now.

| Subcircuit | Form | Zc (ohm) | eps_eff | Length (um) | Sections | beta l at 77 GHz (rad) |
|---|---|---|---|---|---|---|
| buffer_series_line | series | 50 | 4 | 120 | 8 | 0.39 |
| buffer_shunt_stub | shorted | 50 | 4 | 150 | 8 | 0.48 |

Both use the paper's typical loss (0.2 and 0.4 dB/mm at f0 = 60 GHz), fitted at 77 GHz in the same way as the tank. The shunt stub then looks like 54.3 pH with a Q of 37 at 77 GHz. A shorted stub at or past a quarter wave is refused, because it no longer acts as an inductor.

```
python3 -m tankline stubs build/buffer_stubs.sp
```

## Checks

The sign-off bench `benches/line.py` includes `build/tank_line.sp`, drives ta against tb with a 1 A AC source (ct to ground) and runs ngspice at 77 GHz. It prints `z_error_pct`, the distance of the simulated impedance from Zc tanh(gamma l) in percent, and `q_77ghz`, which is Im Z / Re Z of the simulated ladder. The specification's rows ladder_match and line_q hold them to at most 2 % and to 19.6 to 20.4. A missing ladder, a failed ngspice run or an unreadable result ends the bench with a non-zero exit.

| Figure | Value | Source |
|---|---|---|
| z_error_pct | 0.0094 | ngspice on the ladder, tt header, sign-off run of 2026-12-22 |
| q_77ghz | 20.003 | ngspice on the ladder, tt header, sign-off run of 2026-12-22 |

The bench can be run by hand with `SIGNOFF_DIR=/tmp/line_run python3 benches/line.py`.

The unit tests in `tests/test_tankline.py` check the closed form against the worked examples of Section III.A of the paper, the ladder against the closed form (and a one-section ladder of a longer line that must miss), the tank's Leq and Q targets, the refusal of bad input, the written SPICE read back by a separate nodal solver, and the reading of ngspice output from the cases in `tests/cases/tankline/`.
