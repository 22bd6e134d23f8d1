"""The sweep bench's hysteresis figure, run on behavioural buffers whose answer is known by hand."""

import re
import subprocess

import pytest

from ledgm import benches, spice

PINS = "VDD VSS INP INN OUT IBIAS " + " ".join(f"RGD{bank}_{bit}" for bank in (1, 2) for bit in range(5))


def memory(name, centre):
    """A bistable node S<name> at +-1 V: tanh(10 s + 20 (Vin - centre)) = s has two solutions while Vin is
    within about 0.38 V of centre, so the node keeps the side it came from: -1 on the way up, +1 on the
    way down."""
    return (f"BS{name} VSS S{name} i = 1e-3 * tanh(10 * v(S{name}, VSS) + 20 * (v(INP, VSS) - {centre}))\n"
            f"RS{name} S{name} VSS 1k\n")


def buffer(output, *cells):
    return f".subckt buf32 {PINS}\nRQ VDD VSS 500k\nRB IBIAS VSS 1k\n{''.join(cells)}BOUT OUT VSS v = {output}\n.ends\n"


def hysteretic(first_mv, second_mv):
    """Output = input + (first S_A + second S_B) / 2 mV, with windows about 1.2 and 3.2 V that do not
    overlap: the way up and the way down differ by first mV in the one and second mV in the other."""
    output = f"v(INP, VSS) + 1e-3 * ({first_mv} * v(SA, VSS) + {second_mv} * v(SB, VSS)) / 2"
    return buffer(output, memory("A", 1.2), memory("B", 3.2))


def run(tmp_path, subcircuit, overrides=None):
    deck = benches.render("sweep", benches.rows(), overrides=overrides)
    title, _, body = deck.partition("\n")
    folder = tmp_path / f"run_{len(list(tmp_path.iterdir()))}"
    folder.mkdir()
    (folder / ".spiceinit").write_text(spice.SPICEINIT)
    (folder / "run.sp").write_text(f"{title}\n.param vdd=5\n{subcircuit}{body}")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    return done.stdout + done.stderr


def figures(printout):
    return [float(value) for value in re.findall(r"^hysteresis_mv = (\S+)$", printout, re.M)]


def test_the_deck_sweeps_up_and_back_at_code_31():
    deck = benches.render("sweep", benches.rows())
    assert "BIN inp 0 v = 0.2 + (4.1) - abs(v(x) - (4.1))\n" in deck
    assert "compose sweep values 0.2 4.3 0.1\n" in deck and "let code = 31\n" in deck
    assert "XDUT vdd 0 inp out out ibias " in deck and benches.PRINTED.findall(deck) == ["hysteresis_mv"]


def test_a_buffer_without_memory_has_none(tmp_path):
    assert figures(run(tmp_path, buffer("v(INP, VSS) + 0.01 * v(INP, VSS)"))) == [pytest.approx(0, abs=1e-6)]


# the larger of two windows' gaps, whichever comes first on the way up, and either sign
@pytest.mark.parametrize("first, second, widest", [(2, 5, 5), (5, 2, 5), (-2, -5, 5), (3, 0, 3)])
def test_the_widest_gap_between_the_two_ways(tmp_path, first, second, widest):
    assert figures(run(tmp_path, hysteretic(first, second))) == [pytest.approx(widest, rel=1e-4)]


def test_a_sweep_that_stops_gives_no_figure(tmp_path):
    # ln() of a negative number past 4.25 V stops the sweep on its way up
    printout = run(tmp_path, buffer("v(INP, VSS) + 1e-3 * ln(4.25 - v(INP, VSS))"))
    assert figures(printout) == [] and "steps of the sweep ran, not 82" in printout


def test_points_that_do_not_pair_give_no_figure(tmp_path):
    # a triangle that turns at 4.2 V instead of 4.3 V puts the way down 0.1 V off the way up
    printout = run(tmp_path, hysteretic(2, 5), overrides={"hysteresis_mv.span": "4.0"})
    assert figures(printout) == [] and "are not at the same input" in printout


@pytest.mark.parametrize("old, new, message", [
    ("Vin from 0.2 to 4.3 V in 0.1 V steps and back down", "Vin swept up and back down", "does not state a sweep"),
    ("both R_GD codes at 31, Vin", "both R_GD codes at 32, Vin", "does not state a code"),
])
def test_a_row_the_deck_cannot_read_is_refused(tmp_path, old, new, message):
    config = benches.CONFIG.read_text()
    assert old in config
    own = tmp_path / "own.toml"
    own.write_text(config.replace(old, new))
    with pytest.raises(benches.DeckError, match=message):
        benches.write_decks(tmp_path / "decks", own=own)
    assert not (tmp_path / "decks").exists()
