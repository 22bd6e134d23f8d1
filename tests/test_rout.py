import cmath
import json
import shutil
import subprocess

import pytest

from conftest import ROOT
from ledgm import characterise, corners, kit, sizing

BUILD = ROOT / "build" / "buf32"
LIMITS = ROOT / "signoff" / "buf32.limits.toml"
VDD = 4.75
LOAD_HZ = 1 / (2 * cmath.pi * (1800 + 3000) * 220e-12)

# Blackman's formula makes the closed-loop impedance Z_ol / (1 + T) exactly, so the two simulations need
# only agree to the solver's accuracy
BLACKMAN_TOLERANCE = 0.03
# the hand estimate takes 1/gm from the table at half the quiescent tail and R_GD as its resistors alone
HAND_TOLERANCE = 0.15


@pytest.fixture(scope="module")
def measured(built_cells, tmp_path_factory):
    """ledgm bench of the rout bench on the schematic at tt and 4.75 V: {level: [row of each code]}."""
    record, _ = characterise.characterise(BUILD, ["rout"], corner_names=["tt"], vdd=[VDD], schematic=True,
                                          out=tmp_path_factory.mktemp("rout"))
    entry = record["benches"]["rout"][f"tt, {VDD:g} V"]
    return entry["rout"]


@pytest.fixture(scope="module")
def sizes():
    return json.loads((BUILD / "sizes.json").read_text())


def open_loop(tmp_path, code, level):
    """Z_ol and T at 1 Hz and at the load's frequency, from two runs of the schematic at tt: the output
    driven with the loop held open at INN for ac, and the loop-gain probe of the loop bench."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    tt = {corner.name: corner for corner in corners.load(LIMITS)}["tt"]
    header = sizing.corner_header(kit.Kit("sky130"), tt)
    bits = "\n".join(f"VB{bit} rgd_{bit} 0 {VDD if code >> bit & 1 else 0}" for bit in range(5))
    common = [header, f'.include "{BUILD / "buf32.spice"}"', f"VDD vdd 0 {VDD}", "IBIAS vdd ibias 1u",
              f"VIN inp 0 {level}", bits,
              "XDUT vdd 0 inp inn out ibias rgd_0 rgd_1 rgd_2 rgd_3 rgd_4 rgd_0 rgd_1 rgd_2 rgd_3 rgd_4 buf32"]
    decks = {
        "impedance": common + ["LHOLD out inn 1e12", "CHOLD inn 0 1", "IPROBE 0 out dc 0 ac 1", ".control",
                               f"ac lin 3 1 {LOAD_HZ:.6g}", "print real(v(out)) imag(v(out))", ".endc", ".end"],
        "gain": common + ["VPROBE inn out dc 0 ac 1", ".control", f"ac lin 3 1 {LOAD_HZ:.6g}",
                          "let loop = -v(out) / v(inn)", "print real(loop) imag(loop)", ".endc", ".end"],
    }
    found = {}
    for name, lines in decks.items():
        folder = tmp_path / name
        folder.mkdir()
        (folder / ".spiceinit").write_text("set ngbehavior=ps\nset ng_nomodcheck\nset num_threads=1\n")
        (folder / "deck.sp").write_text(f"* rout check, {name}\n" + "\n".join(lines) + "\n")
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
        assert done.returncode == 0 and "Error" not in done.stdout, done.stdout[-2000:]
        rows = [line.split() for line in done.stdout.splitlines() if line[:1].isdigit() and "\t" in line]
        values = [complex(float(row[-2].rstrip(",")), float(row[-1])) for row in rows]
        assert len(values) == 3, done.stdout[-2000:]
        found[name] = (values[0], values[2])
    return found


@pytest.mark.parametrize("level, index", [("high", 4.0), ("mid", 2.2)])
def test_closed_loop_impedance_against_open_loop_runs(tmp_path, measured, level, index):
    """At code 0, the bench's closed-loop impedance equals Z_ol / (1 + T) of the open loop, at dc and at
    the load's frequency."""
    runs = open_loop(tmp_path, 0, index)
    for point, key in ((0, "dc_ohm"), (1, "load_ohm")):
        z_open, gain = runs["impedance"][point], runs["gain"][point]
        expected = abs(z_open / (1 + gain))
        assert measured[0][level][key] == pytest.approx(expected, rel=BLACKMAN_TOLERANCE), (key, z_open, gain)


@pytest.mark.parametrize("level, pair", [("low", "pair_p"), ("high", "pair_n")])
def test_dc_impedance_follows_the_paper_estimate_at_code_31(measured, sizes, level, pair):
    """Near dc the closed-loop impedance is 1 / (Gm R1 gm_out), and only Gm moves with the code, so its
    rise from code 0 to code 31 is the rise of the paper's 1/gm + R_GD of the pair that works there."""
    lookups = sizing._lookups(ROOT / "build" / "gmid", "tt")
    point = sizes["point"]
    width, length = point[pair]
    gm, _ = sizing._pair_device(lookups[pair[-1]], width, length, point["i_tail"] * 0.5e-6, 1.0, 1.0)
    unit = sizes["figures"]["r_unit_tt_ohm"]
    hand = (1 / gm + (point["r0_units"] + 31) * unit) / (1 / gm + point["r0_units"] * unit)
    ratio = measured[31][level]["dc_ohm"] / measured[0][level]["dc_ohm"]
    assert ratio == pytest.approx(hand, rel=HAND_TOLERANCE), f"measured {ratio:.2f}, hand {hand:.2f}"
    assert measured[31][level]["paper_ohm"] / measured[0][level]["paper_ohm"] == pytest.approx(hand, rel=1e-6)
