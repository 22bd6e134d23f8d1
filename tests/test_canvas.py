import itertools

import klayout.db as db
import pytest

from ledgm.layout import canvas
from ledgm.layout.tech import MET2_END, MET2_SPACE, MET2_WIDTH, MET3_END, MET3_SPACE, MET3_WIDTH

LEVELS = [round(-10 + 0.35 * step, 3) for step in range(60)]


def make():
    layout = db.Layout()
    layout.dbu = 0.001
    return canvas.Canvas(layout, "t")


def clear(a1, a2, b1, b2, space):
    return a2 + space <= b1 + 1e-9 or b2 + space <= a1 + 1e-9


def assert_spaced(board):
    for wires, width, space, end in ((board.verticals, MET2_WIDTH, MET2_SPACE, MET2_END),
                                     (board.tracks, MET3_WIDTH, MET3_SPACE, MET3_END)):
        for a, b in itertools.combinations(wires, 2):
            if a.net == b.net and a.at == b.at:
                continue
            assert abs(a.at - b.at) >= width + space - 1e-9 or clear(
                a.low - end, a.high + end, b.low - end, b.high + end, space), (a, b)


def test_crossing_nets_take_separate_tracks():
    board = make()
    # A spans B's pins in x, pins on the same row
    board.pins["A"] += [(0.0, 0.0), (10.0, 0.0)]
    board.pins["B"] += [(3.0, 0.0), (6.0, 0.0)]
    board.pins["C"] += [(1.5, 0.0), (8.0, 0.0)]
    board.route(LEVELS)
    assert_spaced(board)
    assert len({track.at for track in board.tracks}) == 3


def test_pin_drops_onto_nearby_rail_only():
    board = make()
    board.rails["VSS"].append(canvas.Rail("VSS", -1.0, 20.0, -2.0))
    board.pins["VSS"] += [(2.0, 0.0), (4.0, 30.0)]
    board.route(LEVELS + [round(30 + 0.35 * step, 3) for step in range(10)])
    assert_spaced(board)
    # the router keeps a zero-length wire at every pin; the drop is the one with length
    near = [v for v in board.verticals if v.at == 2.0 and v.high > v.low]
    assert near and near[0].low == -2.0 and near[0].high == 0.0
    # the far pin goes by a track, which a strap joins to the rail
    assert [track.net for track in board.tracks] == ["VSS"]
    assert not any(v.at == 4.0 and v.low == -2.0 for v in board.verticals)


def test_blocked_pins_fail():
    board = make()
    # two nets with pins 0.1 um apart at one height: their verticals can never be spaced
    board.pins["A"] += [(0.0, 0.0), (5.0, 0.0)]
    board.pins["B"] += [(0.1, 0.0), (7.0, 0.0)]
    with pytest.raises(canvas.RouteError, match="attempts"):
        board.route(LEVELS, attempts=3)


def test_zones_get_their_own_tracks_and_a_riser():
    board = make()
    board.zones = [(-10.0, 5.0), (25.0, 40.0)]
    board.pins["A"] += [(0.0, 0.0), (4.0, 0.0), (1.0, 30.0), (6.0, 30.0)]
    levels = LEVELS + [round(25 + 0.35 * step, 3) for step in range(40)]
    board.route(levels)
    assert_spaced(board)
    heights = sorted({track.at for track in board.tracks})
    assert len(heights) == 2 and heights[0] < 5.0 < 25.0 < heights[1]
    assert any(v.low == heights[0] and v.high == heights[1] for v in board.verticals)


def test_a_wide_net_keeps_its_width_and_spacing():
    board = make()
    board.wide = {"OUT"}
    board.heavy.add(("OUT", 0.0, 0.0))
    board.pins["OUT"] += [(0.0, 0.0), (6.0, 0.0)]
    board.pins["A"] += [(1.2, 0.0), (8.0, 0.0)]
    board.route(LEVELS)
    out = [v for v in board.verticals if v.net == "OUT" and v.at == 0.0 and v.high > v.low]
    assert out and out[0].width == canvas.WIDE
    # the narrow pin 0.6 um past the wide vertical's edge is left where it is
    a = [v for v in board.verticals if v.net == "A" and v.at == 1.2]
    assert a and abs(a[0].at - out[0].at) >= (canvas.WIDE + 0.3) / 2 + 0.14 - 1e-9
    tracks = [t for t in board.tracks if t.net == "OUT"]
    assert tracks and all(t.width == canvas.WIDE for t in tracks)


@pytest.mark.parametrize("gap, fails", [(0.83, True), (0.85, False)])
def test_a_wide_pin_needs_room_for_its_width(gap, fails):
    """A heavy OUT pin's 1.1 um vertical beside a 0.3 um one needs (1.1 + 0.3) / 2 + 0.14 = 0.84 um."""
    board = make()
    board.wide = {"OUT"}
    board.heavy.add(("OUT", 0.0, 0.0))
    board.pins["OUT"] += [(0.0, 0.0), (0.0, -6.0)]
    board.pins["A"] += [(gap, 0.0), (gap, -6.0)]
    if fails:
        with pytest.raises(canvas.RouteError):
            board.route(LEVELS, attempts=3)
    else:
        board.route(LEVELS, attempts=3)


def test_the_binned_wires_block_as_the_whole_list_does():
    # random wires on a 0.05 um grid, some wide, the list growing between questions and then replaced
    import random
    chance = random.Random(7)
    board = make()
    for _ in range(2):
        board.verticals = []
        for count in range(400):
            width = chance.choice((0.0, MET2_WIDTH, canvas.WIDE))
            low = round(chance.uniform(-20, 20), 2)
            board.verticals.append(canvas.Wire(chance.choice("ab"), round(chance.uniform(-30, 30) / 0.05) * 0.05,
                                               low, low + round(chance.uniform(0, 5), 2), width))
            if count % 4:
                continue
            x = round(chance.uniform(-32, 32) / 0.05) * 0.05
            y1 = round(chance.uniform(-22, 22), 2)
            net, wide = chance.choice("abc"), chance.random() < 0.3
            width, end = (canvas.WIDE, canvas.WIDE_END) if wide else (MET2_WIDTH, MET2_END)
            whole = not canvas._blocked(board.verticals, net, x, y1, y1 + 1.0, width, MET2_SPACE, end,
                                        MET2_WIDTH, MET2_END)
            if wide:
                board.wide.add(net)
            assert board._vertical_free(net, x, y1, y1 + 1.0, wide=wide) == whole
            board.wide.discard(net)
