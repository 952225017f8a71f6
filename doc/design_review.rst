Design review
=============

The plan was reviewed before any circuit was drawn. The reviewers had only the
specification and the plan, worked concrete cases through it by hand from the
kit's model cards, and reported the faults below. The plan was fixed for every
one of them. The last column names the test or run that covers each fault, and
says where that run is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 32 28

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - 80 pH against 80 fF a side resonates at 89 GHz rather than 85 GHz. The
       bank's off capacitance was counted twice and Leq rises 2.3 % from 74 to
       85 GHz, so band 7 at ff_cold bottoms out near 80 GHz and coverage fails.
     - serious
     - Budget recomputed with Cdiff = Cside/2, the line's Leq(f) and each bank
       bit as on minus off. The line is 85.9 um long, 69.1 to 70.5 pH.
     - Rows coverage_typical and coverage. Line module tests of Leq(f). The tank
       capacitance run ``blocks/tank_run.py`` (doc/blocks/tank.md).
   * - DR-2
     - A 2.9 fF LSB with a switch under 1.5 um has Q near 3 at tt, which pulls
       Rp to about 250 ohm and output power to the limit. Sized for Q = 8
       instead, the bank keeps half its capacitance when off and 77 GHz is
       missed at ff_cold by 3.5 GHz.
     - serious
     - Each bit is budgeted from the switch's Ron times its off-state node
       capacitance: 6.2 fF on and 3.1 fF off a side, Q at least 8 at ss_hot.
       The tank moved to 70 pH and the tail to 3.6 mA at code 2.
     - The bank run ``blocks/bank_run.py`` (doc/blocks/bank.md). Rows coverage
       and output_power.
   * - DR-3
     - The sg13_lv_pmos flat band lies at +0.89 V gate to well, so the tune
       range sits in depletion on a convex C-V. From 0.6 to 1.0 V a band moves
       less than one step and misses its upper neighbour.
     - serious
     - Gate bias kept inside its window at every corner, and the varactor
       sized by its weaker side (each half of the tune range at least 1.2 band
       steps at every corner). The plan asked for minimum-length fingers, but
       those do not tune in the kit's model, so the first cut uses 1 um
       fingers and misses the capacitance budget (listed as pending).
     - The varactor run ``blocks/varactor_run.py`` (doc/blocks/varactor.md).
       Rows overlap, overlap_mismatch and oxide.
   * - DR-4
     - ngspice devices are silent, so a symmetric core starts from round-off or
       never. A dead oscillator has a flat envelope and would read a settle
       time of zero.
     - serious
     - A seeded differential PWL current across the tank, the same at every
       run. Below 100 mV of settled differential amplitude no settle time is
       printed and the row fails as not measured.
     - Row startup. Tests of the settle-time measurement on dead, slow, fast
       and ringing envelopes (``tests/test_vcomeas.py``).
   * - DR-5
     - Buffer sinks mirrored from the 200 uA reference put about 84 unit
       emitters on one node, which takes 1.2 to 1.7 ns to charge, so start-up
       fails at ss_cold.
     - serious
     - The buffer sinks take their own rppd and diode on vccbuf. The tail
       mirror runs its legs at 1.5 times the reference's current density with
       emitter degeneration, which leaves 15 unit emitters on iref.
     - Row startup at ss_cold.
   * - DR-6
     - The planted faults of the first plan could not fail their rows.
       Doubling one tail leg stays under 14 mW.
     - serious
     - The power fault must move the core by a factor of several. Because the
       mirror is degenerated, a reference with fewer emitters moves the tail
       by under 20 %, so the fault is a reference resistor drawn at a quarter
       of its width, which multiplies the tail current. The model fault swaps
       the band2 and band0 lines at the bank.
     - The ``[[fault]]`` entries. Only the power fault exists so far; the
       model, layout and logic faults come with their parts.
   * - DR-7
     - The band switch in the on state at ff_cold sees vctl 1.26 V plus its
       drain ripple, within 20 mV of 1.32 V.
     - moderate
     - On-state drain ripple kept under 40 mV and shown.
     - The bank run at ff_cold (doc/blocks/bank.md). Row oxide.
   * - DR-8
     - About 300 transients at the first plan's rates need 29 minutes on 8
       cores before DRC, LVS and the flow.
     - moderate
     - Tuning and stress points start from a short differential current pulse
       that puts the tank near its settled swing, so 0.6 ns of transient is
       enough. Start-up uses 0.5 ps over 3 ns, and the mismatch run has 4
       samples.
     - CI wall time, recorded in the README with the CPU time of one point of
       each bench.

Review of the first circuit
---------------------------

The first circuit was then read with its sign-off logs and short single-point
runs of its own decks, and the kit's varactor and switch devices were measured
alone at 77 GHz in both of the kit's MOS forms. Two more cases came from a
second reading of the plan (the tank wiring and the search's pacing). The
fixes below are in the circuit, except where the last column says a part is
not built yet or a row is still open in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 32 28

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-9
     - The varactor gate sat at 0.96 vctl, so vctl tuned the oscillator at
       about -16.7 GHz/V and a legal vctl cost 1.85 GHz of coverage.
     - serious
     - vbias is a 50 uA part of iref, mirrored and sent into a 1.8 kohm rppd
       (about 90 mV), and filtered by a cap_cmim. vctl drives switches only.
     - Rows coverage_supplies and output_power_supplies (edges bench, every
       supply at both ends). The noise bench is not built yet.
   * - DR-10
     - With the buffer's bases on the tank (at vcc), vcc at 1.89 V and vccbuf
       at 1.71 V forward-bias the followers' base-collector junctions.
     - serious
     - The bases are AC-coupled by 200 fF and biased from vccbuf through
       3 kohm. The sinks mirror a 200 uA copy of the tail reference through
       a pmos mirror on vccbuf, so their current holds over the corners
       and vccbuf. That bias takes over 4 ns to settle after the ramp,
       which is listed as pending.
     - Rows coverage_supplies and output_power_supplies.
   * - DR-11
     - Each tail code step moves the frequency by 0.6 to 1.0 GHz.
     - serious
     - Code 2 is the operating code and the rows hold there. On the
       extracted core codes 0 and 1 move the 0.6 V frequency by at most
       113 MHz a step from code 2, and code 3 by up to 826 MHz (band 0 at
       ff_cold), more than the overlap margin. Code 0 does not oscillate in
       bands 5 to 7 at ss_hot.
     - ``make tailcodes`` (doc/blocks/tail_codes.md), outside CI.
   * - DR-12
     - During start-up the coupling caps lift the varactor gate to 1.33 V
       across the oxide, which a settled stress run never sees.
     - moderate
     - The stress bench starts from the 200 ps ramp and takes the oxide over
       the whole record. Each varactor gate has an npn13G2 diode clamp to
       ground (the kit's dpantenna did not clamp).
     - Rows oxide and varactor_oxide.
   * - DR-13
     - A band found at 27 C drifts by 22 to 30 MHz/K and misses 79.5 GHz at
       125 C.
     - serious for the system
     - The search runs at the operating temperature. On the extracted core
       every band drifts by -15.9 to -16.6 MHz/K at 0.6 V tune, and no band
       reaches 79.5 GHz at 27 C. On the schematic the bands drift by -19.2
       to -21.8 MHz/K, and band 2, found at 27 C, holds 79.5 GHz from -40
       to 125 C.
     - ``make drift`` (doc/blocks/drift.md) and ``make drift VIEW=schematic``
       (doc/blocks/drift_schematic.md), outside CI. The datasheet's section
       on the temperature window gives both.
   * - DR-14
     - The tank wiring between the line and the drawn cells is in no budget,
       and RC extraction gives it no inductance.
     - serious
     - A fixed floorplan (line, bank, pair, varactor, buffer) and the rails
       written by the line module as ``tank_bus`` from their widths and
       lengths, in every simulation of the core.
     - Every row of the core, through ``build/tank_bus.sp``. Line module
       tests of the rail impedance and the chain order.
   * - DR-15
     - A free-running clock and a slow tester let the search decide all three
       bits on a stale compare.
     - serious
     - A cmp_valid input. After each code is applied the search flushes its
       two-flop synchronizer and waits for cmp_valid to be seen low and then
       high (logic/band_search.sv).
     - Row logic_bench. search_bench runs each corner's model with a tester
       that answers 45 of its clocks after the code changes, and with one on
       a clock about six times faster than the search's. A monitor fails any
       decision that no answer for the code then applied came before.
   * - DR-16
     - In the kit's RF form the first cut's accumulation varactor tunes the
       wrong way with Q near 4.
     - serious
     - Every MOS on the tank runs in the RF form and is drawn as an RF cell.
       The varactor is sg13_lv_pmos in inversion, 12 cells a side of three
       1 um fingers. The kit's svaricap tunes in AC but its transient fails
       above about 85 C, so it can't serve at ss_hot.
     - The varactor block run (doc/blocks/varactor.md) keeps the chosen
       device, its quasi-static form, the svaricap and the first cut as rows.
   * - DR-17
     - With mismatch at ff_cold the first circuit's coverage falls to
       -241 MHz.
     - serious
     - Coverage is run with four mismatch samples at ss_hot and ff_cold.
     - Row coverage_mismatch.
   * - DR-18
     - The tank line paired 76 ohm with an effective permittivity of 9, which
       the paper's line does not support.
     - minor
     - eps_eff 14, which gives the paper's 107 pH at 80 GHz for 98.4 um.
     - Line module test ``test_paper_line_at_eps_14``.
   * - DR-19
     - vbias one Vbe up (0.9 V) puts both candidate varactors outside their
       tuning window.
     - serious
     - vbias is a current into a resistor, about 90 mV, never through a
       diode.
     - The varactor block run and every row of the core.
   * - DR-20
     - A cmp_valid held high across a code change lets a stale compare
       decide the next bits.
     - serious
     - Each decision waits for a rising edge of cmp_valid after its code,
       so a level that is high when the code changes must fall and rise
       again first.
     - Row logic_bench: the search_bench case in which the tester holds
       cmp_valid and the old cmp for 8 clocks after every code change, at
       ten thresholds and every corner's model.
   * - DR-21
     - The swing follows the tail current, and a smaller Leq and an
       AC-coupled buffer cost about 4 dB of output power.
     - serious
     - The tail legs run about 5.6 mA at code 2 and the pair is Nx=3. The
       swing is still short at ss_hot.
     - Rows output_power and output_power_supplies.
   * - DR-22
     - Through its coupling cap a varactor loses ratio, and a gate resistor
       large enough for Q settles slowly after the ramp lifts the gate by
       1.58 V.
     - serious
     - Coupling caps of about ten times the varactor, 2 kohm gate resistors
       and npn13G2 diode clamps.
     - Rows coverage, oxide and startup, and varactor_oxide.
   * - DR-23
     - The full tuning table at eight supply combinations and four corners
       is about 48 minutes of CI.
     - moderate
     - The supply combinations run the short edges bench (band 0 at both tune
       ends and band 7 at every tune).
     - CI wall time, recorded in the README. Rows coverage_supplies and
       output_power_supplies.

Review of the first drawn core
------------------------------

The first drawn core (the four blocks extracted, with the buffer, line and rails
as schematic) was reviewed with its CI run, its block runs and its layouts, and
the revised plan was checked once more (DR-34 to DR-38). Several fixes belong to
the compact core, which is not drawn yet, and the last column says so where the
covering run does not exist yet.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 32 28

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-24
     - The extracted layouts add about 70 fF a side, and the range at tt falls
       from 74.65 to 84.21 GHz on the schematic to 67.7 to 73.4 GHz. Most of
       the varactor's share lies inside the kit's cells.
     - serious
     - Varactor cell chosen for its fixed-to-tuning ratio in the extracted
       form, coupling cap from the budget, bank plate wiring cut. Not done
       yet; it comes with the compact core.
     - Rows coverage_typical and coverage on the extracted core. The tank
       budget run ``python3 blocks/tank_run.py`` gives every block's C a side
       on its extracted netlist (doc/blocks/tank.md). The varactor block run
       on the extracted cell is not built yet.
   * - DR-25
     - The corners move the range by -5.9 % (ss_hot) and +3.1 % (ff_cold),
       mostly through the pair, whose capacitance falls with swing.
     - serious
     - A pair share with a capacitance flat in swing and a spread target of
       3 % either way. The base-coupled pair was tried and did not start on
       the present tank (doc/notes/coupled-pair-start-up.md).
     - Rows coverage and coverage_mismatch. The pair-against-swing table of
       the tank budget run. The one-factor spread run (``make spread``) is
       not built yet.
   * - DR-26
     - With tied bases the pair's Q_pair is 1.81 at ss_hot small signal and
       4.47 at 0.6 V differential, so output power at ss_hot is -15.16 dBm.
     - serious
     - Bases coupled through cap_cmim and biased from vbase. Not landed: it
       does not start in band 7 at ss_hot on the present tank.
     - The tank budget run's pair table (C and Q_pair against swing at tt
       and ss_hot). Rows pair_startup, startup and output_power.
   * - DR-27
     - The varactor tunes as far as the bank, so the eight bands span 8 %
       where about 17 % is needed.
     - serious
     - Bank unit ratio of at least 1.9 extracted with Q on of at least 8 at
       ss_hot. Comes with the compact core.
     - The bank block run ``python3 blocks/bank_run.py``. Rows overlap,
       overlap_mismatch and coverage.
   * - DR-28
     - The rails run 57 um and carry 34 pH and about 30 fF a side, so the
       line carries only 22 of about 56 pH.
     - serious
     - A compact core at the line's open end with each cell drawing its own
       rails. Comes with the compact core.
     - The rail table of the tank line document. The tank budget run, which
       places each block's capacitance at its own tap along the rails. Rows
       coverage_typical and coverage.
   * - DR-29
     - Start-up needs the pair to hold at least 1.5 Q_pair/Q_rest of the
       tank's capacitance, which leaves too little ratio for the corners.
     - serious
     - Band 7 at ss_hot is the start-up case of the budget, checked before
       the line is fixed.
     - The tank budget run prints the pair's share, Q_pair, Q_rest and the
       margin at code 7, 1.0 V and ss_hot. Rows startup and pair_startup.
   * - DR-30
     - The buffer's sink bias takes over 4 ns to build after the ramp, so
       start-up is judged without the buffer's load and power_total without
       its current.
     - serious
     - The buffer's bias settles within 0.3 ns of the ramp.
     - The buffer block run ``python3 blocks/buffer_run.py``
       (doc/blocks/buffer.md), which records the current 1 ns after the ramp
       against its settled value at every corner. Rows startup and
       power_total.
   * - DR-31
     - The kit's RF model widens every finger's charge width while Magic
       extracts the poly and frame around the same fingers, so some fixed
       capacitance may be counted twice.
     - moderate
     - The design is held to Magic's figure and the overlap is recorded.
     - The varactor block run on the extracted cell. Not built yet; it comes
       with the compact core.
   * - DR-32
     - One tuning run on the extracted core takes about 22 minutes, and a CI
       run on a shared machine timed out.
     - serious
     - A cheaper point without dropping points or rows.
     - CI wall time and each bench's CPU time a point, in the README. The
       time-step study (doc/notes/tuning-point-cost.md).
   * - DR-33
     - With coupled bases the collector swings above vcc while the emitter
       sits near 0.35 V, past the open-base breakdown at ff_cold.
     - moderate
     - Peak Vce and Vcb recorded at ff_cold against the kit's figures.
     - A stress run of the coupled pair at ff_cold. Not run, because the
       coupled pair is not in the core.
   * - DR-34
     - Q_rest built from its parts at code 7 and ss_hot is 6.5, not 8, so a
       38 fF pair at Q_pair 1.35 does not start.
     - serious
     - The budget as four share conditions with Q_rest built from the parts
       and a start-up margin of at least 1.25.
     - The tank budget run (doc/blocks/tank.md). Rows startup and
       pair_startup.
   * - DR-35
     - A varactor of under one band step on either half leaves gaps between
       bands.
     - serious
     - The varactor covers three band steps in all and 1.5 on its weaker
       half.
     - The overlap condition of the tank budget run. Rows overlap and
       overlap_mismatch.
   * - DR-36
     - With coupled bases the swing grows, and the varactor gate at band 0,
       1.0 V and code 3 would pass the oxide row.
     - serious
     - A swing window, with output power from the buffer's matching gain.
     - Rows oxide and varactor_oxide at code 3, and output_power.
   * - DR-37
     - With vbase from a diode and a resistor the tail keeps only 0.20 to
       0.28 V at ss_hot.
     - moderate
     - vbase buffered, 0.35 V at every corner, the tail's Vce recorded.
     - The stress run and the crossing runs, once the coupled pair is in the
       core. Not run yet.
   * - DR-38
     - At 20 s a transient CI needs about 245 CPU-minutes.
     - serious
     - 12 s for each 0.6 ns transient and 60 s for each 3 ns run.
     - CPU time a point for each bench and CI's wall time, in the README.
   * - DR-39
     - The ramp leaves the varactor gates one Vbe up, so the swing at ss_hot
       stays 15 % high for ns.
     - serious
     - Gate sinks pulsed by the ramp of vcc.
     - Rows startup and startup_tune_ends against the held run.
