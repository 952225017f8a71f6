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
