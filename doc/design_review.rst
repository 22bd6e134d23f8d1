Design review findings
======================

These are the findings R1 to R11 of the design review of the buffer plan, each with the fix the
plan took and what in this repository covers it today. A finding that nothing covers yet names
the step of the plan that will. The figures come from the runs named in doc/sizing_buf32.md.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The trim lever was sized as C_c x R_max, but a 4 V step is mostly slewing, so spread_ratio
       came to 0.52 to 0.86 against its limit of 0.5.
     - blocks spread_ratio and the fault rgd_switch_short
     - A slew boost in each tail that flows through the bank; C_c 2 pF, R0 70 kOhm; a step model
       with boost, throttling and drop-out in ledgm size.
     - ``ledgm size`` holds the step model with boost, throttling and drop-out and its lever
       relation at ff_cold, both supplies (doc/sizing_buf32.md). The step model is compared with a
       transistor transient at tt in ``tests/test_buf32_schematic.py``. The charge bench, with the
       trim search in its deck, runs on the schematic at every corner in ``signoff run``; at
       ff_cold, 4.75 V spread_ratio is 0.04 and 0.07 (rising, falling), and the gate before layout
       is recorded in doc/sizing_buf32.md. It missed at ff_cold, 5.25 V with the first sized point
       and is met with the second; it is still missed at fs_cold, which is listed in
       signoff/pending.
   * - R2
     - The code-0 charging rate had no margin: 94.9 % at ss_hot and ss_cold, 4.75 V, against 95 %.
     - blocks charge_rate
     - The boost, and sizing at ss_hot and ss_cold with 4.75 V, cap-high and the code-0 switch
       resistance.
     - ``ledgm size`` sizes the code-0 rate at ss_hot and ss_cold, 4.75 V, cap-high
       (charge_rate relation, doc/sizing_buf32.md). The charge bench on the schematic, switches
       included, gives charge_rate at ss_hot and ss_cold, 4.75 V in ``signoff run`` (the gate before
       layout in doc/sizing_buf32.md). The code-0 switch resistance was measured on the plan's
       start-point bank: R(0) 74.8 kOhm against 69.8 kOhm of R0 alone (``make bank``, tt, BOT at
       1.0 V, 1 uA), so the five closed gates add about 5 kOhm.
   * - R3
     - Retuning for R1 and R2 pushed V_drop to 1.2 to 2.5 V, so at ss_cold, 4.75 V and code 31
       neither pair works between 2.07 and 2.45 V.
     - blocks dc_error and the offset rows
     - The boost carries the slew, so the quiescent tails stay at 2 uA and V_drop near 0.5 V;
       ledgm size rejects points whose ranges do not overlap.
     - ``ledgm size`` refuses a point whose ranges do not overlap at ss_cold, 4.75 V, code 31
       (common_range relation; at the sized point the overlap is 1.16 V and V_drop 0.42 V). The dc
       bench on the schematic at ss_cold, 4.75 V, code 31 is ``test_dc_code31_ss_cold`` in
       ``tests/test_buf32_schematic.py``.
   * - R4
     - At code 31 the folding sources' mismatch is multiplied by the whole bank, giving 3 sigma
       offsets of 13 to 32 mV against 10 mV.
     - blocks offset_*_code31
     - The offset relation in ledgm size includes the term; R_max no larger than the lever needs,
       folding current cut to 0.5 uA plus the pair current, large folding devices.
     - Measured, not met. ``ledgm size`` holds the offset relation with the folding-source term at
       code 31 and prints beside it the mirror M9/M10, which the plan's relation leaves out. The mc
       bench runs 20 samples at both codes; ``make bench`` gives the picture at tt, ss_hot, ff_cold
       and sf_hot, both supplies (doc/sizing_buf32.md): at code 31 sigma is 7 to 22 mV and some
       samples sit hundreds of mV off. The change of structure that this needs is the next issue
       (findings R12 to R16 of the review of the code-31 offset and the boost latch); the rows stay in
       signoff/pending.
   * - R5
     - gm_out / 20 pF about 2 Gm_mid / C_c could not hold within 30 uA with C_c = 1 pF; p2/wu came
       to 0.8 to 1.1.
     - blocks pm_20p, or iq
     - C_c 2 pF, R0 setting Gm_mid, cascoded Miller in the relation.
     - ``ledgm size`` holds the phase-margin relation at ff_cold and sf_hot (two-pole estimate at
       20 pF, 50.4 degrees at the sized point). The loop bench on the schematic at Vin 2.2 V, code 0,
       ff_cold and sf_hot is ``test_phase_margin_mid_range_code0`` in ``tests/test_buf32_schematic.py``.
   * - R6
     - The CI budget counted bench CPU minutes only; a full signoff run is about 540 ngspice runs
       per design, about 120 minutes on 2 cores.
     - blocks the flow on 2 cores
     - Budget by run count; time the full buf32 run, faults included, before buf40.
     - The full ``signoff run`` of buf32 on the schematic, with the dc, loop, charge and mc benches,
       is timed with its run count and CPU time in doc/benchmarks.md. The benches' own faults
       (rgd_switch_short, input_half_width, miller_quarter) are not planted yet, so their runs are
       not in that count.
   * - R7
     - ``ledgm bench --corners tt,ss,ff,sf,fs`` names corners the lock does not define, and
       signoff sim stops.
     - blocks the flow
     - A process name maps to every locked corner of that process; exact names pass through; an
       unmatched name is an error.
     - ``ledgm bench`` and ``ledgm trim`` map a process to every locked corner of that process and
       pass exact names through; ``--mc`` and ``--seed`` become ``--samples`` and ``--seed``. The tests
       are ``test_a_process_stands_for_each_of_its_corners``, ``test_a_made_up_corner_is_an_error``
       and ``test_bench_with_a_made_up_corner_runs_nothing`` in ``tests/test_characterise.py``, and
       ``test_a_made_up_corner_fails`` in ``tests/test_trim.py``.
   * - R8
     - A buf40 deck written from the 40-inch panel file prints no pm_220p and misnames the 300 pF
       rate.
     - blocks the flow for buf40
     - Decks take load, time and R_Routing from the locked rows they serve; buf40 has charge and
       charge40.
     - Nothing yet. The buf40 signoff run.
   * - R9
     - With RGD1 on M1 and M3 one LSB of trim moves the two pairs' offsets in opposite directions,
       nearly cancelling at 2.2 V.
     - stretch only (offset_trimmed)
     - Crossed banks: RGD1 on M1 and M4, RGD2 on M2 and M3; the offset search tries both signs.
     - The crossing is in the cells: ``tests/test_schematic.py`` reads RGD2 on M3 and RGD1 on M4 in
       the inpair_p netlist, and signoff's LVS matches the layout to it. The mc bench searches the
       whole range of RGD1 - RGD2 without assuming a sign (``tests/test_mc.py`` runs it on a
       behavioural buffer with both signs). One step moves the offset by about 16 mV at 2.2 V, so
       the search always keeps d = 0 and offset_trimmed (3.4 to 3.7 mV, stretch) stays out of reach
       for that reason.
   * - R10
     - Four banks at 0.69 um and about 580 kOhm each take about 5800 um2 before heads, rings and
       switches.
     - stretch only (area)
     - Recorded; a narrower bank only after the bank mismatch term is rechecked.
     - Recorded by signoff's lvs figures at the sized point (unit 57 um, one unit in R0):
       inpair_n 9891 um2 and inpair_p 11137 um2, each with two banks and their switches, and
       rgd_bank 4364 um2 alone (signoff run of buf32, 2026-12-20). The area row of buf32 is measured
       once the buffer is drawn.
   * - R11
     - rgd_switch_short is caught only if the shorted bit is set in the codes the search finds.
     - the fault may catch nothing
     - The MSB switch of one RGD1 bank is shorted.
     - Nothing yet. The fault rgd_switch_short comes with the buffer's layout and the charge bench.
