import math
import shutil

import pytest

from conftest import ROOT
from ledgm import benches, cli, latch, sim

CONFIG = ROOT / "signoff" / "buf32.toml"
BUILT = ROOT / "build" / "buf32"


def write_log(folder, rise, fall):
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["gap_rise = 1.9305e-04"]
    lines += [line for line in (rise, fall) if line is not None]
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    return folder / "run.log"


def copy_build(folder):
    """A build folder with the built sizes and netlist and freshly written decks."""
    folder.mkdir()
    for name in ("sizes.json", "buf32.spice"):
        shutil.copy(BUILT / name, folder / name)
    benches.write_decks(folder)
    return folder


# supplies

def test_supplies_are_those_of_the_latch_rows():
    assert latch.supplies(CONFIG) == [4.75, 5.25]


def row(name, figure, at):
    return f'[[spec]]\nname = "{name}"\nfigure = "{figure}"\nmax = 50\n{at}\n'


def test_supplies_of_both_rows_are_joined(tmp_path):
    own = tmp_path / "own.toml"
    own.write_text(row("latch_rise", "latch.error_rise_mv", "at = {vdd = [5.25]}")
                   + row("latch_fall", "latch.error_fall_mv", "at = {vdd = 4.75}"))
    assert latch.supplies(own) == [4.75, 5.25]


@pytest.mark.parametrize("text, match", [
    (row("latch_rise", "mc.error_rise_mv", "at = {vdd = [4.75]}"), "no row reads latch.error_rise_mv"),
    (row("latch_rise", "latch.error_rise_mv", 'at = {vdd = ["high"]}'), "latch_rise names no supply"),
    (row("latch_rise", "latch.error_rise_mv", "at = {vdd = [4.75, -5.25]}"), "latch_rise names no supply"),
    (row("latch_rise", "latch.error_rise_mv", "at = {vdd = []}"), "latch_rise names no supply"),
    (row("latch_rise", "latch.error_rise_mv", "at = {temp = [27]}"), "latch_rise names no supply"),
    (row("latch_rise", "latch.error_rise_mv", "at = {vdd = [4.75]}")
     + row("latch_fall", "latch.error_fall_mv", ""), "latch_fall names no supply"),
    ("[[spec]\n", "unreadable"),
])
def test_a_garbled_or_missing_supply_fails(tmp_path, text, match):
    own = tmp_path / "own.toml"
    own.write_text(text)
    with pytest.raises(latch.LatchError, match=match):
        latch.supplies(own)


def test_a_missing_configuration_fails(tmp_path):
    with pytest.raises(latch.LatchError, match="unreadable"):
        latch.supplies(tmp_path / "none.toml")


# one run's figures

def test_both_figures_are_read_and_a_zero_gap_is_a_gap(tmp_path):
    log = write_log(tmp_path, "error_rise_mv = 0", "error_fall_mv = 4.1167e-01")
    assert latch.read(log) == {"error_rise_mv": 0.0, "error_fall_mv": pytest.approx(0.41167)}


@pytest.mark.parametrize("rise, fall, match", [
    (None, "error_fall_mv = 1.0", "prints error_rise_mv 0 times"),
    ("error_rise_mv = 1.0", None, "prints error_fall_mv 0 times"),
    ("error_rise_mv = 1.0\nerror_rise_mv = 2.0", "error_fall_mv = 1.0", "prints error_rise_mv 2 times"),
    ("error_rise_mv = 1.0", "error_fall_mv = -1e-6", "not a gap"),
    ("error_rise_mv = -1e-6", "error_fall_mv = 1.0", "not a gap"),
])
def test_a_missing_repeated_or_negative_figure_fails(tmp_path, rise, fall, match):
    log = write_log(tmp_path, rise, fall)
    with pytest.raises(latch.LatchError, match=match):
        latch.read(log)


@pytest.mark.parametrize("line", ["error_rise_mv = nan", "error_rise_mv = 1.2.3", "error_rise_mv =",
                                  "error_rise_mv = inf", "error_rise_mv 1.0"])
def test_an_unparsed_figure_fails(tmp_path, line):
    log = write_log(tmp_path, line, "error_fall_mv = 1.0")
    with pytest.raises(sim.SimError, match="error_rise_mv"):
        latch.read(log)


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(sim.SimError, match="missing"):
        latch.read(tmp_path / "run.log")


# the command

def test_a_build_folder_without_netlist_fails(tmp_path, capsys):
    assert cli.main(["latch", str(tmp_path)]) == 2
    assert "no sizes.json" in capsys.readouterr().err


def fake_runs(folders, logs):
    """A stand-in for sim.run that leaves the run folders given, each with its log, and checks that the
    bench runs without mismatch."""
    def run(config, bench_names, out, samples=None, **options):
        assert bench_names == ["latch"] and samples == 0
        for folder, text in zip(folders, logs):
            (out / "spec" / "latch" / folder).mkdir(parents=True)
            (out / "spec" / "latch" / folder / "run.log").write_text(text)
        return out / "spec"
    return run


GOOD = "error_rise_mv = 0.19\nerror_fall_mv = 0.41\n"


@pytest.mark.parametrize("folders, logs, match", [
    (["tt_vdd_4.75"], [GOOD], "no run at tt, 5.25 V"),
    (["tt_vdd_4.75", "tt_vdd_5.25_sample_1"], [GOOD, GOOD], "a mismatch sample"),
    (["tt_vdd_4.75", "tt_vdd_5.25"], [GOOD, "error_rise_mv = 0.19\n"], "prints error_fall_mv 0 times"),
])
def test_an_absent_mismatched_or_unread_run_exits_2(tmp_path, monkeypatch, capsys, built_cells, folders, logs, match):
    build = copy_build(tmp_path / "buf32")
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(sim, "run", fake_runs(folders, logs))
    assert cli.main(["latch", str(build), "--cells", str(built_cells), "--out", str(tmp_path / "latch")]) == 2
    assert match in capsys.readouterr().err


def test_a_failed_run_exits_2(tmp_path, monkeypatch, capsys, built_cells):
    build = copy_build(tmp_path / "buf32")
    monkeypatch.chdir(ROOT)

    def run(*arguments, **options):
        raise sim.SimError("signoff sim ... exited 2")
    monkeypatch.setattr(sim, "run", run)
    assert cli.main(["latch", str(build), "--cells", str(built_cells), "--out", str(tmp_path / "latch")]) == 2
    assert "exited 2" in capsys.readouterr().err


# the built schematic at tt and 4.75 V, without mismatch

def test_the_built_schematic_gives_both_figures(tmp_path, monkeypatch, capsys, built_cells):
    build = copy_build(tmp_path / "buf32")
    monkeypatch.chdir(ROOT)
    code = cli.main(["latch", str(build), "--corner", "tt", "--vdd", "4.75", "--schematic",
                     "--cells", str(built_cells), "--out", str(tmp_path / "latch")])
    printout = capsys.readouterr()
    assert code == 0, printout.err
    rows = [line for line in printout.out.splitlines() if line.startswith("| tt, ")]
    assert len(rows) == 1 and rows[0].startswith("| tt, 4.75 V | "), printout.out
    values = [float(cell) for cell in rows[0].strip("| ").split(" | ")[1:]]
    assert len(values) == 2 and all(math.isfinite(value) and value >= 0 for value in values), rows[0]
    assert latch.read(tmp_path / "latch" / "spec" / "latch" / "tt_vdd_4.75" / "run.log").keys() == set(latch.FIGURES)
