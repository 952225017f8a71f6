# baobab-tank

baobab-tank is a 77 GHz LC voltage-controlled oscillator hard macro for the LO path of an automotive radar transceiver on IHP SG13G2. Its main figure is coverage: every frequency from 77 to 82 GHz must be reachable by some band code with the tune voltage between 0.2 and 1.0 V, at every corner from -40 to 125 C, with VCC at 1.8 V and the control rail at 1.2 V, each within 5 %.

The tank inductor is a shorted slow-wave coplanar stripline instead of a kit spiral. It is sized from Leq = Zc tan(beta l)/omega, and its Q comes from Zc tanh(gamma l) with alpha = alpha_DC + alpha_f sqrt(f/f0), following "Design of a 77-GHz LC-VCO With a Slow-Wave Coplanar Stripline-Based Inductor", Section III.A. The line is not drawn. It enters every simulation as a lumped RLGC ladder with a Q of 20 at 77 GHz, written by the `tankline` package (see doc/tank_line.md), and so do the tank rails that join it to the drawn blocks.

Every MOS device that carries the tank's signal (the varactors, the band switches and their clamps) is simulated in the kit's RF form (`rfmode=1`) and drawn as the kit's RF cell. The pair, the bank, the varactor and the tail DAC are drawn from the kit's PCells, and sign-off simulates the core from their extracted netlists. The buffer, the line and the rails stay schematic. A real-number SystemVerilog model (model/) is fitted at each corner from block runs, and a band search in sg13g2_stdcell (logic/) picks the band code; doc/datasheet.md sums up the macro. What is still open is listed in `signoff/pending`, which CI prints. This revision misses coverage at every corner on the extracted core (and at ss_hot and ff_cold on the schematic), and output power at ss_hot (see Results).

## Block diagram

```
                      vcc
                       |
   tank_line (S-CPS, 21.4 pH, shorted at vcc)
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
| varactor_pair | circuits/varactor_pair.sp | 12 cells a side of sg13_lv_pmos in inversion (three 1 um fingers, RF form), coupling cap_cmim, 6 kohm gate resistors to vbias, npn13G2 gate clamps, start-up sinks of sg13_lv_nmos (RF form) pulsed from the ramp of vcc by an inverter on vctl, vbias filter | yes |
| band_bank | circuits/band_bank.sp | 3-bit bank of cap_cmim units (1, 2 and 4) switched by sg13_lv_nmos in the RF form, follower-held plate bias, bit drivers on vctl | yes |
| tail_dac | circuits/tail_dac.sp | 2-bit npn13G2 mirror DAC from iref, and the vbias reference (a 50 uA part of iref mirrored by sg13_lv_pmos into 1.8 kohm of rppd) | yes |
| vco_buffer | circuits/vco_buffer.sp | differential emitter follower on vccbuf, bases AC-coupled and biased from vccbuf, sinks mirrored from iref, series line and shorted stub into 50 ohm | no |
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
| vctl | supply | control rail for the band and tail switch drivers and the varactor's start-up pulse, 1.2 V; no frequency-setting bias is taken from it |
| gnd | supply | ground |
| vtune | input | tune voltage, 0.2 to 1.0 V; frequency falls as vtune rises |
| band2, band1, band0 | input | band code on vctl levels; code 0 is the highest band |
| tail1, tail0 | input | tail current code on vctl levels; code 2 is the operating point |
| iref | input | 200 uA reference current into the macro |
| outp, outn | output | buffered outputs, each into 50 ohm |

## Results

Two sets of figures are given. The extracted ones, of the baobab_tank rows and of the four block rows, come from a clean-clone CI run of 2026-12-25 on commit c369adb (`.ci/run`, spec stage of baobab_tank 4088 s on 8 cores). The pair, bank, varactor and tail DAC are simulated from their extracted layouts and the buffer, line and rails as schematic. signoff's own table marks these rows "on the schematic", because the buffer, line and rails have no layout, while the run's netlists folder holds the extracted netlists of the four drawn blocks. The schematic ones come from `signoff sim` runs of the same benches with every block as schematic (no mismatch, each corner's own supplies, 2026-12-22), with the first buffer and a bank that still had 1 um plate clamps. They are a comparison, not sign-off figures. search and model_agreement are the model's, from the same CI run.

| Row | Limit | Extracted | Schematic | Status |
|---|---|---|---|---|
| coverage_typical | at least 0 MHz | -8246.6 MHz (tt) | +2214 MHz (tt) | missed |
| coverage | at least 0 MHz | -10922.6 MHz (ss_hot) | -2775 MHz (ss_hot), -625 MHz (ff_cold), +920 MHz (ss_cold) | missed |
| coverage_supplies | at least 0 MHz | -10922.6 MHz (ss_hot, vdd, vctl and vbuf low) | -2775 MHz (ss_hot at its own supplies) | missed |
| coverage_mismatch | at least 0 MHz | -11040.1 MHz (ss_hot, sample 4) | not run | missed |
| overlap | at least 0 MHz | +361.8 MHz (ss_cold) | +349 MHz (ss_hot) | met |
| overlap_mismatch | at least 0 MHz | +714.1 MHz (tt, sample 1) | not run | met |
| output_power | at least -12 dBm | -12.96 dBm (ss_hot) | -16.65 dBm (ss_hot), -8.48 dBm (tt) | missed |
| output_power_supplies | at least -12 dBm | -12.96 dBm (ss_hot, vdd, vctl and vbuf low) | -16.65 dBm (ss_hot at its own supplies) | missed |
| startup | at most 1.5 ns | 0.990 ns (ss_hot, band 7) | not run with the held reference | met |
| startup_tune_ends (own row) | at most 1.5 ns | 1.176 ns (ss_cold, band 7, 1.0 V) | not run | met |
| power_total | at most 45 mW | 26.27 mW (tt, tail code 3) | 41.8 mW (tt, tail code 3, first buffer) | met |
| power_core | at most 14 mW | 12.37 mW (tt, tail code 3) | 12.2 mW (tt, tail code 3) | met |
| oxide | at most 1.32 V | 1.311 V (ff_cold) | 1.220 V (tt) | met |
| ladder_match | at most 2 % | 0.0011 % (ladder) | | met |
| line_q | 19.6 to 20.4 | 20.000 (ladder) | | met |
| pair_startup (vco_pair) | at most 1.5 ns | 1.347 ns (ss_hot) | | met |
| bank_oxide (band_bank) | at most 1.32 V | 1.281 V (ff_cold) | | met |
| varactor_oxide (varactor_pair) | at most 1.32 V | 1.238 V (ff_cold) | | met |
| tail_power (tail_dac) | at most 14 mW | 11.79 mW (tt) | | met |
| model_agreement | at most 1.5 % | 1.729 % (ff_cold), 0.145 % at best | | missed at ff_cold |
| search | at least 0 MHz | -8627.7 MHz (ss_hot), -5279.1 MHz at best, model | | missed |
| logic_bench | at most 0 | 0 failures of 394 checks at each corner's model | | met |
| logic_reset | at most 0 | 0 | | met |
| logic_route | at most 0 | 0 | | met |
| logic_slack_slow | at least 0 ns | 0.4654 ns | | met |
| logic_slack_fast | at least 0 ns | 0.1933 ns | | met |
| phase_noise (stretch) | at most -95 dBc/Hz | -105.08 dBc/Hz (tt, Leeson estimate from .noise) | | met |
| fom (stretch) | at most -170 dBc/Hz | -171.95 dBc/Hz (tt, estimate from .noise) | | met |

On the schematic the bands run from 74.65 GHz (band 7 at 1.0 V) to 84.21 GHz (band 0 at 0.2 V) at tt, a span of 9.6 GHz, and the corners move the range by -5.9 % (ss_hot) to +3.1 % (ff_cold), so coverage fails at both ends. The extracted core runs about 12 % lower still (68.8 to 73.8 GHz at tt in the clean-clone CI run of 2026-12-25), because the layouts add about 70 fF a side of fixed capacitance: the bank's rails and switch strips about 21 fF, the varactor's cells and gate wiring about 43 fF behind its coupling caps, and the pair's wiring about 9 fF. The attempts and what is left to try are in doc/notes/coverage-in-the-rf-form.md. A line shortened to 13.5 pH centres the extracted range at tt (76.78 to 83.23 GHz in an edges run), but at those frequencies band 7 no longer starts at ss_hot, so the line stays near its first length, at 21.4 pH since the varactor's start-up sinks (below). The buffer was rebuilt with Nx=2 followers at 3.6 mA a side and a small, fast mirror (doc/blocks/buffer.md, doc/notes/buffer-sink-current.md). In its block run its bias settles within 0.3 ns of the ramp at every corner but ss_cold (351 ps), and it loads the tank with 7.87 fF a side at tt against 11 fF before. In the core it comes on more slowly, within 2 % of its current 0.8 ns after the ramp, because the tail DAC's iref node is itself slow (doc/notes/bias-settling-in-the-core.md, on the pending list), so startup and stress run with the buffer coming on during start-up and power_total, averaged from 0.9 to 1.2 ns, takes the buffer within about 2 % of its settled current. With the first buffer the same rows read -12258 MHz (coverage), -15.16 dBm (output_power) and 1.221 ns (startup, buffer not yet biased). Start-up is judged against the same deck held at its operating point. The supply ramp lifts the varactor gates through their coupling caps until the npn13G2 clamps hold them one Vbe up, and through their bias resistors alone they would take several ns to come back, with the swing 10 to 16 % high meanwhile at ss_hot. Two sg13_lv_nmos sinks, pulsed from the ramp of vcc by an inverter on vctl, pull the gates and vbias down within about 1 ns of the ramp (doc/notes/varactor-gates-after-the-ramp.md). They add about 3 fF to each gate, which a shorter line (21.4 pH, was 22 pH) and larger gate resistors (6 kohm, were 2 kohm) make up for in frequency and swing. The core with the base-coupled pair that the plan asks for was built and drawn but did not start in band 7 at ss_hot on this tank, so the pair keeps its tied bases (doc/notes/coupled-pair-start-up.md). The planted faults are caught: `tail_reference_width` (a reference resistor drawn at a quarter of its width) raises the core power past 14 mW, and `pair_contact` (a missing via in the pair's layout) fails LVS of vco_pair.

Pushing at tt, extracted, from the edges runs of the sign-off run of 2026-12-22, when the buffer's sinks were still fed by a resistor from vccbuf (each supply from one end of its 5 % to the other, the others at both ends):

| Supply | Band 7 at 0.6 V | Band 0 at 0.2 V |
|---|---|---|
| vcc | +70 MHz/V | -81 MHz/V |
| vctl | +70 MHz/V | +133 MHz/V |
| vccbuf | +43 MHz/V | +94 MHz/V |

The first cut's varactor bias was a divider of vctl and moved the frequency by -16.7 GHz/V. Over the full supply ranges the edges now move by about 40 MHz at most.

Every MOS on the tank keeps the kit's RF form in the extracted netlists that sign-off simulates, one line per finger, for example `X0 xcell1a_platen gate1 xcell1a_platep gnd sg13_lv_nmos ... w=4.5u l=0.13u pre_layout=0 rfmode=1` (band_bank) and `X0 vtune gatep vtune vtune sg13_lv_pmos ... w=1u l=0.13u pre_layout=0 rfmode=1` (varactor_pair), from `signoff extract`.

## Set-up and use

The machine needs python3, ngspice, KLayout, Icarus Verilog, OpenROAD with its flow scripts under `$FLOW_HOME`, Yosys, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command that this project is judged by. On a fresh machine these two commands do all the set-up (the first installs numpy and pytest through pip where they are missing):

```
make bands    # builds the ladders and the layouts, and prints the band table at tt
make test     # pytest, then signoff run, whole, on each configuration in signoff/
```

`make bands` runs the tuning bench at tt alone, without mismatch samples, and prints its table and signoff's rows whether they are met or not. It fails only when a run gives no figures. On 2026-12-23, on the core before the varactor's start-up sinks and with KLU then in the tuning deck, it took 16.6 min on one core after the build (extracted core, coverage_typical -8289.6 MHz, overlap 728.3 MHz and output power -6.60 dBm at tt). Without KLU its 24 points at about 50 s each make about 20 min, which has not been timed. `make signoff` runs every configuration in turn and fails at the end if any of them failed, so one failing configuration does not hide the verdicts of the others.

`.ci/run` installs make and patch through apt, then runs `make test`. The last line of each `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, which is where this revision stands.

While working on one bench, `signoff sim signoff/baobab_tank.toml tuning --corner tt` runs it at one corner (add `--schematic` to skip the layouts).

## Runs outside CI

Further recorded runs go beyond the rows, and each writes its own page, from the extracted layouts unless a line says schematic. `make crossings`, the tank budget, the varactor run and `make spread` were run on 2026-12-24 and 2026-12-25 on this core. The buffer run, `make tailcodes`, `make drift`, `make model-corners` and `make plots` were run on 2026-12-23 on the core before the varactor's gate sinks and the 21.4 pH line, and have not been rerun on this one. The crossing benches contain no buffer.

| Command | Page | What it found |
|---|---|---|
| `make crossings` | doc/crossings.md | Each drawn block's bench at ff at 125 C and 1.71 V, at cap and res wcs with ff and hbt bcs, at cap and res bcs with ss and hbt wcs, and with each supply at the other end from the rest. Every crossing is a row of its block's crossing configuration, and the page gives signoff's status and text for each. Signoff passes 51 and misses one: the tail DAC draws 14.06 mW at code 3 at ff with cap and res wcs, against the 14 mW that the specification sets at tt. |
| `make blocks` | doc/blocks/ | The block runs. The tank budget (`python3 blocks/tank_run.py`, tank.md) gives each block's C and Q a side at 77 GHz on its extracted netlist at tt and ss_hot, the pair against swing, the resonance along the rails and the four share conditions. None of the four closes on this core: the ratio is 1.146 against 1.399, the varactor's weaker half 1.35 band steps at ss_hot against 1.5, the start-up margin 1.20 at code 7 and ss_hot against 1.25, and the sum 1.78. The buffer run (`python3 blocks/buffer_run.py`, schematic, buffer.md) gives 7.87 fF a side at tt, a gain of 0.50 to 0.61 from tank to output, and the current after the ramp at every corner. |
| `make spread` | doc/blocks/spread.md | The edges bench on the schematic at tt, ss_hot, ff_cold and at corners that change one factor at a time (12 min on 2 cores). The range moves by -5.51 % at ss_hot and +3.64 % at ff_cold. hbt wcs (-2.3 %) and 125 C (-1.9 %) are the largest single factors. |
| `make tailcodes` | doc/blocks/tail_codes.md | The tuning bench at every tail code and corner. Codes 0 and 1 move the 0.6 V frequency by at most 113 MHz a step from code 2, and code 3 by up to 826 MHz (band 0, ff_cold). Code 0 does not oscillate in bands 5 to 7 at ss_hot. Code 3 gives the most output power (-13.29 dBm at ss_hot). No code keeps coverage at every corner. |
| `make drift` | doc/blocks/drift.md | The tuning bench at tt from -40 to 125 C. Every band drifts by -15.9 to -16.6 MHz/K at 0.6 V tune. No band reaches 79.5 GHz at 27 C, so there is no temperature window on the extracted core. |
| `make model-corners` | model/corners/ | The model bench at each corner, whose fitted parameters the search bench reads. Run on 2026-12-23 (worst model error 0.765 % at tt, 0.142 % at ss_hot, 0.769 % at ss_cold, 1.733 % at ff_cold). |
| `make plots` | doc/plots/, doc/layout_core.png | The datasheet's plots from the code-2 runs of `make tailcodes`, a start-up run at ss_hot in band 7 and the runs of `make model-corners`. |
| `make drift VIEW=schematic` | doc/blocks/drift_schematic.md | On the schematic the bands drift by -19.2 to -21.8 MHz/K, and band 2, which a search at 27 C picks, holds 79.5 GHz from -40 to 125 C. |

`CROSSING_JOBS=N` (3 by default) and `JOBS=N` (2 by default) set the cores. CODES, CORNERS and TEMPS narrow a sweep, for example `make tailcodes VIEW=schematic CODES=2,3 CORNERS=tt`. A tuning run takes about 22 min on one core extracted, so the full tail-code sweep is 16 of them and the drift sweep 6. The crossing configurations live in crossings/, outside signoff/, so CI does not run them. They copy the blocks' locked corners and rows rather than include the locked limits files, so they run with `--only spec` and are no sign-off.

## Benches

| Bench | What it runs | Rows | Time a run (one thread) |
|---|---|---|---|
| tuning | 24 transients of 0.6 ns, trap at 0.2 ps: every band at vtune 0.2, 0.6 and 1.0 V, tail code 2 | coverage_typical, coverage, coverage_mismatch, overlap, overlap_mismatch, output_power | about 14 min extracted |
| edges | 5 transients of 0.6 ns, trap at 0.2 ps: band 0 at both tune ends, band 7 at every tune | coverage_supplies, output_power_supplies | about 2.5 min extracted |
| startup | 3 ns at 0.5 ps from a 200 ps ramp of every supply and iref, with a seeded noise current across the tank, then 2 ns of the same deck held at its operating point, whose amplitude from 1 to 2 ns is the settled value | startup, startup_tune_ends | about 1.5 min extracted |
| stress | tail code 3, bands 0 and 7, vtune 0.2 and 1.0 V, 1.2 ns from the 200 ps ramp | power_total, power_core, oxide | 3.1 min extracted |
| line | ngspice AC on the generated ladder against the closed form | ladder_match, line_q | under 1 s |
| model | AC and sine-driven block runs, the fit, the model and the band search in Icarus, and 8 transients of the core at 0.6 V tune | model_agreement, search | about 10 min extracted |
| noise | AC sweeps, five 0.6 ns transients and .noise of the core at band 3 and 0.6 V | phase_noise, fom (stretch) | 3.7 min extracted |
| search_bench | the band search in Icarus around each corner's model, ten thresholds, five tester behaviours, start and reset mid-search | logic_bench | 2.5 min |
| search_reset | reset with inputs at x, high and toggling, clock running and stopped | logic_reset | under 1 s |
| search_flow | the stock OpenROAD flow on ihp-sg13g2 at 50 MHz, then OpenSTA at each corner alone with a 5 % derate | logic_route, logic_slack_slow, logic_slack_fast | 46 s |
| pair_startup | the drawn pair on the line and rails with band 7's load, 3 ns from the ramp, then 2 ns held at its operating point | pair_startup (vco_pair) | about 2 s |
| bank_swing | the drawn bank driven at 0.35 V a side, every code, through the ramp | bank_oxide (band_bank) | about 27 s |
| varactor_swing | the drawn varactor driven at the tank's swing, three tunes, settled and through the ramp | varactor_oxide (varactor_pair) | about 2 min |
| tail_code | the drawn DAC at code 3 | tail_power (tail_dac) | under 1 s |

Every transient deck runs at reltol 1e-3. The tuning and edges decks take trap integration at 0.2 ps, which reads within about 12 MHz of gear at 0.1 ps with half the time points. Their records stop at 0.60123 ns, because a stop at 0.6 or 0.6001 ns ended some trap runs with a vanishing last step (doc/notes/tuning-point-cost.md). The other transient decks keep gear. The start-up and stress decks take the KLU solver, which gives the same time points as the default solver for about a third less CPU. The tuning and edges decks keep the default solver, because with KLU the operating point failed at 4 of the 24 points of mismatch sample 1 at ss_hot in a clean-clone CI run. The noise bench keeps the default solver too, because KLU breaks `.noise`. The kit's RF form made gear at reltol 1e-4 take ten times the time steps (doc/notes/rf-form-time-steps.md).

Time a point on the extracted core, from single `signoff sim` and ngspice runs of 2026-12-23 and 2026-12-24, with other runs sharing the machine:

| Bench | Time a point | Points a run |
|---|---|---|
| tuning | about 35 s with trap (tt), against the 12 s aimed at; 50 to 55 s with gear | 24 |
| edges | about 30 s with trap (ss_hot) | 5 |
| startup | about 90 s with KLU for the ramped and held runs together (ss_hot) | 1 |
| stress | 34 s with KLU (tt) | 4 |

The clean-clone CI run of 2026-12-25 (commit c369adb) took 5683 s of wall time, over the 30 min that CI aims at. `.ci/run` prints its own wall time as its last line. Of that, baobab_tank's spec stage, which runs every bench of its rows, took 4088 s and its planted faults 1327 s. On the extracted core the finger-by-finger RF devices cost the tuning runs about 2.5 times the schematic's time. The longest single run of the spec stage in the clean-clone CI run of 2026-12-25 on commit 8dc7ef0 was the tuning run at ff_cold, 909 s of wall time with other runs sharing the machine, against the 30 minutes that signoff allows a run. The four block configurations take 1 to 3 min each.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block |
| layout/ | the KLayout script of the drawn blocks, one module a block |
| benches/ | ngspice decks and their post scripts |
| tankline/ | the line module (closed form, ladders, SPICE writer) |
| blocks/ | block runs, recorded in doc/blocks/ |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossings/ | each drawn block's configuration at the crossings, run outside CI by `make crossings` (doc/crossings.md) |
| tests/ | pytest tests, their cases, and the planted faults |
| model/ | the real-number model, its Icarus top, and each corner's fitted parameters (generated by `make model-corners`) |
| logic/ | the band search and its Icarus benches |
| flow/ | the band search's OpenROAD configuration, SDC and STA script |
| doc/ | datasheet, design review, tank line, block runs, and notes on each design failure |
