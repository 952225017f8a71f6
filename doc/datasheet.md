# baobab-tank datasheet

baobab-tank is a 77 GHz LC VCO hard macro for the LO of an automotive radar on IHP SG13G2. An npn13G2 cross-coupled pair drives a tank made of a shorted slow-wave coplanar stripline, a pair of sg13_lv_pmos varactors in inversion, and a 3-bit bank of cap_cmim units. A 2-bit tail DAC sets the pair's current from a 200 uA reference, and an emitter-follower buffer drives 50 ohm a side. The band code is chosen once by a band search in sg13g2_stdcell, which compares the frequency at 0.6 V tune with 79.5 GHz, and is then held for the fuses.

This revision does not meet its main figure. The extracted core tunes from 65.4 to 75.4 GHz over the corners and supplies (clean-clone CI run of 2026-12-25), below the 77 to 82 GHz that the specification asks for, because the drawn blocks add about 70 fF a side of fixed capacitance to the tank. Every row that is not met is listed below and in signoff/pending.

## Ports

| Port | Direction | Description |
|---|---|---|
| vcc | supply | core supply and the tank line's centre tap, 1.8 V |
| vccbuf | supply | buffer supply, 1.8 V |
| vctl | supply | control rail for the band and tail switch drivers and the varactor's start-up pulse, 1.2 V |
| gnd | supply | ground |
| vtune | input | tune voltage, 0.2 to 1.0 V; the frequency falls as vtune rises |
| band2, band1, band0 | input | band code on vctl levels; code 0 is the highest band |
| tail1, tail0 | input | tail current code on vctl levels; code 2 is the operating point |
| iref | input | 200 uA reference current |
| outp, outn | output | buffered outputs, each into 50 ohm |

The band search has ports clk, rst_n, start, cmp, cmp_valid, band[2:0] and done. After start it applies code 4 and waits for cmp_valid to be seen low and then high after that code, through a two-flop synchronizer. It keeps the bit when cmp is high (the frequency at 0.6 V is above 79.5 GHz), then tries bits 1 and 0 the same way, and raises done. Reset gives band 0 and done low. The tester must hold cmp_valid low for at least one clock after a code change and high for at least two, with cmp steady while cmp_valid is high. Start counts as a code change, so after start the tester must drop cmp_valid for at least one clock and then raise it, even when the code is already 4.

## Modes

| Tail code | Tail current at tt (model bench) | Use |
|---|---|---|
| 0 | 3.80 mA | lower power; does not start in bands 5 to 7 at ss_hot |
| 1 | 4.70 mA | |
| 2 | 5.56 mA | operating point, every sign-off row |
| 3 | 6.43 mA | most output power (-13.29 dBm at ss_hot) |

No tail code keeps coverage at every corner (make tailcodes, doc/blocks/tail_codes.md, extracted).

## Operating conditions

| Corner | Process | vcc, vccbuf | vctl | Temperature |
|---|---|---|---|---|
| tt | typical | 1.8 V | 1.2 V | 27 C |
| ss_hot | slow, res, cap and hbt wcs | 1.71 V | 1.14 V | 125 C |
| ss_cold | slow, res, cap and hbt wcs | 1.71 V | 1.14 V | -40 C |
| ff_cold | fast, res, cap and hbt bcs | 1.89 V | 1.26 V | -40 C |

The range edges and the output power are also run with vcc, vctl and vccbuf each at both ends of its 5 % range.

## Results per corner

Each figure names the run that made it and whether it comes from the extracted layout (the pair, bank, varactor and tail DAC drawn and extracted, the buffer, line and rails as schematic), the schematic or the model.

Band ranges over 0.2 to 1.0 V tune at tail code 2, extracted, from the tuning runs of the clean-clone CI run of 2026-12-25 (commit c369adb):

| Corner | Band 0 | Band 7 | Coverage margin | Overlap margin | Weakest output power |
|---|---|---|---|---|---|
| tt | 71.29 to 73.75 GHz | 68.77 to 71.21 GHz | -8246.6 MHz | +730.4 MHz | -6.52 dBm |
| ss_hot | 68.46 to 71.08 GHz | 65.42 to 67.70 GHz | -10922.6 MHz | +380.9 MHz | -12.96 dBm |
| ss_cold | 70.51 to 72.88 GHz | 67.52 to 69.98 GHz | -9117.0 MHz | +361.8 MHz | -7.22 dBm |
| ff_cold | 72.94 to 75.37 GHz | 70.88 to 73.25 GHz | -6629.5 MHz | +811.2 MHz | -4.12 dBm |

On the schematic the bands run from 74.65 to 84.21 GHz at tt (coverage margin +2214 MHz), and the corners move that range by -5.9 % (ss_hot) to +3.1 % (ff_cold).

![Frequency against vtune, every band, extracted](plots/tuning.png)

![Output power a side at 0.6 V against band, extracted](plots/output_power.png)

Other rows, from the same CI run (extracted):

| Row | Limit | Figure | Status |
|---|---|---|---|
| startup | at most 1.5 ns | 0.990 ns (ss_hot, band 7), every band and corner at 0.6 V tune | met |
| startup_tune_ends (own row) | at most 1.5 ns | 1.176 ns (ss_cold, band 7, 1.0 V), bands 0 and 7 at 0.2 and 1.0 V | met |
| power_total | at most 45 mW | 26.27 mW (tt, tail code 3) | met |
| power_core | at most 14 mW | 12.37 mW (tt, tail code 3) | met |
| oxide | at most 1.32 V | 1.311 V (ff_cold) | met |
| output_power | at least -12 dBm | -12.96 dBm (ss_hot) | missed |
| output_power_supplies | at least -12 dBm | -12.96 dBm (ss_hot, vdd, vctl and vbuf low) | missed |
| coverage_supplies | at least 0 MHz | -10922.6 MHz (ss_hot, vdd, vctl and vbuf low) | missed |
| coverage_mismatch | at least 0 MHz | -11040.1 MHz (ss_hot, sample 4) | missed |
| overlap_mismatch | at least 0 MHz | +714.1 MHz (tt, sample 1) | met |

The buffer has Nx=2 followers at 3.6 mA a side. In its block run it settles within 0.3 ns of the ramp at every corner but ss_cold, where it takes 351 ps (doc/blocks/buffer.md, schematic), but in the core it is within 2 % of its current only 0.8 ns after the ramp, because the tail DAC's iref node is slow (doc/notes/bias-settling-in-the-core.md). The plots on this page come from the same CI run (its tuning runs at tt, ss_hot and ff_cold, its start-up run at ss_hot in band 7 and its model runs), drawn by `python3 blocks/datasheet_plots.py` from that run's folders.

![Start-up at ss_hot in band 7 from the supply ramp, extracted](plots/startup.png)

Pushing at tt, extracted, from the edges runs of the sign-off run of 2026-12-22 (buffer sinks then fed from a resistor):

| Supply | Band 7 at 0.6 V | Band 0 at 0.2 V |
|---|---|---|
| vcc | +70 MHz/V | -81 MHz/V |
| vctl | +70 MHz/V | +133 MHz/V |
| vccbuf | +43 MHz/V | +94 MHz/V |

## The model

model/vco_model.sv is a real-number model of the core at one corner. It sees the tank from the pair's tap: the shorted line behind the bank's rail on one side, the varactor and the buffer behind theirs on the other. The frequency is where the tank's susceptance cancels the pair's, and the swing is where the pair's large-signal conductance cancels the tank's. Its tables come from the model bench's own block runs at that corner: AC sweeps of the line, each rail, the bank at every code, the varactor at nine tunes and the buffer, and sine-driven runs of the pair at every tail code and of the varactor, at nine swings.

Model against eight transients of the core at 0.6 V tune (model bench of the clean-clone CI run of 2026-12-25, commit c369adb, extracted):

| Corner | Worst error | Band | search_margin_mhz (model) |
|---|---|---|---|
| tt | 1.188 % | 0 | -6624.9 |
| ss_hot | 0.145 % | 7 | -8627.7 |
| ss_cold | 1.163 % | 0 | -7480.7 |
| ff_cold | 1.729 % | 0 | -5279.1 |

The model's 0.6 V frequency falls with the band code at every corner. At ff_cold it misses the 1.5 % of the specification, after three recorded attempts (doc/notes/model-agreement-at-ff-cold.md). The search on the model ends on band 0 at every corner, and 79.5 GHz lies outside that band, because the extracted range lies below it. With the band2 and band0 lines swapped at the bank (the planted fault, run by hand at tt on the first buffer's core, 2026-12-23), the model's frequency rises at codes 2, 4 and 6 and search_margin_mhz moves from -6893.9 to -7233.5 MHz.

![Model against the core at 0.6 V tune, extracted](plots/model.png)

## Logic

| Row | Limit | Figure |
|---|---|---|
| logic_bench | at most 0 failures | 0 of 394 checks at each corner's model |
| logic_reset | no unknown output | 0 |
| logic_route | no violation | 0 |
| logic_slack_slow | at least 0 ns | 0.4654 ns (hold) |
| logic_slack_fast | at least 0 ns | 0.1933 ns (hold) |

The flow is the kit's stock OpenROAD flow at 50 MHz, timed by OpenSTA with one corner loaded at a time and a 5 % derate.

## Noise

Both figures are estimates from `.noise`, because ngspice has no periodic noise analysis and its devices are silent in transient. The noise bench (clean-clone CI run of 2026-12-25, tt, band 3 at 0.6 V, extracted) gives a loaded Q of 8.39 from the extracted tank, a noise factor of 10.4 with the pair taken at its balanced operating point, and adds the FM of the noise on vtune and on the varactor gates through the tuning gain.

| Row | Limit | Estimate |
|---|---|---|
| phase_noise (stretch) | at most -95 dBc/Hz | -105.08 dBc/Hz at 10 MHz |
| fom (stretch) | at most -170 dBc/Hz | -171.95 dBc/Hz with 10.49 mW of core power |

## Temperature window

A band found by the search at 27 C must keep 79.5 GHz inside its tune range as the die warms or cools. On the extracted core no band reaches 79.5 GHz at 27 C, so there is no window to give (make drift, doc/blocks/drift.md, bands drift by -15.9 to -16.6 MHz/K). On the schematic the search at 27 C picks band 2, which holds 79.5 GHz from -40 to 125 C (make drift VIEW=schematic, doc/blocks/drift_schematic.md, -19.2 to -21.8 MHz/K).

## Departure from the specification's device words

The specification names an accumulation-mode sg13_lv varactor. In the kit's RF form at 77 GHz the accumulation-mode sg13_lv_pmos tunes the wrong way with Q near 3, and the kit's sg13_hv_svaricap can't be simulated in transient above about 85 C. The varactor is therefore sg13_lv_pmos in inversion (doc/blocks/varactor.md).

## Rows not met

| Row | Figure | Reason |
|---|---|---|
| coverage_typical, coverage, coverage_supplies, coverage_mismatch | -8246.6 to -11040.1 MHz | the extracted range lies below 77 GHz |
| output_power, output_power_supplies | -12.96 dBm at ss_hot | the tank's swing at ss_hot |
| model_agreement | 1.729 % at ff_cold | the pair in the running oscillator |
| search | -5279.1 to -8627.7 MHz | 79.5 GHz lies outside the extracted range |

The whole circuit with the band search acting on the transistors through d_cosim (benches/whole_circuit.sp, `signoff sim`, 2026-12-23) closes the loop on the schematic at tt, where the search picks band 2 with 79.5 GHz 1382.1 MHz inside its range. On the extracted core at tt it ends on band 0, 6141 MHz short. ngspice has stopped at d_cosim events in several runs, so that bench is not yet a sign-off row.

## Layout

![The four drawn blocks](layout_core.png)

The plots are made by `make plots` (blocks/datasheet_plots.py) from the runs named above.
