import json
import re
import shutil
import statistics

import pytest

from conftest import ROOT
from ledgm import benches, characterise, cli, sim, tools

LIMITS = ROOT / "signoff" / "buf32.limits.toml"
DECK = ROOT / "build" / "buf32" / "mc.sp"
FIGURES = [f"offset_{level}_code{code}_mv" for code in (0, 31) for level in ("low", "mid", "high")] + \
    ["offset_trimmed_mv"]


# corner names as the user types them (design review R7)

def test_a_process_stands_for_each_of_its_corners():
    assert sim.pick_corners(["tt", "ss", "ff", "sf", "fs"], LIMITS) == \
        ["tt", "ss_hot", "ss_cold", "ff_cold", "sf_hot", "fs_cold"]


def test_exact_names_pass_and_repeats_drop():
    assert sim.pick_corners(["sf_hot", "ss_cold", "ss"], LIMITS) == ["sf_hot", "ss_cold", "ss_hot"]


def test_a_made_up_corner_is_an_error():
    with pytest.raises(sim.SimError, match="no corner 'nokit_cold'"):
        sim.pick_corners(["tt", "nokit_cold"], LIMITS)


def test_bench_with_a_made_up_corner_runs_nothing(capsys, built_cells):
    assert cli.main(["bench", "build/buf32", "--corners", "tt,xx"]) == 2
    assert "no corner 'xx'" in capsys.readouterr().err


@pytest.mark.parametrize("option", [["--mc", "-1"], ["--vdd", "4.75,-5"], ["--vdd", "five"]])
def test_bench_refuses_bad_options(capsys, option):
    assert cli.main(["bench", "build/buf32", "--corners", "tt", *option]) == 2


# statistics

def test_spread_against_the_statistics_module():
    values = [1.0, -2.0, 4.0, 0.5]
    found = characterise.spread(values)
    assert found["mean"] == pytest.approx(statistics.fmean(values))
    assert found["sigma"] == pytest.approx(statistics.stdev(values))
    assert found["abs_mean_3sigma"] == pytest.approx(abs(statistics.fmean(values)) + 3 * statistics.stdev(values))


def test_a_negative_mean_counts_by_its_size():
    assert characterise.spread([-5.0, -7.0])["abs_mean_3sigma"] == pytest.approx(6.0 + 3 * 2 ** 0.5)


def test_one_sample_has_no_sigma():
    with pytest.raises(characterise.CharacteriseError, match="1 samples"):
        characterise.spread([1.0])


# reading mismatch runs

def fake_runs(folder, samples, corner="tt", vdd="4.75", deck=DECK, bench="mc"):
    """A sampled run per entry of samples, each {figure: value}; the other figures of the deck print 1 mV."""
    for number, values in enumerate(samples, start=1):
        run = folder / bench / f"{corner}_vdd_{vdd}_sample_{number}"
        run.mkdir(parents=True)
        lines = [f"{figure} = {values.get(figure, 1.0):.10e}" for figure in characterise.figures_of(deck)]
        (run / "run.log").write_text("\n".join(lines) + "\n")
    return folder


@pytest.mark.parametrize("order", [(150.0, -2.0, 3.0), (-2.0, 3.0, -150.0)])
def test_far_samples_are_named_in_either_order(tmp_path, order):
    spec = fake_runs(tmp_path, [{"offset_low_code31_mv": value} for value in order])
    entry = characterise.summarise(spec, "mc", DECK)["tt, 4.75 V"]
    far = [number for number, value in enumerate(order, start=1) if abs(value) > characterise.FAR_MV]
    assert entry["far"]["offset_low_code31_mv"] == far
    assert entry["far"]["offset_low_code0_mv"] == []
    assert entry["statistics"]["offset_low_code31_mv"]["mean"] == pytest.approx(statistics.fmean(order))


def test_the_latch_figures_are_summarised(tmp_path):
    deck = tmp_path / "latch.sp"
    deck.write_text(benches.render("latch", benches.rows()))
    spec = fake_runs(tmp_path / "spec", [{"error_rise_mv": 1.5}, {"error_rise_mv": 1792.0}], deck=deck,
                     bench="latch")
    entry = characterise.summarise(spec, "latch", deck)["tt, 4.75 V"]
    assert entry["far"]["error_rise_mv"] == [2] and entry["far"]["error_fall_mv"] == []
    assert entry["statistics"]["error_rise_mv"]["mean"] == pytest.approx((1.5 + 1792.0) / 2)
    assert set(entry["statistics"]) == {"error_rise_mv", "error_fall_mv"}


def test_the_mc_figures_are_summarised():
    assert characterise.figures_of(DECK) == FIGURES


def test_a_sample_just_past_the_far_bound(tmp_path):
    spec = fake_runs(tmp_path, [{"offset_mid_code31_mv": 100.01}, {"offset_mid_code31_mv": -100.0}])
    entry = characterise.summarise(spec, "mc", DECK)["tt, 4.75 V"]
    assert entry["far"]["offset_mid_code31_mv"] == [1]


@pytest.mark.parametrize("line", ["offset_low_code0_mv = abc", "offset_low_code0_mv = nan",
                                  "Error: no convergence in op", "offset_low_code0_mv 1.0"])
def test_a_garbled_run_fails(tmp_path, line):
    spec = fake_runs(tmp_path, [{}, {}])
    log = spec / "mc" / "tt_vdd_4.75_sample_2" / "run.log"
    log.write_text(log.read_text() + line + "\n")
    with pytest.raises(sim.SimError):
        characterise.summarise(spec, "mc", DECK)


def test_a_run_that_prints_a_figure_twice_fails(tmp_path):
    spec = fake_runs(tmp_path, [{}, {}])
    log = spec / "mc" / "tt_vdd_4.75_sample_1" / "run.log"
    log.write_text(log.read_text() + "offset_trimmed_mv = 1.0\n")
    with pytest.raises(characterise.CharacteriseError, match="2 times"):
        characterise.summarise(spec, "mc", DECK)


def test_a_run_without_a_figure_fails(tmp_path):
    spec = fake_runs(tmp_path, [{}, {}])
    log = spec / "mc" / "tt_vdd_4.75_sample_1" / "run.log"
    log.write_text(log.read_text().replace("offset_trimmed_mv", "offset_untrimmed_mv"))
    with pytest.raises(characterise.CharacteriseError, match="prints no offset_trimmed_mv"):
        characterise.summarise(spec, "mc", DECK)


def test_a_stray_folder_fails(tmp_path):
    spec = fake_runs(tmp_path, [{}, {}])
    (spec / "mc" / "notes").mkdir()
    with pytest.raises(sim.SimError, match="not a run folder"):
        characterise.summarise(spec, "mc", DECK)


def test_no_runs_fail(tmp_path):
    with pytest.raises(sim.SimError, match="no runs"):
        characterise.summarise(tmp_path, "mc", DECK)


def test_a_missing_deck_fails(tmp_path):
    with pytest.raises(characterise.CharacteriseError, match="no such deck"):
        characterise.figures_of(tmp_path / "mc.sp")


def test_a_build_folder_without_sizes_fails(tmp_path, capsys):
    assert cli.main(["bench", str(tmp_path), "--corners", "tt"]) == 2
    assert "no sizes.json" in capsys.readouterr().err


def test_a_garbled_sizes_file_fails(tmp_path):
    (tmp_path / "sizes.json").write_text(json.dumps({"design": "../buf32"}))
    with pytest.raises(sim.SimError, match="not a name"):
        sim.design(tmp_path)


# the cells that signoff takes from the build folder

CONFIG = ROOT / "signoff" / "buf32.toml"
NETLIST = ROOT / "build" / "buf32" / "buf32.spice"


def test_the_drawn_cells_match_the_netlist(built_cells):
    assert sim.check_cells(CONFIG, NETLIST, built_cells) == ["rgd_bank", "inpair_n", "inpair_p"]


def test_cells_from_another_sizes_file_are_refused(tmp_path, built_cells):
    for name in ("rgd_bank", "inpair_n", "inpair_p"):
        text = (built_cells / f"{name}.spice").read_text()
        if name == "rgd_bank":
            text = re.sub(r"\bL=([\d.]+)", lambda match: f"L={float(match.group(1)) + 1:g}", text, count=1)
        (tmp_path / f"{name}.spice").write_text(text)
    with pytest.raises(sim.SimError, match="rgd_bank.spice differs"):
        sim.check_cells(CONFIG, NETLIST, tmp_path)


def test_a_missing_cell_is_refused(tmp_path):
    with pytest.raises(sim.SimError, match="missing"):
        sim.check_cells(CONFIG, NETLIST, tmp_path)


def test_a_corner_without_runs_fails(tmp_path):
    spec = fake_runs(tmp_path, [{}, {}])
    with pytest.raises(sim.SimError, match="no run at ss_hot"):
        characterise.summarise(spec, "mc", DECK, ["tt", "ss_hot"])


# signoff sim's exit and printout, through a stand-in on PATH

def fake_signoff(tmp_path, monkeypatch, code, printout, spec=True):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "signoff"
    make = 'mkdir -p "$out/spec/mc"' if spec else "true"
    script.write_text(f"""#!/bin/sh
while [ $# -gt 0 ]; do [ "$1" = --out ] && out=$2; shift; done
{make}
printf '%s\\n' "{printout}"
exit {code}
""")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{__import__('os').environ['PATH']}")


def test_a_missed_row_still_gives_the_runs(tmp_path, monkeypatch):
    fake_signoff(tmp_path, monkeypatch, 1, "row spread_ratio, missed on the schematic: 0.6 (at most 0.5)")
    assert sim.run(CONFIG, ["mc"], tmp_path / "out") == tmp_path / "out" / "spec"


@pytest.mark.parametrize("code, printout, spec", [
    (1, "mc tt vdd=4.75: ngspice: Error: no convergence; see run.log", True),
    (0, "mc tt vdd=4.75: ngspice: Error: no convergence; see run.log", True),
    (2, "SIGNOFF ERROR: unreadable configuration", True),
    (0, "nothing run", False),
])
def test_a_voided_run_or_a_failed_command_fails(tmp_path, monkeypatch, code, printout, spec):
    fake_signoff(tmp_path, monkeypatch, code, printout, spec)
    with pytest.raises(sim.SimError):
        sim.run(CONFIG, ["mc"], tmp_path / "out")


# --schematic on signoff sim's command line, with a stand-in for the tool so that nothing is simulated

@pytest.mark.parametrize("command", ["trim", "latch"])
@pytest.mark.parametrize("flag", [[], ["--schematic"]])
def test_schematic_reaches_signoff_sim(tmp_path, monkeypatch, capsys, built_cells, command, flag):
    build = tmp_path / "buf32"
    build.mkdir()
    for name in ("sizes.json", "buf32.spice"):
        shutil.copy(built_cells / name, build / name)
    asked = []

    def stand_in(line, error, **options):
        asked.append(line)
        raise error("stand-in for signoff sim")

    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(sim.shutil, "which", lambda name: f"/usr/bin/{name}")
    monkeypatch.setattr(tools, "run", stand_in)
    assert cli.main([command, str(build), "--cells", str(built_cells), "--vdd", "4.75", *flag]) == 2
    assert "stand-in for signoff sim" in capsys.readouterr().err
    assert len(asked) == 1 and asked[0][:2] == ["signoff", "sim"]
    assert ("--schematic" in asked[0]) == bool(flag)
