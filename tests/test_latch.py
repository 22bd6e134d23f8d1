import os
import shutil
import subprocess
import tomllib

import pytest

from conftest import ROOT
from ledgm import benches, cli, latch, sim

CONFIG = ROOT / "signoff" / "buf32.toml"
PATCH = ROOT / "tests" / "faults" / "boost_one_side.patch"
BUILT = ROOT / "build" / "buf32"


@pytest.fixture(scope="module")
def limits():
    return latch.rows(CONFIG)[0]


def write_log(folder, rise, fall):
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["offset_low_code31_mv = 2.1975e+00"]
    lines += [line for line in (rise, fall) if line is not None]
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    return folder / "run.log"


# rows

def test_rows_judge_every_sample_at_every_corner():
    entries = {entry["figure"]: entry for entry in tomllib.loads(CONFIG.read_text())["spec"]}
    locked = tomllib.loads((ROOT / "signoff" / "buf32.limits.toml").read_text())
    for figure in ("mc.error_rise_mv", "mc.error_fall_mv"):
        row = entries[figure]
        assert "statistic" not in row and row["samples"] == 20
        assert row["corners"] == [corner["name"] for corner in locked["corner"]]
        assert row["at"] == {"vdd": [4.75, 5.25]}


def test_rows_give_both_limits_and_supplies(limits):
    assert set(limits) == {"error_rise_mv", "error_fall_mv"}
    assert latch.rows(CONFIG)[1] == [4.75, 5.25]


def test_a_configuration_without_a_latch_row_is_refused(tmp_path):
    text = CONFIG.read_text()
    own = tmp_path / "own.toml"
    own.write_text(text.replace('figure = "mc.error_fall_mv"', 'figure = "mc.other_mv"'))
    with pytest.raises(latch.LatchError, match=r"no row judges mc\.error_fall_mv"):
        latch.rows(own)


def test_a_latch_row_with_a_min_is_refused(tmp_path):
    text = CONFIG.read_text()
    own = tmp_path / "own.toml"
    own.write_text(text.replace('name = "latch_rise"\n', 'name = "latch_rise"\nmin = 0\n'))
    with pytest.raises(latch.LatchError, match="latch_rise must have a max and no min"):
        latch.rows(own)


# one run's figures

def test_just_inside_passes_and_just_past_fails(tmp_path, limits):
    bound = limits["error_rise_mv"][1]
    log = write_log(tmp_path / "inside", f"error_rise_mv = {bound - 0.01}", f"error_fall_mv = {bound}")
    values, misses = latch.judge(log, limits, "tt, 4.75 V")
    assert values == {"error_rise_mv": pytest.approx(bound - 0.01), "error_fall_mv": pytest.approx(bound)}
    assert misses == []

    log = write_log(tmp_path / "past", f"error_rise_mv = {bound + 0.01}", "error_fall_mv = 1.0")
    _, misses = latch.judge(log, limits, "tt, 4.75 V")
    assert len(misses) == 1 and misses[0].startswith("latch_rise misses at tt, 4.75 V: error_rise_mv = ")


@pytest.mark.parametrize("rise, fall, match", [
    (None, "error_fall_mv = 1.0", "prints error_rise_mv 0 times"),
    ("error_rise_mv = 1.0\nerror_rise_mv = 2.0", "error_fall_mv = 1.0", "prints error_rise_mv 2 times"),
    ("error_rise_mv = 1.0", "error_fall_mv = -3.0", "not a gap"),
])
def test_a_missing_repeated_or_negative_figure_fails(tmp_path, limits, rise, fall, match):
    log = write_log(tmp_path, rise, fall)
    with pytest.raises(latch.LatchError, match=match):
        latch.judge(log, limits, "tt, 4.75 V")


@pytest.mark.parametrize("line", ["error_rise_mv = nan", "error_rise_mv = 1.2.3", "error_rise_mv =",
                                  "error_rise_mv = inf", "error_rise_mv 1.0"])
def test_an_unparsed_figure_fails(tmp_path, limits, line):
    log = write_log(tmp_path, line, "error_fall_mv = 1.0")
    with pytest.raises(sim.SimError, match="error_rise_mv"):
        latch.judge(log, limits, "tt, 4.75 V")


def test_a_missing_log_fails(tmp_path, limits):
    with pytest.raises(sim.SimError, match="missing"):
        latch.judge(tmp_path / "run.log", limits, "tt, 4.75 V")


def test_a_build_folder_without_netlist_fails(tmp_path, capsys):
    assert cli.main(["latch", str(tmp_path)]) == 2
    assert "no sizes.json" in capsys.readouterr().err


# The planted fault against the built netlist, both at tt and 4.75 V without mismatch. The patched copy
# is built by the fault's own build command, and takes the tables, the cells and the .venv from this
# project, none of which the patch touches. Both run on the schematic, because the patch adds MFXU to
# buf32.spice only and buf32.gds in the cells folder stays as it was drawn.

def run_check(build, out, monkeypatch, cells, project=ROOT):
    monkeypatch.chdir(project)
    found, _ = latch.check(build, corner_names=["tt"], vdd=[4.75], cells=cells, out=out, schematic=True)
    assert [(entry["corner"], entry["vdd"]) for entry in found] == [("tt", 4.75)]
    return found[0]["figures"]


def test_the_built_netlist_does_not_latch(tmp_path, monkeypatch, limits, built_cells):
    build = tmp_path / "buf32"
    build.mkdir()
    for name in ("sizes.json", "buf32.spice"):
        shutil.copy(BUILT / name, build / name)
    benches.write_decks(build)
    figures = run_check(build, tmp_path / "latch", monkeypatch, built_cells)
    assert all(figures[figure] <= limits[figure][1] for figure in latch.FIGURES), figures


def test_the_planted_fault_latches(tmp_path, monkeypatch, limits, built_cells):
    fault = next(entry for entry in tomllib.loads(CONFIG.read_text())["fault"] if entry["name"] == "boost_one_side")
    assert ROOT / fault["patch"] == PATCH

    project = tmp_path / "project"
    for name in ("ledgm", "templates", "signoff", "tests/cases", "tests/faults"):
        shutil.copytree(ROOT / name, project / name, ignore=shutil.ignore_patterns("__pycache__"))
    (project / ".venv").symlink_to(ROOT / ".venv")
    (project / "build").mkdir()
    (project / "build" / "gmid").symlink_to(ROOT / "build" / "gmid")
    done = subprocess.run(["patch", "-p1"], input=PATCH.read_text(), text=True, cwd=project, capture_output=True)
    assert done.returncode == 0, done.stdout + done.stderr

    # as signoff builds a fault: bash in the copy, with the copy ahead of the editable install
    environment = dict(os.environ, PYTHONPATH=str(project))
    done = subprocess.run(["bash", "-eo", "pipefail", "-c", fault["build"]], cwd=project, env=environment,
                          capture_output=True, text=True, timeout=900)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert "XMFXU " in (project / "build" / "buf32" / "buf32.spice").read_text()

    figures = run_check(project / "build" / "buf32", tmp_path / "latch", monkeypatch, built_cells, project)
    assert any(figures[figure] > limits[figure][1] for figure in latch.FIGURES), figures
