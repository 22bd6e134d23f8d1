Cells of the buffer
===================

The first cells are the ones that make this buffer different from any rail-to-rail amplifier:
the switched degeneration bank and the two input pairs that carry it. ``make`` draws them with the
sizes that ``ledgm size`` writes into ``build/buf32/sizes.json`` (doc/sizing_buf32.md). The tests of
the cells alone also use the plan's start point in ``tests/cases/buf32_start.json``.

rgd_bank
--------

A bank is R0 (``r0_units`` unit strips, two at the sized point) followed by five binary-weighted
segments of 1, 2, 4, 8 and 16 unit strips, all res_high_po at 0.69 um wide (28 um long at the sized
point). Each segment is bypassed by a 5 V transmission
gate while its bit is 0, so code 0 is the lowest resistance. Every bit drives two 5 V inverters:
the first gives the gate of the switch NMOS, the second the gate of the switch PMOS, and the code
input sees a single inverter.

.. list-table::
   :header-rows: 1

   * - port
     - description
   * - TOP
     - to the source of the input device
   * - BOT
     - to the common tail
   * - B0 .. B4
     - code bits, 0 or VDD; bit k switches 2^k units
   * - VDD, VSS
     - supplies; VSS is the substrate tie and the resistors' body

At tt, with BOT at 1.0 V and 1 uA pushed into TOP, the sized bank measures 32.44 kOhm at code 0
and 452.53 kOhm at code 31, and rises with every code (``make bank`` on the extracted netlist of
commit 3282bf6, 2026-12-22). The step between codes is one unit strip (13.7 kOhm at tt) less or
more the on-resistance of the gates that change state, about 1 kOhm each, so it runs from
12.75 kOhm to 16.63 kOhm. The plan's start point (five strips of 28.5 um in R0) measured 74.8
and 502.2 kOhm. ``tests/test_bank.py`` holds the hand calculation these are compared with.

inpair_n and inpair_p
---------------------

Each pair cell holds the two input devices and their two banks. M1 (INP) and M2 (INN) are
nfet_g5v0d10v5 of 30 um by 2 um; M3 (INP) and M4 (INN) are pfet_g5v0d10v5 of 40 um by 4 um at the
sized point (doc/sizing_buf32.md gives the reason for the length). The
banks are crossed as the plan asks: RGD1 degenerates M1 and M4, RGD2 degenerates M2 and M3.

.. list-table::
   :header-rows: 1

   * - port
     - description
   * - INP, INN
     - gates of the pair
   * - D1, D2 (inpair_n); D3, D4 (inpair_p)
     - drains, to the folded-cascode summing stage
   * - TAIL
     - common tail, the bottom of both banks
   * - RGD1_0 .. RGD1_4, RGD2_0 .. RGD2_4
     - the channel's code, the same in both banks; the offset trim moves them apart by a few
       codes at most, and with RGD1 at 16 and RGD2 at 0 the buffer's output latches far below a
       4.0 V input at tt
   * - VDD, VSS
     - supplies

Layout
------

Magic's generators draw one cell of each distinct device: the unit strip, the inverter and switch
transistors, and one unit of each input device. klayout.db places and wires them.

Each input device is split into two units of two fingers, placed as dummy, A, B, B, A, dummy in one
row with the dummies' terminals on the supply. The NMOS row sits in a p+ guard ring on VSS. The
PMOS row sits in its own n-well whose only tap is its n+ guard ring on VDD.

The banks' unit strips form one array with a dummy strip at each end. The two banks of a pair are
interleaved strip by strip within each segment (R0, then segment 0 to 4) in the order A, B, B, A,
so that the two banks' parts of every segment share a centroid and a gradient along the array falls
on both alike; the one-strip segment 0 is A, B and its neighbours alternate which bank leads. Each
bank's part of a segment runs as a serpentine: neighbouring strips of one bank are joined on met1,
and a link that steps over the other bank's two strips runs on met3 above them, on via1 and via2
stacks whose met2 the router keeps its verticals away from.
Below the array sit the switch rows: the NMOS row over its p+ tap strip, then the PMOS row in an
n-well over its n+ tap strip.

Wiring uses met2 verticals from each terminal to a met3 track of its net, so two nets meet only
where a vertical crosses a track on the other layer. Terminals on a supply drop onto a nearby tap
strip or ring side instead. The switch columns are shifted so that no terminal lies within a wire
pitch of a wire that leaves the array. Every port is labelled on its track, tap strip or terminal
metal in the top cell.
