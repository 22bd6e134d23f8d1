# Sizing the 32-inch buffer

`ledgm size tests/cases/panel_32in.toml --out build/buf32` turns the 32-inch panel into the whole
buffer: `sizes.json` with every device, the xschem schematics of the cells and of `buf32`, the netlist
`buf32.spice` and the dc and loop bench decks. The same step is `ledgm.size_buffer(panel, tables)` in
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
| input devices | N 30 um / 2 um, P 75 um / 2 um |
| mirror M9/M10 | 4.7 um / 8 um, gm/ID 10 |

The P devices are larger than the plan's start point (150 um2 each against 100 um2) because their
mismatch is the largest term of the offset relation at code 31. The tail is half the plan's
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
machine (2026-12-20).

| relation | figure | limit | margin | where |
| --- | --- | --- | --- | --- |
| charge_rate, code 0, 1.8 kOhm | 95.20 % | 95 % | +0.20 % | ss_hot, 4.75 V, falling edge |
| lever, 0.3 kOhm at code 31 against 1.8 kOhm at code 0 | 8.31 points | 0 | +8.31 | ff_cold, 5.25 V, rising edge |
| common_range at code 31 | 1.01 V | 0 V | +1.01 V | ss_cold, 4.75 V |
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
overshoot (see Attempts). The mismatch run of the next step measures the offsets; until then the
offset rows stay open in signoff/pending with this reason.

## The benches

`templates/dc.sp` and `templates/loop.sp` are rendered by `ledgm/benches.py`, which takes the sweep,
the input levels and the loads from the `about` text of the locked rows they serve and refuses a
template that prints a figure no locked row names.

- **dc**: unity gain, Vin from 0.2 to 4.3 V in 0.1 V steps, one sweep per code; it prints error_mv and
  iq_ua once per code.
- **loop**: the loop is opened at INN by a source between OUT and INN that carries the ac stimulus,
  T = -v(out)/v(inn); the phase margin is 180 degrees plus the phase where |T| first falls through
  0 dB, for 20 pF and for 3 kOhm with 220 pF, at Vin 0.2, 2.2 and 4.3 V and every code. A loop gain
  whose real part is not positive at the lowest frequency has no margin, and the deck makes the run
  fail rather than print one.

signoff runs them on the schematic until the layout exists. `signoff/buf32.toml` sets ngspice's ps
compatibility for its runs: with hsa, ngspice starts every point of a dc sweep with gmin stepping, and
one dc run at tt took about 16 minutes; with ps the same run gave the same figures in 46 s.

## Figures on the schematic

The dc and loop figures below come from `signoff run signoff/buf32.toml` on this machine
(2026-12-20, report in build/signoff/buf32), on the schematic of the sized point; each cell is the
worst of the 32 codes (dc) or of the 32 codes and three input levels (loop).

| corner, VDD | dc_error max (mV) | iq max (uA) | pm_20p min (deg) | pm_220p min (deg) |
| --- | --- | --- | --- | --- |
| tt, 4.75 V | 0.90 | 18.61 | 79.0 | 77.8 |
| tt, 5.25 V | 6.09 | 19.13 | 78.9 | 77.9 |
| ss_hot, 4.75 V | 1.46 | 18.82 | 80.6 | 78.0 |
| ss_hot, 5.25 V | 9.03 | 19.30 | 80.5 | 78.0 |
| ss_cold, 4.75 V | 0.15 | 20.98 | 82.5 | 81.5 |
| ss_cold, 5.25 V | 2.39 | 21.60 | 82.5 | 81.5 |
| ff_cold, 4.75 V | 0.32 | 21.48 | 77.0 | 78.2 |
| ff_cold, 5.25 V | 3.06 | 23.62 | 77.4 | 78.5 |
| sf_hot, 4.75 V | 1.10 | 16.65 | 75.8 | 74.9 |
| sf_hot, 5.25 V | 9.15 | 17.04 | 75.6 | 75.0 |
| fs_cold, 4.75 V | 0.18 | 23.38 | 75.4 | 74.0 |
| fs_cold, 5.25 V | 2.69 | 24.15 | 80.5 | 79.8 |

Every row is met on the schematic. The phase margins are far above the relation's two-pole estimate
(51.2 degrees), because the cascoded Miller capacitors move the second pole up. The dc error is the
thin one: at 5.25 V and code 31 it grows from about 3 mV in the middle of the range to 9.15 mV at
Vin 0.2 V (sf_hot), where only the P pair works and Gm at code 31 is smallest. The margin of 0.85 mV
is unlikely to survive extraction, so the dc error at code 31 and 5.25 V is the first figure to watch
once the layout exists.

The step model against a transient of the schematic (`tests/test_buf32_schematic.py`, tt, 4.75 V,
1.8 kOhm):

| code | edge | schematic | step model |
| --- | --- | --- | --- |
| 0 | rising | 95.53 % | 95.59 % |
| 0 | falling | 95.80 % | 95.59 % |
| 31 | rising | 78.11 % | 72.64 % |
| 31 | falling | 79.60 % | 72.53 % |

At code 0 the model is within 0.21 points, inside the test's tolerance of 1 point. At code 31 the
model is 5.5 to 7.1 points slow, a known miss that the test keeps as a strict xfail. The model's
pair is one degenerated transconductor with the bank of the code, and it has no impact ionisation in
the PMOS pair, whose drain current at 3 to 4 V from source to drain is well above its channel current
in the kit's models. Because the model is slow at code 31, its lever margin (8.3 points) overstates
the real one: the transient at ff_cold, 5.25 V gave 0.76 points (94.99 % for 0.3 kOhm at code 31
against 95.75 % for 1.8 kOhm at code 0, scratch run of the sized netlist).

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
