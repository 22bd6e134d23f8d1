"""The ledgm command."""

import argparse
import json
import subprocess
import sys
from pathlib import Path

from . import bank, benches, characterise, corners, kit, latch, panel, sim, sizes, sizing, spice, stepmodel, tables, trim
from .layout import canvas, devices
from .schematic import SchematicError

ERRORS = (kit.KitError, sizes.SizesError, SchematicError, devices.DeviceError, canvas.RouteError, bank.BankError,
          corners.CornerError, spice.SpiceError, tables.TablesError, panel.PanelError, sizing.SizingError,
          stepmodel.StepModelError, benches.DeckError, sim.SimError, trim.TrimError,
          characterise.CharacteriseError, latch.LatchError)


def _kit(name):
    return kit.Kit(name)


def cmd_schematic(args):
    from . import schematic
    design = sizes.load_build(args.build)
    process = _kit(args.kit or design.kit)
    for name, path in schematic.build(design, process, args.build).items():
        print(f"{name}: {path}")


def cmd_layout(args):
    from .layout import cells
    design = sizes.load_build(args.build)
    process = _kit(args.kit or design.kit)
    for name, path in cells.build(design, process, args.build).items():
        print(f"{name}: {path}")
    area = Path(args.build) / "buf32.area.json"
    if area.is_file():
        table = json.loads(area.read_text())
        print(f"area of buf32 (bounding box): {table.pop('buf32'):.0f} um2")
        for part, value in table.items():
            print(f"  {part:<30} {value:8.0f} um2")


def cmd_bank(args):
    process = _kit(args.kit)
    values = bank.measure(process, args.netlist, corner=args.corner, vdd=args.vdd, vbot=args.vbot,
                          current=args.current)
    print(f"rgd_bank at {args.corner}, VDD {args.vdd} V, BOT {args.vbot} V, {args.current * 1e6:g} uA into TOP")
    print(bank.table(values))
    smallest, largest = bank.steps(values)
    print(f"step from code to code: smallest {smallest / 1e3:.2f} kOhm, largest {largest / 1e3:.2f} kOhm")
    if args.json:
        record = {"netlist": str(args.netlist), "corner": args.corner, "vdd": args.vdd, "vbot": args.vbot,
                  "current": args.current, "r_ohm": values}
        Path(args.json).parent.mkdir(parents=True, exist_ok=True)
        Path(args.json).write_text(json.dumps(record, indent=1) + "\n")


def _list(text, convert=str):
    values = [item.strip() for item in text.split(",") if item.strip()]
    try:
        return [convert(value) for value in values]
    except ValueError:
        raise tables.TablesError(f"unreadable list {text!r}") from None


def cmd_tables(args):
    process = _kit(args.kit)
    known = corners.load(args.spec)
    chosen = corners.pick(known, _list(args.corners)) if args.corners else known
    lengths = _list(args.lengths, float) if args.lengths else None
    if args.jobs is not None and args.jobs < 1:
        raise tables.TablesError(f"--jobs must be 1 or more, not {args.jobs}")
    written = tables.build(process, _list(args.devices), chosen, args.out, workers=args.jobs, lengths=lengths,
                           mismatch=not args.no_mismatch, seed=args.seed)
    for name, path in written.items():
        print(f"{name}: {path}")


def cmd_panel(args):
    if args.json and not args.charging:
        raise panel.PanelError("--json writes the charging table, so it needs --charging")
    chosen = panel.Panel.from_file(args.file)
    if not args.charging:
        low, high = chosen.output_range_v
        print(f"{chosen.summary()}, {chosen.step_v:g} V step in {low:g} to {high:g} V")
        print("R_Routing (kOhm): " + ", ".join(f"{value:g}" for value in chosen.routing_kohm))
        return
    result = chosen.charging(source_kohm=args.source_kohm)
    if args.json:
        panel.write_json(result.record(), args.json)
    print(result.table())


def _pair(name, text):
    values = _list(text, float)
    if len(values) != 2:
        raise sizing.SizingError(f"--{name.replace('_', '-')} {text!r}: give W,L in um")
    return tuple(values)


def cmd_size(args):
    chosen = panel.Panel.from_file(args.panel)
    pairs = {name: _pair(name, text) for name, text in (("pair_n", args.pair_n), ("pair_p", args.pair_p)) if text}
    point = sizing.Point(**{name: value for name, value in (
        ("i_tail", args.tail_ua), ("boost_ratio", args.boost_ratio), ("cc_pf", args.cc_pf),
        ("unit_length", args.unit_um), ("r0_units", args.r0_units)) if value is not None}, **pairs)
    result = sizing.size_buffer(chosen, args.tables, kit=args.kit, point=point, spec=args.spec)
    print(f"{chosen.summary()}: relations of the design point, each at its worst corner")
    print(result.table())
    for relation in result.relations:
        for note in relation.notes:
            print(f"  {relation.name}: {note}")
    if result.misses:
        names = ", ".join(relation.name for relation in result.misses)
        if not args.study:
            raise sizing.SizingError(f"the point misses {names}; nothing written")
        print(f"REFUSED: the point misses {names}; written for study only (--study)")
    for name, path in sizing.write(result, chosen, args.out, kit=args.kit, spec=args.spec,
                                   study=args.study).items():
        print(f"{name}: {path}")


def _supplies(text):
    values = _list(text, float) if text else None
    if values is not None and (not values or any(not value > 0 for value in values)):
        raise sim.SimError(f"--vdd {text!r}: each supply must be a positive number of volts")
    return values


def cmd_trim(args):
    lines = trim.routing(args.rrouting)
    record = trim.trim(args.build, lines, corner_names=_list(args.corner), vdd=_supplies(args.vdd), cells=args.cells,
                       schematic=args.schematic)
    print(f"trim codes of {record['design']}, from the charge bench's search")
    print(trim.table(record))
    print(f"trim: {Path(args.build) / 'trim.json'}")


def cmd_bench(args):
    if args.mc is not None and args.mc < 0:
        raise sim.SimError(f"--mc must be 0 or more, not {args.mc}")
    record, text = characterise.characterise(
        args.build, _list(args.benches), corner_names=_list(args.corners) if args.corners else None,
        vdd=_supplies(args.vdd), samples=args.mc, seed=args.seed, schematic=args.schematic, tables_folder=args.tables,
        cells=args.cells, out=args.out)
    print(text)
    print(f"bench: {Path(args.out or Path(args.build) / 'bench') / 'characterisation.md'}")


def cmd_latch(args):
    found = latch.measure(args.build, corner_names=_list(args.corner), vdd=_supplies(args.vdd), cells=args.cells,
                          out=args.out, schematic=args.schematic)
    print(f"step of the {latch.BENCH} bench at code 31, without mismatch (mV)")
    print(latch.table(found))


def cmd_signoff(args):
    config = Path("signoff") / f"{args.design}.toml"
    if not config.is_file():
        raise kit.KitError(f"{config} does not exist; run ledgm signoff from the project's root")
    command = ["signoff", "run", str(config)] + (["-v"] if args.verbose else [])
    try:
        return subprocess.run(command).returncode
    except FileNotFoundError:
        raise kit.KitError("signoff is not on PATH") from None


def parser():
    top = argparse.ArgumentParser(prog="ledgm", description=__doc__)
    commands = top.add_subparsers(dest="command", required=True)

    schematic = commands.add_parser("schematic", help="write and netlist the cells' xschem schematics")
    schematic.add_argument("build", help="build folder of the design (ledgm size writes it); the cells go there too")
    schematic.add_argument("--kit", help="kit name; default: the sizes file's")
    schematic.set_defaults(run=cmd_schematic)

    layout = commands.add_parser("layout", help="draw the layouts of the design")
    layout.add_argument("build", help="build folder of the design (ledgm size writes it); the GDS go there too")
    layout.add_argument("--kit", help="kit name; default: the sizes file's")
    layout.set_defaults(run=cmd_layout)

    measure = commands.add_parser("bank", help="measure R(code) of rgd_bank on its extracted netlist")
    measure.add_argument("netlist", help="extracted netlist, from signoff extract")
    measure.add_argument("--kit", default="sky130")
    measure.add_argument("--corner", default="tt", choices=sorted(bank.CORNERS))
    measure.add_argument("--vdd", type=float, default=5.0)
    measure.add_argument("--vbot", type=float, default=1.0, help="BOT voltage (V)")
    measure.add_argument("--current", type=float, default=1e-6, help="test current into TOP (A)")
    measure.add_argument("--json", help="also write the values here")
    measure.set_defaults(run=cmd_bank)

    sweep = commands.add_parser("tables", help="gm/ID tables and Pelgrom coefficients of the kit's transistors")
    sweep.add_argument("--devices", default="nfet_g5v0d10v5,pfet_g5v0d10v5", help="comma-separated device names")
    sweep.add_argument("--out", default="build/gmid")
    sweep.add_argument("--kit", default="sky130")
    sweep.add_argument("--spec", default=str(corners.SPEC), help="limits file whose corners are swept")
    sweep.add_argument("--corners", help="comma-separated corner names; default: all of the specification's")
    sweep.add_argument("--lengths", help="comma-separated lengths (um) out of the grid; default: all")
    sweep.add_argument("--jobs", type=int, help="ngspice processes at a time; default: the cores ledgm may run on")
    sweep.add_argument("--seed", type=int, help="first seed of the mismatch runs")
    sweep.add_argument("--no-mismatch", action="store_true", help="leave out the Pelgrom runs")
    sweep.set_defaults(run=cmd_tables)

    line = commands.add_parser("panel", help="read a panel file and give each channel's charging rate")
    line.add_argument("file", help="panel file (TOML)")
    line.add_argument("--charging", action="store_true", help="print the charging rate of each channel")
    line.add_argument("--source-kohm", type=float, help="source resistance of the buffer (kOhm); default: the file's")
    line.add_argument("--json", help="with --charging, also write the table here")
    line.set_defaults(run=cmd_panel)

    size = commands.add_parser("size", help="size the buffer for a panel: sizes, schematic, netlist, bench decks")
    size.add_argument("panel", help="panel file (TOML)")
    size.add_argument("--out", default="build/buf32")
    size.add_argument("--tables", default="build/gmid", help="folder of ledgm tables")
    size.add_argument("--kit", default="sky130")
    size.add_argument("--spec", default=str(corners.SPEC), help="limits file whose corners and rows are used")
    size.add_argument("--tail-ua", type=float, help="quiescent tail current of each pair (uA)")
    size.add_argument("--boost-ratio", type=float, help="tail boost over the detector's excess current")
    size.add_argument("--cc-pf", type=float, help="both Miller capacitors together (pF)")
    size.add_argument("--unit-um", type=float, help="length of one bank unit (um)")
    size.add_argument("--r0-units", type=int, help="units in the fixed part R0 of each bank")
    size.add_argument("--pair-n", help="W,L of each NMOS input device (um)")
    size.add_argument("--pair-p", help="W,L of each PMOS input device (um)")
    size.add_argument("--study", action="store_true",
                      help="write a point that misses a relation, marked refused, so that the benches can measure it")
    size.set_defaults(run=cmd_size)

    search = commands.add_parser("trim", help="trim code of each routing line, from the charge bench's search")
    search.add_argument("build", help="build folder of the design (ledgm size writes it)")
    search.add_argument("--rrouting", default="0.3k,1.05k,1.8k",
                        help="routing lines, comma-separated, in Ohm or with k for kOhm; the longest is the reference")
    search.add_argument("--corner", default="tt", help="corner, or process for each of its corners; commas for more")
    search.add_argument("--vdd", help="supplies (V), comma-separated; default: those of the charge rows")
    search.add_argument("--schematic", action="store_true", help="the schematic even where there is a layout")
    search.add_argument("--cells", help="folder of the cells' netlists (ledgm schematic); default: BUILD")
    search.set_defaults(run=cmd_trim)

    character = commands.add_parser("bench", help="characterise a build folder over corners and mismatch")
    character.add_argument("build", help="build folder of the design (ledgm size writes it)")
    character.add_argument("--benches", default="dc,loop,charge,mc,latch,rout", help="comma-separated bench names")
    character.add_argument("--corners", help="corners, or processes for each of their corners; default: each row's")
    character.add_argument("--vdd", help="supplies (V), comma-separated; default: those of the rows")
    character.add_argument("--mc", type=int, help="mismatch samples of the sampled rows (signoff sim --samples)")
    character.add_argument("--seed", type=int, help="another draw of samples (signoff sim --seed)")
    character.add_argument("--schematic", action="store_true", help="the schematic even where there is a layout")
    character.add_argument("--tables", default="build/gmid", help="folder of ledgm tables, for 1/gm + R_GD")
    character.add_argument("--cells", help="folder of the cells' netlists (ledgm schematic); default: BUILD")
    character.add_argument("--out", help="folder for the runs and the tables; default: BUILD/bench")
    character.set_defaults(run=cmd_bench)

    step = commands.add_parser("latch", help="the latch bench's step at code 31 without mismatch, and its two gaps")
    step.add_argument("build", help="build folder of the design (ledgm size writes it)")
    step.add_argument("--corner", default="tt", help="corner, or process for each of its corners; commas for more")
    step.add_argument("--vdd", help="supplies (V), comma-separated; default: those of the latch rows")
    step.add_argument("--schematic", action="store_true", help="the schematic even where there is a layout")
    step.add_argument("--cells", help="folder of the cells' netlists (ledgm schematic); default: BUILD")
    step.add_argument("--out", help="folder for the runs; default: BUILD/latch")
    step.set_defaults(run=cmd_latch)

    run = commands.add_parser("signoff", help="run signoff run signoff/DESIGN.toml")
    run.add_argument("design", nargs="?", default="buf32")
    run.add_argument("-v", "--verbose", action="store_true")
    run.set_defaults(run=cmd_signoff)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        code = args.run(args)
    except ERRORS as error:
        print(f"ledgm {args.command}: {error}", file=sys.stderr)
        return 2
    return code or 0


if __name__ == "__main__":
    sys.exit(main())
