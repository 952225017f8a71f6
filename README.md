# baobab-tank

baobab-tank is a 77 GHz LC voltage-controlled oscillator hard macro for the LO path of an automotive radar transceiver on IHP SG13G2. Its main figure is coverage: every frequency from 77 to 82 GHz must be reachable by some band code with the tune voltage between 0.2 and 1.0 V, at every corner from -40 to 125 C, with VCC at 1.8 V and the control rail at 1.2 V, each within 5 %.

The tank inductor is a shorted slow-wave coplanar stripline instead of a kit spiral. It is sized from Leq = Zc tan(beta l)/omega, and its Q comes from Zc tanh(gamma l) with alpha = alpha_DC + alpha_f sqrt(f/f0), following "Design of a 77-GHz LC-VCO With a Slow-Wave Coplanar Stripline-Based Inductor", Section III.A. The line is not drawn. It enters every simulation as a lumped RLGC ladder with a Q of 20 at 77 GHz, written by the `tankline` package (see doc/tank_line.md).

This is the first cut on transistors. Every block is a schematic of kit devices with estimated wire loads. Nothing is drawn yet, and the real-number model and the band search logic are not built. What is still open is listed in `signoff/pending`, which CI prints.

## Block diagram

```
                 vcc
                  |
          +--- tank_line ---+          (shorted S-CPS ladder, centre tap on vcc)
          |                 |
   tp ----+-----------------+---- tn
    |  varactor_pair (vtune, bias from vctl)
    |  band_bank (band2..0, switched cap_cmim, drivers on vctl)
    |  vco_pair (npn13G2 cross-coupled)  ---- vco_buffer (emitter followers,
    |        |                                 stubs, 50 ohm) ---- outp, outn
    |       tail
    |        |
    |    tail_dac (tail1..0, mirror of iref)
```

| Block | File | Contents |
|---|---|---|
| vco_pair | circuits/vco_pair.sp | npn13G2 cross-coupled pair, Nx=2 a side |
| varactor_pair | circuits/varactor_pair.sp | sg13_lv_pmos accumulation varactors, coupling cap_cmim, gate bias from vctl |
| band_bank | circuits/band_bank.sp | 3-bit bank of cap_cmim units (1, 2 and 4) switched by sg13_lv_nmos, a fixed offset cap, bit drivers |
| tail_dac | circuits/tail_dac.sp | 2-bit npn13G2 mirror DAC with degenerated legs, 2.4 to 4.2 mA at tt |
| vco_buffer | circuits/vco_buffer.sp | differential emitter follower on vccbuf with its own bias, series line and shorted stub into 50 ohm |
| tank_line, buffer_series_line, buffer_shunt_stub | build/ (generated) | RLGC ladders written by `python3 -m tankline` |
| vco_top | circuits/vco_top.sp | the macro, included by the benches |

## Ports

| Port | Direction | Description |
|---|---|---|
| vcc | supply | core supply and tank centre tap, 1.8 V |
| vccbuf | supply | buffer supply, 1.8 V |
| vctl | supply | control rail for the band drivers, DAC switches and varactor bias, 1.2 V |
| gnd | supply | ground |
| vtune | input | tune voltage, 0.2 to 1.0 V; frequency rises with vtune |
| band2, band1, band0 | input | band code on vctl levels; code 0 is the highest band |
| tail1, tail0 | input | tail current code on vctl levels |
| iref | input | 200 uA reference current into the macro |
| outp, outn | output | buffered outputs, each into 50 ohm |

## Results

Every figure below comes from the schematic (kit transistors with estimated wire loads), in the run `signoff run signoff/baobab_tank.toml` of 2026-12-22 on this revision. Nothing is extracted yet, and no figure comes from a model.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| coverage_typical | at least 0 MHz | 2916 MHz | tt | met |
| coverage | at least 0 MHz | 140 MHz | ss_hot | met |
| overlap | at least 0 MHz | 496 MHz | ss_cold | met |
| overlap_mismatch | at least 0 MHz | 1265 MHz | tt sample 1 of 4 | met |
| output_power | at least -12 dBm | -11.59 dBm | ss_hot | met |
| startup | at most 1.5 ns | 0.64 ns | every band and corner | met |
| power_total | at most 45 mW | 38.0 mW | tt, tail code 3 | met |
| power_core | at most 14 mW | 8.0 mW | tt, tail code 3 | met |
| oxide | at most 1.32 V | 1.283 V | ff_cold | met |
| ladder_match | at most 2 % | 0.0094 % | ladder | met |
| line_q | 19.6 to 20.4 | 20.003 | ladder | met |
| model_agreement, search | | not measured | | model not built |
| logic_bench, logic_reset, logic_route, logic_slack_slow, logic_slack_fast | | not measured | | logic not built |
| phase_noise, fom (stretch) | | not measured | | noise bench not built |

At tt the bands run from 74.08 to 86.84 GHz (band 7 at 0.2 V to band 0 at 1.0 V). The corners move the whole range by about 9 %, so coverage is tightest at ss_hot (top end) and ff_cold (bottom end, 152 MHz). The planted fault `tail_reference_width` raises the core power from 8.0 mW to 24.7 mW at tt and is caught by power_core.

The block runs that `make blocks` records, outside CI, are in doc/blocks/: the tank capacitance per band code, the bank bits and codes, and the varactor C-V at every corner. Their misses against the plan's budgets are listed in `signoff/pending` as well.

## Set-up and use

The machine needs python3, ngspice, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command that this project is judged by. On a fresh machine these two commands do all the set-up (the first installs numpy and pytest through pip where they are missing):

```
make bands    # builds the ladders and prints the band table at tt
make test     # pytest, then signoff run, whole, on each configuration in signoff/
```

`.ci/run` installs make and patch through apt, then runs `make test`. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, which is where this first cut stands.

While working on one bench, `signoff sim signoff/baobab_tank.toml tuning --corner tt` runs it at one corner.

## Benches

| Bench | What it runs | Rows | CPU time (one thread) |
|---|---|---|---|
| tuning | 24 transients of 0.6 ns at 0.2 ps: every band at vtune 0.2, 0.6 and 1.0 V, tail code 2 | coverage_typical, coverage, overlap, overlap_mismatch, output_power | 86 s a run, 3.6 s a point |
| startup | 3 ns at 0.5 ps from a 200 ps ramp of every supply and iref, with a seeded noise current across the tank | startup | 16 s a run |
| stress | tail code 3, bands 0 and 7, vtune 0.2 and 1.0 V | power_total, power_core, oxide | 15 s a run, 3.7 s a point |
| line | ngspice AC on the generated ladder against the closed form | ladder_match, line_q | under 1 s |

The CPU times were measured at tt with `/usr/bin/time` on the decks that signoff wrote. `.ci/run` on a clean clone with an empty HOME took 205 s of wall time and 22 CPU-minutes on 8 cores (2026-12-22), of which `signoff run` took about 3 min. It prints its own wall time at the end.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block |
| benches/ | ngspice decks and their post scripts |
| tankline/ | the line module (closed form, ladder, SPICE writer) |
| blocks/ | block runs, recorded in doc/blocks/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, their cases, and the planted faults |
| doc/ | design review, tank line, block runs, and notes on each design failure |
