"""xschem schematics and symbols of the cells, and their netlists."""

import os
import re
import tempfile
from pathlib import Path

from . import circuits, tools

HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
PIN_SYMBOLS = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}
COLUMN = 300
ROW = 160
PER_ROW = 8


class SchematicError(Exception):
    pass


def symbol_pins(path):
    """Pin name -> (x, y) of an xschem symbol, from its layer-5 boxes."""
    pins = {}
    for match in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{([^}]*)\}", Path(path).read_text(), re.M):
        x1, y1, x2, y2 = map(float, match.groups()[:4])
        name = re.search(r"name=(\S+)", match.group(5))
        if name:
            pins[name.group(1)] = ((x1 + x2) / 2, (y1 + y2) / 2)
    if not pins:
        raise SchematicError(f"{path} has no pins")
    return pins


def _number(value):
    return f"{value:g}"


def _attributes(params):
    return " ".join(f"{key}={value}" for key, value in params.items())


def write_symbol(cell, path):
    """A box with the inputs on the left and the other ports on the right."""
    left = [name for name, direction in cell.ports if direction == "in"]
    right = [name for name, direction in cell.ports if direction != "in"]
    height = 20 * max(len(left), len(right)) + 20
    lines = [
        "v {xschem version=3.4.5 file_version=1.2}",
        "G {}",
        'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
        "V {}", "S {}", "E {}",
        f"L 4 -100 -20 100 -20 {{}}", f"L 4 -100 {height - 20} 100 {height - 20} {{}}",
        f"L 4 -100 -20 -100 {height - 20} {{}}", f"L 4 100 -20 100 {height - 20} {{}}",
    ]
    by_name = dict(cell.ports)
    # symbol pin order is the subcircuit's port order
    for name in cell.port_names:
        side, index = (-1, left.index(name)) if name in left else (1, right.index(name))
        y = 20 * index
        x = 120 * side
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={by_name[name]}}}")
        lines.append(f"L 4 {x} {y} {100 * side} {y} {{}}")
        anchor = 0 if side < 0 else 1
        lines.append(f"T {{{name}}} {95 * side} {y - 6} 0 {anchor} 0.2 0.2 {{}}")
    lines.append(f"T {{@symname}} 0 {height - 15} 0 0 0.2 0.2 {{}}")
    lines.append("T {@name} 0 -35 0 0 0.2 0.2 {}")
    Path(path).write_text("\n".join(lines) + "\n")


def write_schematic(cell, path, symbol_dirs):
    """Instances on a grid, each pin tied to its net by a label; ports as pins in a column on the left."""
    lines = [HEADER.rstrip("\n")]
    for index, (name, direction) in enumerate(cell.ports):
        y = index * 40
        lines.append(f"C {{{PIN_SYMBOLS[direction]}}} -400 {y} 0 0 {{name=p{index} lab={name}}}")
    label = 0
    for index, instance in enumerate(cell.instances):
        x = (index % PER_ROW) * COLUMN
        y = (index // PER_ROW) * ROW
        pins = symbol_pins(_find_symbol(instance.symbol, symbol_dirs))
        missing = set(instance.pins) ^ set(pins)
        if missing:
            raise SchematicError(f"{cell.name}/{instance.name}: pins {sorted(missing)} differ from {instance.symbol}")
        attributes = _attributes({"name": instance.name, **instance.params})
        lines.append(f"C {{{instance.symbol}}} {x} {y} 0 0 {{{attributes}}}")
        for pin, net in instance.pins.items():
            px, py = pins[pin]
            lines.append(f"C {{lab_pin.sym}} {_number(x + px)} {_number(y + py)} 0 0 {{name=l{label} lab={net}}}")
            label += 1
    Path(path).write_text("\n".join(lines) + "\n")


def _find_symbol(symbol, symbol_dirs):
    for folder in symbol_dirs:
        if (Path(folder) / symbol).is_file():
            return Path(folder) / symbol
    raise SchematicError(f"symbol {symbol} is in none of {', '.join(map(str, symbol_dirs))}")


def netlist(kit, schematic, out_dir):
    """Netlist a schematic as a subcircuit with xschem, using the kit's xschemrc."""
    schematic = Path(schematic).resolve()
    out_dir = Path(out_dir).resolve()
    target = out_dir / (schematic.stem + ".spice")
    if target.exists():
        target.unlink()
    with tempfile.TemporaryDirectory(prefix="ledgm-xschem-") as home:
        # xschem exits 1 with no netlist where HOME has no .xschem folder
        (Path(home) / ".xschem").mkdir()
        env = dict(os.environ, HOME=home)
        tcl = f"set top_subckt 1; set lvs_netlist 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :{out_dir}"
        command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(kit.xschemrc), "--tcl", tcl,
                   "-o", str(out_dir), "-N", target.name, str(schematic)]
        run = tools.run(command, SchematicError, env=env)
    if run.returncode or not target.is_file():
        raise SchematicError(f"xschem failed on {schematic.name} (exit {run.returncode}): {run.stderr.strip()[-500:]}")
    text = target.read_text()
    if f".subckt {schematic.stem}" not in text:
        raise SchematicError(f"{target} holds no subcircuit {schematic.stem}")
    return target


def build(sizes, kit, out_dir):
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    symbol_dirs = [kit.xschem_symbols, out_dir]
    netlists = {}
    cells = circuits.cells(sizes)
    write_symbol(cells["rgd_bank"], out_dir / "rgd_bank.sym")
    for name, cell in cells.items():
        write_schematic(cell, out_dir / f"{name}.sch", symbol_dirs)
    for name in cells:
        netlists[name] = netlist(kit, out_dir / f"{name}.sch", out_dir)
    return netlists


def build_buffer(sizes, kit, out_dir):
    """The cells and the whole buffer buf32 in one folder; buf32.spice holds the cells as subcircuits."""
    from . import buffer
    if not sizes.devices:
        raise SchematicError(f"{sizes.path or 'the sizes'} hold no buffer section, so buf32 can't be drawn")
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    symbol_dirs = [kit.xschem_symbols, out_dir]
    cells = circuits.cells(sizes)
    for name, cell in cells.items():
        write_symbol(cell, out_dir / f"{name}.sym")
        write_schematic(cell, out_dir / f"{name}.sch", symbol_dirs)
    top = buffer.buf32(sizes.devices, sizes.capacitors)
    write_symbol(top, out_dir / "buf32.sym")
    write_schematic(top, out_dir / "buf32.sch", symbol_dirs)
    path = netlist(kit, out_dir / "buf32.sch", out_dir)
    text = path.read_text()
    absent = [name for name in cells if f".subckt {name}" not in text]
    if absent:
        raise SchematicError(f"{path} holds no subcircuit {', '.join(absent)}")
    return path
