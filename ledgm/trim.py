"""Trim codes of each routing line, from the charge bench's own search run through signoff sim."""

import json
import math
import re
from pathlib import Path

from . import benches, sim
from .tables import publish

NUMBER = sim.NUMBER
TRIM_LINE = re.compile(rf"^trim: R_Routing ({NUMBER}) Ohm, code (\d+)$")
TRIED_LINE = re.compile(rf"^charge: R_Routing ({NUMBER}) Ohm, code (\d+), rising ({NUMBER}) %, falling ({NUMBER}) %$")
RISING_LINE = re.compile(rf"^charge: R_Routing {NUMBER} Ohm, the (?:rising|falling) edge charges faster at a higher code$")
FIGURES = ("rate_pct", "spread_ratio", "spread_trimmed_pts", "code_monotonic", "rate_monotonic")


class TrimError(Exception):
    pass


def routing(text):
    """Routing lines in Ohm from '0.3k,1.05k,1.8k' (k for kOhm, else Ohm)."""
    values = []
    for item in str(text).split(","):
        item = item.strip()
        match = re.fullmatch(rf"({NUMBER})\s*([kK]?)", item)
        if not match:
            raise TrimError(f"R_Routing {item!r} is not a number of Ohm or kOhm (such as 300 or 0.3k)")
        value = float(match.group(1)) * (1e3 if match.group(2) else 1.0)
        if not value > 0 or not math.isfinite(value):
            raise TrimError(f"R_Routing {item!r} is not above 0, or not finite")
        values.append(value)
    if len(values) < 2:
        raise TrimError(f"R_Routing {text!r}: the search needs at least two lines, the longest as the reference")
    if len(set(values)) != len(values):
        raise TrimError(f"R_Routing {text!r} names a line twice")
    return sorted(values, reverse=True)


def _ohms(value):
    return f"{value:.6g}"


def read_run(log, lines):
    """The codes and rates that one run of the charge deck printed, checked line by line."""
    log = Path(log)
    figures = sim.printed(log, FIGURES)
    codes, tried = {}, []
    for number, line in enumerate(log.read_text().splitlines(), start=1):
        text = line.strip()
        if text.startswith("trim:"):
            match = TRIM_LINE.match(text)
            if not match:
                raise TrimError(f"{log}:{number}: unparsed line {text!r}")
            ohms, code = float(match.group(1)), int(match.group(2))
            if ohms in codes or code > 31:
                raise TrimError(f"{log}:{number}: a second code for {ohms:g} Ohm, or a code past 31")
            codes[ohms] = code
        elif text.startswith("charge:"):
            match = TRIED_LINE.match(text)
            if not match and RISING_LINE.match(text):
                continue
            if not match:
                raise TrimError(f"{log}:{number}: unparsed line {text!r}")
            tried.append({"ohm": float(match.group(1)), "code": int(match.group(2)),
                          "rising_pct": float(match.group(3)), "falling_pct": float(match.group(4))})
    asked, given = {_ohms(value) for value in lines}, {_ohms(value) for value in codes}
    if asked != given:
        raise TrimError(f"{log}: codes for {', '.join(sorted(given)) or 'no line'} Ohm, but the lines asked "
                        f"are {', '.join(sorted(asked))} Ohm")
    if codes[max(codes)] != 0:
        raise TrimError(f"{log}: the longest line runs at code {codes[max(codes)]}, not 0")
    expected = {"rate_pct": 2, "spread_ratio": 2, "spread_trimmed_pts": 2, "code_monotonic": 1, "rate_monotonic": 1}
    for name, count in expected.items():
        if len(figures[name]) != count:
            raise TrimError(f"{log}: {len(figures[name])} values of {name}, not {count}")
    return {"codes": {_ohms(ohms): code for ohms, code in sorted(codes.items())}, "tried": tried,
            "rate_pct": dict(zip(("rising", "falling"), figures["rate_pct"])),
            "spread_ratio": dict(zip(("rising", "falling"), figures["spread_ratio"])),
            "spread_trimmed_pts": dict(zip(("rising", "falling"), figures["spread_trimmed_pts"])),
            "code_monotonic": figures["code_monotonic"][0], "rate_monotonic": figures["rate_monotonic"][0]}


def trim(build, lines, corner_names=("tt",), vdd=None, cells=None, schematic=False):
    """Run the charge deck with these routing lines (Ohm) at the corners named and write trim.json.
    The cells are the build folder's unless another folder is given. signoff sim takes the extracted
    layout where there is one, and the schematic throughout where schematic is set."""
    build = Path(build)
    cells = Path(cells) if cells else build
    name, netlist = sim.design(build)
    config = sim.config_of(name)
    sim.check_cells(config, netlist, cells)
    limits = Path("signoff") / f"{name}.limits.toml"
    chosen = sim.pick_corners(list(corner_names), limits)
    deck = benches.render("charge", benches.rows(limits, config), limits=limits,
                          overrides={"spread_ratio.routing": " ".join(_ohms(value) for value in lines)})
    folder = build / "trim"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "charge.sp"
    path.write_text(deck)
    spec = sim.run(config, ["charge"], folder / "sim", build=build, cells=cells, corner_names=chosen, vdd=vdd,
                   defines={"charge_deck": path}, schematic=schematic)
    found = []
    for (corner, supply, sample), run in sorted(sim.runs(spec, "charge", chosen).items()):
        if sample is not None:
            raise TrimError(f"{run}: a mismatch sample; the trim runs without mismatch")
        found.append({"corner": corner, "vdd": supply, **read_run(run / "run.log", lines)})
    record = {"design": name, "netlist": str(netlist), "routing_ohm": list(lines), "runs": found,
              "note": "written by ledgm trim from the charge bench's search, run through signoff sim"}
    publish(build / "trim.json", lambda temporary: temporary.write_text(json.dumps(record, indent=1) + "\n"))
    return record


def table(record):
    """The codes as a table: one row per routing line, one column per corner and supply."""
    runs = record["runs"]
    head = "| R_Routing (Ohm) | " + " | ".join(f"{run['corner']}, {run['vdd']:g} V" for run in runs) + " |"
    lines = [head, "|---" * (len(runs) + 1) + "|"]
    for ohms in record["routing_ohm"]:
        key = _ohms(ohms)
        lines.append(f"| {key} | " + " | ".join(str(run["codes"][key]) for run in runs) + " |")
    for figure in ("spread_ratio", "spread_trimmed_pts"):
        lines.append(f"| {figure} (rising / falling) | " + " | ".join(
            f"{run[figure]['rising']:.3f} / {run[figure]['falling']:.3f}" for run in runs) + " |")
    return "\n".join(lines)
