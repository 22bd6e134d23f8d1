import cmath
import math
import re
import subprocess
import tomllib

import pytest

from ledgm import benches, spice

SPEC = benches.SPEC
ROOT_CONFIG = benches.CONFIG
FIGURES = {"dc": ["error_mv", "iq_ua"], "loop": ["pm_20p_deg", "pm_220p_deg"],
           "charge": ["rate_pct", "spread_ratio", "spread_trimmed_pts", "code_monotonic"],
           "mc": [f"offset_{level}_code{code}_mv" for code in (0, 31) for level in ("low", "mid", "high")]
           + ["offset_trimmed_mv"]}
# figures of the project's own rows and characterisation figures, which the locked file does not hold
OWN = {"charge": ["rate_monotonic"], "latch": ["error_rise_mv", "error_fall_mv"], "rout": ["rout_dc_ohm", "rout_ohm"],
       "sweep": ["hysteresis_mv"]}

# A behavioural buffer: gain GM * R1 with a pole at R1 C1 and an output resistance ROUT, so that the
# loads move the phase margin. 10 uA in RQ at 5 V, and 0.05 uA more for each step of the code.
GM, R1, C1, ROUT = 1e-4, 1e6, 1.6e-9, 100e3
BUFFER = f"""\
.subckt buf32 VDD VSS INP INN OUT IBIAS RGD1_0 RGD1_1 RGD1_2 RGD1_3 RGD1_4 RGD2_0 RGD2_1 RGD2_2 RGD2_3 RGD2_4
RQ VDD VSS 500k
RB IBIAS VSS 1k
GB0 VDD VSS RGD1_0 VSS 1e-8
GB1 VDD VSS RGD2_1 VSS 2e-8
GB2 VDD VSS RGD1_2 VSS 4e-8
GB3 VDD VSS RGD2_3 VSS 8e-8
GB4 VDD VSS RGD1_4 VSS 16e-8
G1 VSS N1 INP INN {{gm}}
R1 N1 VSS {R1}
C1 N1 VSS {C1}
E1 N2 VSS N1 VSS 1
ROUT N2 OUT {ROUT}
.ends
"""


def limits_without(tmp_path, figure):
    text = SPEC.read_text()
    rows = text.split("\n[[spec]]\n")
    kept = [row for row in rows if f'figure = "{figure}"' not in row]
    assert len(kept) == len(rows) - 1
    path = tmp_path / "limits.toml"
    path.write_text("\n[[spec]]\n".join(kept))
    return path


def run(tmp_path, name, gm=GM):
    """The deck of bench name run by ngspice against the behavioural buffer at 5 V; its printout."""
    deck = (tmp_path / "decks" / f"{name}.sp").read_text()
    title, _, body = deck.partition("\n")
    folder = tmp_path / f"run_{name}_{gm:g}"
    folder.mkdir()
    (folder / ".spiceinit").write_text(spice.SPICEINIT)
    (folder / "run.sp").write_text(f"{title}\n.param vdd=5\n{BUFFER.replace('{gm}', str(gm))}{body}")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    return done.stdout + done.stderr


def values(printout, name):
    return [float(value) for value in re.findall(rf"^{name} = (\S+)$", printout, re.M)]


def margin(ohms, farads):
    """Phase margin of the behavioural loop, from its transfer function."""
    def gain(frequency):
        s = 2j * math.pi * frequency
        load = (ohms + 1 / (s * farads)) if ohms else 1 / (s * farads)
        return GM * R1 / (1 + s * R1 * C1) * load / (ROUT + load)

    low, high = 1.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(gain(middle)) > 1 else (low, middle)
    return 180 + math.degrees(cmath.phase(gain(low)))


@pytest.fixture
def decks(tmp_path):
    return benches.write_decks(tmp_path / "decks")


def test_decks_carry_every_figure(tmp_path, decks):
    names = ["dc.sp", "loop.sp", "charge.sp", "mc.sp", "latch.sp", "rout.sp", "sweep.sp"]
    assert [path.name for path in decks] == names
    assert sorted(path.name for path in (tmp_path / "decks").iterdir()) == sorted(names)
    locked = {row["figure"] for row in tomllib.loads(SPEC.read_text())["spec"]}
    for path in decks:
        text = path.read_text()
        assert text.splitlines()[1] == f"* written by ledgm.benches from templates/{path.name}"
        assert "{{" not in text and "XDUT " in text and "{vdd}" in text
        for figure in FIGURES.get(path.stem, []):
            assert f"{path.stem}.{figure}" in locked
            assert f"print {figure}\n" in text
        assert sorted(set(benches.PRINTED.findall(text))) == sorted(FIGURES.get(path.stem, []) + OWN.get(path.stem, []))
    dc, loop, charge, mc, latch, rout, sweep = (path.read_text() for path in decks)
    assert "compose lines values 1800 1050 300\n" in charge and "RLOAD line cap 3000\n" in charge
    assert "VIN inp 0 pwl(0 0.3 100n 0.3 101n 4.3)\n" in charge and "let row_time = 3.6e-06\n" in charge
    assert "let low_v = 0.3\nlet high_v = 4.3\n" in charge and not re.search(r"^\s*reset\s*$", charge, re.M)
    assert mc.count("alter vin dc = 2.2\n") == 3 and mc.count("dc = 31 + 0.5\n") == 6
    assert latch.count("dc = 31 + 0.5\n") == 2
    for deck in (mc, latch):
        assert "RROUTE out line 1800\nRLOAD line cap 3000\nCLOAD cap 0 2.2e-10\n" in deck
    assert "let low_v = 0.3\nlet step_v = 4.3 - low_v\nlet row_time = 3.6e-06\n" in latch
    assert "foreach vin 0.5 2.2 4.0\n" in rout
    assert "dc vin 0.2 4.3 0.1\n" in dc
    assert "compose sweep values 0.2 4.3 0.1\n" in sweep and "let code = 31\n" in sweep
    assert loop.count("foreach vin 0.2 2.2 4.3\n") == 2
    assert "alter rload 0.001\nalter cload 2e-11\n" in loop
    assert "alter rload 3000\nalter cload 2.2e-10\n" in loop


@pytest.mark.parametrize("bench, figure", [(bench, figure) for bench in FIGURES for figure in FIGURES[bench]])
def test_a_figure_without_a_row_is_refused(tmp_path, bench, figure):
    limits = limits_without(tmp_path, f"{bench}.{figure}")
    with pytest.raises(benches.DeckError, match=re.escape(f"{bench}.{figure}")):
        benches.write_decks(tmp_path / "decks", limits)
    assert not (tmp_path / "decks").exists()


def test_a_row_that_states_no_load_is_refused(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(SPEC.read_text().replace('"3 kOhm in series with 220 pF on the output', '"a panel load'))
    with pytest.raises(benches.DeckError, match=r"loop\.pm_220p_deg does not state a load"):
        benches.write_decks(tmp_path / "decks", limits)


# charge rows that disagree with each other, and rows that do not state what a deck reads
@pytest.mark.parametrize("old, new, message", [
    ("through 1.8 kOhm and 3 kOhm", "through 1.5 kOhm and 3 kOhm", "runs on 1500 Ohm"),
    ("and 3 kOhm into 220 pF at code 0", "and 3 kOhm into 200 pF at code 0", "different loads"),
    ("capacitor voltage at 3.6 us", "capacitor voltage at 3.0 us", "different times"),
    ("over R_Routing 0.3, 1.05 and 1.8 kOhm", "over every routing line", "routing lines"),
    ("at Vin 0.5 V, both R_GD codes at 0", "at Vin 0.5 V, both R_GD codes at 32", "a code"),
    ("at Vin 2.2 V after", "after", "an input level"),
])
def test_rows_a_deck_cannot_use_are_refused(tmp_path, old, new, message):
    limits = tmp_path / "limits.toml"
    assert old in SPEC.read_text()
    limits.write_text(SPEC.read_text().replace(old, new))
    with pytest.raises(benches.DeckError, match=message):
        benches.write_decks(tmp_path / "decks", limits)
    assert not (tmp_path / "decks").exists()


def test_an_override_fills_its_placeholder_only():
    found = benches.rows()
    deck = benches.render("charge", found, overrides={"spread_ratio.routing": "2000 100"})
    assert "compose lines values 2000 100\n" in deck
    with pytest.raises(benches.DeckError, match="no placeholder"):
        benches.render("charge", found, overrides={"spread_ratio.lines": "2000 100"})


def test_missing_limits_file(tmp_path):
    with pytest.raises(benches.DeckError, match="no such limits file"):
        benches.write_decks(tmp_path / "decks", tmp_path / "none.toml")


def test_missing_template(tmp_path):
    (tmp_path / "templates").mkdir()
    (tmp_path / "templates" / "dc.sp").write_text((benches.TEMPLATES / "dc.sp").read_text())
    with pytest.raises(benches.DeckError, match=r"loop\.sp: no such template"):
        benches.write_decks(tmp_path / "decks", templates=tmp_path / "templates")
    assert not (tmp_path / "decks").exists()


def test_decks_run_on_a_behavioural_buffer(tmp_path, decks):
    printout = run(tmp_path, "dc")
    # the largest error is at 4.3 V, and the code reaches the buffer bit by bit
    assert values(printout, "error_mv") == pytest.approx([4300 / (1 + GM * R1)] * 32, rel=1e-4)
    assert values(printout, "iq_ua") == pytest.approx([11 + 0.05 * code for code in range(32)], rel=1e-4)

    printout = run(tmp_path, "loop")
    assert values(printout, "pm_20p_deg") == pytest.approx([margin(0, 20e-12)] * 96, abs=0.5)
    assert values(printout, "pm_220p_deg") == pytest.approx([margin(3e3, 220e-12)] * 96, abs=0.5)


def test_a_loop_that_never_reaches_0_db_prints_no_margin(tmp_path, decks):
    printout = run(tmp_path, "loop", gm=1e-7)
    assert "unity_20p_hz when loop_db=0 fall=1 failed" in printout
    assert values(printout, "pm_20p_deg") == [] and values(printout, "pm_220p_deg") == []


def test_a_loop_that_feeds_back_positively_prints_no_margin(tmp_path, decks):
    printout = run(tmp_path, "loop", gm=-GM)
    assert printout.count("the loop gain at the lowest frequency is not positive") == 192
    assert values(printout, "pm_20p_deg") == [] and values(printout, "pm_220p_deg") == []


def test_an_own_figure_without_its_row_is_refused(tmp_path):
    config = ROOT_CONFIG.read_text()
    row = config[config.index("[[spec]]"):config.index("[[fault]]")]
    assert 'figure = "charge.rate_monotonic"' in row
    own = tmp_path / "own.toml"
    own.write_text(config.replace(row, ""))
    with pytest.raises(benches.DeckError, match=r"charge\.rate_monotonic"):
        benches.write_decks(tmp_path / "decks", own=own)
