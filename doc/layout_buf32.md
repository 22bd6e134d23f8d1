# Layout of buf32

`ledgm layout build/buf32` draws the whole buffer flat into `build/buf32/buf32.gds`, from the same
Magic devices and the same floorplan steps as its cells `rgd_bank`, `inpair_n` and `inpair_p`. Every
transistor sits in a block of its own kind inside a guard ring, the blocks stand on shelves above the
two input pairs, and one router wires the whole cell with met2 verticals and met3 tracks. The
picture below is made by `make picture` (ledgm/layout/picture.py) from that GDS.

![buf32](layout_buf32.png)

## Floorplan

From the bottom up:

| shelf | blocks |
| --- | --- |
| 1 | the NMOS pair with its two banks (left) and the PMOS pair with its two banks (right), each as `inpair_n` and `inpair_p` draw them: switch rows, the unit-strip array, the pair in its ring |
| 2 | folding sources and their reference (`folding`), the folding shares (`shares`), the PMOS and NMOS cascodes |
| 3 | the mirror M9/M10, the detector pairs, the NMOS boost devices |
| 4 | the NMOS and PMOS bias mirrors, the PMOS boost devices, the NMOS class-AB control |
| 5 | the PMOS class-AB control, the output devices with their replicas, the Miller capacitors CC1 and CC2 |

The output devices MPO and MNO sit on the top shelf under the OUT pin. The ports are met2 pins on
the top edge, in the plan's order from the left (VDD, VSS, INP, INN, OUT, IBIAS, RGD1_0 to RGD1_4,
RGD2_0 to RGD2_4), each labelled once on its met2 in the top cell.

## Matched groups

Each device of a matched group is drawn as units of one size, and every unit of device D is an
instance of its own copy of the Magic cell, named `u_D`, so that the GDS tells the devices apart.
The units of a group are placed about one centroid with a dummy of the neighbouring unit's size at
each end of every row. Devices of different width in one row are centred on the row's centre line.

| group | devices | arrangement |
| --- | --- | --- |
| folding | MPF, M5, M6 (five series units of 20/16 um each) | three rows of five, each device's units centred on the middle unit |
| cascode_p | M7, M8 | A B B A, halves |
| shares | MFAU, MFBU, MFAD, MFBD | A B C D D C B A, halves |
| mirror | M9, M10 | A B over B A, halves |
| cascode_n | M11, M12 | A B B A, halves |
| detector_n | MDU1, MDU2 | A B over B A, halves |
| detector_p | MDD1, MDD2 | A B over B A, halves |
| control_n | M14, MRN2, M20 | halves, mirrored about the row's centre |
| control_p | MRP2, M13, M19 | halves, mirrored about the row's centre |
| replica_n | MNO, MRN1 | MNO's halves either side of MRN1 |
| replica_p | MPO, MRP1 | MPO's halves either side of MRP1 |
| input_n, input_p | M1, M2 and M3, M4 | A B B A, as in the pair cells |

`tests/test_layout_buf32.py` reads the gate area (poly over diffusion) of every unit from the GDS and
holds the centroids of each group's devices within one grid step (5 nm), and fails each group with
one device moved by one unit (ledgm/layout/checks.py).

The up detector pair MDU1/MDU2 was sized at 0.5/8 um, whose halves would be narrower than the
kit's 0.42 um. `ledgm size` now sizes it at the longest length (16 um) for the same gm/ID, which
gives 1.0/16 um and halves of 0.5 um. On the schematic that moved offset_mid_code31 from 14.3 to
172.2 mV (samples held by the boost) and latch_rise from 106.9 to 36.9 mV.

The RGD1 and RGD2 banks of each pair are interleaved strip by strip within each segment (A, B, B,
A), so both banks' parts of a segment share a centroid; the cells' floorplan is described in
doc/cells.rst.

## Guard rings and taps

Every block sits in its own guard ring on its body's supply: a p+ ring on VSS around the NMOS
blocks, and an n+ ring on VDD in the block's own n-well around the PMOS blocks. A block of two or
three rows has a tap strip of the ring's kind between its rows, tied to the ring, because the
latch-up rule (LU.3) wants a tap within 15 um of every diffusion and the folding rows are 20 um
tall. VSS is the only substrate tie. The switch rows of the banks keep the tap strips of the cells
(an n+ strip under the PMOS row in its n-well, a p+ strip under the NMOS row), not rings.

## Wires for the output current

The largest output current is the 4.3 V step across the shortest routing line (0.3 kOhm) and the
data line's 3 kOhm, 1.3 mA. OUT and the supply wires of the output devices are drawn for it at the
kit's average current limits at 90 C (2.8 mA/um for met1 and met2, 6.8 mA/um for met3, 0.29 mA for
each via1 and 0.48 mA for each via2):

| item | drawn | carries at most |
| --- | --- | --- |
| met2 verticals and met3 tracks of OUT, VDD and VSS | 1.1 um | 3.1 mA (met2) |
| source and drain strips of MPO and MNO | a column of up to four via1 under a 1.1 um met2 pad | 1.16 mA each; MPO has four drain strips, MNO two |
| a wide vertical onto a track | three via2 | 1.44 mA |
| OUT onto each Miller capacitor's bottom plate | three via2 | 1.44 mA |
| the VDD, VSS and OUT port pins | 1.1 um met2 | 3.1 mA |

The other supply pins drop onto their ring's rail through one via1, and the rails are strapped to
their net's track; they carry bias currents of a few microamperes.

## Miller capacitors

CC1 and CC2 (22 x 22 um, cap_mim_m3_1) sit side by side on the top shelf. Their bottom plates
(met3) are OUT and their top plates (capm, through met4) are FB and GB. No met3 track of the router
runs within 1.6 um of a capacitor's band, for the spacing of met3 to the bottom plate (capm.2b) and
of capm to other met3 (capm.11). They are not placed above devices: the router's met3 tracks run over
the device rows, so a capacitor over devices would need a region kept free of met3, which the
floorplan does not make yet. That was not tried.

## Area

The bounding box is 232.8 x 215.8 um, 50231 um2, ten times the 5000 um2 of the area row (stretch),
which stays out of reach. The parts below are the boxes of their blocks with rings and wells, from
`build/buf32/buf32.area.json`, which `ledgm layout` writes and prints (layout of 2026-12-20).

| part | um2 |
| --- | --- |
| input pairs | 1409 |
| banks and their switches | 10852 |
| summing stage (folding, cascodes, mirror) | 10662 |
| class-AB control and output | 1392 |
| slew boost (shares, detectors, boost devices) | 2840 |
| bias | 1052 |
| Miller capacitors | 1236 |
| routing and spacing | 20787 |
| buf32 | 50231 |

The folding block alone is 9050 um2, from 15 units of 20/16 um and their dummies. Routing and
spacing take 41 % of the box: the shelves keep the height of their tallest block, and the ports
have a band of their own.

## Extraction

The spec rows of buf32 are judged on its extracted netlist in CI's one `signoff run`
(`make signoff`), which also checks drc, lvs and pex of every layout. The extraction has wiring
capacitance only (`parasitics = "c"`, 4384 fF of wiring in buf32). With wire resistance
(`parasitics = "rc"`) the netlist holds 31137 wire resistors, three quarters of them on VSS with
values up to 9.1e14 Ohm, and no bench run finished within 20 minutes, so that item stands in
signoff/pending under ledgm:layout:rc and `tests/test_extracted_figure.py` compares the two
extractions at one point of each figure that wire resistance can move.

| row | limit | schematic | extracted |
| --- | --- | --- | --- |
| dc_error | 10 mV max | 4.98 (ss_hot, 5.25 V) | 2.33 (ss_hot, 5.25 V) |
| iq | 30 uA max | 24.15 | 24.29 |
| pm_20p | 45 deg min | 70.7 (sf_hot, 5.25 V) | 62.1 (sf_hot, 5.25 V) |
| pm_220p | 45 deg min | 70.9 | 65.8 |
| charge_rate | 95 % min | 95.17 (sf_hot, 4.75 V) | 94.98 (sf_hot, 5.25 V), misses |
| spread_ratio | 0.5 max | 0.791 (fs_cold, 4.75 V), misses | 1.37 (fs_cold, 5.25 V), misses |
| rate_monotonic | 1 min | 0 (fs_cold, 4.75 V), misses | 0 (fs_cold and ss_cold), misses |
| offset_low_code0 | 10 mV, 3 sigma | 7.37 | 9.02 |
| offset_mid_code0 | 10 mV, 3 sigma | 3.86 | 5.34 |
| offset_high_code0 | 10 mV, 3 sigma | 196.1 (ss_cold, 5.25 V), misses | 6.63 |
| offset_low_code31 | 10 mV, 3 sigma | 28.3, misses | 30.6, misses |
| offset_mid_code31 | 10 mV, 3 sigma | 172.2, misses | 1002, misses |
| offset_high_code31 | 10 mV, 3 sigma | 1784, misses | 2234, misses |
| latch_rise | 50 mV max, every sample | 36.9 | 996 (27 of 240 runs out), misses |
| latch_fall | 50 mV max, every sample | 17.4 | 24.0 |

The extracted figures come from `signoff run signoff/buf32.toml` of 2026-12-21 (build/signoff/buf32 of
this layout with the decks of that day), the same figures as the first extracted run of 2026-12-20, and
the schematic's from `make bench-signoff` of 2026-12-20, 22:32 UTC. The latch and the code-31 offsets are
far worse on the layout, and charge_rate misses by 0.02 points at sf_hot.

`tests/test_extracted_figure.py` reads the "c" figures from that run and simulates the rest. At code
31, sf_hot, 5.25 V the schematic gives 4.630 mV, the "c" extraction 1.860 mV and the "rc"
extraction 1.851 mV (run of 2026-12-21). The difference to the schematic does not come from the
wiring: the extracted netlist without its wiring capacitors gives 1.860 mV again, and with the
parallel units of every device merged back into one device of their summed width it gives
4.636 mV, the schematic's figure. The sky130 models are binned by width, so a device drawn as two
halves or as fingers is simulated with the parameters of its unit. Wire resistance moves that figure
by -0.009 mV and the code-0 charging rate through 1.8 kOhm by +0.003 and -0.000 points (rising,
falling; sf_hot, 5.25 V), where the output carries its largest current.

We expect the same cause behind the latch and the code-31 offsets, because the boost's ratioed
devices are drawn with unequal finger widths (the share MFAU as two halves of two 10 um fingers
against the 2 um diode MPYU, the tail boosts as 12 um fingers), so their ratios on the layout are not
those the schematic was sized with. That was not checked by a run. Drawing every ratioed device from
equal unit fingers, in the schematic as in the layout, is the next step.
