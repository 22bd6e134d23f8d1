Design review findings
======================

These are the findings R1 to R11 of the design review of the buffer plan, R12 to R16 of the review
of the code-31 offset and the boost latch, and R20 of the review of the boost that follows the pair,
each with the fix the plan took and what in this repository covers it today. A finding that nothing
covers yet names the step of the plan that will. The other findings of that last review (R17 to R19
and R21 to R27) concern the boost that follows both pairs, the trim lever at the cold corners and the
static code-31 offset, the design steps after this one, and are listed here when those are built.
The figures come from the runs named in doc/sizing_buf32.md and doc/benchmarks.md.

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
       relation at ff_cold, both supplies (doc/sizing_buf32.md). ``tests/test_buf32_schematic.py``
       compares the step model at tt with the code-0 rates of CI's sign-off run on the extracted
       netlist and with a transient of the schematic at code 31. The charge bench, with the trim
       search in its deck, runs at every corner in ``signoff run``; on the schematic at ff_cold,
       4.75 V spread_ratio was 0.04 and 0.07 (rising, falling), and the gate before layout is
       recorded in doc/sizing_buf32.md. It missed at ff_cold, 5.25 V with the first sized point
       and was met with the second. With the half-size bank of the change of structure (R12) it
       misses there again (0.618) and at fs_cold (0.789), which is listed in signoff/pending.
       On buf32's extracted netlist (CI's ``signoff run``, 2026-12-21) it misses at fs_cold (1.37
       at 5.25 V) and at tt and ff_cold, 5.25 V (0.51 and 0.53), also in signoff/pending.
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
       On buf32's extracted netlist charge_rate is 94.98 % at sf_hot at both supplies, 0.02
       points short (CI's ``signoff run``, in signoff/pending).
   * - R3
     - Retuning for R1 and R2 pushed V_drop to 1.2 to 2.5 V, so at ss_cold, 4.75 V and code 31
       neither pair works between 2.07 and 2.45 V.
     - blocks dc_error and the offset rows
     - The boost carries the slew, so the quiescent tails stay at 2 uA and V_drop near 0.5 V;
       ledgm size rejects points whose ranges do not overlap.
     - ``ledgm size`` refuses a point whose ranges do not overlap at ss_cold, 4.75 V, code 31
       (common_range relation; at the sized point the overlap is 1.16 V and V_drop 0.42 V). The dc
       bench at ss_cold, 4.75 V, code 31 is ``test_dc_code31_ss_cold`` in
       ``tests/test_buf32_schematic.py``, which reads CI's sign-off run on the extracted netlist;
       there dc_error is 2.33 mV at most (ss_hot, 5.25 V).
   * - R4
     - At code 31 the folding sources' mismatch is multiplied by the whole bank, giving 3 sigma
       offsets of 13 to 32 mV against 10 mV.
     - blocks offset_*_code31
     - The offset relation in ledgm size includes the term; R_max no larger than the lever needs,
       folding current cut to 0.5 uA plus the pair current, large folding devices.
     - Measured, not met. ``ledgm size`` holds the full offset relation of R12, with the folding
       sources, the mirror and the cascodes, and refuses the sized point. The mc bench runs 20 samples
       at both codes at all six corners in ``signoff run``; the figures and the change of structure
       are in doc/sizing_buf32.md, and the offset rows at code 31 stay in signoff/pending.
       On buf32's extracted netlist the code-31 rows are far worse (30.6 mV at 0.5 V, and
       samples held off their input at 2.2 and 4.0 V), while the code-0 rows are met (9.0, 5.3 and
       6.6 mV); finding L3 below.
   * - R5
     - gm_out / 20 pF about 2 Gm_mid / C_c could not hold within 30 uA with C_c = 1 pF; p2/wu came
       to 0.8 to 1.1.
     - blocks pm_20p, or iq
     - C_c 2 pF, R0 setting Gm_mid, cascoded Miller in the relation.
     - ``ledgm size`` holds the phase-margin relation at ff_cold and sf_hot (two-pole estimate at
       20 pF, 50.4 degrees at the sized point). The loop bench at Vin 2.2 V, code 0, ff_cold and
       sf_hot is ``test_phase_margin_mid_range_code0`` in ``tests/test_buf32_schematic.py``, which
       reads CI's sign-off run on the extracted netlist; there pm_20p is 62.1 degrees at least
       (sf_hot, 5.25 V).
   * - R6
     - The CI budget counted bench CPU minutes only; a full signoff run is about 540 ngspice runs
       per design, about 120 minutes on 2 cores.
     - blocks the flow on 2 cores
     - Budget by run count; time the full buf32 run, faults included, before buf40.
     - The full ``signoff run`` of buf32 is timed with its run count and CPU time in
       doc/benchmarks.md (``make bench-signoff``). On the schematic it took 9052 s of CPU and on the
       extracted netlist 26849 s (2026-12-20). CI now makes the extracted run, with the faults
       planted at one corner each, and is timed stage by stage (R20).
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
     - Recorded by signoff's lvs figures at the sized point (unit 28 um, two units in R0):
       inpair_n 6951 um2 and inpair_p 7271 um2, each with two banks and their switches, and
       rgd_bank 2809 um2 alone (make bench-signoff, 2026-12-20), against 9891, 11137 and 4364 um2
       with the 57 um unit. buf32 as drawn is 50231 um2, of which the banks and their switches are
       10852 um2 (doc/layout_buf32.md); the area row (stretch) stays out of reach.
   * - R11
     - rgd_switch_short is caught only if the shorted bit is set in the codes the search finds.
     - the fault may catch nothing
     - The MSB switch of one RGD1 bank is shorted.
     - Nothing yet. The buffer is laid out now, but the fault rgd_switch_short is not planted; it
       stays in signoff/pending.
   * - R12
     - Smaller summing current, mirror degeneration and a larger C_c cannot bring the code-31 offset
       to 10 mV; the mirror carries the folding current plus the P pair's half tail at 0.5 V.
     - blocks offset_*_code31
     - A change of structure judged in the full offset relation first, each current taken in the
       region where it is largest.
     - ``ledgm size`` holds the full offset relation (every matched pair of the summing stage, the
       pairs, the banks and a mean term, at three regions, two codes and five corners) and refuses a
       point that misses it; ``tests/test_sizing.py`` holds it just past its limit, the worst region,
       code and corner in both orders and a missing coefficient, and
       ``tests/test_offset_relation.py`` compares its sigma with the mc bench at tt, 0.5 V, code 31.
       The candidates, the three attempts and the gate figures are in doc/sizing_buf32.md. Not met:
       the sized point is refused (38.1 mV), the mc bench gives 14 to 28 mV at 0.5 V, code 31, and the
       offset rows at code 31 stay in signoff/pending.
   * - R13
     - A larger C_c costs code-0 charging rate and cuts 1/Gm(31) little.
     - blocks charge_rate
     - C_c is not a lever on its own.
     - C_c stays at 2 pF. The change of structure halved R_max instead and kept R0 (two 28 um units
       for one 57 um unit), so the code-0 rate is that of the issue-13 point in the step model
       (95.15 % at ss_hot, 4.75 V) and the charge bench gives it at every corner (doc/sizing_buf32.md).
   * - R14
     - Impact ionisation in M20 at 3.4 V from drain to source gives a systematic offset of 5 mV at
       5.25 V and code 31 that nothing matches, and eats the dc_error margin.
     - blocks offset_low_code31 at 5.25 V, and dc_error's margin
     - A mean term for unmatched branch currents in the relation; class-AB devices at low V_DS or a
       true replica.
     - The offset relation's mean term takes the body currents of M19, M20, M13 and M14 from an
       operating point at the translinear loops' voltages at 5.25 V (6.7 mV at tt for the issue-13
       point against 5.16 mV measured; 3.8 mV at tt and 6.6 mV at sf_hot for the sized point, whose
       bank is half as large). Letting the PMOS M19 carry the right branch, as M13 carries the left
       one, took the mean below 0.05 mV but made the probed loop gain negative at 0.2 V in the loop
       bench, so the class-AB control is that of the issue-13 point. Not met as a structure; the dc
       error at code 31 and 5.25 V came down from 9.34 to 4.98 mV with the smaller bank
       (doc/sizing_buf32.md).
   * - R15
     - The latch criterion left out the mirror; matching the shares to 0.28 % would delay the boost.
     - blocks offset_*_code31 and the trim at code 31
     - The criterion sums every device carrying boosted current; the share must follow what the bank
       lets the pair deliver.
     - ``ledgm size`` holds the latch relation (shares, folding sources, cascodes and mirror at their
       boosted currents, 4 sigma through 1/Gm at code 31 against the detector's threshold). Not met:
       the shares alone make it 9 to 26 times over at every candidate tried, and no share that follows
       the pair was found (attempts in doc/sizing_buf32.md). The latch rows stay in
       signoff/pending.
   * - R16
     - The forced-error check started cases outside the supply, covered three corners and had no
       threshold.
     - latches could reach layout
     - The locked step at code 31, both edges, in every sample at six corners and both supplies;
       within 50 mV four row times after each edge.
     - The latch bench runs the charge rows' step at code 31 in every sample and prints
       error_rise_mv and error_fall_mv; ``latch_rise`` and ``latch_fall`` in signoff/buf32.toml hold
       them to 50 mV at all six corners and both supplies over 20 samples. The planted fault
       boost_one_side (a 5 uA copy of the up boost into FB only) is caught by signoff's faults check,
       which runs the latch bench on the schematic at tt, 4.75 V with 2 samples (910.9 and
       1080.8 mV against 3.9 mV without it). On the extracted netlist latch_rise misses (996 mV,
       27 of 240 runs) and is in signoff/pending; latch_fall is met (24.0 mV).
   * - R20
     - The CI budget was already spent: 12975 s of CPU for CI with the rows on the schematic, about
       7870 s more for input_half_width at six corners and 26849 s for the rows on the extracted
       netlist, so nothing would land on a 2-core machine.
     - blocks the CI limit on a 2-core machine, and every later step
     - CI measured under taskset -c 0,1; every fault at one corner and supply; every planned bench
       counted before it lands; the extracted rows on "c", with "rc" compared at one point of each
       kind.
     - ``.ci/run`` on clean clones, timed stage by stage (doc/benchmarks.md, CI). Before the change
       (40aaa92, rows on the schematic): 11158 s of wall time and 19780 s of CPU time under
       ``taskset -c 0,1``. After it (a0dd16c, rows on the extracted netlist): 5891 s and 35956 s
       of CPU time on 8 cores; under ``taskset -c 0,1`` it was stopped at 100 minutes in the
       sign-off stage with 22 of the spec run's 528 runs ended. Both targets are missed: 98 minutes
       against 45 on 8 cores, and on 2 cores the CPU time alone comes to 300 minutes, past CI's
       limit of 120. The
       rows run on "c" in CI's one sign-off run, and ``tests/test_extracted_figure.py`` holds "rc"
       within 0.02 points of the code-0 charging rate and 0.05 mV of the code-31 dc error; the
       whole run on "rc" is a 'tool:' row in signoff/pending. The faults run at one corner and
       supply each (input_half_width only at a release, because its bench misses the code-31 rows
       without it).

Findings of the layout step
---------------------------

These came up while buf32 was laid out (doc/layout_buf32.md). They were found by the layout's own
checks and runs, not by a review of the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - The up detector pair MDU1/MDU2 was sized at 0.5/8 um, so its halves for a common-centroid
       pair would be 0.25 um wide, below the kit's 0.42 um.
     - no matched layout of the detector
     - ``ledgm size`` sizes the pair at 16 um for the same gm/ID, 1.0/16 um. On the schematic this
       moved offset_mid_code31 from 14.3 to 172.2 mV (samples held by the boost) and latch_rise
       from 106.9 to 36.9 mV (``make bench-signoff``, 2026-12-20); not studied further.
     - The detector_n group in ``tests/test_layout_buf32.py`` (centroids within 5 nm on the GDS).
   * - L2
     - Rows of 20 um tall PMOS units in one n-well leave diffusion more than 15 um from the ring
       (LU.3, 36 errors in the folding block).
     - blocks drc of buf32
     - A tap strip of the ring's kind between the rows of every block of more than one row.
     - drc of buf32 in ``make signoff``.
   * - L3
     - The extracted dc_error differs from the schematic's (1.86 against 4.63 mV at code 31,
       sf_hot, 5.25 V) because every matched device is drawn as parallel units, which the binned
       models simulate at the unit's width. The wiring has no part in it.
     - the schematic's figures do not carry over to the layout
     - Not fixed: the schematic keeps its one-device form, and the extracted run judges the layout
       as drawn (L5).
     - ``tests/test_extracted_figure.py``: merging the extracted units back into one device per
       group gives the schematic's figure within 0.05 mV, and removing the wiring capacitance
       changes nothing.
   * - L4
     - signoff's extraction with wire resistance (``parasitics = "rc"``) gives 34343 resistors and
       7490 capacitors, and one dc bench run took more than 14 minutes of CPU time; with wiring
       capacitance alone a whole signoff run took 3546 s on 8 cores and 26849 s of CPU time.
     - the spec rows can't be judged on the layout within CI
     - CI judges the rows on the "c" extraction in its one sign-off run (R20); the rc netlist is
       run at one point of each figure that wire resistance can move.
     - ``tests/test_extracted_figure.py`` (rc within 0.02 points of c on the code-0 charging rate
       through 1.8 kOhm and within 0.05 mV on the dc error at code 31, sf_hot, 5.25 V); the whole
       run on "rc" is open in signoff/pending under ledgm:layout:rc. The rc netlist of 2026-12-21
       holds 31137 wire resistors and 7532 capacitors, and a dc run on it did not finish its first
       code within 20 minutes.
   * - L5
     - On the extracted netlist 27 of 240 mismatch samples latch after the rising step (996 mV at
       sf_hot, 4.75 V) against 1 on the schematic, the code-31 offsets are hundreds of millivolts
       at 2.2 and 4.0 V, and charge_rate is 94.98 % at sf_hot.
     - blocks latch_rise, offset_*_code31 and charge_rate on the layout
     - Not fixed. The boost's ratioed devices are drawn with unequal finger widths, so the binned
       models give them other ratios than the schematic's single devices (L3); drawing them from
       equal unit fingers in schematic and layout is the next step.
     - CI's ``signoff run`` on the extracted netlist; the rows are in signoff/pending with their
       extracted figures.

Findings of the boost's split reading
-------------------------------------

These came up while the readings of the input pairs' split for the boost that follows the pair
(issue 21) were judged (doc/sizing_buf32.md, "Reading the pairs' split"). The plan offers the
gate-source reading as one way to read the split without taking current from the summing stage
(ledgm architecture, "The boost follows the pair"); that text is in the shared plan, which this
project does not edit, so the finding stands here.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - A difference pair that reads (INP - INN) - (S1 - S2) does not read the split of a pair whose
       bodies sit on the rail: in weak inversion the split follows the gates' difference over n U_T
       and the sources' difference over U_T. In a scratch transistor run (tt, 4.75 V, INN swept
       against INP at 3.0 V) a reading set to fire at a split of 4 at code 0 fired at 2.08 at code 31
       with a 1 uA tail and at 1.54 and 1.27 with 5 uA.
     - blocks the split detector's threshold, and with it the latch criterion
     - Not fixed. Input devices in wells of their own remove the body term, but the next finding
       remains; a sense finger carries the body effect of its device.
     - the scratch run named in doc/sizing_buf32.md; no committed check yet
   * - S2
     - With each body on its own source, the same reading degenerated by 1389 kOhm on each side fired
       at 4.04 at code 0 with 1 and 5 uA tails, at 5.18 at code 31 with 1 uA and never at code 31
       with 5 uA: the boosted pair's swing at code 31 (about 1.4 V at 5 uA, more at the boost's 13 uA)
       passes the linear range of a difference pair of 0.25 uA a tail.
     - blocks the gate-source reading at code 31 while the boost is on
     - Not fixed. The returned sense finger at a smaller fraction (0.43 to 0.63 mV at one
       thirty-second by the relations, with its mirrors' pole at 46 to 113 kHz) is the next candidate.
     - the scratch run named in doc/sizing_buf32.md; ``ledgm/split.py`` gives the small-signal figures
