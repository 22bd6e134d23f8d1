"""ledgm latch: the mc bench's step at code 31 without mismatch, judged against the latch rows."""

import math
import tomllib
from pathlib import Path

from . import sim

BENCH = "mc"
FIGURES = ("error_rise_mv", "error_fall_mv")


class LatchError(Exception):
    pass


def rows(config):
    """{figure: (row name, max)} of the rows of a sign-off configuration that judge the latch figures, and
    the supplies they are judged at."""
    try:
        entries = tomllib.loads(Path(config).read_text()).get("spec", [])
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise LatchError(f"{config}: unreadable ({error})") from None
    limits, supplies = {}, set()
    for entry in entries if isinstance(entries, list) else []:
        if not isinstance(entry, dict):
            continue
        bench, _, figure = str(entry.get("figure", "")).partition(".")
        if bench != BENCH or figure not in FIGURES:
            continue
        bound = entry.get("max")
        if "min" in entry or isinstance(bound, bool) or not isinstance(bound, (int, float)):
            raise LatchError(f"{config}: row {entry.get('name')} must have a max and no min")
        vdd = entry.get("at", {}).get("vdd", [])
        vdd = vdd if isinstance(vdd, list) else [vdd]
        if not vdd or not all(isinstance(value, (int, float)) and value > 0 for value in vdd):
            raise LatchError(f"{config}: row {entry.get('name')} names no supply (at = {{vdd = [...]}})")
        limits[figure] = (str(entry.get("name")), float(bound))
        supplies |= {float(value) for value in vdd}
    missing = [f"{BENCH}.{figure}" for figure in FIGURES if figure not in limits]
    if missing:
        raise LatchError(f"{config}: no row judges {', '.join(missing)}")
    return limits, sorted(supplies)


def judge(log, limits, where):
    """{figure: value} of one run log, and a line for each figure past its row's max. Each figure must be
    printed exactly once, and as a gap it can't be negative."""
    printed = sim.printed(log, FIGURES)
    values, misses = {}, []
    for figure in FIGURES:
        found = printed[figure]
        if len(found) != 1:
            raise LatchError(f"{log}: prints {figure} {len(found)} times, not once")
        value = found[0]
        if value < 0 or not math.isfinite(value):
            raise LatchError(f"{log}: {figure} = {value:g} is not a gap")
        values[figure] = value
        row, bound = limits[figure]
        if value > bound:
            misses.append(f"{row} misses at {where}: {figure} = {value:.4g} mV, max {bound:g} mV")
    return values, misses


def check(build, corner_names=("tt",), vdd=None, cells=None, out=None, schematic=False):
    """Run the mc bench without mismatch at the corners named and judge every run's latch figures.
    Returns [{corner, vdd, figures}] and the lines of the misses. The cells are the build folder's unless
    another folder is given. signoff sim takes the extracted layout where there is one, and the
    schematic throughout where schematic is set."""
    build = Path(build)
    cells = Path(cells) if cells else build
    name, netlist = sim.design(build)
    config = sim.config_of(name)
    sim.check_cells(config, netlist, cells)
    limits, supplies = rows(config)
    supplies = list(vdd) if vdd else supplies
    chosen = sim.pick_corners(list(corner_names), Path("signoff") / f"{name}.limits.toml")
    spec = sim.run(config, [BENCH], Path(out) if out else build / "latch", build=build, cells=cells,
                   corner_names=chosen, vdd=supplies, samples=0, schematic=schematic)

    found, misses = [], []
    for (corner, supply, sample), run in sorted(sim.runs(spec, BENCH, chosen).items()):
        if sample is not None:
            raise LatchError(f"{run}: a mismatch sample; the check runs without mismatch")
        values, missed = judge(run / "run.log", limits, f"{corner}, {supply:g} V")
        found.append({"corner": corner, "vdd": supply, "figures": values})
        misses += missed

    asked = {(corner, supply) for corner in chosen for supply in supplies}
    absent = sorted(asked - {(entry["corner"], entry["vdd"]) for entry in found})
    if absent:
        raise LatchError(f"{spec}: no run at {', '.join(f'{corner}, {supply:g} V' for corner, supply in absent)}")
    return found, misses


def table(found):
    lines = ["| corner | " + " | ".join(FIGURES) + " |", "|---" * (len(FIGURES) + 1) + "|"]
    for entry in found:
        lines.append(f"| {entry['corner']}, {entry['vdd']:g} V | "
                     + " | ".join(f"{entry['figures'][figure]:.4g}" for figure in FIGURES) + " |")
    return "\n".join(lines)
