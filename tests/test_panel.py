import json
import math
import re
import tomllib
from pathlib import Path

import pytest

from ledgm import Panel, cli, panel, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BAD = sorted((CASES / "panel_bad").glob("*.toml"))


def load(name):
    return Panel.from_file(CASES / f"{name}.toml")


def rates(name):
    return {channel.routing_kohm: channel for channel in load(name).charging().channels}


# Table I: the charging rate of the shortest and the longest routing line
@pytest.mark.parametrize("name, routing, table", [
    ("panel_32in", 0.3, 99), ("panel_32in", 1.8, 97), ("panel_40in", 0.2, 93), ("panel_40in", 1.8, 83)])
def test_lumped_reproduces_table_one(name, routing, table):
    assert abs(rates(name)[routing].lumped_pct - table) <= 1


def test_lumped_by_hand():
    # 32-inch, 1.8 kOhm: tau = 4.8 kOhm x 220 pF = 1056 ns
    assert rates("panel_32in")[1.8].lumped_pct == pytest.approx(100 * (1 - math.exp(-3.6 / 1.056)), abs=1e-9)


def test_one_row_distributed_equals_lumped():
    line = Panel.from_file(CASES / "panel_limits.toml")
    assert line.rows == 1
    for source in (0.0, 0.4):
        for channel in line.charging(source_kohm=source).channels:
            assert channel.distributed_pct == pytest.approx(channel.lumped_pct, abs=1e-9)
            assert channel.elmore_pct == pytest.approx(channel.lumped_pct, abs=1e-9)


def test_elmore_three_rows_by_hand():
    line = Panel.from_dict({**tomllib.loads((CASES / "panel_32in.toml").read_text()), "rows": 3,
                            "routing_kohm": [1.8]})
    channel = line.charging().channels[0]
    # sections of 1 kOhm and 73.33 pF behind 1.8 kOhm: (2.8 + 3.8 + 4.8) kOhm x 73.33 pF = 836.0 ns
    assert channel.elmore_ns == pytest.approx(836.0, abs=0.05)
    assert channel.elmore_pct == pytest.approx(100 * (1 - math.exp(-3.6 / 0.836)), abs=1e-3)


def test_source_resistance_adds_to_routing():
    line = load("panel_32in")
    moved = Panel.from_dict({**tomllib.loads((CASES / "panel_32in.toml").read_text()),
                             "routing_kohm": [value + 0.25 for value in line.routing_kohm]})
    for with_source, shifted in zip(line.charging(source_kohm=0.25).channels, moved.charging().channels):
        for field in ("lumped_pct", "distributed_pct", "elmore_ns"):
            assert getattr(with_source, field) == pytest.approx(getattr(shifted, field), rel=1e-12)


def test_rate_falls_as_routing_rises():
    for name in ("panel_32in", "panel_40in"):
        channels = load(name).charging().channels
        for field in ("lumped_pct", "distributed_pct", "elmore_pct"):
            values = [getattr(channel, field) for channel in channels]
            assert values == sorted(values, reverse=True)


@pytest.mark.parametrize("order", [[0.3, 1.8, 1.05], [1.8, 1.05, 0.3]])
def test_spread_picks_greatest_and_least_in_either_order(order):
    line = Panel.from_dict({**tomllib.loads((CASES / "panel_32in.toml").read_text()), "routing_kohm": order})
    result = line.charging()
    by_routing = {channel.routing_kohm: channel for channel in result.channels}
    for field in ("lumped_pct", "distributed_pct", "elmore_pct"):
        expected = getattr(by_routing[0.3], field) - getattr(by_routing[1.8], field)
        assert result.spread(field) == pytest.approx(expected, abs=1e-12)
        assert expected > 0


def ladder_deck(ahead, rp, cp, rows, time):
    sections = [f"R1 in n1 {ahead + rp / rows:.9g}", f"C1 n1 0 {cp / rows:.9g}"]
    for index in range(2, rows + 1):
        sections += [f"R{index} n{index - 1} n{index} {rp / rows:.9g}", f"C{index} n{index} 0 {cp / rows:.9g}"]
    return "\n".join(["* data-line ladder, unit step at 0 with every capacitor empty", "V1 in 0 dc 1",
                      *sections, f".tran 0.5n {1.02 * time:.9g} 0 0.5n uic", ".control", "run",
                      f"meas tran far find v(n{rows}) at={time:.9g}", "echo far_value = $&far", ".endc", ".end", ""])


def read_far(folder, stdout):
    match = re.search(r"far_value = (\S+)", stdout)
    if not match:
        raise spice.SpiceError("no far_value line")
    return float(match.group(1))


@pytest.mark.parametrize("routing", [0.3, 1.8])
def test_ladder_against_ngspice_transient(tmp_path, routing):
    # 40-inch line in 12 sections behind the routing and 0.5 kOhm of source
    ahead, rp, cp, rows, time = (routing + 0.5) * 1e3, 3e3, 300e-12, 12, 2.6e-6
    simulated = spice.run_job(spice.Job("ladder", ladder_deck(ahead, rp, cp, rows, time), read_far), tmp_path)
    assert 100 * panel.ladder(ahead, rp, cp, rows, time) == pytest.approx(100 * simulated, abs=0.01)


def test_command_matches_api(tmp_path, capsys):
    out = tmp_path / "out" / "panel_40in.json"
    assert cli.main(["panel", str(CASES / "panel_40in.toml"), "--charging", "--json", str(out)]) == 0
    written = json.loads(out.read_text())
    assert written == json.loads(json.dumps(load("panel_40in").charging().record()))
    printed = capsys.readouterr().out
    for channel in written["channels"]:
        assert f"{channel['routing_kohm']:9.3f} {channel['lumped_pct']:8.2f} {channel['distributed_pct']:13.2f}" \
            in printed


def test_doc_example_is_the_command_output(capsys):
    assert cli.main(["panel", "tests/cases/panel_32in.toml", "--charging"]) == 0
    printed = capsys.readouterr().out.strip()
    assert printed in (ROOT / "doc" / "panel.md").read_text()


@pytest.mark.parametrize("path", BAD, ids=[path.stem for path in BAD])
def test_bad_panel_file_stops_naming_file_and_key(path, tmp_path, capsys):
    first = path.read_text().splitlines()[0]
    out = tmp_path / "charging.json"
    assert cli.main(["panel", str(path), "--charging", "--json", str(out)]) == 2
    message = capsys.readouterr().err
    assert str(path) in message
    if "key" in first:
        assert "key " + first.split("key ")[1].strip() in message
    assert not out.exists() and not any(tmp_path.iterdir())


def test_missing_panel_file(tmp_path, capsys):
    assert cli.main(["panel", str(tmp_path / "none.toml"), "--charging"]) == 2
    assert "none.toml" in capsys.readouterr().err


def test_negative_source_option(tmp_path, capsys):
    out = tmp_path / "charging.json"
    assert cli.main(["panel", str(CASES / "panel_32in.toml"), "--charging", "--source-kohm", "-0.001",
                     "--json", str(out)]) == 2
    assert "source resistance" in capsys.readouterr().err
    assert not out.exists()


def test_json_without_charging(tmp_path, capsys):
    out = tmp_path / "charging.json"
    assert cli.main(["panel", str(CASES / "panel_32in.toml"), "--json", str(out)]) == 2
    assert "--charging" in capsys.readouterr().err
    assert not out.exists()


def test_most_rows_are_taken():
    line = Panel.from_dict({**tomllib.loads((CASES / "panel_32in.toml").read_text()), "rows": panel.MOST_ROWS,
                            "routing_kohm": [1.8]})
    assert 0 < line.charging().channels[0].distributed_pct < 100


def test_values_at_their_limits_are_taken():
    line = Panel.from_file(CASES / "panel_limits.toml")
    assert (line.rows, line.source_kohm, line.step_v) == (1, 0.0, 4.0)
    assert line.output_range_v[1] - line.output_range_v[0] == line.step_v


def test_unwritable_json_path(tmp_path, capsys):
    blocker = tmp_path / "plain_file"
    blocker.write_text("")
    assert cli.main(["panel", str(CASES / "panel_32in.toml"), "--charging", "--json",
                     str(blocker / "charging.json")]) == 2
    assert "cannot write" in capsys.readouterr().err
