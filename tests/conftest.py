import csv
import json
import math
import os
import subprocess
from pathlib import Path

import pytest

from ledgm import kit, sizes

ROOT = Path(__file__).resolve().parent.parent
START = ROOT / "tests" / "cases" / "buf32_start.json"
# the build folder that make draws the cells into; ledgm size writes its sizes.json
BUILD = ROOT / "build" / "buf32"
SIZED = BUILD / "sizes.json"


@pytest.fixture(scope="session")
def sky130():
    return kit.Kit("sky130")


@pytest.fixture(scope="session")
def start():
    return sizes.load(START)


@pytest.fixture(scope="session")
def built():
    """The sized point, which the cells in its build folder are drawn from."""
    if not SIZED.is_file():
        raise FileNotFoundError(f"{SIZED} is missing; run make size (make test does)")
    return sizes.load(SIZED)


@pytest.fixture(scope="session")
def built_cells(built):
    """The build folder build/buf32 with the cells' GDS and netlists, drawn now where they are missing."""
    wanted = [BUILD / f"{name}.{suffix}" for name in ("rgd_bank", "inpair_n", "inpair_p") for suffix in ("gds", "spice")]
    wanted.append(BUILD / "buf32.gds")
    if not all(path.is_file() for path in wanted):
        from ledgm import cli
        for command in ("schematic", "layout"):
            if cli.main([command, str(BUILD)]) != 0:
                raise RuntimeError(f"ledgm {command} {BUILD} failed; its error is in the captured stderr")
    return BUILD


@pytest.fixture(scope="session")
def extracted(built_cells):
    """build/extracted/rgd_bank.spice from signoff extract, renewed where the layout is newer."""
    netlist = ROOT / "build" / "extracted" / "rgd_bank.spice"
    gds = built_cells / "rgd_bank.gds"
    if not netlist.is_file() or netlist.stat().st_mtime < gds.stat().st_mtime:
        subprocess.run(["signoff", "extract", "signoff/buf32.toml", "rgd_bank"], cwd=ROOT, check=True,
                       env=dict(os.environ))
    return netlist


def whole():
    """The start point with every device and capacitor of the buffer sized, as a tree."""
    from ledgm import buffer
    data = json.loads(START.read_text())
    data["buffer"] = {
        "devices": {name: {"w_um": 2.0, "l_um": 1.0, "stack": 1} for name in buffer.TOPOLOGY},
        "capacitors": {name: {"w_um": 20.0, "l_um": 20.0} for name in buffer.CAPACITORS},
    }
    return data


def write_build(folder, data):
    """A build folder holding only sizes.json, from a tree or as the text given."""
    folder.mkdir(parents=True)
    (folder / "sizes.json").write_text(json.dumps(data) if isinstance(data, dict) else data)
    return folder


def listing(folder):
    return sorted((path.name, path.stat().st_mtime_ns) for path in folder.iterdir())


def run_on_model(folder, deck, model, timeout=600):
    """ngspice on a rendered bench deck whose buf32 is the behavioural model given, at 5 V, in folder;
    the printout, also kept as run.log. A failed run fails the test."""
    from ledgm import spice
    title, _, body = deck.partition("\n")
    folder.mkdir()
    (folder / ".spiceinit").write_text(spice.SPICEINIT)
    (folder / "run.sp").write_text(f"{title}\n.param vdd=5\n{model}{body}")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return done.stdout


# the one sign-off run of make signoff, whose run folders the tests read instead of simulating again
SIGNOFF_RUN = ROOT / "build" / "signoff" / "buf32"


@pytest.fixture(scope="session")
def signoff_run():
    """build/signoff/buf32/spec of the last make signoff; a missing run fails."""
    spec = SIGNOFF_RUN / "spec"
    if not (SIGNOFF_RUN / "report.json").is_file() or not spec.is_dir():
        raise FileNotFoundError(f"{SIGNOFF_RUN} holds no finished sign-off run; run make signoff (make test does)")
    return spec


class RunFolderError(Exception):
    pass


VALUES_HEADER = "row,where,value,unit,netlist"


def finite(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RunFolderError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise RunFolderError(f"{where}: {text!r} is not finite")
    return value


def sign_off_values(path):
    """values.csv of a sign-off run as [(row, where, value, unit, line number)] in the order printed. Every
    line must hold five fields and a finite number, and every value must come from the extracted layout."""
    path = Path(path)
    if not path.is_file():
        raise RunFolderError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0] != VALUES_HEADER:
        raise RunFolderError(f"{path}: the first line is not {VALUES_HEADER!r}")
    found = []
    for number, fields in enumerate(csv.reader(lines[1:]), start=2):
        if len(fields) != 5:
            raise RunFolderError(f"{path}:{number}: {len(fields)} fields in {fields!r}")
        row, where, text, unit, netlist = fields
        value = finite(text, f"{path}:{number}")
        if netlist != "layout":
            raise RunFolderError(f"{path}:{number}: {row} from the {netlist!r} netlist, not the extracted layout")
        found.append((row, where, value, unit, number))
    return found
