import math
import re

import pytest

from conftest import run_on_model
from ledgm import benches, sim

FIGURES = [f"offset_{level}_code{code}_mv" for code in (0, 31) for level in ("low", "mid", "high")]
LEVELS = {"low": 0.5, "mid": 2.2, "high": 4.0}
LATCH = ["error_rise_mv", "error_fall_mv"]

# A behavioural buffer whose output sits off its input by a known amount in mV: a constant, a part that
# follows the input, a part that follows the mean code and a part that follows RGD1 - RGD2.
BUFFER = """\
.subckt buf32 VDD VSS INP INN OUT IBIAS RGD1_0 RGD1_1 RGD1_2 RGD1_3 RGD1_4 RGD2_0 RGD2_1 RGD2_2 RGD2_3 RGD2_4
BC1 c1 VSS V = (v(RGD1_0) + 2 * v(RGD1_1) + 4 * v(RGD1_2) + 8 * v(RGD1_3) + 16 * v(RGD1_4)) / v(VDD)
BC2 c2 VSS V = (v(RGD2_0) + 2 * v(RGD2_1) + 4 * v(RGD2_2) + 8 * v(RGD2_3) + 16 * v(RGD2_4)) / v(VDD)
RC1 c1 VSS 1meg
RC2 c2 VSS 1meg
BOUT OUT VSS V = v(INP) + 1e-3 * ({constant} + {slope} * v(INP) + {mean} * (v(c1) + v(c2)) / 2 + {trim} * (v(c1) - v(c2)))
.ends
"""


def offset(vin, code1, code2, constant, slope, mean, trim):
    return constant + slope * vin + mean * (code1 + code2) / 2 + trim * (code1 - code2)


def best_trim(**buffer):
    """|offset| at 2.2 V over every difference RGD1 - RGD2 from -31 to 31; a tie keeps the lower one."""
    def at(difference):
        return abs(offset(2.2, max(difference, 0), max(-difference, 0), **buffer))
    return min(range(-31, 32), key=lambda difference: (at(difference), difference))


@pytest.fixture(scope="module")
def deck():
    return benches.render("mc", benches.rows())


@pytest.fixture(scope="module")
def latch_deck():
    return benches.render("latch", benches.rows())


def run_deck(tmp_path, deck, **buffer):
    model = BUFFER.format(**{name: f"{value:g}" for name, value in buffer.items()})
    printout = run_on_model(tmp_path / "run", deck, model)
    return sim.printed(tmp_path / "run" / "run.log", FIGURES + ["offset_trimmed_mv"]), printout


def test_offsets_at_each_level_and_code(tmp_path, deck):
    buffer = dict(constant=1.0, slope=0.5, mean=0.25, trim=7.0)
    found, _ = run_deck(tmp_path, deck, **buffer)
    for figure in FIGURES:
        level = LEVELS[figure.split("_")[1]]
        code = int(figure.split("code")[1].split("_")[0])
        assert found[figure] == [pytest.approx(offset(level, code, code, **buffer), abs=1e-6)], figure


# The trim's slope in both signs, with the better code on either side of the sign change
@pytest.mark.parametrize("buffer", [
    dict(constant=3.0, slope=0.0, mean=0.0, trim=7.0),
    dict(constant=4.0, slope=0.0, mean=0.0, trim=7.0),
    dict(constant=3.0, slope=0.0, mean=0.0, trim=-7.0),
    dict(constant=4.0, slope=0.0, mean=0.0, trim=-7.0),
    dict(constant=-30.0, slope=0.0, mean=0.0, trim=2.5),
], ids=["up-lower", "up-higher", "down-lower", "down-higher", "far-up"])
def test_trim_finds_the_smallest_offset_without_assuming_a_sign(tmp_path, deck, buffer):
    found, printout = run_deck(tmp_path, deck, **buffer)
    difference = best_trim(**buffer)
    expected = offset(2.2, max(difference, 0), max(-difference, 0), **buffer)
    assert found["offset_trimmed_mv"] == [pytest.approx(expected, abs=1e-6)]
    assert f"mc: offset trim RGD1 - RGD2 = {difference}\n" in printout


@pytest.mark.parametrize("trim, tried", [(7.0, [1, -1]), (-7.0, [1]), (2.5, [1, -1, -2]), (-2.5, [1, 2])])
def test_trim_starts_at_the_code0_point(tmp_path, deck, trim, tried):
    """d = 0 is the code-0 point at 2.2 V, so a small trim takes one or two operating points."""
    _, printout = run_deck(tmp_path, deck, constant=3.0, slope=0.0, mean=0.0, trim=trim)
    assert [int(value) for value in re.findall(r"^mc: RGD1 - RGD2 = (-?\d+), offset", printout, re.M)] == tried


def test_cases_put_the_best_trim_on_both_sides():
    """Each sign of the slope has a case where the trim just below the sign change wins and one where the
    one just above wins."""
    sides = set()
    for constant in (3.0, 4.0):
        for trim in (7.0, -7.0):
            buffer = dict(constant=constant, slope=0.0, mean=0.0, trim=trim)
            difference = best_trim(**buffer)
            sign = offset(2.2, max(difference, 0), max(-difference, 0), **buffer) > 0
            sides.add((trim > 0, sign))
    assert len(sides) == 4


def test_an_offset_that_never_changes_sign_keeps_the_nearer_end(tmp_path, deck):
    buffer = dict(constant=300.0, slope=0.0, mean=0.0, trim=2.0)
    found, printout = run_deck(tmp_path, deck, **buffer)
    assert "the offset keeps its sign over the whole trim range" in printout
    assert found["offset_trimmed_mv"] == [pytest.approx(300.0 - 62.0, abs=1e-6)]
    assert "mc: offset trim RGD1 - RGD2 = -31\n" in printout


# the latch bench's step, read four row times after each edge

def test_latch_gaps_are_the_offsets_at_the_step_levels(tmp_path, latch_deck):
    buffer = dict(constant=1.0, slope=0.5, mean=0.25, trim=7.0)
    model = BUFFER.format(**{name: f"{value:g}" for name, value in buffer.items()})
    run_on_model(tmp_path / "run", latch_deck, model)
    found = sim.printed(tmp_path / "run" / "run.log", LATCH)
    assert found["error_rise_mv"] == [pytest.approx(offset(4.3, 31, 31, **buffer), abs=1e-3)]
    assert found["error_fall_mv"] == [pytest.approx(offset(0.3, 31, 31, **buffer), abs=1e-3)]


def test_a_healthy_buffer_has_no_latch_gap(tmp_path, deck, latch_deck):
    found, _ = run_deck(tmp_path, deck, constant=0.0, slope=0.0, mean=0.0, trim=0.0)
    assert found["offset_trimmed_mv"] == [pytest.approx(0.0, abs=1e-6)]
    model = BUFFER.format(constant=0, slope=0, mean=0, trim=0)
    run_on_model(tmp_path / "latch", latch_deck, model)
    latch = sim.printed(tmp_path / "latch" / "run.log", LATCH)
    assert latch == {"error_rise_mv": [pytest.approx(0.0, abs=1e-3)], "error_fall_mv": [pytest.approx(0.0, abs=1e-3)]}


# A buffer that follows its input through a single pole of TAU: the gap after a 4 V edge is
# 4 V x exp(-t / TAU), and the falling edge starts 100 ns after the rising one is read.
TAU = 4e-6
LAGGING = """\
.subckt buf32 VDD VSS INP INN OUT IBIAS RGD1_0 RGD1_1 RGD1_2 RGD1_3 RGD1_4 RGD2_0 RGD2_1 RGD2_2 RGD2_3 RGD2_4
BIN in VSS V = v(INP)
RLAG in lag 1meg
CLAG lag VSS {farads}
BOUT OUT VSS V = v(lag)
.ends
"""


def test_latch_gaps_are_read_four_row_times_after_each_edge(tmp_path, latch_deck):
    run_on_model(tmp_path / "run", latch_deck, LAGGING.format(farads=f"{TAU / 1e6:g}"))
    found = sim.printed(tmp_path / "run" / "run.log", LATCH)
    settle = 4 * 3.6e-6
    rise = 4000 * math.exp(-settle / TAU)
    fall = (4000 - rise * math.exp(-100e-9 / TAU)) * math.exp(-settle / TAU)
    assert found["error_rise_mv"] == [pytest.approx(rise, rel=1e-3)]
    assert found["error_fall_mv"] == [pytest.approx(fall, rel=1e-3)]
