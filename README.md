# baobab-tank

baobab-tank is a 77 GHz LC voltage-controlled oscillator hard macro for the LO path of an automotive radar transceiver on IHP SG13G2. Its main figure is coverage: every frequency from 77 to 82 GHz must be reachable by some band code with the tune voltage between 0.2 and 1.0 V, at every corner from -40 to 125 C, with VCC at 1.8 V and the control rail at 1.2 V, each within 5 %.

The tank inductor is a shorted slow-wave coplanar stripline instead of a kit spiral. It is sized from Leq = Zc tan(beta l)/omega, and its Q comes from Zc tanh(gamma l) with alpha = alpha_DC + alpha_f sqrt(f/f0), following "Design of a 77-GHz LC-VCO With a Slow-Wave Coplanar Stripline-Based Inductor", Section III.A. The line is not drawn. It enters every simulation as a lumped RLGC ladder with a Q of 20 at 77 GHz, written by the `tankline` package (see doc/tank_line.md), and so do the tank rails that join it to the drawn blocks.

Every MOS device that carries the tank's signal (the varactors, the band switches and their clamps) is simulated in the kit's RF form (`rfmode=1`) and drawn as the kit's RF cell. The pair, the bank, the varactor and the tail DAC are drawn from the kit's PCells, and sign-off simulates the core from their extracted netlists. The buffer, the line and the rails stay schematic. The real-number model and the band search logic are not built yet. What is still open is listed in `signoff/pending`, which CI prints, and this revision misses coverage at ss_hot and ff_cold and output power at ss_hot (see Results).

## Block diagram

```
                      vcc
                       |
   tank_line (S-CPS, 22 pH, shorted at vcc)
        |        |
   tank_bus: line end -- bank -- pair -- varactor -- buffer   (rails, 6 um strips 2 um apart)
                 |        |        |           |
           band_bank  vco_pair  varactor_pair  vco_buffer (vccbuf, AC-coupled bases)
           (band2..0)    |      (vtune, vbias)  |
                         |           ^          +-- stubs -- outp, outn (50 ohm)
                      tail_dac ------+
                   (tail1..0, iref; vbias = part of iref into a kit resistor)
```

| Block | File | Contents | Drawn |
|---|---|---|---|
| vco_pair | circuits/vco_pair.sp | npn13G2 cross-coupled pair, Nx=3 a side | yes |
| varactor_pair | circuits/varactor_pair.sp | 12 cells a side of sg13_lv_pmos in inversion (three 1 um fingers, RF form), coupling cap_cmim, 2 kohm gate resistors to vbias, npn13G2 gate clamps, vbias filter | yes |
| band_bank | circuits/band_bank.sp | 3-bit bank of cap_cmim units (1, 2 and 4) switched by sg13_lv_nmos in the RF form, follower-held plate bias, bit drivers on vctl | yes |
| tail_dac | circuits/tail_dac.sp | 2-bit npn13G2 mirror DAC from iref, and the vbias reference (a 50 uA part of iref mirrored by sg13_lv_pmos into 1.8 kohm of rppd) | yes |
| vco_buffer | circuits/vco_buffer.sp | differential emitter follower on vccbuf, bases AC-coupled and biased from vccbuf, series line and shorted stub into 50 ohm | no |
| tank_line, tank_bus, buffer_series_line, buffer_shunt_stub | build/ (generated) | RLGC ladders written by `python3 -m tankline` | no, modelled |
| vco_top | circuits/vco_top.sp | the macro, included by the benches | |

The layout of each drawn block comes from `layout/core.py` and the block's module in `layout/`, built into `build/gds/` by `make`.

![The four drawn blocks](doc/layout_core.png)

## Varactor: a departure from the specification's device words

The specification names an accumulation-mode sg13_lv varactor. No kit device is both at 77 GHz in the kit's RF form. The first cut's accumulation-mode sg13_lv_pmos tunes the wrong way there with Q near 3 (ratio 1.18 at tt against 2.26 in the quasi-static form). The kit's accumulation-mode sg13_hv_svaricap tunes well in AC (weaker half of the tune range 7.6 to 9.1 fF for Nx=4, Q near 6), but its model's well diode has a junction potential of 0.1 V, and its transient stops at the first time point above about 85 C, so it can't be simulated at ss_hot. The varactor is therefore sg13_lv_pmos in inversion: 12 cells a side of three 1 um fingers, with source, drain and n-well on vtune and the gate near ground. Frequency falls as vtune rises. These figures come from `python3 blocks/varactor_run.py` (schematic, doc/blocks/varactor.md), which keeps the chosen device, its quasi-static form, the svaricap and the first cut as rows.

## Ports

| Port | Direction | Description |
|---|---|---|
| vcc | supply | core supply and tank centre tap, 1.8 V |
| vccbuf | supply | buffer supply, 1.8 V, any level in range whatever vcc is |
| vctl | supply | control rail for the band and tail switch drivers, 1.2 V; no frequency-setting bias is taken from it |
| gnd | supply | ground |
| vtune | input | tune voltage, 0.2 to 1.0 V; frequency falls as vtune rises |
| band2, band1, band0 | input | band code on vctl levels; code 0 is the highest band |
| tail1, tail0 | input | tail current code on vctl levels; code 2 is the operating point |
| iref | input | 200 uA reference current into the macro |
| outp, outn | output | buffered outputs, each into 50 ohm |

## Results

RESULTS_TABLE

## Set-up and use

The machine needs python3, ngspice, KLayout, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command that this project is judged by. On a fresh machine these two commands do all the set-up (the first installs numpy and pytest through pip where they are missing):

```
make bands    # builds the ladders and the layouts, and prints the band table at tt
make test     # pytest, then signoff run, whole, on each configuration in signoff/
```

`.ci/run` installs make and patch through apt, then runs `make test`. The last line of each `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, which is where this revision stands.

While working on one bench, `signoff sim signoff/baobab_tank.toml tuning --corner tt` runs it at one corner (add `--schematic` to skip the layouts).

## Benches

BENCH_TABLE

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block |
| layout/ | the KLayout script of the drawn blocks, one module a block |
| benches/ | ngspice decks and their post scripts |
| tankline/ | the line module (closed form, ladders, SPICE writer) |
| blocks/ | block runs, recorded in doc/blocks/ |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | pytest tests, their cases, and the planted faults |
| doc/ | design review, tank line, block runs, and notes on each design failure |
