# gm/ID tables and mismatch

`ledgm size` takes every transistor size from lookup tables rather than from hand equations, so the
tables are swept once per kit and kept beside the build. `ledgm tables` sweeps the two 5 V transistors
(nfet_g5v0d10v5 and pfet_g5v0d10v5) at each corner of the specification and runs the mismatch decks
from which the Pelgrom coefficients come.

```
ledgm tables --devices nfet_g5v0d10v5,pfet_g5v0d10v5 --out build/gmid
```

`make tables` runs the same. Options: `--corners tt,ss_hot` for a subset of the specification's corners,
`--lengths 1,2` for a subset of the grid's lengths, `--jobs N` for the size of the worker pool (by default
one for each core that the command may run on, so two under `taskset -c 2,3`), `--no-mismatch` to leave
out the Pelgrom runs, and `--spec` for another limits file.

## What is swept

Each job is one device at one length and one corner, run in one ngspice process with one thread. Its deck
holds a copy of the transistor for every VDS and VSB of the grid, all on one gate source, and a single dc
sweep of that source gives the whole job. The p-channel deck is the n-channel one with every source turned
round, so every table holds magnitudes (|VGS|, |VDS|, |VSB|, |ID|).

| axis | values |
|---|---|
| L | 0.5, 1, 2, 4 um |
| VGS | 0 to 5 V in 25 mV steps (201 points) |
| VDS | 0.1, 0.2, 0.4, 0.8, 1.5, 2.5, 3.5, 4.5 V |
| VSB | 0, 1, 2, 3 V |

The corners come from the locked limits file (signoff/buf32.limits.toml): tt at 27 C, ss at 85 C and
-40 C, ff at -40 C, sf at 85 C and fs at -40 C, each from its section of the kit's combined model library.
The resistor and capacitor corners of the specification do not touch the transistors.

The transistor is one finger of W = 5 um with drain and source drawn as the kit's xschem symbol draws them
(ad = as = 0.29 W, pd = ps = 2 (W + 0.29), nrd = nrs = 0.29 / W), so the junction capacitance is that of a
schematic netlist. Values are stored per um of width. Narrow-width effects are not scaled, so a device
whose fingers are far from 5 um wide sees a small error in threshold.

| quantity | unit | from the operating point |
|---|---|---|
| id | A/um | id |
| gm, gds, gmb | S/um | gm, gds, gmbs |
| cgg | F/um | cgg + cgso + cgdo + cgbo |
| cgs | F/um | -cgs + cgso |
| cgd | F/um | -cgd + cgdo |
| cdd | F/um | cdd + cgdo + capbd |
| vth, vdsat | V | vth, vdsat |

BSIM4 in ngspice leaves the overlap and junction capacitances out of its cgg, cgs, cgd and cdd, so they are
added back. The tests compare all four with the gate and drain currents of an ac run.

Note that gds is the channel's conductance. The drain terminal also carries the impact-ionisation current
to the body, whose slope ngspice does not report. In an op run of the nfet at L = 2 um, VGS = 1.3125 V,
VSB = 1 V and tt, stepping VDS from 3.00 to 3.01 V raised the terminal current by 4.10e-10 A, of which
2.70e-10 A was channel current (gds) and 1.40e-10 A impact-ionisation current. So at high VDS and low
current density the real output conductance is about half again larger than gds. Gain and output
resistance near the top of the supply must come from a simulation of the circuit.

## Files

| file | content |
|---|---|
| index.json | format, kit, model library with a SHA-256 over it and the files its sections include, ngspice version, grid, width, quantities and units, and the table of each device and corner |
| DEVICE_CORNER.npz | axes l_um, vgs, vds, vsb, width_um and one array per quantity over (L, VGS, VDS, VSB) |
| DEVICE_CORNER.mat | the same in the layout of the gm/ID starter kit: a structure nch or pch with INFO, CORNER, TEMP (K), NFING, L, W, VGS, VDS, VSB and ID, GM, GDS, GMB, CGG, CGS, CGD, CDD, VT, VDSAT over (L, VGS, VDS, VSB), with absolute values for the one finger of width W |
| mismatch.json | Pelgrom coefficients with the pair data of each area |

The index lists the tables of the last run into the folder. Every file is written under a temporary name
and renamed when complete, so a run that fails or is stopped leaves the previous file or none. A failing
ngspice job stops the run with an error that names the job, and its run folder is kept under `OUT/.runs/`
with the deck and ngspice's printout.

## Lookup

```python
from ledgm.tables import Lookup

nfet = Lookup("build/gmid", "nfet_g5v0d10v5", "tt")
nfet("gm", 1.0, 0.9, 2.5, 0.0)            # gm per um at L = 1 um, VGS = 0.9 V, VDS = 2.5 V, VSB = 0
nfet("gm/id", 1.0, 0.9, 2.5)              # ratios of two quantities
nfet.vgs_at_gm_id(12, 1.0, 2.5)           # VGS for gm/ID = 12 /V
nfet.at_gm_id("id", 12, 1.0, 2.5)         # current density (A/um) at gm/ID = 12 /V
```

A request outside the grid, a quantity that the tables do not hold, and a gm/ID that the curve does not
reach each raise `TablesError`. The gm/ID lookups use the stretch of the curve below VGS = 5 V along which
gm/ID falls steadily, which starts at the weak-inversion peak. Deep in cut-off the leakage paths can give
a larger gm/ID (27.5 /V at VGS = 0 for the nfet at tt, L = 2 um, VDS = 2.5 V, against a peak of 18.5 /V at
0.75 V in the tables of `make tables`), and that part is left out.

Each (L, VSB) node holds a cubic spline over (VGS, VDS) of ln ID, of the log of each conductance over ID,
and of the capacitances and voltages as they are. Between nodes in L and VSB the lookup shifts the curves
of all nodes in VGS onto the threshold wanted and joins them with the polynomial through all nodes, taken
in log L and in the root of VSB + 0.9 V. An earlier version of the lookup joined the nodes linearly and
without the shift, and ID in weak inversion came out 26 % low halfway between the VSB nodes (nfet, tt,
VGS = 1.0 V, VSB = 0.5 V); the shift brings that point within 0.1 %. The table below is written by
`make tables-accuracy` and compares the lookup with a direct operating point on and between nodes.
Between the L nodes the error reaches 12 % (pfet, ss_cold, L = 1.5 um), and deep in triode between VDS
nodes 3 %, so sizing should keep to the grid's lengths and take a switch's on-resistance from a
simulation. Both are listed as known misses in tests/test_tables.py.

## Mismatch

The mismatch decks use the kit's tt_mm section at 27 C. Each deck holds 400 pairs of one size, and every
instance draws its own mismatch; `.options seed=N` fixes the draws, with seed 1 for the first deck and one
more for each deck after it. The coefficient of a size is the sigma of the pair difference times
sqrt(W L) with W and L as drawn. The fit over two sizes weights each by the inverse variance of its sigma
squared, which for equal pair counts is the root mean square of the two coefficients.

| device | coefficient | sizes (W x L, um) | per size | fit | model's own value |
|---|---|---|---|---|---|
| nfet_g5v0d10v5 | A_VT (mV um) | 2 x 1, 10 x 4 | 11.86, 11.57 | 11.71 | 11.6 |
| pfet_g5v0d10v5 | A_VT (mV um) | 2 x 1, 10 x 4 | 17.24, 17.85 | 17.55 | 17.0 |
| nfet_g5v0d10v5 | A_beta (% um) | 2 x 1, 10 x 4 | 0.093, 0.121 | 0.108 | none drawn |
| pfet_g5v0d10v5 | A_beta (% um) | 2 x 1, 10 x 4 | 0.374, 0.508 | 0.446 | none drawn |
| res_high_po, W = 0.69 um | A_R (% um) | 0.69 x 10, 0.69 x 40 | 3.38, 3.24 | 3.31 | 3.47, 3.09 |
| res_high_po, W = 1.41 um | A_R (% um) | 1.41 x 10, 1.41 x 40 | 3.52, 3.10 | 3.32 | 3.59, 3.13 |
| cap_mim_m3_1 | A_C (% um) | 5 x 5, 20 x 20 | 0.638, 0.653 | 0.645 | 0.645, 0.660 |

The figures are from `make tables` on 2026-12-20 (ngspice-45, seed 1). The last column is worked out
from the constants of the kit's model files: sqrt(2) times 8.2 mV um and 12 mV um for the threshold; the
body's 2.06 % and each head's 6.3 % weighted by their share of R for res_high_po; 0.47 % over the area the
model adds 0.15 um to for cap_mim_m3_1. With 400 pairs the sigma of one size has a standard error of 3.5 %.

VT is read at a constant current of 100 nA times W/L at |VDS| = 0.1 V, and beta from the largest slope of
ID over VGS divided by |VDS|. The kit draws no mismatch in beta for these transistors, so A_beta is the
threshold draw seen through the mobility: the 5 V models degrade mobility with the threshold, and dbeta
correlates with dVT to better than -0.9998 at every size. Offset budgets should take A_beta as zero and
carry A_VT alone.

The resistor's heads draw a mismatch that goes with 1/sqrt(W) rather than with the area, so its
coefficient falls as the resistor gets longer, and the fit lies between the two lengths. The bank's
segments (W = 0.69 um, L = 28.5 um) are nearer the long one.

<!-- tables-accuracy: begin -->
Generated by `python -m ledgm.accuracy --tables build/gmid` (ledgm/accuracy.py) from the tables in the folder named there.

| device | corner | between nodes | L (um) | VGS | VDS | VSB | gm/ID (1/V) | ID error | gm error |
|---|---|---|---|---|---|---|---|---|---|
| nfet_g5v0d10v5 | tt | VGS | 1 | 0.6125 | 2.5 | 0 | 17.5 | -0.00 % | -0.00 % |
| nfet_g5v0d10v5 | tt | VGS | 1 | 0.9125 | 2.5 | 0 | 12.4 | -0.00 % | +0.00 % |
| nfet_g5v0d10v5 | tt | VGS | 1 | 1.8125 | 2.5 | 0 | 1.7 | -0.00 % | -0.00 % |
| nfet_g5v0d10v5 | tt | VGS, VDS | 1 | 0.9125 | 2 | 0 | 12.4 | -0.32 % | -0.50 % |
| nfet_g5v0d10v5 | tt | VGS, VDS | 1 | 1.8125 | 2 | 0 | 1.7 | -0.52 % | -1.86 % |
| nfet_g5v0d10v5 | tt | VGS, VDS in triode | 0.5 | 1.2 | 0.3 | 0 | 3.9 | +2.06 % | +1.11 % |
| nfet_g5v0d10v5 | tt | VGS, VSB | 1 | 1 | 2 | 0.5 | 17.6 | +0.05 % | -0.16 % |
| nfet_g5v0d10v5 | tt | VGS, VSB | 1 | 1.4 | 2 | 0.5 | 4.2 | -0.08 % | +0.52 % |
| nfet_g5v0d10v5 | tt | VGS, VSB | 1 | 0.8 | 2 | 2.5 | 20.9 | +0.21 % | +0.18 % |
| nfet_g5v0d10v5 | tt | VGS, L | 0.7 | 0.9 | 1 | 0 | 13.7 | -1.79 % | -6.21 % |
| nfet_g5v0d10v5 | tt | VGS, L | 1.5 | 1.2 | 2 | 0 | 4.6 | -2.29 % | -1.00 % |
| nfet_g5v0d10v5 | ss_cold | VGS | 1 | 0.6125 | 2.5 | 0 | 22.2 | -0.00 % | -0.00 % |
| nfet_g5v0d10v5 | ss_cold | VGS | 1 | 0.9125 | 2.5 | 0 | 22.9 | +0.00 % | -0.00 % |
| nfet_g5v0d10v5 | ss_cold | VGS | 1 | 1.8125 | 2.5 | 0 | 1.9 | -0.00 % | -0.00 % |
| nfet_g5v0d10v5 | ss_cold | VGS, VDS | 1 | 0.9125 | 2 | 0 | 23.0 | -0.11 % | -0.14 % |
| nfet_g5v0d10v5 | ss_cold | VGS, VDS | 1 | 1.8125 | 2 | 0 | 1.9 | -0.12 % | -1.03 % |
| nfet_g5v0d10v5 | ss_cold | VGS, VDS in triode | 0.5 | 1.2 | 0.3 | 0 | 6.2 | +2.38 % | +2.81 % |
| nfet_g5v0d10v5 | ss_cold | VGS, VSB | 1 | 1 | 2 | 0.5 | 24.8 | +0.44 % | +0.34 % |
| nfet_g5v0d10v5 | ss_cold | VGS, VSB | 1 | 1.4 | 2 | 0.5 | 5.7 | -0.40 % | -0.11 % |
| nfet_g5v0d10v5 | ss_cold | VGS, VSB | 1 | 0.8 | 2 | 2.5 | 26.9 | +0.38 % | +0.35 % |
| nfet_g5v0d10v5 | ss_cold | VGS, L | 0.7 | 0.9 | 1 | 0 | 23.5 | -0.69 % | -3.22 % |
| nfet_g5v0d10v5 | ss_cold | VGS, L | 1.5 | 1.2 | 2 | 0 | 6.4 | -2.71 % | -1.94 % |
| pfet_g5v0d10v5 | tt | VGS | 1 | 0.6125 | 2.5 | 0 | 21.9 | +0.00 % | +0.00 % |
| pfet_g5v0d10v5 | tt | VGS | 1 | 0.9125 | 2.5 | 0 | 19.5 | +0.00 % | +0.00 % |
| pfet_g5v0d10v5 | tt | VGS | 1 | 1.8125 | 2.5 | 0 | 2.1 | +0.00 % | +0.00 % |
| pfet_g5v0d10v5 | tt | VGS, VDS | 1 | 0.9125 | 2 | 0 | 19.6 | -0.03 % | -0.04 % |
| pfet_g5v0d10v5 | tt | VGS, VDS | 1 | 1.8125 | 2 | 0 | 2.1 | -0.32 % | -1.69 % |
| pfet_g5v0d10v5 | tt | VGS, VDS in triode | 0.5 | 1.2 | 0.3 | 0 | 6.4 | +3.17 % | +2.27 % |
| pfet_g5v0d10v5 | tt | VGS, VSB | 1 | 1 | 2 | 0.5 | 22.1 | +0.20 % | +0.06 % |
| pfet_g5v0d10v5 | tt | VGS, VSB | 1 | 1.4 | 2 | 0.5 | 7.0 | -0.73 % | -0.17 % |
| pfet_g5v0d10v5 | tt | VGS, VSB | 1 | 0.8 | 2 | 2.5 | 28.2 | +0.38 % | +0.34 % |
| pfet_g5v0d10v5 | tt | VGS, L | 0.7 | 0.9 | 1 | 0 | 19.0 | -5.80 % | -3.82 % |
| pfet_g5v0d10v5 | tt | VGS, L | 1.5 | 1.2 | 2 | 0 | 8.7 | -4.32 % | -1.50 % |
| pfet_g5v0d10v5 | ss_cold | VGS | 1 | 0.6125 | 2.5 | 0 | 28.5 | +0.00 % | +0.00 % |
| pfet_g5v0d10v5 | ss_cold | VGS | 1 | 0.9125 | 2.5 | 0 | 27.9 | +0.00 % | +0.00 % |
| pfet_g5v0d10v5 | ss_cold | VGS | 1 | 1.8125 | 2.5 | 0 | 2.7 | +0.00 % | -0.00 % |
| pfet_g5v0d10v5 | ss_cold | VGS, VDS | 1 | 0.9125 | 2 | 0 | 27.9 | -0.02 % | -0.02 % |
| pfet_g5v0d10v5 | ss_cold | VGS, VDS | 1 | 1.8125 | 2 | 0 | 2.7 | +0.12 % | -0.32 % |
| pfet_g5v0d10v5 | ss_cold | VGS, VDS in triode | 0.5 | 1.2 | 0.3 | 0 | 14.7 | +0.92 % | +1.88 % |
| pfet_g5v0d10v5 | ss_cold | VGS, VSB | 1 | 1 | 2 | 0.5 | 31.1 | +0.75 % | +0.61 % |
| pfet_g5v0d10v5 | ss_cold | VGS, VSB | 1 | 1.4 | 2 | 0.5 | 15.9 | -0.43 % | -0.68 % |
| pfet_g5v0d10v5 | ss_cold | VGS, VSB | 1 | 0.8 | 2 | 2.5 | 36.3 | +0.64 % | +0.60 % |
| pfet_g5v0d10v5 | ss_cold | VGS, L | 0.7 | 0.9 | 1 | 0 | 27.7 | +2.54 % | -0.64 % |
| pfet_g5v0d10v5 | ss_cold | VGS, L | 1.5 | 1.2 | 2 | 0 | 18.4 | -11.81 % | -8.77 % |
<!-- tables-accuracy: end -->
