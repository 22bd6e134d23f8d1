"""signoff sim on a build folder, and the figures that its runs print."""

import json
import math
import re
import shutil
import tomllib
from pathlib import Path

from . import corners, tools

# signoff names a run folder CORNER_vdd_VDD, and CORNER_vdd_VDD_sample_N under mismatch
RUN = re.compile(r"^(?P<corner>\w+?)_vdd_(?P<vdd>\d+(?:\.\d+)?)(?:_sample_(?P<sample>\d+))?$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# ngspice lines that void a run's figures
FAILED = re.compile(r"^(?:Error\b|.*\bfailed!$)")
TIMEOUT_S = 4 * 3600
# signoff sim's line for a run that ngspice voided
VOIDED = re.compile(r": ngspice: ")


class SimError(Exception):
    pass


def design(build):
    """The design name of a build folder, from its sizes.json, and the folder's netlist."""
    build = Path(build)
    sizes = build / "sizes.json"
    if not sizes.is_file():
        raise SimError(f"{build}: no sizes.json (run ledgm size first)")
    try:
        name = json.loads(sizes.read_text())["design"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise SimError(f"{sizes}: garbled ({type(error).__name__}: {error})") from None
    if not isinstance(name, str) or not re.fullmatch(r"\w+", name):
        raise SimError(f"{sizes}: design {name!r} is not a name")
    netlist = build / f"{name}.spice"
    if not netlist.is_file():
        raise SimError(f"{build}: no netlist {netlist.name} (run ledgm size first)")
    return name, netlist


def config_of(name):
    config = Path("signoff") / f"{name}.toml"
    if not config.is_file():
        raise SimError(f"{config} does not exist; run ledgm from the project's root")
    return config


def subcircuits(path):
    """{name: sorted lines} of a netlist in lower case, without comments, blank lines or continuations."""
    lines = []
    for line in Path(path).read_text().lower().splitlines():
        text = " ".join(line.split())
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:].strip()
        else:
            lines.append(text)
    found, body = {}, None
    for text in lines:
        if text.startswith(".subckt "):
            body = found.setdefault(text.split()[1], [text])
        elif text.startswith(".ends"):
            body = None
        elif body is not None:
            body.append(text)
    return {name: sorted(body) for name, body in found.items()}


def check_cells(config, netlist, cells):
    """signoff takes the library cells from the cells folder, so they must be the ones inside the build's
    netlist; a folder drawn from another sizes file is an error."""
    try:
        entries = tomllib.loads(Path(config).read_text()).get("cell", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SimError(f"{config}: unreadable ({error})") from None
    names = [entry["name"] for entry in entries if "schematic" not in entry]
    inside = subcircuits(netlist)
    for name in names:
        path = Path(cells) / f"{name}.spice"
        if not path.is_file():
            raise SimError(f"{path}: missing (run ledgm schematic {netlist.parent})")
        drawn = subcircuits(path).get(name.lower())
        if drawn is None or drawn != inside.get(name.lower()):
            raise SimError(f"{path} differs from {name} in {netlist}; the cells were drawn from another sizes "
                           f"file (run ledgm schematic {netlist.parent})")
    return names


def pick_corners(names, spec):
    """Corner names as the user gives them: an exact name, or a process that stands for every locked
    corner of that process (ss gives ss_hot and ss_cold). A name that matches nothing is an error."""
    known = corners.load(spec)
    chosen = []
    for name in names:
        matches = [corner.name for corner in known if corner.name == name] or \
                  [corner.name for corner in known if corner.process == name]
        if not matches:
            raise SimError(f"no corner {name!r}; the specification has {', '.join(c.name for c in known)}, "
                           f"and the processes {', '.join(sorted({c.process for c in known}))}")
        chosen += [match for match in matches if match not in chosen]
    return chosen


def run(config, benches, out, build=None, cells=None, corner_names=None, vdd=None, samples=None, seed=None,
        defines=None, schematic=False, timeout=TIMEOUT_S):
    """signoff sim of benches into out; returns out/spec. A failed run raises SimError with its output.
    build and cells set the configuration's [vars] of the same names."""
    if shutil.which("signoff") is None:
        raise SimError("signoff is not on PATH")
    command = ["signoff", "sim", str(config), *benches, "--out", str(out)]
    defines = dict(defines or {})
    if build:
        defines["build"] = str(build)
    if cells:
        defines["cells"] = str(cells)
    for name, value in defines.items():
        command += ["-D", f"{name}={value}"]
    if corner_names:
        command += ["--corner", ",".join(corner_names)]
    if vdd:
        command += ["--at", "vdd=" + ",".join(f"{value:g}" for value in vdd)]
    if samples is not None:
        command += ["--samples", str(samples)]
    if seed is not None:
        command += ["--seed", str(seed)]
    if schematic:
        command.append("--schematic")
    done = tools.run(command, SimError, timeout=timeout)
    printout = done.stdout + done.stderr
    # signoff sim exits 1 where a row misses, and the figures are still what the caller wants; a run that
    # ngspice voided is named on a line of its own and fails here
    voided = [line for line in printout.splitlines() if VOIDED.search(line)]
    if done.returncode not in (0, 1) or voided:
        raise SimError(f"{' '.join(command)} exited {done.returncode}:\n{(chr(10).join(voided) or printout.strip())[-2000:]}")
    spec = Path(out) / "spec"
    if not spec.is_dir():
        raise SimError(f"{' '.join(command)} left no {spec}:\n{printout.strip()[-2000:]}")
    return spec


def runs(spec, bench, corner_names=None):
    """{(corner, vdd, sample or None): run folder} of one bench; a folder of another shape, or a corner
    asked for that has no run, is an error."""
    folder = Path(spec) / bench
    if not folder.is_dir():
        raise SimError(f"{folder}: no runs of bench {bench}")
    found = {}
    for entry in sorted(folder.iterdir()):
        match = RUN.match(entry.name)
        if not entry.is_dir() or not match:
            raise SimError(f"{entry}: not a run folder of signoff sim")
        sample = match.group("sample")
        found[(match.group("corner"), float(match.group("vdd")), int(sample) if sample else None)] = entry
    if not found:
        raise SimError(f"{folder}: no runs of bench {bench}")
    absent = [name for name in corner_names or () if not any(key[0] == name for key in found)]
    if absent:
        raise SimError(f"{folder}: no run at {', '.join(absent)}")
    return found


def printed(log, figures):
    """{figure: [values in the order printed]} from an ngspice log. A line that starts with a figure's
    name must read 'figure = number'; an ngspice error or failed measure anywhere voids the log."""
    log = Path(log)
    if not log.is_file():
        raise SimError(f"{log}: missing")
    found = {figure: [] for figure in figures}
    for number, line in enumerate(log.read_text().splitlines(), start=1):
        text = line.strip()
        if FAILED.match(text):
            raise SimError(f"{log}:{number}: {text}")
        name = re.split(r"[\s=]", text, maxsplit=1)[0]
        if name not in found:
            continue
        match = re.fullmatch(rf"{name}\s*=\s*(\S+)", text)
        if not match or not re.fullmatch(NUMBER, match.group(1)):
            raise SimError(f"{log}:{number}: unparsed line {text!r}")
        value = float(match.group(1))
        if not math.isfinite(value):
            raise SimError(f"{log}:{number}: {text!r} is not finite")
        found[name].append(value)
    return found
