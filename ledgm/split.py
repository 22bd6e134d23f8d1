"""Readings of the input pairs' current split, judged in the relations before either is drawn.

The structure of "The boost follows the pair" (ledgm architecture) starts the boost when one side of an
input pair carries k times the current of the other, and its detector must read that split without
taking current from the summing stage (Design review of the buffer plan, R18). Two readings are judged here at every corner:

- returned: a sense finger beside each input device, on its gate and source, whose current a diode
  reads and a mirror of each type returns to the device's own summing node. The two sides' returned
  copies differ by the mirrors' mismatch, a static current error of the summing stage that counts
  through the whole 1/Gm(31); and the returned current arrives behind the mirrors' pole.
- gate-source: a differential difference pair compares INP - INN with the difference of the pair's
  source nodes (S1 - S2 for the N pair), each source lifted by a follower of the other type so that
  both of its pairs sit near the input's level, and each pair degenerated so that it stays linear up to
  the input difference at which the main pair reaches the split at code 31. Its gates take no current
  from the summing stage, so it adds no offset term; its own offset moves the split at which the boost
  starts.

These are small-signal figures from the tables. A scratch transistor run of the gate-source reading
over its whole swing (doc/sizing_buf32.md, "Reading the pairs' split") found what they leave out: with
the input devices' bodies on the rail the split follows the sources' difference with weight 1 and the
gates' with 1/n, and at code 31 the boosted pair's swing passes the degeneration's linear range.

`python -m ledgm.split BUILD` prints the table that doc/sizing_buf32.md records.
"""

import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from . import buffer, corners, kit as kits
from .sizing import (TABLE_L, Point, SizingError, _a_vt, _coefficients, _lookups, _pelgrom, _sigma_vt, _vgs_at,
                     bank_ohms, pair_transconductance, passives, sigma_current, worst)

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "sf_hot", "fs_cold")
SIGMAS = 4
HEAD = 0.2          # V_DS that a tail source needs
OTHER = {"n": "p", "p": "n"}


@dataclass(frozen=True)
class Candidates:
    """Sizes of both readings (um, uA); the defaults are the study's."""
    k: float = 4.0                  # split at which the boost starts
    sense_fraction: float = 0.125   # one finger in eight
    copy: tuple = (12.5, 16.0)      # each device of the returning mirrors
    dda: tuple = (40.0, 4.0)        # each input device of the difference pair, of the pair's type
    follower: tuple = (10.0, 16.0)  # each source follower, of the other type
    i_dda: float = 0.25             # each tail of the difference pair
    i_follower: float = 0.2         # each follower


def split_voltage(lookup, device, total_a, k):
    """V_GS of the side carrying k / (k + 1) of total less that of the side carrying 1 / (k + 1)."""
    if k <= 1:
        raise SizingError(f"a split of {k:g} is not one side carrying more than the other")
    return _vgs_at(lookup, device, total_a * k / (k + 1)) - _vgs_at(lookup, device, total_a / (k + 1))


def split_at(lookup, device, total_a, voltage):
    """The split k whose V_GS difference is voltage, None below a split of 1. Regula falsi (Illinois) on
    ln k, which the difference follows nearly in proportion; each step costs two table inversions."""
    if voltage <= 0:
        return None

    def gap(x):
        return split_voltage(lookup, device, total_a, math.exp(x)) - voltage

    low, high = math.log(1.0 + 1e-6), math.log(1e6)
    f_low, f_high = gap(low), gap(high)
    if f_low > 0 or f_high < 0:
        raise SizingError(f"no split between 1 and 1e6 has a V_GS difference of {voltage * 1e3:.1f} mV")
    side = 0
    for _ in range(60):
        x = (low * f_high - high * f_low) / (f_high - f_low)
        f_x = gap(x)
        if abs(f_x) < 1e-7 or high - low < 1e-6:
            return math.exp(x)
        if f_x < 0:
            low, f_low = x, f_x
            if side == -1:
                f_high /= 2
            side = -1
        else:
            high, f_high = x, f_x
            if side == 1:
                f_low /= 2
            side = 1
    raise SizingError(f"the split at {voltage * 1e3:.1f} mV did not settle in 60 steps")


def _gate_capacitance(lookup, device, current_a):
    """C_gg of one device (F) at current; past the table's longest length it grows as L."""
    length = device.l * device.stack
    table_length = min(length, TABLE_L)
    cgg = lookup("cgg", table_length, _vgs_at(lookup, device, current_a), 1.0)
    return abs(cgg) * device.w * length / table_length


def returned(point, lookups, passive, pelgrom, candidates):
    """The returned sense finger at one corner, for each pair: its offset term at code 31 (mV, 1 sigma),
    the pole of the returning mirrors (Hz) and the copy area for a term of 0.5 mV."""
    found = {}
    for kind in ("n", "p"):
        sensed = candidates.sense_fraction * point.i_tail / 2 * 1e-6
        copy = buffer.Device(*candidates.copy)
        mirrors = [math.sqrt(2) * sigma_current(lookups[side], copy, sensed, _a_vt(pelgrom, side))
                   for side in ("n", "p")]
        chain = math.sqrt(sum(value ** 2 for value in mirrors))
        gm = pair_transconductance(point, lookups, passive, kind, 31)
        term = math.sqrt(2) * sensed * chain / gm * 1e3
        # the diode's pole: its gm over its own gate and the mirror's, on the reading side
        reader = OTHER[kind]
        gm_copy = lookups[reader]("gm/id", min(copy.l, TABLE_L), _vgs_at(lookups[reader], copy, sensed), 1.0) * sensed
        pole = gm_copy / (2 * math.pi * 2 * _gate_capacitance(lookups[reader], copy, sensed))
        area = copy.w * copy.l * (term / 0.5) ** 2
        found[kind] = {"term_mv": term, "pole_hz": pole, "area_for_half_mv_um2": area}
    return found


def gate_source(point, lookups, bank_31_ohm, pelgrom, candidates, threshold_v, r_unit_ratio=1.0):
    """The gate-source reading at one corner, for each pair.

    Each of the difference pair's two pairs sees a large input during a step (INP - INN, and S1 - S2 less
    the split's V_GS difference), and the pair reads the split only while neither is fully steered, so
    each is degenerated to stay linear up to the input difference at which the main pair reaches the
    split at code 31: R_d = that difference / i_dda on each side. The reading's threshold is then a
    voltage, threshold_v at tt, which follows R_d's corner (r_unit_ratio, the corner's unit over tt's)
    rather than the pair's n U_T, so the split at which the boost starts moves with temperature.

    Figures: 1 sigma of the reading (mV; input devices, followers and R_d), the split at which the boost
    starts and at -4 and +4 sigma, the share (k - 1) / (k + 1) at -4 sigma, the input difference at the
    split at code 31 (mV), R_d (kOhm) and its area in the bank's resistor (um2 each), and how far below the
    pair's own limit of the input range the reading still works (V, negative where it stops first;
    bodies at their source, and the same at either supply, since each limit is counted from the rail its
    pair's tail sits on)."""
    found = {}
    total = point.i_tail * 1e-6
    for kind in ("n", "p"):
        width, length = point.pair_n if kind == "n" else point.pair_p
        pair = buffer.Device(width, length)
        dda, follower = buffer.Device(*candidates.dda), buffer.Device(*candidates.follower)
        split_v = split_voltage(lookups[kind], pair, total, candidates.k)
        swing = split_v + total * (candidates.k - 1) / (candidates.k + 1) * bank_31_ohm
        degeneration = swing / (candidates.i_dda * 1e-6)
        units = degeneration / (bank_31_ohm / (point.r0_units + 31))
        area = units * point.bank_width * point.unit_length
        sigma_r = pelgrom["res_high_po"] / 100 / math.sqrt(area)
        sigma = math.sqrt(4 * _sigma_vt(dda, _a_vt(pelgrom, kind)) ** 2
                          + 2 * _sigma_vt(follower, _a_vt(pelgrom, OTHER[kind])) ** 2
                          + (candidates.i_dda * 1e-6 * degeneration * sigma_r) ** 2)
        threshold = threshold_v * r_unit_ratio
        start = split_at(lookups[kind], pair, total, threshold)
        low = split_at(lookups[kind], pair, total, threshold - SIGMAS * sigma)
        high = split_at(lookups[kind], pair, total, threshold + SIGMAS * sigma)
        # the input level, counted from the rail the pair's tail sits on, below which each stops
        v_pair = _vgs_at(lookups[kind], pair, total / 2)
        v_dda = _vgs_at(lookups[kind], dda, candidates.i_dda * 0.5e-6)
        v_follower = _vgs_at(lookups[OTHER[kind]], follower, candidates.i_follower * 1e-6)
        drop = total / 2 * bank_31_ohm
        pair_end = v_pair + HEAD + drop
        # the degeneration drops i_dda / 2 x R_d at balance under each input device of the reading
        reading_end = max(v_dda + HEAD, v_pair + v_dda + HEAD - v_follower) + candidates.i_dda * 0.5e-6 * degeneration
        found[kind] = {"sigma_mv": sigma * 1e3, "threshold_mv": split_v * 1e3, "k_start": start, "k_low": low,
                       "k_high": high, "share_low": None if low is None else (low - 1) / (low + 1),
                       "swing_mv": swing * 1e3, "degeneration_kohm": degeneration / 1e3, "degeneration_um2": area,
                       "range_margin_v": pair_end - reading_end}
    return found


def judge(point, lookups_at, passives_at, pelgrom, candidates=Candidates()):
    """Both readings at every corner given, and the worst of each: {corner: {...}}, worsts."""
    _coefficients(pelgrom)
    if "tt" not in lookups_at or "tt" not in passives_at:
        raise SizingError("the reading's threshold is set at tt, which is not among the corners given")
    pair = buffer.Device(*point.pair_n)
    threshold = split_voltage(lookups_at["tt"]["n"], pair, point.i_tail * 1e-6, candidates.k)
    rows = {}
    for corner, lookups in lookups_at.items():
        passive = passives_at[corner]
        bank = bank_ohms(point, passive, 31)
        ratio = passive["r_unit"] / passives_at["tt"]["r_unit"]
        rows[corner] = {"returned": returned(point, lookups, passive, pelgrom, candidates),
                        "gate_source": gate_source(point, lookups, bank, pelgrom, candidates, threshold, ratio)}
    return rows, pick_worsts(rows)


def pick_worsts(rows):
    """(corner, pair) of each reading's worst figure: the largest returned term, the lowest returned pole,
    the least share at -4 sigma and the least range left."""
    cases = [(corner, kind) for corner in rows for kind in ("n", "p")]
    return {
        "returned term": worst(cases, key=lambda case: -rows[case[0]]["returned"][case[1]]["term_mv"]),
        "returned pole": worst(cases, key=lambda case: rows[case[0]]["returned"][case[1]]["pole_hz"]),
        "gate-source share": worst(cases, key=lambda case: _share(rows[case[0]]["gate_source"][case[1]])),
        "gate-source range": worst(cases, key=lambda case: rows[case[0]]["gate_source"][case[1]]["range_margin_v"]),
    }


def _share(entry):
    # no split at all at -4 sigma leaves nothing to start on: the least share there is
    return -1.0 if entry["share_low"] is None else entry["share_low"]


def table(rows, worsts, candidates):
    lines = ["| corner, pair | returned: term at code 31 (mV, 1 sigma) | returned: pole (kHz) | returned: copy area "
             "for 0.5 mV (um2) | split k in V_GS (mV) | input at the split, code 31 (mV) | gate-source: R_d (kOhm, "
             "um2) | gate-source: 1 sigma (mV) | gate-source: split at the start, -4 / +4 sigma | "
             "(k - 1) / (k + 1) at -4 sigma | gate-source: range left (V) |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for corner, row in rows.items():
        for kind in ("n", "p"):
            back, gate = row["returned"][kind], row["gate_source"][kind]
            split = " / ".join("none" if value is None else f"{value:.2f}"
                               for value in (gate["k_low"], gate["k_high"]))
            share = "none" if gate["share_low"] is None else f"{gate['share_low']:.2f}"
            lines.append(f"| {corner}, {kind} | {back['term_mv']:.2f} | {back['pole_hz'] / 1e3:.0f} | "
                         f"{back['area_for_half_mv_um2']:.0f} | {gate['threshold_mv']:.1f} | {gate['swing_mv']:.0f} | "
                         f"{gate['degeneration_kohm']:.0f}, {gate['degeneration_um2']:.0f} | {gate['sigma_mv']:.2f} | "
                         f"{gate['k_start']:.2f}, {split} | {share} | {gate['range_margin_v']:+.2f} |")
    lines.append("")
    lines.append("Worst: " + "; ".join(f"{name} at {corner}, {kind} pair" for name, (corner, kind) in worsts.items()))
    lines.append(f"Sizes: k = {candidates.k:g} at tt, sense fraction {candidates.sense_fraction:g}, copies "
                 f"{candidates.copy[0]:g}/{candidates.copy[1]:g} um, difference pair {candidates.dda[0]:g}/"
                 f"{candidates.dda[1]:g} um at {candidates.i_dda:g} uA a tail, followers {candidates.follower[0]:g}/"
                 f"{candidates.follower[1]:g} um at {candidates.i_follower:g} uA.")
    return "\n".join(lines)


def load(build, tables_folder="build/gmid", kit="sky130", spec=corners.SPEC, workers=None):
    """The sized point of a build folder, with the tables and the bank and capacitor at every corner."""
    path = Path(build) / "sizes.json"
    if not path.is_file():
        raise SizingError(f"{path}: no such sizes file (run ledgm size first)")
    try:
        record = json.loads(path.read_text())
        fields = {name: tuple(value) if isinstance(value, list) else value for name, value in record["point"].items()}
        missing = sorted(set(Point.__dataclass_fields__) - set(fields))
        if missing:
            raise KeyError(f"point has no {', '.join(missing)}")
        point = Point(**fields).check()
        side = float(record["figures"]["miller_side_um"])
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise SizingError(f"{path}: garbled or incomplete ({type(error).__name__}: {error})") from None
    known = {corner.name: corner for corner in corners.load(spec)}
    absent = [name for name in CORNERS if name not in known]
    if absent:
        raise SizingError(f"{spec}: no corner {', '.join(absent)}")
    lookups_at = {name: _lookups(tables_folder, name) for name in CORNERS}
    pelgrom = _pelgrom(tables_folder)
    process = kits.Kit(kit)
    passives_at = passives(process, [known[name] for name in CORNERS], point, side, workers=workers)
    return point, lookups_at, passives_at, pelgrom


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ledgm.split", description=__doc__.splitlines()[0])
    parser.add_argument("build", help="build folder with sizes.json")
    parser.add_argument("--tables", default="build/gmid")
    args = parser.parse_args(argv)
    try:
        point, lookups_at, passives_at, pelgrom = load(args.build, args.tables)
        candidates = Candidates()
        rows, worsts = judge(point, lookups_at, passives_at, pelgrom, candidates)
    except (SizingError, OSError) as error:
        print(f"ledgm.split: {error}", file=sys.stderr)
        return 2
    print(table(rows, worsts, candidates))
    return 0


if __name__ == "__main__":
    sys.exit(main())
