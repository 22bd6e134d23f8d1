import os
import subprocess
from pathlib import Path

import pytest

from ledgm import kit, sizes

ROOT = Path(__file__).resolve().parent.parent
START = ROOT / "tests" / "cases" / "buf32_start.json"
# the sizes that make builds the cells from; ledgm size writes them
SIZED = ROOT / "build" / "buf32" / "sizes.json"


@pytest.fixture(scope="session")
def sky130():
    return kit.Kit("sky130")


@pytest.fixture(scope="session")
def start():
    return sizes.load(START)


@pytest.fixture(scope="session")
def built():
    """The sized point, which the cells under build/cells are drawn from."""
    if not SIZED.is_file():
        raise FileNotFoundError(f"{SIZED} is missing; run make size (make test does)")
    return sizes.load(SIZED)


@pytest.fixture(scope="session")
def built_cells(sky130, built):
    """The cells' GDS and netlists under build/cells, drawn now where they are missing."""
    cells = ROOT / "build" / "cells"
    wanted = [cells / f"{name}.{suffix}" for name in ("rgd_bank", "inpair_n", "inpair_p") for suffix in ("gds", "spice")]
    if not all(path.is_file() for path in wanted):
        from ledgm import schematic
        from ledgm.layout import cells as layout
        schematic.build(built, sky130, cells)
        layout.build(built, sky130, cells)
    return cells


@pytest.fixture(scope="session")
def extracted(built_cells):
    """build/extracted/rgd_bank.spice from signoff extract, renewed where the layout is newer."""
    netlist = ROOT / "build" / "extracted" / "rgd_bank.spice"
    gds = built_cells / "rgd_bank.gds"
    if not netlist.is_file() or netlist.stat().st_mtime < gds.stat().st_mtime:
        subprocess.run(["signoff", "extract", "signoff/buf32.toml", "rgd_bank"], cwd=ROOT, check=True,
                       env=dict(os.environ))
    return netlist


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
