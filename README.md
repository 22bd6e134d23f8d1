# ledgm

ledgm sizes, draws and signs off the 5 V output buffer of a display source-driver channel on
SKY130. The buffer is a rail-to-rail two-stage amplifier whose input pairs carry a digitally
switched gm-degeneration bank (R_GD), after "An Active-Matrix OLED Driver CMOS IC With
Compensation of Non-Uniform Routing-Line Resistances in Ultra-Thin Panel Bezel" (Sections II and
III-A). A 5-bit code per channel slows the channels with short bezel routing so that every pixel
charges at the rate of the channel with the longest line.

Today the repository sizes the whole buffer for the 32-inch panel from its gm/ID tables and
Pelgrom coefficients (`ledgm size`, doc/sizing_buf32.md), writes its transistor-level schematic and
its benches (dc, loop, charge with the trim search, mc with the offset trim, latch with the step
at code 31, and the output impedance), and draws its layout (`ledgm layout`, doc/layout_buf32.md): the
degeneration bank `rgd_bank`, the two common-centroid input pairs `inpair_n` and `inpair_p` with
their banks, and the whole buffer `buf32`, all clean in DRC and LVS. `signoff run` judges the benches
on buf32's extracted netlist. `ledgm trim` gives the trim code of each routing line, and
`ledgm bench` characterises the buffer over corners and mismatch. It also reads panel files into the
charging rate of each channel. The sized point misses the offset and latch relations of
`ledgm size`, which refuses it; `make` writes it with `--study` so that the benches measure it. The
rows that miss on the extracted netlist, the extraction with wire resistance and the views are open
items in [signoff/pending](signoff/pending).

## Two commands

On a fresh clone, on a machine with the SKY130 kit under `$PDK_ROOT`:

    make          # set up, draw the cells and sign them off
    make test     # set up, sign off if that is not done yet, and run the tests

`make` creates `.venv`, sweeps the gm/ID tables into `build/gmid`, sizes the buffer into
`build/buf32` (printing the relations it refuses), writes the cells' xschem schematics and netlists, draws their layouts and
the buffer's (printing its area by part), runs
`signoff run signoff/buf32.toml` (drc, lvs and pex of every layout, every spec row on buf32's
extracted netlist, the planted faults), measures R(code) of the bank on its extracted netlist, writes
the charging rates of both panels into `build/panel` and the trim codes at tt into
`build/buf32/trim.json`. Each step is a file target, so a second `make` or `make test` does not
size, draw or sign off again unless a source changed. `make test` needs the sign-off run and the
trim codes, because the tests that compare a figure with a simulation read that run's folders in
`build/signoff/buf32` instead of simulating again. `.ci/run` on a clean clone took 98 minutes on 8
cores (2026-12-21); on 2 cores its CPU time alone comes to about 5 hours, past CI's limit of 120
minutes. doc/benchmarks.md has the times of each stage.

## Tools the project needs

| tool | used for |
| --- | --- |
| `signoff` | the project's sign-off: DRC, LVS, extraction, the specification, planted faults |
| Magic | the kit's device generators, and extraction through `signoff extract` |
| KLayout (Python module `klayout.db`) | placement, wiring, guard rings and labels |
| xschem | schematics and their netlists, with the kit's `xschemrc` |
| ngspice | R(code) of the bank, the gm/ID tables and mismatch runs, and later every bench |
| Netgen | LVS, through `signoff` |

Only a run of `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed stands in `signoff/pending` with its reason.

## Commands

| command | what it does |
| --- | --- |
| `ledgm schematic build/buf32` | xschem schematics and symbols of the cells from the folder's `sizes.json`, netlisted with xschem, beside `buf32.spice` |
| `ledgm layout build/buf32` | device GDS from Magic, then the cells placed and wired with klayout.db, into the same folder |
| `ledgm bank build/extracted/rgd_bank.spice` | R(code) for all 32 codes at tt from the extracted netlist |
| `ledgm tables --out build/gmid` | gm/ID tables of nfet_g5v0d10v5 and pfet_g5v0d10v5 at the six corners, and mismatch.json (doc/tables.md) |
| `ledgm panel PANEL.toml --charging` | charging rate of each channel, lumped, distributed and Elmore, and the spread (doc/panel.md) |
| `ledgm size PANEL.toml --out build/buf32` | sizes.json, the schematics and netlist of buf32 and its bench decks; each design relation's margin with every term of the offset and latch relations, and a refusal naming the relation a point misses (doc/sizing_buf32.md) |
| `ledgm size PANEL.toml --out build/buf32 --study` | the same for a point that misses a relation: the refusal is printed and listed in sizes.json, and the build is written so that the benches can measure it. `make size` uses it, because the sized point misses the offset and latch relations |
| `ledgm trim build/buf32 --rrouting 0.3k,1.05k,1.8k --corner tt` | the charge bench's trim search through `signoff sim` at the corners named (a process name stands for each of its corners); the code of each line and the spread, printed and in `build/buf32/trim.json`, and `--schematic` runs it on the schematic even where there is a layout. The codes keep the spread only at the corner and supply where the search ran: codes found at tt and held fail spread_ratio at ss_hot, ss_cold and ff_cold |
| `ledgm bench build/buf32 --benches mc,rout --corners tt,ss --mc 20` | the benches through `signoff sim`; per corner and supply the range of each figure, the mean, sigma and abs(mean) + 3 sigma of each sampled figure with the samples past 100 mV, and the closed-loop output impedance beside the paper's 1/gm + R_GD, in `build/buf32/bench/characterisation.md` |
| `ledgm latch build/buf32 --corner tt` | the latch bench's step at code 31 without mismatch through `signoff sim`, by default at the supplies of the latch rows; each run's `error_rise_mv` and `error_fall_mv` as a table. It judges nothing, and exits 2 where a run fails or a figure can't be read. `--schematic` runs it on the schematic even where there is a layout |
| `ledgm signoff buf32` | `signoff run signoff/buf32.toml`, with the spec rows on buf32's extracted netlist |

`make trim` writes the trim codes found at tt, which keep the spread only there, and `make bench`
the mismatch picture into doc/mismatch_buf32.md (the mc and latch benches, 20 samples, tt, ss_hot,
ff_cold and sf_hot, both supplies).
`make bench-signoff` times a whole `signoff run` with its ngspice runs into doc/benchmarks.md,
`make bench-tables` does the same for a full `ledgm tables` run, `make picture` renders
buf32's layout into doc/layout_buf32.png, and
`make tables-accuracy` compares the lookup with direct operating points into doc/tables.md.
`python -m ledgm.split build/buf32` judges two readings of the input pairs' current split for the
slew boost's detector at every corner and prints the table that doc/sizing_buf32.md records.
The sizes file holds the device sizes. `ledgm size` writes it as `build/buf32/sizes.json`, and
`ledgm schematic` and `ledgm layout` take that build folder and write the cells' schematics,
netlists and GDS into it, so that signoff finds the cells beside `buf32.spice`. The folder's
`sizes.json` must size every device and capacitor of the buffer. A missing folder or file, a
garbled file, a device of the buffer that is not sized, or a zero or negative size stops the
command with the name of what is wrong, before anything is written.
`tests/cases/buf32_start.json` is the plan's start point, which sizes the cells alone. The cells'
tests draw it through the Python API, which asks for the buffer only through
`ledgm.sizes.require_buffer` or `ledgm.sizes.load_build`. The same steps are a Python API
(`ledgm.sizes.load`, `ledgm.sizes.load_build`,
`ledgm.schematic.build`, `ledgm.layout.cells.build`, `ledgm.bank.measure`, `ledgm.tables.build`,
`ledgm.tables.Lookup`, `ledgm.Panel`, `ledgm.size_buffer`, `ledgm.trim.trim`,
`ledgm.characterise.characterise`, `ledgm.latch.measure`, `ledgm.split.judge`).

## Specification

`signoff/buf32.limits.toml` and `signoff/buf40.limits.toml` are copies of the locked
specification, made with `make lock` and never edited. `signoff/buf32.toml` names the cells, their
layouts and schematics, the benches, the planted faults and rows of the project's own:
`rate_monotonic` fails where a rate of the trim search rises with the code, and `latch_rise` and
`latch_fall` fail where a mismatch sample's output has not come back to its input four row times
after the charge rows' step at code 31, which the latch bench runs, and `hysteresis` fails where the
output at code 31 differs by more than 1 mV between a sweep of the input up and back down. The latch rows run in every
mismatch sample, which CI can't afford for a planted fault, so the fault `boost_one_side` runs
`signoff sim` on the latch bench at tt, 4.75 V instead. Its
`[vars]` entry `build` is the build folder that the benches, the netlist and the cells come from
(`cells` is `$build`); `ledgm trim`, `ledgm bench` and `ledgm latch` set it to the folder they are given,
and `--cells` takes the cells from another folder. The entry `buf32_layout` names
`$build/buf32.gds`, so every spec row is judged on buf32's extracted netlist with wiring capacitance;
`-D buf32_layout=` leaves the layout out and judges the schematic. The extraction with wire
resistance can't serve a whole run (signoff/pending), so `tests/test_extracted_figure.py` compares it
with the run's figures at one point of each figure that wire resistance can move. Design notes are in
`doc/`.
