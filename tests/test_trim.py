import json
import math

import pytest

from conftest import ROOT, run_on_model
from ledgm import benches, cli, sim, trim

LOAD_OHM, LOAD_F, ROW_S = 3e3, 220e-12, 3.6e-6
LINES = (1800.0, 1050.0, 300.0)

# A behavioural buffer that drives OUT from INP through a resistance that depends on the code and on the
# direction of the step, so that every charging rate is 1 - exp(-t / tau) of a plain RC.
BUFFER = """\
.subckt buf32 VDD VSS INP INN OUT IBIAS RGD1_0 RGD1_1 RGD1_2 RGD1_3 RGD1_4 RGD2_0 RGD2_1 RGD2_2 RGD2_3 RGD2_4
BCODE code VSS V = (v(RGD1_0) + 2 * v(RGD1_1) + 4 * v(RGD1_2) + 8 * v(RGD1_3) + 16 * v(RGD1_4)) / v(VDD)
RCODE code VSS 1meg
BOUT VSS OUT I = (v(INP) - v(OUT)) / (v(INP) > v(OUT) ? ({up} + {up_step} * v(code) + {up_bump} * (v(code) > {bump_at} - 0.5) * (v(code) < {bump_at} + 0.5)) : ({down} + {down_step} * v(code)))
.ends
"""


def resistance(code, rising, up, up_step, down, down_step, up_bump=0.0, bump_at=-9):
    if rising:
        return up + up_step * code + (up_bump if code == bump_at else 0.0)
    return down + down_step * code


def rate(code, line, rising, **buffer):
    tau = (resistance(code, rising, **buffer) + line + LOAD_OHM) * LOAD_F
    return 100 * (1 - math.exp(-ROW_S / tau))


def best_code(line, **buffer):
    """The code whose worse edge lies closest to the longest line's at code 0, over all 32 codes; a tie keeps
    the lower code."""
    reference = [rate(0, max(LINES), edge, **buffer) for edge in (True, False)]

    def worse(code):
        return max(abs(rate(code, line, edge, **buffer) - ref) for edge, ref in zip((True, False), reference))
    return min(range(32), key=lambda code: (worse(code), code))


@pytest.fixture(scope="module")
def deck():
    return benches.render("charge", benches.rows())


def run_deck(tmp_path, deck, **buffer):
    buffer = {"up_bump": 0.0, "bump_at": -9, **buffer}
    model = BUFFER.format(**{name: f"{value:g}" for name, value in buffer.items()})
    printout = run_on_model(tmp_path / "run", deck, model)
    return trim.read_run(tmp_path / "run" / "run.log", LINES), printout


# the search's choice against all 32 codes of a brute-force pass, with the better code on either side of the
# sign change
CASES = {
    # rising matches at code 15, falling near 13.6, and the lower code of the pair wins
    "lower code wins": dict(up=10.0, up_step=100.0, down=10.0, down_step=110.0),
    # the edges the other way round, and here the higher code of the pair wins
    "higher code wins": dict(up=10.0, up_step=105.0, down=10.0, down_step=100.0),
    "equal edges": dict(up=200.0, up_step=80.0, down=200.0, down_step=80.0),
}


@pytest.mark.parametrize("case", CASES)
def test_search_picks_the_code_closest_on_its_worse_edge(tmp_path, deck, case):
    buffer = CASES[case]
    found, _ = run_deck(tmp_path, deck, **buffer)
    for line in LINES[1:]:
        assert found["codes"][f"{line:g}"] == best_code(line, **buffer), (line, found["tried"])
    assert found["codes"]["1800"] == 0
    for edge, rising in (("rising", True), ("falling", False)):
        assert found["rate_pct"][edge] == pytest.approx(rate(0, 1800.0, rising, **buffer), abs=0.01)
    assert found["code_monotonic"] == 1 and found["rate_monotonic"] == 1


def test_cases_cover_both_orders():
    """The two unequal cases must pick the lower and the higher code of the pair at the sign change."""
    picks = {}
    for case in ("lower code wins", "higher code wins"):
        buffer = CASES[case]
        code = best_code(300.0, **buffer)
        reference = sum(rate(0, 1800.0, edge, **buffer) for edge in (True, False))
        total = sum(rate(code, 300.0, edge, **buffer) for edge in (True, False))
        picks[case] = "lower" if total >= reference else "higher"
    assert picks == {"lower code wins": "lower", "higher code wins": "higher"}


def test_spread_against_hand_calculation(tmp_path, deck):
    buffer = CASES["lower code wins"]
    found, _ = run_deck(tmp_path, deck, **buffer)
    for edge, rising in (("rising", True), ("falling", False)):
        untrimmed = [rate(0, line, rising, **buffer) for line in LINES]
        trimmed = [rate(found["codes"][f"{line:g}"], line, rising, **buffer) for line in LINES]
        expected = (max(trimmed) - min(trimmed)) / (max(untrimmed) - min(untrimmed))
        assert found["spread_ratio"][edge] == pytest.approx(expected, abs=2e-3)
        assert found["spread_trimmed_pts"][edge] == pytest.approx(max(trimmed) - min(trimmed), abs=0.01)


def test_a_flat_rate_fails_the_spread_row(tmp_path, deck):
    """A code that does nothing leaves every short line at code 31 and the spread as it was."""
    found, _ = run_deck(tmp_path, deck, up=100.0, up_step=0.0, down=100.0, down_step=0.0)
    assert found["codes"] == {"300": 31, "1050": 31, "1800": 0}
    for edge in ("rising", "falling"):
        assert found["spread_ratio"][edge] == pytest.approx(1.0, abs=1e-3)
        assert found["spread_ratio"][edge] > 0.5


def test_a_rate_that_rises_with_the_code_fails_its_row(tmp_path, deck):
    found, printout = run_deck(tmp_path, deck, up=3000.0, up_step=-60.0, down=3000.0, down_step=-60.0)
    assert found["rate_monotonic"] == 0
    assert "charges faster at a higher code" in printout


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "the search sees only the codes it tries; a rising edge 2 kOhm slower at code 11 alone, which the 300 Ohm "
    "line never tries, is not reported"))
def test_a_bump_between_tried_codes_is_seen(tmp_path, deck):
    found, _ = run_deck(tmp_path, deck, up=10.0, up_step=100.0, down=10.0, down_step=100.0, up_bump=-2000.0,
                        bump_at=11)
    tried = {entry["code"] for entry in found["tried"] if entry["ohm"] == 300.0}
    assert 11 not in tried
    assert found["rate_monotonic"] == 0


# reading the runs

GOOD_LOG = """\
charge: R_Routing 1800 Ohm, code 0, rising 95.5 %, falling 95.8 %
trim: R_Routing 1800 Ohm, code 0
charge: R_Routing 300 Ohm, code 0, rising 98.9 %, falling 99.0 %
charge: R_Routing 300 Ohm, code 12, rising 95.8 %, falling 95.7 %
charge: R_Routing 300 Ohm, the rising edge charges faster at a higher code
trim: R_Routing 300 Ohm, code 12
rate_pct = 9.55e+01
rate_pct = 9.58e+01
spread_ratio = 9.2e-02
spread_trimmed_pts = 3.1e-01
spread_ratio = 3.0e-02
spread_trimmed_pts = 9.8e-02
code_monotonic = 1.0e+00
rate_monotonic = 1.0e+00
"""


def test_read_run_takes_a_whole_log(tmp_path):
    (tmp_path / "run.log").write_text(GOOD_LOG)
    found = trim.read_run(tmp_path / "run.log", [1800.0, 300.0])
    assert found["codes"] == {"300": 12, "1800": 0}
    assert found["spread_ratio"] == {"rising": 0.092, "falling": 0.03}
    assert len(found["tried"]) == 3


@pytest.mark.parametrize("change", [
    ("trim: R_Routing 300 Ohm, code 12\n", ""),
    ("trim: R_Routing 300 Ohm, code 12\n", "trim: R_Routing 300 Ohm, code twelve\n"),
    ("trim: R_Routing 1800 Ohm, code 0\n", "trim: R_Routing 1800 Ohm, code 3\n"),
    ("trim: R_Routing 300 Ohm, code 12\n", "trim: R_Routing 300 Ohm, code 12\ntrim: R_Routing 300 Ohm, code 13\n"),
    ("rate_pct = 9.58e+01\n", ""),
    ("rate_pct = 9.58e+01\n", "rate_pct = nan\n"),
    ("code_monotonic = 1.0e+00\n", "Error: measure failed\ncode_monotonic = 1.0e+00\n"),
    ("charge: R_Routing 300 Ohm, code 0, rising 98.9 %", "charge: R_Routing 300 Ohm, code 0, rising 98.9"),
    ("charge: R_Routing 300 Ohm, code 12, rising 95.8 %, falling 95.7 %\n", "charge: R_Routing 300 Ohm, code 12\n"),
])
def test_read_run_refuses_a_garbled_log(tmp_path, change):
    (tmp_path / "run.log").write_text(GOOD_LOG.replace(*change))
    with pytest.raises((trim.TrimError, sim.SimError)):
        trim.read_run(tmp_path / "run.log", [1800.0, 300.0])


def test_read_run_refuses_a_missing_log(tmp_path):
    with pytest.raises(sim.SimError, match="missing"):
        trim.read_run(tmp_path / "run.log", [1800.0, 300.0])


# the command

@pytest.mark.parametrize("text, message", [
    ("0.3k,-1.05k,1.8k", "not above 0"),
    ("0.3k,0,1.8k", "not above 0"),
    ("0.3k,abc,1.8k", "not a number"),
    ("0.3k,1.8kk", "not a number"),
    ("0.3k,1e400", "not finite"),
    ("1.8k", "at least two"),
    ("", "not a number"),
    ("0.3k,300", "twice"),
])
def test_bad_routing_lists_write_nothing(tmp_path, capsys, text, message):
    build = tmp_path / "buf32"
    build.mkdir()
    before = sorted(build.iterdir())
    assert cli.main(["trim", str(build), "--rrouting", text]) == 2
    assert message in capsys.readouterr().err
    assert sorted(build.iterdir()) == before


def test_routing_list_in_both_units():
    assert trim.routing("0.3k, 1050,1.8K") == [1800.0, 1050.0, 300.0]


def test_a_made_up_corner_fails(capsys, built_cells):
    assert cli.main(["trim", "build/buf32", "--corner", "nokit_hot"]) == 2
    assert "no corner 'nokit_hot'" in capsys.readouterr().err


def test_a_build_folder_without_netlist_fails(tmp_path, capsys):
    build = tmp_path / "buf32"
    build.mkdir()
    (build / "sizes.json").write_text(json.dumps({"design": "buf32"}))
    assert cli.main(["trim", str(build)]) == 2
    assert "no netlist buf32.spice" in capsys.readouterr().err
    assert not (build / "trim.json").exists()


def test_trim_agrees_with_the_charge_bench(signoff_run):
    """make trim and the sign-off run's charge bench run one search at tt: the same codes and figures for the
    locked lines at both supplies, read from build/buf32/trim.json and from the sign-off run's logs."""
    path = ROOT / "build" / "buf32" / "trim.json"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run make trim (make test does)")
    record = json.loads(path.read_text())
    assert [(run["corner"], run["vdd"]) for run in record["runs"]] == [("tt", 4.75), ("tt", 5.25)]
    assert record["routing_ohm"] == sorted(LINES, reverse=True)
    for run in record["runs"]:
        logged = trim.read_run(signoff_run / "charge" / f"tt_vdd_{run['vdd']:g}" / "run.log", LINES)
        assert logged["codes"] == run["codes"] and run["codes"]["1800"] == 0
        assert logged["tried"] == run["tried"]
        assert logged["spread_ratio"] == run["spread_ratio"] and logged["rate_pct"] == run["rate_pct"]
