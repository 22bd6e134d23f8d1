import json
import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from ledgm import cli, corners, spice, tables

DEVICES = ("nfet_g5v0d10v5", "pfet_g5v0d10v5")
WIDTH = tables.WIDTH_UM

# three bias points of each device at tt, L = 1 um, |VDS| = 2.5 V and VSB = 0, with VGS between grid points;
# the region is checked on the direct operating point by its gm/ID
POINTS = {
    "nfet_g5v0d10v5": {"weak": 0.7125, "moderate": 0.9625, "strong": 1.6125},
    "pfet_g5v0d10v5": {"weak": 0.8625, "moderate": 1.1625, "strong": 1.8125},
}
REGIONS = {"weak": (15, 40), "moderate": (7, 13), "strong": (0, 4)}


@pytest.fixture(scope="session")
def tt(sky130):
    return corners.pick(corners.load(), ["tt"])[0]


@pytest.fixture(scope="session")
def gmid(sky130, tt, tmp_path_factory):
    """Fresh tables of both devices at tt, all four lengths, without the mismatch runs."""
    out = tmp_path_factory.mktemp("gmid")
    tables.build(sky130, DEVICES, [tt], out, mismatch=False, progress=False)
    return out


def lookup(gmid, device):
    return tables.Lookup(gmid, device, "tt")


# off the grid in L, VSB and VDS: (case, device, L, gm/ID or VGS, VDS, VSB)
OFF_GRID = {
    "vsb between nodes, weak": (1.0, {"gm_id": 18}, 2.0, 0.5),
    "vsb between nodes, strong": (1.0, {"gm_id": 4}, 2.0, 2.5),
}
KNOWN_MISSES = {
    "length between nodes": ("pfet_g5v0d10v5", 0.7, 0.9, 1.0, 0.0),
    "vds in triode between nodes": ("pfet_g5v0d10v5", 0.5, 1.2, 0.3, 0.0),
}
GRID_POINT = (2.0, 1.5, 2.5, 1.0)
SMALL_SIGNAL = (2.0, 1.3125, 3.0, 1.0)


@pytest.fixture(scope="session")
def direct(sky130, tt, gmid):
    """Every direct ngspice run of these tests, in one batch on the worker pool."""
    jobs, keys = [], {}

    def add(key, job):
        keys[key] = job.name
        jobs.append(job)

    for device in DEVICES:
        for region, vgs in POINTS[device].items():
            add((device, region), tables.point_job(sky130, device, tt, 1.0, vgs, 2.5, 0.0))
        add((device, "grid"), tables.point_job(sky130, device, tt, *GRID_POINT))
        add((device, "second"), second_job(sky130, device, *SMALL_SIGNAL))
        for case, (length, bias, vds, vsb) in OFF_GRID.items():
            vgs = lookup(gmid, device).vgs_at_gm_id(bias["gm_id"], length, vds, vsb)
            add((device, case), tables.point_job(sky130, device, tt, length, vgs, vds, vsb))
    for case, (device, length, vgs, vds, vsb) in KNOWN_MISSES.items():
        add((device, case), tables.point_job(sky130, device, tt, length, vgs, vds, vsb))
    results = spice.run_jobs(jobs, progress=False)
    return {key: results[name] for key, name in keys.items()}


# against a direct operating point

@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("region", REGIONS)
def test_id_and_gm_against_a_direct_operating_point(gmid, direct, device, region):
    vgs = POINTS[device][region]
    direct = direct[device, region]
    current, gm = abs(direct["id"]) / WIDTH, direct["gm"] / WIDTH
    low, high = REGIONS[region]
    assert low <= gm / current <= high, f"gm/ID {gm / current:.1f} is not {region} inversion"
    table = lookup(gmid, device)
    assert table("id", 1.0, vgs, 2.5, 0.0) == pytest.approx(current, rel=0.02)
    assert table("gm", 1.0, vgs, 2.5, 0.0) == pytest.approx(gm, rel=0.02)


@pytest.mark.parametrize("device", DEVICES)
def test_every_quantity_on_a_grid_point(gmid, direct, device):
    # on a grid point the lookup returns what the sweep stored, so this checks the bookkeeping: per um
    # of width, magnitudes, and the overlap and junction terms added to the capacitances
    direct = direct[device, "grid"]
    table = lookup(gmid, device)
    expected = {
        "id": abs(direct["id"]) / WIDTH, "gm": direct["gm"] / WIDTH, "gds": direct["gds"] / WIDTH,
        "gmb": direct["gmbs"] / WIDTH, "vth": abs(direct["vth"]), "vdsat": abs(direct["vdsat"]),
        "cgg": (direct["cgg"] + direct["cgso"] + direct["cgdo"] + direct["cgbo"]) / WIDTH,
        "cgs": (-direct["cgs"] + direct["cgso"]) / WIDTH,
        "cgd": (-direct["cgd"] + direct["cgdo"]) / WIDTH,
        "cdd": (direct["cdd"] + direct["cgdo"] + direct["capbd"]) / WIDTH,
    }
    for name, value in expected.items():
        assert table(name, *GRID_POINT) == pytest.approx(value, rel=1e-6), name


SECOND = """* small-signal quantities by finite differences and ac currents
.lib "{models}" tt
.temp 27
{copies}
.control
option numdgt=12
op
{prints}
ac lin 1 1k 1k
{ac}
.endc
.end
"""


def second_job(sky130, device, length, vgs, vds, vsb, step=0.01):
    """ID at the bias and at small steps of each voltage, and the capacitances from ac currents: gm, gds
    and gmb by central differences, cgg from the gate current with the gate driven, cdd and cgd with the
    drain driven, cgs with the source driven.

    The differences are of the channel current (the id parameter), not of the drain terminal's current:
    at 3 V the impact-ionisation current from drain to body adds about half again to the slope in VDS, and
    the tables' gds, like ngspice's, leaves it out."""
    part = tables.device(sky130, device)
    sign = part.polarity
    biases = {"c": (vgs, vds, vsb), "gp": (vgs + step, vds, vsb), "gn": (vgs - step, vds, vsb),
              "dp": (vgs, vds + step, vsb), "dn": (vgs, vds - step, vsb),
              "bp": (vgs, vds, vsb + step), "bn": (vgs, vds, vsb - step)}
    lines, prints = [], []
    for name, (gate, drain, body) in biases.items():
        lines += [f"VG{name} g{name} 0 {sign * gate:.6g}", f"VD{name} d{name} 0 {sign * drain:.6g}",
                  f"VB{name} b{name} 0 {-sign * body:.6g}",
                  f"X{name} d{name} g{name} 0 b{name} {part.subckt} L={length:g} W={WIDTH:g} {tables.geometry(WIDTH)}"]
        prints.append(f"print @m.x{name}.{part.inner}[id]")
    for name, driven in (("acg", "g"), ("acd", "d"), ("acs", "s")):
        lines += [f"VG{name} g{name} 0 {sign * vgs:.6g}" + (" ac 1" if driven == "g" else ""),
                  f"VD{name} d{name} 0 {sign * vds:.6g}" + (" ac 1" if driven == "d" else ""),
                  f"VS{name} s{name} 0 0" + (" ac 1" if driven == "s" else ""),
                  f"VB{name} b{name} 0 {-sign * vsb:.6g}",
                  f"X{name} d{name} g{name} s{name} b{name} {part.subckt} L={length:g} W={WIDTH:g} "
                  f"{tables.geometry(WIDTH)}"]
    omega = 2 * math.pi * 1e3
    ac = [f"let cgg = -imag(i(vgacg)) / {omega}", f"let cdd = -imag(i(vdacd)) / {omega}",
          f"let cgd = imag(i(vgacd)) / {omega}", f"let cgs = imag(i(vgacs)) / {omega}",
          "print cgg", "print cdd", "print cgd", "print cgs"]
    deck = SECOND.format(models=sky130.models, copies="\n".join(lines), prints="\n".join(prints), ac="\n".join(ac))

    def read(folder, stdout):
        found = {}
        for line in stdout.splitlines():
            match = re.match(r"^\s*(@m\.x\w+\.\w+\[id\]|cgg|cdd|cgd|cgs)\s*=\s*(\S+)", line)
            if match:
                found[match.group(1)] = float(match.group(2))
        current = {name: abs(found[f"@m.x{name}.{part.inner}[id]"]) / WIDTH for name in biases}
        return {
            "id": current["c"],
            "gm": (current["gp"] - current["gn"]) / (2 * step),
            "gds": (current["dp"] - current["dn"]) / (2 * step),
            # a higher VSB lowers the current, and gmb is the rise of current with VBS
            "gmb": (current["bn"] - current["bp"]) / (2 * step),
            **{name: found[name] / WIDTH for name in ("cgg", "cdd", "cgd", "cgs")},
        }

    return spice.Job(f"second {device}", deck, read)


@pytest.mark.parametrize("device", DEVICES)
def test_small_signal_quantities_against_a_second_simulation(gmid, direct, device):
    # VGS and VDS between grid points in saturation; the differences of 10 mV carry a curvature error
    # far below the 3 % allowed, and the ac currents at 1 kHz are capacitive to many digits
    table = lookup(gmid, device)
    for name, value in direct[device, "second"].items():
        assert value > 0, name
        assert table(name, *SMALL_SIGNAL) == pytest.approx(value, rel=0.03), name


# off the grid

@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("case", OFF_GRID)
def test_off_grid_vsb(gmid, direct, device, case):
    length, bias, vds, vsb = OFF_GRID[case]
    table = lookup(gmid, device)
    vgs = table.vgs_at_gm_id(bias["gm_id"], length, vds, vsb)
    point = direct[device, case]
    assert table("id", length, vgs, vds, vsb) == pytest.approx(abs(point["id"]) / WIDTH, rel=0.02)
    assert table("gm", length, vgs, vds, vsb) == pytest.approx(point["gm"] / WIDTH, rel=0.02)


@pytest.mark.xfail(strict=True, reason="known misses, listed in doc/tables.md (Accuracy): halfway between L = 0.5 "
                                      "and 1 um in moderate inversion, and deep in triode between VDS nodes, ID is "
                                      "off by more than 2 %")
@pytest.mark.parametrize("case", KNOWN_MISSES)
def test_known_misses(gmid, direct, case):
    device, length, vgs, vds, vsb = KNOWN_MISSES[case]
    point = direct[device, case]
    assert lookup(gmid, device)("id", length, vgs, vds, vsb) == pytest.approx(abs(point["id"]) / WIDTH, rel=0.02)


# gm/ID-indexed lookups

@pytest.mark.parametrize("device", DEVICES)
def test_gm_id_lookups_invert(gmid, device):
    table = lookup(gmid, device)
    for gm_id in (5.0, 10.0, 15.0):
        vgs = table.vgs_at_gm_id(gm_id, 2.0, 2.5, 0.0)
        assert table("gm/id", 2.0, vgs, 2.5, 0.0) == pytest.approx(gm_id, rel=0.005)
        assert table.at_gm_id("id", gm_id, 2.0, 2.5, 0.0) == pytest.approx(table("id", 2.0, vgs, 2.5, 0.0))
    # a lower gm/ID needs a higher overdrive and a higher current density
    assert table.vgs_at_gm_id(5.0, 2.0, 2.5) > table.vgs_at_gm_id(15.0, 2.0, 2.5)
    assert table.at_gm_id("id", 5.0, 2.0, 2.5) > table.at_gm_id("id", 15.0, 2.0, 2.5)


@pytest.mark.parametrize("gm_id", [60.0, 0.01, math.nan])
def test_gm_id_outside_the_curve(gmid, gm_id):
    with pytest.raises(tables.TablesError, match="outside"):
        lookup(gmid, "nfet_g5v0d10v5").vgs_at_gm_id(gm_id, 1.0, 2.5)


def synthetic(folder, gm_id_of_vgs):
    """A one-length table whose gm/ID follows the function given, for tests of the branch choice."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vgs = np.linspace(0, 2, 81)
    gm_id = gm_id_of_vgs(vgs)
    log_id = np.concatenate([[0.0], np.cumsum((gm_id[1:] + gm_id[:-1]) / 2 * np.diff(vgs))]) - 30
    shape = (1, len(vgs), 2, 1)
    current = np.broadcast_to(np.exp(log_id)[None, :, None, None], shape)
    arrays = {name: np.full(shape, 1e-15) for name in tables.QUANTITIES}
    arrays["id"] = current
    arrays["gm"] = current * np.broadcast_to(gm_id[None, :, None, None], shape)
    arrays["vth"] = np.full(shape, 0.7)
    np.savez(folder / "x.npz", l_um=np.array([1.0]), vgs=vgs, vds=np.array([1.0, 2.0]), vsb=np.array([0.0]),
             width_um=np.array(5.0), **arrays)
    (folder / "index.json").write_text(json.dumps({"format": tables.FORMAT, "tables": {"x": {"tt": {"npz": "x.npz"}}}}))
    return tables.Lookup(folder, "x", "tt")


def test_branch_starts_at_the_peak_of_gm_id(tmp_path):
    # gm/ID rising to 20 at 0.5 V and falling after it, and one falling from the first point on
    late = synthetic(tmp_path / "late", lambda v: np.where(v < 0.5, 10 + 20 * v, 20 / (1 + 4 * np.abs(v - 0.5))))
    early = synthetic(tmp_path / "early", lambda v: 25 / (1 + 4 * v))
    assert late.vgs_at_gm_id(19.0, 1.0, 1.5) > 0.5
    assert late.vgs_at_gm_id(19.0, 1.0, 1.5) == pytest.approx(0.5 + (20 / 19 - 1) / 4, abs=2e-3)
    assert early.vgs_at_gm_id(20.0, 1.0, 1.5) == pytest.approx((25 / 20 - 1) / 4, abs=2e-3)
    with pytest.raises(tables.TablesError, match="outside"):
        late.vgs_at_gm_id(24.0, 1.0, 1.5)


def test_a_gm_id_that_rises_again_is_refused(tmp_path):
    table = synthetic(tmp_path, lambda v: 20 - 10 * v + 4 * np.maximum(v - 1.5, 0) ** 2 * 40)
    with pytest.raises(tables.TablesError, match="does not fall"):
        table.vgs_at_gm_id(15.0, 1.0, 1.5)


def test_a_cut_off_bump_is_left_out_of_the_branch(tmp_path):
    # a leakage bump of 30 at VGS = 0 above a weak-inversion peak of 20 at 0.5 V
    table = synthetic(tmp_path, lambda v: np.where(v < 0.25, 30 - 80 * v,
                                                   np.where(v < 0.5, 10 + 40 * (v - 0.25),
                                                            20 / (1 + 4 * np.abs(v - 0.5)))))
    assert table.vgs_at_gm_id(19.0, 1.0, 1.5) == pytest.approx(0.5 + (20 / 19 - 1) / 4, abs=2e-3)
    with pytest.raises(tables.TablesError, match="outside"):
        table.vgs_at_gm_id(25.0, 1.0, 1.5)


# outside the grid

@pytest.mark.parametrize("length, vgs, vds, vsb", [
    (0.49, 1.0, 2.5, 0.0), (4.01, 1.0, 2.5, 0.0), (1.0, -0.01, 2.5, 0.0), (1.0, 5.01, 2.5, 0.0),
    (1.0, 1.0, 0.09, 0.0), (1.0, 1.0, 4.51, 0.0), (1.0, 1.0, 2.5, -0.01), (1.0, 1.0, 2.5, 3.01),
    (1.0, math.nan, 2.5, 0.0),
])
def test_a_request_outside_the_grid_raises(gmid, length, vgs, vds, vsb):
    table = lookup(gmid, "nfet_g5v0d10v5")
    with pytest.raises(tables.TablesError):
        table("id", length, vgs, vds, vsb)


def test_the_grid_edges_are_inside(gmid):
    table = lookup(gmid, "nfet_g5v0d10v5")
    assert table("id", 0.5, 0.0, 0.1, 0.0) > 0
    assert table("id", 4.0, 5.0, 4.5, 3.0) > 0


def test_an_unknown_quantity_raises(gmid):
    with pytest.raises(tables.TablesError, match="no quantity"):
        lookup(gmid, "nfet_g5v0d10v5")("ft", 1.0, 1.0, 2.5)


# files

def test_index_names_its_sources(sky130, gmid):
    index = json.loads((gmid / "index.json").read_text())
    assert index["kit"] == "sky130" and index["ngspice"] == spice.version()
    assert index["models"] == tables.library_hash(sky130, ["tt"])
    assert index["models"]["files"] > 5 and len(index["models"]["sha256"]) == 64
    assert index["grid"]["l_um"] == [0.5, 1.0, 2.0, 4.0] and index["grid"]["vsb"] == [0.0, 1.0, 2.0, 3.0]
    assert index["grid"]["vgs"] == {"start": 0.0, "stop": 5.0, "step": 0.025}
    assert sorted(index["tables"]) == sorted(DEVICES)
    assert not [path.name for path in gmid.iterdir() if path.name.startswith(".")]


def test_model_hash_follows_the_files(sky130, tmp_path, monkeypatch):
    from ledgm import kit as kits
    copy = tmp_path / "sky130A" / "libs.tech" / "combined"
    copy.mkdir(parents=True)
    (copy / "sky130.lib.spice").write_text(".lib tt\n.include a.spice\n.endl tt\n")
    (copy / "a.spice").write_text("* one\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    fake = kits.Kit("sky130")
    first = tables.library_hash(fake, ["tt"])
    (copy / "a.spice").write_text("* two\n")
    assert tables.library_hash(fake, ["tt"])["sha256"] != first["sha256"]
    (copy / "a.spice").unlink()
    with pytest.raises(tables.TablesError, match="does not exist"):
        tables.library_hash(fake, ["tt"])
    with pytest.raises(tables.TablesError, match="no section ss"):
        tables.library_hash(fake, ["ss"])


@pytest.mark.parametrize("device, structure", [("nfet_g5v0d10v5", "nch"), ("pfet_g5v0d10v5", "pch")])
def test_starter_kit_layout(gmid, device, structure):
    from scipy.io import loadmat
    mat = loadmat(gmid / f"{device}_tt.mat", squeeze_me=True, struct_as_record=False)[structure]
    data = np.load(gmid / f"{device}_tt.npz")
    assert mat.ID.shape == (4, 201, len(tables.GRID.vds), 4)
    assert np.allclose(mat.L, [0.5, 1, 2, 4]) and np.allclose(mat.VSB, [0, 1, 2, 3])
    assert mat.W == WIDTH and mat.NFING == 1 and mat.TEMP == pytest.approx(300.15)
    assert np.allclose(mat.ID, data["id"] * WIDTH) and np.allclose(mat.CGG, data["cgg"] * WIDTH)
    assert np.allclose(mat.VT, data["vth"])
    # ID at L = 1 um, VGS = 1.5 V, VDS = 2.5 V, VSB = 0 through both layouts
    i, j = list(np.round(mat.VGS, 6)).index(1.5), list(mat.VDS).index(2.5)
    assert mat.ID[1, i, j, 0] == pytest.approx(lookup(gmid, device)("id", 1.0, 1.5, 2.5, 0.0) * WIDTH, rel=1e-9)


# bad tables

def copy_tables(gmid, folder):
    folder.mkdir()
    for path in gmid.iterdir():
        if path.is_file():
            (folder / path.name).write_bytes(path.read_bytes())
    return folder


def test_missing_table_file(gmid, tmp_path):
    folder = copy_tables(gmid, tmp_path / "t")
    (folder / "nfet_g5v0d10v5_tt.npz").unlink()
    with pytest.raises(tables.TablesError, match="no such table"):
        tables.Lookup(folder, "nfet_g5v0d10v5", "tt")


def test_missing_index(tmp_path):
    with pytest.raises(tables.TablesError, match="no table index"):
        tables.Lookup(tmp_path, "nfet_g5v0d10v5", "tt")


@pytest.mark.parametrize("how", ["junk", "cut", "empty"])
def test_garbled_table_file(gmid, tmp_path, how):
    folder = copy_tables(gmid, tmp_path / "t")
    path = folder / "nfet_g5v0d10v5_tt.npz"
    data = path.read_bytes()
    path.write_bytes({"junk": b"not a table\n" * 40, "cut": data[: len(data) // 2], "empty": b""}[how])
    with pytest.raises(tables.TablesError, match="not a table"):
        tables.Lookup(folder, "nfet_g5v0d10v5", "tt")


def test_table_without_an_array(gmid, tmp_path):
    folder = copy_tables(gmid, tmp_path / "t")
    path = folder / "nfet_g5v0d10v5_tt.npz"
    arrays = dict(np.load(path))
    del arrays["gm"]
    np.savez(path, **arrays)
    with pytest.raises(tables.TablesError, match="no array gm"):
        tables.Lookup(folder, "nfet_g5v0d10v5", "tt")


@pytest.mark.parametrize("text, message", [
    ("{not json", "not JSON"), ('{"format": 1, "tables": {}}', "no table of"), ('["x"]', "garbled"),
])
def test_garbled_index(gmid, tmp_path, text, message):
    folder = copy_tables(gmid, tmp_path / "t")
    (folder / "index.json").write_text(text)
    with pytest.raises(tables.TablesError, match=message):
        tables.Lookup(folder, "nfet_g5v0d10v5", "tt")


def test_a_corner_not_swept(gmid):
    with pytest.raises(tables.TablesError, match="no table of nfet_g5v0d10v5 at corner ss_hot"):
        tables.Lookup(gmid, "nfet_g5v0d10v5", "ss_hot")


# refusals and failures of the run

def test_device_not_in_the_kit(sky130):
    for name in ("nfet_g5v0d99v9", "res_high_po", "nokit"):
        with pytest.raises(tables.TablesError, match=name):
            tables.device(sky130, name)


def test_command_refuses_a_device_the_kit_lacks(tmp_path, capsys):
    assert cli.main(["tables", "--devices", "nfet_g5v0d99v9", "--out", str(tmp_path / "t")]) == 2
    assert "no device nfet_g5v0d99v9" in capsys.readouterr().err
    assert not (tmp_path / "t").exists()


def test_command_refuses_nokit(tmp_path, capsys):
    assert cli.main(["tables", "--kit", "nokit", "--out", str(tmp_path / "t")]) == 2
    assert "nokit" in capsys.readouterr().err


@pytest.mark.parametrize("arguments, message", [
    (["--corners", "tt,hot"], "no corner hot"), (["--lengths", "0.7"], "not on the grid"),
    (["--lengths", "one"], "unreadable"), (["--jobs", "0"], "1 or more"),
    (["--spec", "nowhere.toml"], "no such limits file"),
])
def test_command_refuses_bad_options(tmp_path, capsys, arguments, message):
    assert cli.main(["tables", "--out", str(tmp_path / "t")] + arguments) == 2
    assert message in capsys.readouterr().err


def test_a_failing_job_names_itself_and_leaves_no_table(sky130, tt, tmp_path, monkeypatch, capsys):
    real = tables.sweep_deck

    def broken(kit, part, length, corner, *args, **kwargs):
        deck, files = real(kit, part, length, corner, *args, **kwargs)
        if length == 2.0:
            deck = deck.replace(part.subckt, "no_such_subckt", 1)
        return deck, files

    monkeypatch.setattr(tables, "sweep_deck", broken)
    with pytest.raises(spice.SpiceError, match=re.escape("job nfet_g5v0d10v5 L=2 tt")):
        tables.build(sky130, ["nfet_g5v0d10v5"], [tt], tmp_path, lengths=(1.0, 2.0), mismatch=False,
                     progress=False)
    assert not [path.name for path in tmp_path.iterdir() if path.is_file()]


def test_missing_ngspice_names_the_job(sky130, tt, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    job = tables.sweep_job(sky130, tables.device(sky130, "nfet_g5v0d10v5"), 1.0, tt)
    with pytest.raises(spice.SpiceError, match=r"job nfet_g5v0d10v5 L=1 tt: ngspice is not on PATH"):
        spice.run_job(job, tmp_path / "run")


@pytest.mark.parametrize("how", ["word", "short", "column"])
def test_an_unparsed_sweep_names_the_job(sky130, tt, tmp_path, how):
    part = tables.device(sky130, "nfet_g5v0d10v5")
    job = tables.sweep_job(sky130, part, 1.0, tt)
    header = "v-sweep @m.xd0b0.msky130_fd_pr__nfet_g5v0d10v5[id]"
    text = {"word": f"{header}\n0 1e-9\n0.025 oops\n", "short": f"{header}\n0 1e-9\n0.025\n",
            "column": "v-sweep @m.xd9b9.other[id]\n0 1e-9\n"}[how]
    (tmp_path / ".spiceinit").write_text(spice.SPICEINIT)
    for number in range(len(job.outputs)):
        (tmp_path / f"sweep{number}.txt").write_text(text)
    # run the reader as run_job does, without ngspice
    with pytest.raises(spice.SpiceError):
        job.read(tmp_path, "")


def test_an_interrupted_write_leaves_the_old_table(sky130, tt, gmid, tmp_path, monkeypatch):
    folder = copy_tables(gmid, tmp_path / "t")
    before = (folder / "nfet_g5v0d10v5_tt.npz").read_bytes()
    part = tables.device(sky130, "nfet_g5v0d10v5")
    data = np.load(folder / "nfet_g5v0d10v5_tt.npz")
    slices = {length: {name: data[name][a] * 0 + 1 for name in tables.QUANTITIES}
              for a, length in enumerate(tables.GRID.l_um)}

    def fail(*args, **kwargs):
        raise OSError("disk full")

    monkeypatch.setattr(tables, "write_mat", fail)
    with pytest.raises(OSError):
        tables.write_table(folder, part, tt, slices)
    # the new .npz was complete and renamed; the .mat that failed left nothing under either name
    assert (folder / "nfet_g5v0d10v5_tt.npz").read_bytes() != before
    assert not [path.name for path in folder.iterdir() if path.name.startswith(".")]


def test_worker_count(sky130):
    with pytest.raises(spice.SpiceError, match="1 or more"):
        spice.run_jobs([], workers=-1)


def test_the_default_worker_count_is_the_cores_given(monkeypatch):
    pools = []

    class Pool(ThreadPoolExecutor):
        def __init__(self, max_workers):
            pools.append(max_workers)
            super().__init__(max_workers)

    monkeypatch.setattr(spice, "ThreadPoolExecutor", Pool)
    for given in ({2, 3}, {0, 1, 2, 3, 4, 5}, {5}):
        monkeypatch.setattr(os, "sched_getaffinity", lambda pid, given=given: set(given))
        spice.run_jobs([], progress=False)
    assert pools == [2, 6, 1]


def test_progress_lines(sky130, tt, tmp_path, capsys):
    tables.build(sky130, ["nfet_g5v0d10v5"], [tt], tmp_path, lengths=(4.0,), mismatch=False)
    err = capsys.readouterr().err
    assert re.search(r"^\[1/1\] nfet_g5v0d10v5 L=4 tt \d+\.\d s", err, re.M)
