# Sizing the 32-inch buffer

`ledgm size tests/cases/panel_32in.toml --out build/buf32` turns the 32-inch panel into the whole
buffer: `sizes.json` with every device, the xschem schematics of the cells and of `buf32`, the netlist
`buf32.spice` and the bench decks (dc, loop, charge, mc and rout). The same step is `ledgm.size_buffer(panel, tables)` in
Python, followed by `ledgm.sizing.write(result, panel, out)`. `make size` runs it after `make tables`.

## The circuit

The buffer is the two-stage class-AB amplifier of the plan, built from the cells that were already drawn.

| block | devices | what it does |
| --- | --- | --- |
| input pairs | `inpair_n` (M1 on INP, M2 on INN), `inpair_p` (M3, M4), each with two `rgd_bank` | both pairs in parallel, banks crossed (RGD1 on M1 and M4) |
| tails | MTN, MTP (1 uA each) and the boost devices MNTU, MNTD, MPTU, MPTD | quiescent tail plus the slew boost, all through the banks |
| boost detectors | MDU1/MDU2 (NMOS pair, up) and MDD1/MDD2 (PMOS pair, down) with their loads | off at balance; the excess over a 1:3 threshold mirror drives the boost |
| summing stage | M5, M6 (folding sources), M7, M8, M11, M12 (cascodes), M9, M10 (mirror) | folded cascode; both INP devices fold into the output branch |
| folding share | MFAU, MFBU, MFAD, MFBD | an adaptive share of the boost into both folding nodes, so the output branch carries the boost |
| class-AB | M13/M14 (floating source), M19/M20 (control), bias replicas MRP1/MRP2, MRN1/MRN2 | sets the output quiescent current and drives the output gates |
| output | MPO, MNO | push-pull output |
| compensation | CC1 (FB to OUT), CC2 (GB to OUT), cap_mim_m3_1 | cascoded Miller, 0.98 pF each at tt |
| bias | MB (IBIAS diode), mirrors to every branch | everything is derived from the 1 uA into IBIAS |

The ports are those of the plan's table, in this order: VDD, VSS, INP, INN, OUT, IBIAS, RGD1_0 to
RGD1_4, RGD2_0 to RGD2_4. Device names, nets and the role of each device are in `ledgm/buffer.py`.

The boost is off while |INP - INN| is below about 0.22 V and fully on above about 0.51 V
(`boost_window_v` in sizes.json, from the table of MDU1 at tt). Fully on, each tail gets 12 uA more,
and each folding node gets a 20 uA share. The share goes into both folding nodes at once, so at
balance it flows down both branches and changes nothing, while during a step it keeps the cascode
M8 (or M7) conducting when the N pair takes its whole boosted tail from one node. A share in one node
only, or one sized by a different kind of mirror than its opposite number, was tried and latched the
boost on at code 31 (see Attempts below).

The up detector drives the shares and the P tail boost directly from its PMOS diode, and the N tail
boost through one more mirror (BNS). Two PMOS diodes (MLU1, MLU2) sit between MPBU and the NMOS diode
MNS. Without them MPBU sees about 4 V from source to drain, and the kit's PMOS then adds impact
ionisation current to its drain: a 0.5 uA copy delivered 2.4 uA in an operating point at sf_hot, 5.25 V, which
made the boost four times too large.

## Design point

| quantity | value |
| --- | --- |
| quiescent tail, each pair | 1 uA |
| folding source, each | 1 uA |
| detector tail, each | 1 uA |
| tail boost | 12 uA (12 times the detector's excess) |
| folding share | 20 uA into each folding node |
| output quiescent current, design | 7 uA |
| class-AB bias branches | 0.25 uA each |
| Miller capacitance | 2 x 22 um x 22 um, 0.98 pF each at tt |
| bank | 0.69 um res_high_po, unit 57 um (27.4 kOhm at tt), R0 one unit |
| R at code 0 and code 31, tt | 27.4 kOhm and 877 kOhm (units only, switches not counted) |
| input devices | N 30 um / 2 um, P 40 um / 4 um |
| mirror M9/M10 | 4.7 um / 8 um, gm/ID 10 |

The P devices are larger than the plan's start point (160 um2 each against 100 um2) because their
mismatch is the largest term of the offset relation at code 31. They are 4 um long rather than 2 um
for the charge bench: with 75 um by 2 um the rising edge at ff_cold, 5.25 V slowed with the code at
about half the pace of the falling edge, and no code kept both edges of the 0.3 kOhm line within half
the untrimmed spread (see The gate before layout). The tail is half the plan's
2 uA: that halves the folding current, which the offset relation multiplies by the whole bank, and the
boost carries the slewing. R0 is one unit instead of three, because with 1 uA tails 1/gm is already
about 100 kOhm and the step model put the code-0 rate below 95 % at ss_hot with three. The unit is
twice the plan's length: with 49.875 um the short channel at code 31 still charged 0.19 points faster
than the long one at code 0 on the rising edge at ff_cold, 5.25 V, in a transient of the sized netlist
(scratch run), although the step model gave the lever 6 points. With 57 um the same transient gave
94.99 % against 95.75 %.

## Relations

Each relation is evaluated at its worst corner with the corner's tables and the kit's resistor and
capacitor corners, which `ledgm size` measures with one ngspice run per corner (a unit resistor and one
Miller capacitor). A point that misses any relation is refused: the command exits with status 2,
names the relation and writes nothing. The figures below are the output of `make size` on this
machine (2026-12-20, P devices 40 um by 4 um).

| relation | figure | limit | margin | where |
| --- | --- | --- | --- | --- |
| charge_rate, code 0, 1.8 kOhm | 95.15 % | 95 % | +0.15 % | ss_hot, 4.75 V, rising edge |
| lever, 0.3 kOhm at code 31 against 1.8 kOhm at code 0 | 8.71 points | 0 | +8.71 | ff_cold, 5.25 V, rising edge |
| common_range at code 31 | 0.94 V | 0 V | +0.94 V | ss_cold, 4.75 V |
| offset_code31, 3 sigma | 9.55 mV | 10 mV | +0.45 mV | tt, code 31 |
| phase_margin, two-pole estimate at 20 pF | 51.2 deg | 45 deg | +6.2 deg | ff_cold, code 0 |
| supply_current, sum of the design currents | 16.5 uA | 30 uA | +13.5 uA | tt |

- **charge_rate** comes from the step model of `ledgm/stepmodel.py`: a Miller integrator fed by both
  pairs, each limited to min(I_tail + I_boost, V_head / R_bank), with the boost ramping over the detector
  window and the pair dropping out where its tail runs out of headroom. V_GS of the device that ends an
  edge is taken from the table at the current its bank lets through, with 3 V from source to body.
- **lever** asks that the shortest line at the slowest code charge no faster than the longest line at
  code 0, on both edges, at ff_cold and both supplies. The weak case is the rising edge at 5.25 V,
  where the P pair helps the N pair for longer.
- **common_range** is the P pair's top (VDD - V_SG - V_drop - 0.2 V) less the N pair's bottom
  (V_GS + V_drop + 0.2 V), with V_GS at 0.5 uA and the body effect of V_drop + 0.2 V.
- **offset_code31** is the plan's relation: the larger pair's sqrt(2) A_VT / sqrt(WL), the banks'
  A_R over their area times V_drop, and two folding sources, each sigma_f I_fold (1/gm + R0 + R_max).
  sigma_f of M5 is 0.166 %, from A_VT and the table's gm/ID of the five-device stack. V_drop at code 31
  is 0.48 V.
- **phase_margin** uses the unity-gain frequency Gm_mid / C_c (Gm_mid twice a pair's Gm at code 0) and a
  second pole at gm_out / 20 pF. Cascoded Miller compensation places the second pole higher, so the
  loop bench's figures are above this estimate.
- **supply_current** adds the quiescent currents drawn from VDD.

### What the offset relation leaves out

The plan's relation has two folding sources. The mirror M9/M10 below the cascodes carries the same
current and its mismatch reaches the input the same way. `ledgm size` prints it beside the relation:
at this point its sigma is 1.90 %, and with it the 3 sigma offset at code 31 would be about 79 mV. At
code 0 the same term is divided by about 7 (1/gm plus a 27 kOhm bank instead of 877 kOhm), which
still leaves the offset rows at code 0 at risk. A long mirror in
strong inversion was tried and its gate pole, at about the loop's unity-gain frequency, made the steps
overshoot (see Attempts). The mc bench now measures the offsets (The mismatch picture, below): at
tt, 4.75 V and code 31 sigma is 18.5 mV at 0.5 V, against 3.2 mV from the plan's relation and 26 mV
with the mirror added, so the relation as the plan writes it is six times short and the mirror term
is not the whole story either. The next issue rebuilds this relation with every term.

## The benches

`templates/*.sp` are rendered by `ledgm/benches.py`, which takes the sweep, the input levels, the
codes, the routing lines and the loads from the `about` text of the rows they serve and refuses a
template that prints a figure no row names. Besides the locked rows, `signoff/buf32.toml` holds one
row of our own, `rate_monotonic` (below).

- **dc**: unity gain, Vin from 0.2 to 4.3 V in 0.1 V steps, one sweep per code; it prints error_mv and
  iq_ua once per code.
- **loop**: the loop is opened at INN by a source between OUT and INN that carries the ac stimulus,
  T = -v(out)/v(inn); the phase margin is 180 degrees plus the phase where |T| first falls through
  0 dB, for 20 pF and for 3 kOhm with 220 pF, at Vin 0.2, 2.2 and 4.3 V and every code. A loop gain
  whose real part is not positive at the lowest frequency has no margin, and the deck makes the run
  fail rather than print one.
- **charge**: each routing line (1.8, 1.05 and 0.3 kOhm) drives 3 kOhm and 220 pF, and each edge is a
  transient of its own that starts from the operating point at 0.3 V or 4.3 V and steps at 100 ns;
  the rate is the capacitor's share of the 4 V step 3.6 us after the edge. The longest line runs at
  code 0 and sets the reference of each edge. For every other line the deck searches the code
  whose worse edge lies closest to the reference. Both rates fall as the code rises, so
  rise + fall - ref_rise - ref_fall falls too, and the code sought is one of the two codes on either
  side of its sign change. The worse edge's error is the larger of the faster edge's lead, which
  falls with the code, and the slower edge's lag, which rises, so its least lies where the two cross,
  at that sign change. Bisection with `alterparam` and `reset` finds that pair in five
  steps after code 0, and a tie keeps the lower code. The deck prints rate_pct and spread_ratio,
  spread_trimmed_pts for each edge, code_monotonic, and a line `trim: R_Routing R Ohm, code C` for
  each line, which `ledgm trim` reads.
- **rate_monotonic** (our row): the search is only as good as its assumption that the rate falls
  with the code. The deck compares every pair of codes it tried on a line, on both edges, and prints
  0 where the higher code charged faster by more than 0.02 points. A flat rate needs no row of its
  own, since it leaves every short line at code 31 and spread_ratio at 1.
- **mc**: one mismatch sample per run. The offsets at 0.5, 2.2 and 4.0 V at code 0 and code 31 are
  operating points in unity gain. The offset trim then sets RGD1 - RGD2 = d, with d from -31 to 31
  (the other bank at 0), at 2.2 V. The deck measures both ends and bisects on the sign of the offset,
  so it assumes neither the direction of the trim nor that it crosses zero, and prints
  offset_trimmed_mv for the better code of the pair at the sign change (or of the two ends, with a
  line saying so, where the offset keeps its sign).
- **rout**: characterisation only, so `signoff run` leaves it out. A 1 A ac current into OUT in unity
  gain gives the closed-loop output impedance at 1 Hz (rout_dc_ohm) and at the frequency where the
  longest line's panel load settles, 1 / (2 pi (1.8 kOhm + 3 kOhm) 220 pF) = 150.7 kHz (rout_ohm), at
  Vin 0.5, 2.2 and 4.0 V and every code. `ledgm bench` prints it beside the paper's 1/gm + R_GD.

signoff runs them on the schematic until the layout exists. `signoff/buf32.toml` sets ngspice's ps
compatibility for its runs: with hsa, ngspice starts every point of a dc sweep with gmin stepping, and
one dc run at tt took about 16 minutes; with ps the same run gave the same figures in 46 s.

### Trim codes and characterisation

`ledgm trim build/buf32 --rrouting 0.3k,1.05k,1.8k --corner tt` (`make trim`) renders the charge deck with the lines
given (the longest first) into `build/buf32/trim/charge.sp` and runs it through `signoff sim` by
pointing the configuration's `charge_deck` entry at it, so the codes in `trim.json` come from the
same search that signoff judges. A process name stands for every corner of that process. A list
with a value that is not a number, a value of 0 or less, a line given twice or fewer than two lines
is refused before anything is written; so is a corner the specification does not have, and a build
folder without its netlist. At tt the search gives code 8 for the 1.05 kOhm line and code 12 for the
0.3 kOhm line at 4.75 V, and codes 9 and 14 at 5.25 V (`make bench-signoff`, 2026-12-20; the codes
at every corner are in the table of Figures on the schematic).

`ledgm bench` runs any of the benches through `signoff sim` at the corners, supplies and sample
count given, and writes `characterisation.md` and `.json`: the range of each figure, and for sampled
figures the mean, sigma (n - 1, as signoff takes it) and abs(mean) + 3 sigma, with every sample whose
offset lies more than 100 mV from zero. Both commands check first that the cells signoff takes from
`build/cells` are the ones inside the build folder's netlist, because a cell folder drawn from
another sizes file would be simulated without a word.

## Figures on the schematic

The figures below come from `make bench-signoff` on this machine (2026-12-20), a whole
`signoff run signoff/buf32.toml` on the schematic of the sized point, read from its run folders in
build/signoff/buf32/spec. Each cell is the worst of its run: of the 32 codes (dc), of the 32 codes
and three input levels (loop), of both edges (charge_rate). The codes are those the charge bench's
search found for the 1.05 and 0.3 kOhm lines (the 1.8 kOhm line runs at code 0).

| corner, VDD | dc_error max (mV) | iq max (uA) | pm_20p min (deg) | pm_220p min (deg) | charge_rate min (%) | spread_ratio rising, falling | codes 1.05, 0.3 kOhm | rate_monotonic |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt, 4.75 V | 0.92 | 18.61 | 78.7 | 77.6 | 95.52 | 0.043, 0.047 | 8, 12 | 1 |
| tt, 5.25 V | 6.13 | 19.13 | 78.6 | 77.6 | 95.56 | 0.315, 0.354 | 9, 14 | 1 |
| ss_hot, 4.75 V | 1.49 | 18.82 | 80.5 | 77.8 | 95.40 | 0.078, 0.067 | 6, 9 | 1 |
| ss_hot, 5.25 V | 9.11 | 19.30 | 80.3 | 77.9 | 95.45 | 0.256, 0.373 | 7, 11 | 1 |
| ss_cold, 4.75 V | 0.15 | 20.98 | 82.1 | 81.1 | 95.52 | 0.217, 0.037 | 6, 9 | 1 |
| ss_cold, 5.25 V | 2.40 | 21.60 | 82.1 | 81.2 | 95.56 | 0.256, 0.196 | 6, 10 | 0 |
| ff_cold, 4.75 V | 0.34 | 21.18 | 77.4 | 78.1 | 95.69 | 0.041, 0.067 | 11, 17 | 1 |
| ff_cold, 5.25 V | 3.10 | 23.24 | 77.7 | 78.4 | 95.72 | 0.312, 0.301 | 12, 19 | 1 |
| sf_hot, 4.75 V | 1.22 | 16.65 | 75.8 | 74.8 | 95.31 | 0.016, 0.101 | 8, 12 | 1 |
| sf_hot, 5.25 V | 9.34 | 17.04 | 75.5 | 74.9 | 95.36 | 0.252, 0.172 | 9, 14 | 1 |
| fs_cold, 4.75 V | 0.18 | 23.38 | 75.5 | 74.1 | 95.72 | 0.531, 0.604 | 9, 15 | 0 |
| fs_cold, 5.25 V | 2.69 | 24.15 | 79.7 | 78.8 | 95.84 | 1.152, 1.078 | 9, 18 | 0 |

Every dc, loop and charge_rate value is met on the schematic, and spread_ratio is met at every
corner but fs_cold. The phase margins are far above the relation's two-pole estimate (51.2 degrees),
because the cascoded Miller capacitors move the second pole up. The dc error is the thin one: at
5.25 V and code 31 it grows from about 3 mV in the middle of the range to 9.34 mV at Vin 0.2 V
(sf_hot), where only the P pair works and Gm at code 31 is smallest. The margin of 0.66 mV is
unlikely to survive extraction, so the dc error at code 31 and 5.25 V is the first figure to watch
once the layout exists. The codes never rise as the line gets longer (code_monotonic is 1 at every
corner).

At fs_cold, and at ss_cold with 5.25 V, the rising edge of the 0.3 kOhm line does not slow steadily
with the code. At fs_cold, 4.75 V it charges to 98.18 % at code 8, 98.74 % at code 12 and 98.40 % at
code 14, while the falling edge falls from 97.42 % to 94.34 % over the same codes. Transients of the
sized netlist at fs_cold, 4.75 V (scratch runs that read the currents of the pair, the boost copies,
the shares and the output devices every few hundred ns) show why. The N tail's boost MNTU carries 12
to 17 uA while each folding share carries 7.4 uA, so the N pair draws more from the folding nodes
than the shares put in. The cascodes M7 and M8 and the mirror then carry no current, nothing pulls
the output gate back, and the output PMOS still sources 340 uA after the output has passed 4.3 V: the
output overshoots to 4.52 V at code 8 and 4.48 V at code 12, and the code moves the timing of the
overshoot as much as the rate. The search keeps the code whose worse edge is closest, but no code
brings both edges within half the untrimmed spread, so spread_ratio at fs_cold misses and
rate_monotonic reads 0. A boost whose share follows what the pair actually draws is one of the
changes of structure of the next issue, and both rows stay in signoff/pending with these figures.

The step model against a transient of the schematic (`tests/test_buf32_schematic.py`, tt, 4.75 V,
1.8 kOhm):

| code | edge | schematic | step model |
| --- | --- | --- | --- |
| 0 | rising | 95.52 % | 95.56 % |
| 0 | falling | 95.77 % | 95.59 % |
| 31 | rising | 77.26 % | 71.97 % |
| 31 | falling | 79.45 % | 72.32 % |

At code 0 the model is within 0.18 points, inside the test's tolerance of 1 point. At code 31 the
model is 5.3 to 7.1 points slow, a known miss that the test keeps as a strict xfail. The model's
pair is one degenerated transconductor with the bank of the code, and it has no impact ionisation in
the PMOS pair, whose drain current at 3 to 4 V from source to drain is well above its channel current
in the kit's models. Because the model is slow at code 31, its lever margin (8.7 points) overstates
the real one. With the first sized point (P devices 75 um by 2 um) the transient at ff_cold, 5.25 V
gave 0.76 points (94.99 % for 0.3 kOhm at code 31 against 95.75 % for 1.8 kOhm at code 0, scratch
run); with 40 um by 4 um the rising edge of the 0.3 kOhm line reaches 95.54 % at code 24 against
95.72 % (scratch run), and the charge bench finds code 19 at that corner.

## Output impedance against 1/gm + R_GD

The paper pictures the buffer as a resistance 1/gm + R_GD in series with the routing line
("An Active-Matrix OLED Driver CMOS IC With Compensation of Non-Uniform Routing-Line Resistances in
Ultra-Thin Panel Bezel", Section II, equation (1)). Our buffer is a two-stage amplifier whose output
stage is inside the loop, so its closed-loop output impedance is far below that and the code acts
through the loop instead. `ledgm bench build/buf32 --benches rout --corners tt --vdd 4.75` gives
(2026-12-20, Ohm, the paper's figure in kOhm, for the pairs that work at each level):

| code | 0.5 V at 1 Hz | 0.5 V at 150.7 kHz | 0.5 V, 1/gm + R_GD | 2.2 V at 1 Hz | 2.2 V at 150.7 kHz | 2.2 V, 1/gm + R_GD | 4.0 V at 1 Hz | 4.0 V at 150.7 kHz | 4.0 V, 1/gm + R_GD |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | 4.6 | 150 | 130 | 0.80 | 54 | 64 | 1.4 | 93 | 125 |
| 8 | 12.9 | 358 | 349 | 2.3 | 147 | 173 | 4.0 | 231 | 344 |
| 16 | 20.7 | 473 | 568 | 3.8 | 222 | 283 | 6.6 | 306 | 563 |
| 24 | 28.2 | 530 | 787 | 5.4 | 273 | 392 | 9.1 | 341 | 782 |
| 31 | 34.4 | 557 | 979 | 6.7 | 303 | 488 | 11.3 | 357 | 973 |

Near dc the impedance is 1 / (Gm R1 gm_out), with R1 the resistance at the output gates, and only Gm
moves with the code, so it rises from code 0 to code 31 by the same factor as the paper's
1/gm + R_GD: 7.5 measured against 7.5 at 0.5 V and 8.2 against 7.8 at 4.0 V.
`tests/test_rout.py` holds that hand estimate (within 15 %) and a second check: at code 0 the
bench's impedance equals Z_ol / (1 + T) of two open-loop runs, the output driven with the loop held
open at INN and the loop bench's probe, within 3 % at dc and at 150.7 kHz (Blackman's formula).
At 150.7 kHz, where the 1.8 kOhm line's load settles, the impedance is 54 to 557 Ohm, comparable
with the routing lines themselves, and it flattens at high codes where the loop's unity-gain
frequency falls towards 150.7 kHz.

## The gate before layout

The plan lays the buffer out only after the charge, dc and loop rows hold on the schematic at
ss_hot, ss_cold, ff_cold and sf_hot at both supplies. Each attempt below is a point that `ledgm size`
accepted, run through every bench at those corners.

1. The first sized point (P devices 75 um by 2 um), in a whole `signoff run` on the schematic
   (2026-12-20, before the change below). charge_rate was at least 95.32 % and the dc and loop
   figures were those of the first sizing, all met, but spread_ratio at ff_cold, 5.25 V was 0.487
   on the rising edge and 0.549 on the falling edge, against 0.5. The 0.3 kOhm line charged to 98.99,
   97.94 and 94.99 % at codes 0, 16 and 31 on the rising edge and to 99.07, 96.08 and 88.48 % on the
   falling edge (scratch transients of the sized netlist, the same as the bench's), so the rising
   edge needs about code 21 to meet its reference and the falling edge about code 13.
   We read the cause in the currents. With a bank in each source the pair delivers its headroom
   over the bank, and on the rising edge the P pair keeps feeding the output until its source, V_SG
   above the output, reaches the tail near VDD, about 0.45 V short of 4.3 V at 5.25 V. On the
   falling edge the N pair stops feeding the output about 0.6 V above 0.3 V, where its V_GS runs out,
   whatever the supply. At 4.75 V the two are nearly even and spread_ratio at ff_cold was 0.15 and
   0.10.
2. P devices 40 um by 4 um (`ledgm size ... --pair-p 40,4`, then `ledgm bench build/attempt1
   --benches charge,dc,loop --corners ss_hot,ss_cold,ff_cold,sf_hot`), chosen because V_SG is 70 to
   100 mV higher at 0.5 to 8 uA at ff_cold (the tables), so the P pair stops earlier on the rising
   edge, while the area and so the P pair's mismatch stay the same. Every binding row is met at the
   four corners and both supplies (the table above, whose run is the same point): spread_ratio at
   most 0.373 (ss_hot, 5.25 V, falling), charge_rate at least 95.31 %, dc_error at most 9.34 mV, iq at
   most 23.24 uA, pm_20p at least 75.5 degrees and pm_220p at least 74.8 degrees. `ledgm size` keeps
   every relation (charge_rate margin +0.15 %, offset_code31 +0.45 mV). This is the sized point now.

Before the second attempt, scratch runs of other points that `ledgm size` writes compared the
0.3 kOhm line at codes 12 to 24 with the 1.8 kOhm line at code 0 at ff_cold, 5.25 V. An N pair of
60 um by 2 um moved the rising edge at code 20 by 0.01 points. A boost ratio of 8 left the rising edge
at code 20 at 97.36 % and `ledgm size` refused it (charge_rate 94.85 %). Tails of 1.5 uA gave 97.48 %
and were refused (offset_code31 10.67 mV, phase_margin 42.7 degrees). P devices of 30 um by 4 um gave
96.43 %, about the same as 40 um by 4 um, with an offset_code31 margin of +0.19 mV; 20 um by 4 um was
refused (10.93 mV). The tables stop at 4 um, so longer P devices were not tried.

The rows that fs_cold misses (spread_ratio) and the offset rows at code 31 are not gate rows of this
step, and are recorded in signoff/pending with their figures.

## The mismatch picture

`make bench` runs the mc bench over 20 samples at tt, ss_hot, ff_cold and sf_hot, both supplies, on
the schematic of the sized point (2026-12-20, signoff's seeds), and writes doc/mismatch_buf32.md with
the mean, sigma and abs(mean) + 3 sigma of every row at every corner, and the samples past 100 mV.
Nothing was tuned on it. In short (abs(mean) + 3 sigma in mV):

| corner, VDD | low, code 0 | mid, code 0 | high, code 0 | low, code 31 | mid, code 31 | high, code 31 | trimmed | samples past 100 mV |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt, 4.75 V | 8.7 | 3.4 | 3.6 | 55.6 | 26.7 | 343.6 | 3.4 | 15 (high, code 31) |
| tt, 5.25 V | 9.2 | 3.6 | 3.4 | 59.5 | 28.2 | 23.5 | 3.6 | none |
| ss_hot, 4.75 V | 7.8 | 3.4 | 3.6 | 47.9 | 26.8 | 27.4 | 3.4 | none |
| ss_hot, 5.25 V | 8.5 | 3.7 | 3.5 | 53.1 | 28.9 | 23.7 | 3.7 | none |
| ff_cold, 4.75 V | 9.2 | 3.4 | 3.6 | 66.9 | 27.6 | 33.7 | 3.4 | none |
| ff_cold, 5.25 V | 9.4 | 3.5 | 3.4 | 69.3 | 28.4 | 281.2 | 3.5 | 2 and 14 (high, code 31) |
| sf_hot, 4.75 V | 6.5 | 3.4 | 3.6 | 39.1 | 328.0 | 553.4 | 3.4 | 18 (mid and high, code 31) |
| sf_hot, 5.25 V | 7.2 | 3.7 | 3.5 | 44.3 | 347.5 | 23.4 | 3.7 | 18 (mid, code 31) |

At code 0 every row holds, with 0.6 mV to spare at 0.5 V (ff_cold, 5.25 V), where only the P pair
works and the mirror's error is largest. At code 31 sigma is 13 to 22 mV at 0.5 V and about 9 mV
at 2.2 and 4.0 V where no sample latched, three to six times what the rows allow, and five samples
of the 160 sit 230 to 770 mV off their input in the operating point, the latch that the plan
describes. The trim never moves: one step of RGD1 - RGD2 shifts the offset at 2.2 V by about
16 mV, while the untrimmed offset at code 0 has a sigma of about 1.1 mV, so the search keeps d = 0 in
every sample and offset_trimmed equals offset_mid_code0. The stretch row (3 mV) stays out of reach
for that reason. The whole `signoff run` of `make bench-signoff` also runs ss_cold and
fs_cold. There offset_low_code0 comes to 9.86 mV (ss_cold, 5.25 V), 0.14 mV inside the row, and
offset_high_code0 misses at ss_cold, 5.25 V (166.5 mV) because sample 17 sits 231 mV below its input
at 4.0 V, a code-0 case of the same latch.

## Attempts

The circuit was worked out in scratch decks before it was written into `ledgm/buffer.py`. These decks
are not kept. What each attempt taught:

1. A plain tail without boost gave 90.9 % (rising) and 85.5 % (falling) at code 0, tt, 4.75 V,
   1.8 kOhm. The boost is needed, as the review found (R2).
2. A boost whose folding share went into one folding node only, or came from a PMOS mirror on one side
   and an NMOS mirror on the other, held the boost on after a step at code 31 (sf_hot, 5.25 V: the
   output stayed 0.7 V below the input for several microseconds). At code 31 the pair's differential
   current near the detector's threshold is below 1 uA, so a share imbalance of a few percent of 10 uA
   outweighs it. The share now goes equally into both folding nodes from one PMOS diode.
3. A larger boost (20 to 30 uA) made the rising edge overshoot and, at ss_cold and fs_cold, collapse the
   folding nodes when the N tail boost outran the share. The rate at code 0 rose by at most 0.2 points
   above 12 uA, because the output stage's gate slewing, not the tail, sets the start of the step.
4. The mirror M9/M10 as five 16 um devices in series (strong inversion, sigma about 0.2 %) put its gate
   pole near the unity-gain frequency; the rising edge at code 0 overshot to 4.7 V and the code-31
   settling slowed. A mirror degenerated by 340 kOhm resistors could not carry the boosted currents
   and the output stuck at 0 V.
5. With the class-AB control devices set by equal ratios to their bias diodes, the loop gain probed at
   INN was negative at the lowest frequency at Vin 0.2 and 0.5 V, where only the P pair works. The
   closed loop still settled (a transient at 0.2 V), but the probed loop had a pole in the right half
   plane. Switching M19 off removed it. The NMOS control device M20 now matches its bias diode
   (control_ratio_n 1), the PMOS side keeps 6, and the class-AB bias branches run at 0.25 uA to hold the
   output current; the probed loop gain is then positive at every corner at 0.2, 2.2 and 4.3 V.
6. With M9/M10 in weak inversion (gm/ID 18.5, 26.5 um / 2 um) the mirror's gate B sat below the
   output gate NG, so M14 of the floating source ran in triode and the left branch did not copy the
   right one. The dc error at code 31 reached 10.24 mV at sf_hot, 5.25 V, Vin 0.2 V (signoff run of
   the dc bench on the schematic, 49.875 um unit). At gm/ID 10 and 8 um the same point gave 8.14 mV in
   a scratch dc sweep, and the mirror's sigma fell from 2.99 % to 1.90 %. With the 57 um unit that the
   lever then asked for, the signoff run gives 9.15 mV (table above).
