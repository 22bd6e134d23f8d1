"""The two readings of the input pairs' split, against hand calculations and a direct operating point."""

import json
import math

import pytest

from ledgm import buffer, corners, split, tables
from ledgm.sizing import SizingError, bank_ohms, pair_transconductance

from conftest import BUILD, ROOT

GMID = ROOT / "build" / "gmid"


@pytest.fixture(scope="module")
def sized(built):
    """The sized point with the tables, banks and capacitors at every corner, as the study reads them."""
    return split.load(BUILD, GMID)


def test_split_voltage_against_a_direct_operating_point(sky130, sized):
    point, lookups_at, _, _ = sized
    width, length = point.pair_n
    pair = buffer.Device(width, length)
    total = point.i_tail * 1e-6
    lookup = lookups_at["tt"]["n"]
    high = split._vgs_at(lookup, pair, total * 4 / 5)
    low = split._vgs_at(lookup, pair, total / 5)
    assert split.split_voltage(lookup, pair, total, 4.0) == pytest.approx(high - low)
    # the kit's own device at those two V_GS carries currents four to one
    tt = corners.pick(corners.load(), ["tt"])[0]
    currents = [abs(tables.point(sky130, "nfet_g5v0d10v5", tt, length, vgs, 1.0, 0.0, width)["id"])
                for vgs in (high, low)]
    assert currents[0] / currents[1] == pytest.approx(4.0, rel=0.05)
    assert currents[0] + currents[1] == pytest.approx(total, rel=0.05)


def test_split_voltage_grows_with_ln_k(sized):
    # in weak inversion the difference is n U_T ln k, with n U_T = 1 / (gm/ID): a split of 16 is twice a split of 4
    point, lookups_at, _, _ = sized
    lookup = lookups_at["tt"]["n"]
    pair = buffer.Device(*point.pair_n)
    total = point.i_tail * 1e-6
    four, sixteen = (split.split_voltage(lookup, pair, total, k) for k in (4.0, 16.0))
    assert sixteen / four == pytest.approx(2.0, rel=0.1)
    gm_id = lookup("gm/id", pair.l, split._vgs_at(lookup, pair, total / 2), 1.0)
    assert four == pytest.approx(math.log(4) / gm_id, rel=0.15)


@pytest.mark.parametrize("k", [1.5, 4.0, 30.0])
def test_split_at_inverts_split_voltage(sized, k):
    point, lookups_at, _, _ = sized
    lookup = lookups_at["ss_cold"]["p"]
    pair = buffer.Device(*point.pair_p)
    total = point.i_tail * 1e-6
    voltage = split.split_voltage(lookup, pair, total, k)
    assert split.split_at(lookup, pair, total, voltage) == pytest.approx(k, rel=1e-4)


def test_a_split_that_is_not_one():
    with pytest.raises(SizingError, match="not one side carrying more"):
        split.split_voltage(None, None, 1e-6, 1.0)
    assert split.split_at(None, None, 1e-6, 0.0) is None


def test_returned_term_by_hand(sized):
    point, lookups_at, passives_at, pelgrom = sized
    candidates = split.Candidates()
    lookups, passive = lookups_at["tt"], passives_at["tt"]
    found = split.returned(point, lookups, passive, pelgrom, candidates)["n"]
    # sqrt(2) sides x the sensed current x the chain of two mirrors, each sqrt(2) x A_VT gm/ID / sqrt(WL)
    sensed = candidates.sense_fraction * point.i_tail / 2 * 1e-6
    w, l = candidates.copy
    relative = []
    for kind, name in (("n", "nfet_g5v0d10v5"), ("p", "pfet_g5v0d10v5")):
        vgs = split._vgs_at(lookups[kind], buffer.Device(w, l), sensed)
        gm_id = lookups[kind]("gm/id", 4.0, vgs, 1.0)
        relative.append(math.sqrt(2) * pelgrom[name] * 1e-3 / math.sqrt(w * l) * gm_id)
    gm_pair = lookups["n"]("gm/id", point.pair_n[1], split._vgs_at(lookups["n"], buffer.Device(*point.pair_n),
                                                                       point.i_tail * 0.5e-6), 1.0) * point.i_tail * 0.5e-6
    gm31 = 1 / (1 / gm_pair + bank_ohms(point, passive, 31))
    hand = math.sqrt(2) * sensed * math.hypot(*relative) / gm31 * 1e3
    assert gm31 == pytest.approx(pair_transconductance(point, lookups, passive, "n", 31), rel=0.02)
    assert found["term_mv"] == pytest.approx(hand, rel=0.02)
    assert found["area_for_half_mv_um2"] == pytest.approx(w * l * (hand / 0.5) ** 2, rel=0.05)


def test_gate_source_by_hand(sized):
    point, lookups_at, passives_at, pelgrom = sized
    candidates = split.Candidates()
    lookups, bank = lookups_at["tt"], bank_ohms(point, passives_at["tt"], 31)
    pair = buffer.Device(*point.pair_n)
    total = point.i_tail * 1e-6
    threshold = split.split_voltage(lookups["n"], pair, total, candidates.k)
    found = split.gate_source(point, lookups, bank, pelgrom, candidates, threshold)["n"]
    # the input difference at the split at code 31: the split's V_GS difference and 3/5 of the tail
    # through the bank; each side of the reading degenerated so that i_dda spans it
    swing = threshold + total * 3 / 5 * bank
    degeneration = swing / (candidates.i_dda * 1e-6)
    area = degeneration / (bank / (point.r0_units + 31)) * point.bank_width * point.unit_length
    assert found["swing_mv"] == pytest.approx(swing * 1e3, rel=1e-6)
    assert found["degeneration_kohm"] == pytest.approx(degeneration / 1e3, rel=1e-6)
    assert found["degeneration_um2"] == pytest.approx(area, rel=1e-6)
    # two pairs of input devices, two followers of the other type, and the degeneration's resistors
    w, l = candidates.dda
    fw, fl = candidates.follower
    hand = math.sqrt(4 * (pelgrom["nfet_g5v0d10v5"] / math.sqrt(w * l)) ** 2
                     + 2 * (pelgrom["pfet_g5v0d10v5"] / math.sqrt(fw * fl)) ** 2
                     + (swing * 1e3 * pelgrom["res_high_po"] / 100 / math.sqrt(area)) ** 2)
    assert found["sigma_mv"] == pytest.approx(hand, rel=1e-6)
    # the threshold is set at tt, so the boost starts there at the split asked for
    assert found["k_start"] == pytest.approx(candidates.k, rel=1e-3)
    assert found["k_low"] < candidates.k < found["k_high"]
    assert found["share_low"] == pytest.approx((found["k_low"] - 1) / (found["k_low"] + 1))
    # a threshold set by a resistor 15 % lower at another corner starts the boost at a smaller split
    lower = split.gate_source(point, lookups, bank, pelgrom, candidates, threshold, 0.85)["n"]
    assert lower["k_start"] < found["k_start"]


def row(term, pole, share, margin):
    figures = {"returned": {"term_mv": term, "pole_hz": pole, "area_for_half_mv_um2": 1.0},
               "gate_source": {"sigma_mv": 1.0, "threshold_mv": 50.0, "k_start": 4.0, "k_low": 3.0, "k_high": 5.0,
                               "share_low": share, "swing_mv": 300.0, "degeneration_kohm": 1e3,
                               "degeneration_um2": 1e3, "range_margin_v": margin}}
    return {"returned": {kind: figures["returned"] for kind in "np"},
            "gate_source": {kind: figures["gate_source"] for kind in "np"}}


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worsts_in_both_orders(order):
    rows = {"a": row(2.0, 300e3, 0.5, 0.2), "b": row(1.0, 200e3, 0.4, -0.1)}
    rows["a"]["gate_source"]["p"] = dict(rows["a"]["gate_source"]["p"], share_low=None)
    picked = split.pick_worsts({name: rows[name] for name in order})
    assert picked["returned term"][0] == "a" and picked["returned pole"][0] == "b"
    assert picked["gate-source share"] == ("a", "p") and picked["gate-source range"][0] == "b"


def test_the_threshold_needs_tt(sized):
    point, lookups_at, passives_at, pelgrom = sized
    with pytest.raises(SizingError, match="set at tt"):
        split.judge(point, {"ss_cold": lookups_at["ss_cold"]}, passives_at, pelgrom)


def test_a_missing_coefficient_stops_the_study(sized):
    point, lookups_at, passives_at, pelgrom = sized
    short = {name: value for name, value in pelgrom.items() if name != "res_high_po"}
    with pytest.raises(SizingError, match="no mismatch coefficient for res_high_po"):
        split.judge(point, {"tt": lookups_at["tt"]}, passives_at, short)


def test_a_missing_or_garbled_sizes_file(tmp_path):
    with pytest.raises(SizingError, match="no such sizes file"):
        split.load(tmp_path, GMID)
    (tmp_path / "sizes.json").write_text(json.dumps({"point": {"i_tail": 1.0}}))
    with pytest.raises(SizingError, match="garbled or incomplete"):
        split.load(tmp_path, GMID)
    assert split.main([str(tmp_path), "--tables", str(GMID)]) == 2
