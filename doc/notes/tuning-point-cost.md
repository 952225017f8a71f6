# A tuning point costs about 55 s with gear, and trap runs it in half the time points

A tuning point on the extracted core solves 6,569 equations, most of them internal nodes of the band bank's and the varactor pair's MOS devices in the kit's RF form. Extraction gives every finger its own device, so the extracted bank holds 111 devices (42 of them switch fingers) and the varactor 79. With gear and a 0.1 ps cap on the step it takes 6,035 time points and about 55 s of CPU, so a tuning run of 24 points takes 22 min. That is over four times the 12 s a point we aim for.

The KLU solver gives the same time points and frequencies for about a fifth less CPU (39 s a point on one run at tt). The start-up and stress decks take it, and run about a third faster with unchanged figures. The tuning and edges decks do not. In a clean-clone CI run with KLU in the tuning deck, the operating point failed ("Transient op failed, timestep too small") at 4 of the 24 points of mismatch sample 1 at ss_hot (odd bands at 0.6 V). The same run cut down to its first six points failed at band 1 at 0.6 V with KLU and ran every point without it.

Trap with a 0.2 ps cap halves the time points and holds the frequency within 3.2 MHz of gear over full tuning runs at tt and ss_hot. With the decks stopping at 0.6 or 0.6001 ns, it stopped with "timestep too small" at the stop time in 4 of the 8 supply combinations of the edges bench at ss_hot on the extracted core (those with vctl at 1.26 V, at the buffer's sink) and at -40 C on the schematic (`python3 blocks/spread.py`). A point that stops gives no figure. A damped trap (xmu=0.45 in place of 0.5) and a smaller delmin did not help: in the edges run at ss_hot with vctl at 1.26 V and vdd and vbuf at 1.71 V, three of the five points stopped at 0.6 ns with a step of 2.5e-25 s with xmu at 0.5 ("trouble with node band2"), and four of five with xmu at 0.45 (at the pair's npn), `signoff sim ... edges --corner ss_hot` on the extracted core with only the options and tran lines changed.

## Trap with a stop at 0.60123 ns

The tuning and edges decks now take trap at 0.2 ps with the record stopping at 0.60123 ns. Every point of the following `signoff sim` runs on the extracted core ran to the end, with the decks changed only in their options and tran lines:

| Bench | Corners and samples | Points | Figures against gear at 0.1 ps (clean-clone CI run of 6c72502) |
|---|---|---|---|
| edges | tt, ss_hot, ss_cold, ff_cold, each at the eight supply combinations | 160 | edge margins from 12.7 MHz lower to 2.7 MHz higher, output powers within 0.01 dB |
| tuning | tt | 24 | coverage_margin -8302.2 against -8289.7 MHz, overlap_margin 729.0 against 728.6 MHz |
| tuning | ff_cold | 24 | coverage_margin -6646.8 against -6636.4 MHz, overlap_margin 811.7 against 813.2 MHz |
| tuning | ss_cold, the four samples at tt and at ff_cold, and two samples at ss_cold (two more were stopped by hand) | 264 | ss_cold coverage_margin -9183.4 against -9175.4 MHz, overlap_margin 378.7 against 384.2 MHz; tt samples' overlap 713.2 at worst against 712.4 MHz |
| tuning | ss_hot and its four mismatch samples | 120 | coverage_margin -11013.8 against -11016.4 MHz, coverage_mismatch -10964.8 against -10967.0 MHz, overlap 379.1 against 378.2 MHz |
| edges, schematic | temp_cold and ff_cold of crossings/spread.toml (-40 C) | 10 | |

The edges combination at ss_hot with vctl at 1.26 V and vdd and vbuf at 1.71 V, which had stopped at 0.6 ns in three of its five points, ran through. The trap runs took about 30 s a point while other runs shared the machine. We do not know why the stop at 0.6001 ns failed where 0.60123 ns does not; if a run still ends with a vanishing step, it gives no figure and fails its row.

## Why trap at 0.2 ps agrees with gear at 0.1 ps

Both integrators make an oscillator run slow. Second-order gear (the ngspice default, maxord=2) reads the frequency low by about (ωh)²/3 of itself and trap by (ωh)²/12, where h is the step. Trap at twice the step therefore carries the same error as gear, about 50 MHz low at 73 GHz, and the figures stay comparable with every earlier run. At 0.25 ps trap reads 24 MHz below gear at 0.1 ps, and gear at 0.25 ps reads about 260 MHz below it.

Trap fails at the end of a record that stops at exactly 0.6 ns. The last step shrinks to 2.5e-25 s and ngspice stops with "timestep too small" (at vctl#branch, tt). A stop at 0.6001 ns kept every point of the tuning runs below, but not the edges runs named above, which stopped at 0.6001 ns in the same way.

KLU gives the same time points and the same frequency to 0.1 kHz as the default sparse solver, and both its factoring and its loading are cheaper. Note that KLU breaks `.noise`, so the noise bench must not take it.

## Single points

Band 0 at vtune 0.6 V, tt, extracted core, one ngspice run each, run back to back while one other simulation shared the machine.

| Options | Time points | CPU | Frequency |
|---|---|---|---|
| gear, 0.1 ps | 6,035 | 49.8 s | 71.8429 GHz |
| gear, 0.1 ps, KLU | 6,035 | 38.9 s | 71.8429 GHz |
| gear, maxord=2, 0.1 ps, KLU | 6,035 | 39.9 s | 71.8429 GHz |
| trap, 0.2 ps, stop 0.6001 ns, KLU | 3,026 | 24.3 s | 71.8440 GHz |
| trap, 0.25 ps, stop 0.6001 ns, KLU | 2,432 | 19.4 s | 71.8189 GHz |

CPU varies by about 20 % from run to run on this machine (the same gear run took 61 s in an earlier batch), so the number of time points is the steadier measure of cost. Trap at 0.2 ps with a stop at 0.6 ns gave the same frequency and then stopped at its last point.

## Full tuning runs

| Corner | Options | Time points a point | CPU a point | coverage_margin | overlap_margin | pout_min |
|---|---|---|---|---|---|---|
| tt | gear, 0.1 ps | 6,035 to 6,046 | 54.7 s | -8554.9 MHz | 656.2 MHz | -7.72 dBm |
| tt | trap, 0.2 ps, KLU | 3,026 to 3,033 | 22.6 s | -8552.6 MHz | 657.3 MHz | -7.72 dBm |
| ss_hot | gear, 0.1 ps | 6,036 to 6,048 | 55.1 s | -12257.9 MHz | 323.2 MHz | -15.16 dBm |
| ss_hot | trap, 0.2 ps, KLU | 3,026 to 3,033 | 22.3 s | -12255.8 MHz | 322.5 MHz | -15.15 dBm |

Point by point, trap reads -1.9 to +2.3 MHz from gear at tt and +1.8 to +3.2 MHz at ss_hot, and the output powers agree within 0.01 dB. The CPU a point includes the operating point and a share of the netlist parsing.

The edges deck at tt (vdd 1.71 V, vctl 1.14 V, vbuf 1.71 V) gave an edge_margin of -8288.9 MHz with gear and -8300.6 MHz with trap. Four of its five points agree within 3 MHz. The fifth, band 0 at 0.2 V, has the largest swing (650 mV), its frequency still rises by 0.4 GHz across the record, and there trap reads 12 MHz lower.

## Start-up and stress

| Bench | Options | CPU | Figures |
|---|---|---|---|
| startup, ss_hot, band 7 | gear, 0.5 ps | 64 s (86 s in a second run) | settle_ns 1.098 |
| startup, ss_hot, band 7 | gear, 0.5 ps, KLU | 46.8 s | settle_ns 1.098 |
| stress, tt, four runs of 1.2 ns | gear, 0.2 ps | 243 s | power_core 12.448 mW, power_total 26.472 mW, oxide 1.2166 V |
| stress, tt, four runs of 1.2 ns | gear, 0.2 ps, KLU | 134.7 s | power_core 12.448 mW, power_total 26.472 mW, oxide 1.2166 V |

## What did not help

Gear with maxord=2 is the ngspice default and changes nothing. A looser reltol (2e-3), abstol (1e-9) or vntol (1e-5) left the Newton iterations near 3.1 a time point, so the cost is not in convergence. With KLU about 70 % of the CPU goes into loading the RF-form MOS models, which no option reaches.

The operating point that every reset redoes takes about 1,250 Newton iterations (2 to 2.5 s, a tenth of a point), because direct Newton fails and ngspice falls back to dynamic gmin stepping. Skipping the direct attempt (noopiter) saves only 100 iterations, a larger itl1 costs more, and gminsteps=20 ends in a transient operating point, which we avoid. Starting from an initial condition instead of the operating point failed in the first tuning runs, as described in the note "Tuning points would not start from a forced initial condition".

A shorter record would need an earlier measured window. On the gear run at tt, counting over 0.2 to 0.5 ns instead of 0.24 to 0.6 ns moves the frequencies by up to 14 MHz, and counting over 0.15 to 0.45 ns by up to 48 MHz, because the period is still settling. The lowest point at ss_hot (64.0 GHz) would also fall under 20 whole cycles in a 0.3 ns window, so we kept the 0.6 ns record.

## Runs

Every run simulated the extracted core (the four drawn blocks from Magic). The gear tuning run at tt is `signoff sim signoff/baobab_tank.toml tuning --corner tt`. The other tuning runs and the single points are plain ngspice runs of that deck, on one fixed copy of its cells netlist, with only the options and tran lines changed, and at ss_hot also the corner's model sections, temperature and supplies. The start-up, stress and edges comparisons each used the deck and cells of their own `signoff sim` run (startup at ss_hot with band=7, stress and edges at tt), again changing only the options and tran lines.
