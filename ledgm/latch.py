"""ledgm latch: the latch bench's step at code 31 without mismatch, through signoff sim."""

import math
import tomllib
from pathlib import Path

from . import sim

BENCH = "latch"
FIGURES = ("error_rise_mv", "error_fall_mv")


class LatchError(Exception):
    pass


def supplies(config):
    """The supplies that the rows of the latch figures are run at, from their at = {vdd = [...]}."""
    try:
        entries = tomllib.loads(Path(config).read_text()).get("spec", [])
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise LatchError(f"{config}: unreadable ({error})") from None
    found = set()
    for entry in entries if isinstance(entries, list) else []:
        if not isinstance(entry, dict) or entry.get("figure") not in {f"{BENCH}.{figure}" for figure in FIGURES}:
            continue
        at = entry.get("at", {})
        vdd = at.get("vdd", []) if isinstance(at, dict) else []
        vdd = vdd if isinstance(vdd, list) else [vdd]
        if not vdd or not all(isinstance(value, (int, float)) and not isinstance(value, bool) and value > 0
                              for value in vdd):
            raise LatchError(f"{config}: row {entry.get('name')} names no supply (at = {{vdd = [...]}})")
        found |= {float(value) for value in vdd}
    if not found:
        raise LatchError(f"{config}: no row reads {BENCH}.{FIGURES[0]} or {BENCH}.{FIGURES[1]}; give --vdd")
    return sorted(found)


def read(log):
    """{figure: value} of one run log. Each figure must be printed exactly once, and as a gap it can't be
    negative."""
    printed = sim.printed(log, FIGURES)
    values = {}
    for figure in FIGURES:
        found = printed[figure]
        if len(found) != 1:
            raise LatchError(f"{log}: prints {figure} {len(found)} times, not once")
        value = found[0]
        if value < 0 or not math.isfinite(value):
            raise LatchError(f"{log}: {figure} = {value:g} is not a gap")
        values[figure] = value
    return values


def measure(build, corner_names=("tt",), vdd=None, cells=None, out=None, schematic=False):
    """Run the latch bench without mismatch at the corners and supplies given, and read both figures of
    every run. Returns [{corner, vdd, figures}]. The supplies default to those of the latch rows, and the
    cells are the build folder's unless another folder is given. signoff sim takes the extracted layout
    where there is one, and the schematic throughout where schematic is set."""
    build = Path(build)
    cells = Path(cells) if cells else build
    name, netlist = sim.design(build)
    config = sim.config_of(name)
    sim.check_cells(config, netlist, cells)
    chosen_supplies = list(vdd) if vdd else supplies(config)
    chosen = sim.pick_corners(list(corner_names), Path("signoff") / f"{name}.limits.toml")

    # --samples 0 leaves out the latch rows, which all have samples, so signoff sim runs the bench on its
    # own at exactly the corners and supplies given, without mismatch
    spec = sim.run(config, [BENCH], Path(out) if out else build / "latch", build=build, cells=cells,
                   corner_names=chosen, vdd=chosen_supplies, samples=0, schematic=schematic)

    found = []
    for (corner, supply, sample), run in sorted(sim.runs(spec, BENCH, chosen).items()):
        if sample is not None:
            raise LatchError(f"{run}: a mismatch sample, where the runs are without mismatch")
        found.append({"corner": corner, "vdd": supply, "figures": read(run / "run.log")})

    asked = {(corner, supply) for corner in chosen for supply in chosen_supplies}
    absent = sorted(asked - {(entry["corner"], entry["vdd"]) for entry in found})
    if absent:
        raise LatchError(f"{spec}: no run at {', '.join(f'{corner}, {supply:g} V' for corner, supply in absent)}")
    return found


def table(found):
    lines = ["| corner | " + " | ".join(FIGURES) + " |", "|---" * (len(FIGURES) + 1) + "|"]
    for entry in found:
        lines.append(f"| {entry['corner']}, {entry['vdd']:g} V | "
                     + " | ".join(f"{entry['figures'][figure]:.4g}" for figure in FIGURES) + " |")
    return "\n".join(lines)
