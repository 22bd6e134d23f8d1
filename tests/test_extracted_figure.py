"""dc_error of buf32 at code 31, sf_hot and 5.25 V on the schematic and on the extracted netlists, and
where the difference comes from."""

import os
import re
import shutil
import subprocess
from collections import OrderedDict

import pytest

from conftest import ROOT
from ledgm import sim

CONFIG = ROOT / "signoff" / "buf32.toml"
RC_CONFIG = ROOT / "tests" / "cases" / "buf32_rc.toml"
CORNER, VDD, CODE = "sf_hot", 5.25, 31


def one_code(deck, code):
    """The dc bench with its code loop cut down to one code; a deck without that loop is an error."""
    loop = re.search(r"^foreach code( \d+)+$", deck, re.M)
    if not loop:
        raise ValueError("the dc deck has no 'foreach code' loop")
    return deck.replace(loop.group(0), f"foreach code {code}")


def merged(netlist):
    """The extracted netlist with every group of parallel transistors (same nets, model and length) made one
    device of their summed width, as the schematic draws it; other lines are kept."""
    devices, others = OrderedDict(), []
    for line in netlist.splitlines():
        words = line.split()
        if not (line.startswith("X") and any(word.startswith("sky130_fd_pr__") and "fet" in word for word in words)):
            others.append(line)
            continue
        at = next(index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__"))
        drain, gate, source, body = words[1:at]
        values = dict(word.split("=", 1) for word in words[at + 1:])
        key = (words[at], tuple(sorted((drain, source))), gate, body, values["l"])
        if key in devices:
            devices[key][1] += float(values["w"])
        else:
            devices[key] = [(words[0], drain, gate, source, body), float(values["w"])]
    lines = [f"{name} {drain} {gate} {source} {body} {key[0]} w={width:g} l={key[4]}"
             for key, ((name, drain, gate, source, body), width) in devices.items()]
    end = max(index for index, line in enumerate(others) if line.lower().startswith(".ends"))
    return "\n".join(others[:end] + lines + others[end:]) + "\n"


def rerun(run, folder, netlist):
    """signoff's deck of run again with another cells.spice; its error_mv."""
    shutil.copytree(run, folder)
    (folder / "cells.spice").write_text(netlist)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=1800)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        pytest.fail(f"ngspice exited {done.returncode} in {folder}")
    values = sim.printed(folder / "run.log", ["error_mv"])["error_mv"]
    assert len(values) == 1, values
    return values[0]


@pytest.fixture(scope="module")
def figures(built_cells, tmp_path_factory):
    """error_mv at one point on the schematic, the "c" extraction and the "rc" extraction, with their run folders."""
    build = tmp_path_factory.mktemp("dc_code31")
    (build / "dc.sp").write_text(one_code((built_cells / "dc.sp").read_text(), CODE))
    shutil.copy(built_cells / "buf32.spice", build)
    out = tmp_path_factory.mktemp("runs")
    found = {}
    here = os.getcwd()
    os.chdir(ROOT)
    try:
        # signoff/buf32.toml leaves buf32's layout out unless buf32_layout names it
        layout = {"buf32_layout": str(built_cells / "buf32.gds")}
        for name, config, schematic in (("schematic", CONFIG, True), ("c", CONFIG, False), ("rc", RC_CONFIG, False)):
            spec = sim.run(config, ["dc"], out / name, build=build, cells=built_cells, corner_names=[CORNER],
                           vdd=[VDD], schematic=schematic, defines=layout if config == CONFIG else None)
            (run,) = sim.runs(spec, "dc", [CORNER]).values()
            values = sim.printed(run / "run.log", ["error_mv"])["error_mv"]
            assert len(values) == 1, values
            found[name] = (values[0], run)
    finally:
        os.chdir(here)
    return found


def test_one_code_deck_keeps_the_rest():
    deck = "x\nforeach code 0 1 2 31\n  dc vin 0.2 4.3 0.1\nend\n"
    assert one_code(deck, 31) == "x\nforeach code 31\n  dc vin 0.2 4.3 0.1\nend\n"
    with pytest.raises(ValueError):
        one_code("x\n  dc vin 0.2 4.3 0.1\n", 31)


def test_merging_sums_parallel_units_only():
    netlist = (".subckt buf32 a b\n"
               "X0 out pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=1 w=25.25 l=1\n"
               "X1 vdd pg out vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.25 l=1\n"
               "X2 out pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4\n"
               "Cw0 out 0 1f\n.ends\n")
    lines = merged(netlist).splitlines()
    assert "X0 out pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50.5 l=1" in lines
    assert "X2 out pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4" in lines
    assert "Cw0 out 0 1f" in lines and lines[-1] == ".ends"


def test_extracted_dc_error_against_the_schematic(figures, tmp_path):
    """The extracted figure differs from the schematic's through the units that the layout draws each device
    as: merging them back restores the schematic's figure, wiring capacitance has no part in a dc figure, and
    wire resistance (the rc extraction) moves it by little."""
    schematic, _ = figures["schematic"]
    extracted, run = figures["c"]
    resistive, _ = figures["rc"]
    netlist = (run / "cells.spice").read_text()
    without_c = rerun(run, tmp_path / "without_c", "\n".join(line for line in netlist.splitlines()
                                                             if not line.startswith("Cw")) + "\n")
    as_drawn_in_schematic = rerun(run, tmp_path / "merged", merged(netlist))
    print(f"dc_error at code {CODE}, {CORNER}, {VDD} V: schematic {schematic:.4f} mV, extracted (c) {extracted:.4f} mV, "
          f"extracted (rc) {resistive:.4f} mV, c without wiring capacitance {without_c:.4f} mV, "
          f"c with parallel units merged {as_drawn_in_schematic:.4f} mV")
    assert abs(without_c - extracted) < 0.001
    assert abs(as_drawn_in_schematic - schematic) < 0.05
    assert abs(resistive - extracted) < 0.05
    assert extracted <= 10.0
