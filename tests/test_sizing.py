import copy
import json
import math
from dataclasses import replace
from pathlib import Path

import pytest

from ledgm import Panel, buffer, cli, corners, kit, sizes, sizing, tables

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TABLES = ROOT / "build" / "gmid"
SPEC = ROOT / corners.SPEC
PANEL = CASES / "panel_32in.toml"


@pytest.fixture(scope="module")
def panel():
    return Panel.from_file(PANEL)


@pytest.fixture(scope="module")
def lookups():
    return {name: sizing._lookups(TABLES, name) for name in ("tt", "ss_cold", "ff_cold", "sf_hot")}


@pytest.fixture(scope="module")
def shared(panel):
    """One full sizing at the default point, shared by the module (a few ngspice runs)."""
    return sizing.size_buffer(panel, TABLES, point=sizing.Point(), spec=SPEC)


@pytest.fixture(scope="module")
def pelgrom():
    return sizing._pelgrom(TABLES)


def refused_on_write(result, panel, out, name):
    with pytest.raises(sizing.SizingError, match=name):
        sizing.write(result, panel, out, spec=SPEC)
    assert not out.exists() or not any(out.iterdir())


def fake_rates(model, r_routing, **options):
    """Stands in for stepmodel.rates: a model here is its own (rising, falling) pair."""
    return model


# 1. each relation just past its limit is refused, just inside it is met

@pytest.mark.parametrize("rising, met", [(94.99, False), (95.01, True), (95.0, True)])
def test_charge_rate_at_its_limit(monkeypatch, shared, panel, tmp_path, rising, met):
    monkeypatch.setattr(sizing.stepmodel, "rates", fake_rates)
    relation = sizing.charge_relation(shared.point, {"ss_hot": (rising, 97.0), "ss_cold": (96.0, 98.0)})
    assert relation.met is met
    assert relation.margin == pytest.approx(rising - 95.0, abs=1e-12)
    assert relation.where == "ss_hot, rising"
    if not met:
        refused_on_write(replace(shared, relations=[relation]), panel, tmp_path / "out", "charge_rate")


@pytest.mark.parametrize("short, met", [(96.01, False), (95.99, True)])
def test_lever_at_its_limit(monkeypatch, shared, panel, tmp_path, short, met):
    monkeypatch.setattr(sizing.stepmodel, "rates", fake_rates)
    relation = sizing.lever_relation(shared.point, {"ff_cold, 5.25 V": ((97.0, 96.0), (90.0, short))})
    assert relation.met is met
    assert relation.margin == pytest.approx(96.0 - short, abs=1e-9)
    assert relation.where == "ff_cold, 5.25 V, falling"
    if not met:
        refused_on_write(replace(shared, relations=[relation]), panel, tmp_path / "out", "lever")


@pytest.mark.parametrize("shift, met", [(-0.001, False), (0.001, True)])
def test_common_range_at_its_limit(shared, lookups, panel, tmp_path, shift, met):
    # the range rises one for one with VDD, so VDD is set to put it 1 mV either side of 0
    passive = shared.passives["ss_cold"]
    first = sizing.range_relation(shared.point, lookups["ss_cold"], passive, 4.75, "ss_cold")
    relation = sizing.range_relation(shared.point, lookups["ss_cold"], passive, 4.75 - first.value + shift,
                                     "ss_cold")
    assert relation.value == pytest.approx(shift, abs=1e-6)
    assert relation.met is met and (relation.margin > 0) is met
    if not met:
        refused_on_write(replace(shared, relations=[relation]), panel, tmp_path / "out", "common_range")


def offset(shared, lookups, pelgrom, losses=None, names=("tt",)):
    at = {name: lookups[name] for name in names}
    return sizing.offset_relation(shared.point, shared.devices, at, shared.passives, pelgrom,
                                  losses or {name: 0.0 for name in names})


@pytest.mark.parametrize("factor, met", [(1.001, False), (0.999, True)])
def test_offset_at_its_limit(shared, lookups, pelgrom, panel, tmp_path, factor, met):
    # with no body current every term is proportional to the Pelgrom coefficients
    first = offset(shared, lookups, pelgrom)
    scale = 10.0 / first.value * factor
    relation = offset(shared, lookups, {name: value * scale for name, value in pelgrom.items()})
    assert relation.value == pytest.approx(10.0 * factor, rel=1e-9)
    assert relation.met is met and (relation.margin > 0) is met
    if not met:
        refused_on_write(replace(shared, relations=[relation]), panel, tmp_path / "out", "offset")


@pytest.mark.parametrize("extra, met", [(0.01, False), (-0.01, True)])
def test_offset_mean_counts_inside_the_relation(shared, lookups, pelgrom, extra, met):
    # the body current that brings |mean| + 3 sigma to 10 mV +- 0.01 mV, found by bisection
    scale = 5.0 / offset(shared, lookups, pelgrom).value
    small = {name: value * scale for name, value in pelgrom.items()}
    low, high = 0.0, 1e-6
    for _ in range(32):
        middle = (low + high) / 2
        if offset(shared, lookups, small, {"tt": middle}).value < 10.0 + extra:
            low = middle
        else:
            high = middle
    relation = offset(shared, lookups, small, {"tt": high})
    assert relation.value == pytest.approx(10.0 + extra, abs=1e-6)
    assert relation.met is met
    assert "mean +" in relation.notes[0]


def fixed_terms(values):
    """Stands in for sizing.offset_terms: one term of the given 1 sigma (mV) for each region and code."""
    def terms(point, devices, lookups, passive, pelgrom, region, code, body_loss=0.0, errors=None):
        return {"pair": values[lookups][(region, code)]}, 0.0
    return terms


@pytest.mark.parametrize("largest, where", [(("low", 31), "b, low, code 31"), (("high", 0), "b, high, code 0"),
                                            (("mid", 31), "a, mid, code 31")])
def test_offset_picks_the_worst_region_code_and_corner(monkeypatch, shared, pelgrom, largest, where):
    cases = [(region, code) for region in sizing.REGIONS for code in sizing.CODES]
    values = {"a": {case: 1.0 + index * 0.01 for index, case in enumerate(cases)},
              "b": {case: 1.0 + index * 0.02 for index, case in enumerate(reversed(cases))}}
    corner = where.split(",")[0]
    values[corner][largest] = 3.0
    monkeypatch.setattr(sizing, "offset_terms", fixed_terms(values))
    monkeypatch.setattr(sizing, "summing_errors", lambda *arguments: {})
    relation = sizing.offset_relation(shared.point, shared.devices, {"a": "a", "b": "b"}, {"a": None, "b": None},
                                      pelgrom, {"a": 0.0, "b": 0.0})
    assert relation.value == pytest.approx(9.0)
    assert relation.where == where


@pytest.mark.parametrize("name", sizing.MISMATCH_NAMES)
@pytest.mark.parametrize("value", ["missing", 0.0, float("nan"), "12"])
def test_offset_and_latch_need_every_mismatch_coefficient(shared, lookups, pelgrom, name, value):
    broken = dict(pelgrom)
    if value == "missing":
        del broken[name]
    else:
        broken[name] = value
    with pytest.raises(sizing.SizingError, match=name):
        offset(shared, lookups, broken)
    with pytest.raises(sizing.SizingError, match=name):
        sizing.latch_relation(shared.point, shared.devices, {"tt": lookups["tt"]}, shared.passives, broken,
                              {"tt": (0.2, 0.4)})


@pytest.mark.parametrize("factor, met", [(1.001, False), (0.999, True)])
def test_latch_at_its_limit(shared, lookups, pelgrom, panel, tmp_path, factor, met):
    # the ratio is proportional to the Pelgrom coefficients
    def latch(coefficients):
        return sizing.latch_relation(shared.point, shared.devices, {"tt": lookups["tt"]}, shared.passives,
                                     coefficients, {"tt": (0.2, 0.4)})
    first = latch(pelgrom)
    scale = 1.0 / first.value * factor
    relation = latch({name: value * scale for name, value in pelgrom.items()})
    assert relation.value == pytest.approx(factor, rel=1e-9)
    assert relation.met is met
    if not met:
        refused_on_write(replace(shared, relations=[relation]), panel, tmp_path / "out", "latch")


def test_class_ab_branch_is_carried_whole(shared, lookups):
    # the two control devices carry the folding branch between them, as do the two floating-source devices
    biases = sizing.class_ab_biases(shared.point, shared.devices, lookups["tt"], 5.25)
    branch = shared.point.i_fold * 1e-6
    assert biases["M19"][5] + biases["M20"][5] == pytest.approx(branch, rel=0.01)
    assert biases["M13"][5] + biases["M14"][5] == pytest.approx(branch, rel=1e-9)
    # PG - NG leaves the output devices their gate voltages: about a volt each from the rails
    _, pg, _, ng, _, _ = biases["M20"]
    assert 0.5 < ng < 1.5 and 0.5 < 5.25 - pg < 1.5


def phase(shared, lookups, point, names=("ff_cold", "sf_hot")):
    return sizing.phase_relation(point, shared.devices, {name: lookups[name] for name in names}, shared.passives)


@pytest.mark.parametrize("factor, met", [(0.999, False), (1.001, True)])
def test_phase_margin_at_its_limit(shared, lookups, panel, tmp_path, factor, met):
    # unity gain falls as 1 / C_c at every corner; 45 degrees is unity gain at the second pole
    first = phase(shared, lookups, shared.point)
    critical = shared.point.cc_pf * math.tan(math.radians(90 - first.value))
    relation = phase(shared, lookups, replace(shared.point, cc_pf=critical * factor))
    assert relation.value == pytest.approx(45.0, abs=0.1)
    assert relation.met is met and (relation.margin > 0) is met
    if not met:
        refused_on_write(replace(shared, relations=[relation]), panel, tmp_path / "out", "phase_margin")


@pytest.mark.parametrize("i_out, met", [(7 + 13.51, False), (7 + 13.49, True)])
def test_supply_current_at_its_limit(shared, panel, tmp_path, i_out, met):
    relation = sizing.supply_relation(sizing.Point(i_out=i_out))
    assert relation.value == pytest.approx(30.0 + (0.01 if not met else -0.01), abs=1e-9)
    assert relation.met is met and (relation.margin > 0) is met
    if not met:
        refused_on_write(replace(shared, relations=[relation]), panel, tmp_path / "out", "supply_current")


def test_shared_point_has_every_relation(shared):
    assert [relation.name for relation in shared.relations] == [
        "charge_rate", "lever", "common_range", "offset", "latch", "phase_margin", "supply_current"]


@pytest.mark.xfail(strict=True, reason="the sized point misses the offset and latch relations (doc/sizing_buf32.md)")
def test_shared_point_meets_every_relation(shared):
    assert shared.misses == []


def test_command_refuses_a_point_that_misses(tmp_path, capsys):
    # 0.3 pF of Miller capacitance: the phase margin falls to about 10 degrees and the lever turns negative
    out = tmp_path / "out"
    assert cli.main(["size", str(PANEL), "--out", str(out), "--cc-pf", "0.3", "--tables", str(TABLES),
                     "--spec", str(SPEC)]) == 2
    error = capsys.readouterr().err
    assert error.startswith("ledgm size: ") and "phase_margin" in error and "lever" in error
    assert not (out / "sizes.json").exists() and not out.exists()


# 2. worst picks, with unequal values in either order

@pytest.mark.parametrize("values", [[2.0, 1.0, 3.0], [3.0, 2.0, 1.0], [1.0, 3.0, 2.0]])
def test_worst_is_the_least_in_any_order(values):
    assert sizing.worst(values) == 1.0
    assert sizing.worst([(value, str(value)) for value in values], key=lambda item: item[0]) == (1.0, "1.0")


def test_worst_keeps_the_first_of_a_tie_and_refuses_nothing():
    assert sizing.worst([(1, "a"), (1, "b")], key=lambda item: item[0]) == (1, "a")
    with pytest.raises(sizing.SizingError):
        sizing.worst([])


def test_worst_refuses_a_nan_in_either_order():
    for values in ([1.0, math.nan], [math.nan, 1.0]):
        with pytest.raises(sizing.SizingError, match="not a finite number"):
            sizing.worst(values)


@pytest.mark.parametrize("reverse", [False, True])
def test_charge_reports_the_lower_corner_in_either_order(monkeypatch, shared, reverse):
    monkeypatch.setattr(sizing.stepmodel, "rates", fake_rates)
    models = [("ss_hot, 4.75 V", (97.0, 96.2)), ("ss_cold, 4.75 V", (96.5, 98.0))]
    relation = sizing.charge_relation(shared.point, dict(models[::-1] if reverse else models))
    assert (relation.value, relation.where) == (96.2, "ss_hot, 4.75 V, falling")


@pytest.mark.parametrize("reverse", [False, True])
def test_lever_reports_the_lower_corner_in_either_order(monkeypatch, shared, reverse):
    monkeypatch.setattr(sizing.stepmodel, "rates", fake_rates)
    # gaps: 4.75 V rising 3, falling 2; 5.25 V rising 1.5, falling 4
    pairs = [("ff_cold, 4.75 V", ((97.0, 96.0), (94.0, 94.0))), ("ff_cold, 5.25 V", ((97.5, 98.0), (96.0, 94.0)))]
    relation = sizing.lever_relation(shared.point, dict(pairs[::-1] if reverse else pairs))
    assert (relation.value, relation.where) == (pytest.approx(1.5), "ff_cold, 5.25 V, rising")


@pytest.mark.parametrize("names", [("ff_cold", "sf_hot"), ("sf_hot", "ff_cold")])
def test_phase_reports_the_lower_corner_in_either_order(shared, lookups, names):
    alone = {name: phase(shared, lookups, shared.point, (name,)).value for name in names}
    assert alone["ff_cold"] != pytest.approx(alone["sf_hot"], abs=0.1)
    lower = min(alone, key=alone.get)
    relation = phase(shared, lookups, shared.point, names)
    assert relation.value == alone[lower]
    assert relation.where == f"{lower}, code 0, 20 pF"


# 3. missing and garbled inputs

def tables_copy(folder, mismatch=None):
    """The tables folder's index and tables linked into folder, with mismatch.json as given (None: none)."""
    folder.mkdir()
    for path in [TABLES / "index.json", *TABLES.glob("*.npz")]:
        (folder / path.name).symlink_to(path)
    if mismatch is not None:
        (folder / "mismatch.json").write_text(mismatch)
    return folder


def test_tables_folder_without_index(panel, tmp_path):
    with pytest.raises(tables.TablesError, match="index.json"):
        sizing.size_buffer(panel, tmp_path, spec=SPEC)


def test_tables_folder_without_mismatch(panel, tmp_path):
    with pytest.raises(sizing.SizingError, match="no Pelgrom coefficients"):
        sizing.size_buffer(panel, tables_copy(tmp_path / "gmid"), spec=SPEC)


def garbled_records():
    record = json.loads((TABLES / "mismatch.json").read_text())
    no_resistor = copy.deepcopy(record)
    del no_resistor["devices"]["res_high_po_0p69"]
    text_fit = copy.deepcopy(record)
    text_fit["devices"]["pfet_g5v0d10v5"]["A_VT"]["fit"] = "eleven"
    return {"not JSON": '{"devices": ', "a list": "[1, 2]", "no resistor": json.dumps(no_resistor),
            "a fit in words": json.dumps(text_fit)}


@pytest.mark.parametrize("case", sorted(garbled_records()))
def test_tables_folder_with_garbled_mismatch(panel, tmp_path, case):
    folder = tables_copy(tmp_path / "gmid", garbled_records()[case])
    with pytest.raises(sizing.SizingError, match="mismatch.json: garbled or incomplete"):
        sizing.size_buffer(panel, folder, spec=SPEC)


@pytest.mark.parametrize("fit", [-11.7, 0.0, "NaN"])
def test_pelgrom_fit_must_be_positive(tmp_path, fit):
    record = json.loads((TABLES / "mismatch.json").read_text())
    record["devices"]["nfet_g5v0d10v5"]["A_VT"]["fit"] = fit
    folder = tables_copy(tmp_path / "gmid", json.dumps(record))
    with pytest.raises(sizing.SizingError):
        sizing._pelgrom(folder)


def test_unknown_kit(panel):
    with pytest.raises(kit.KitError, match="nokit"):
        sizing.size_buffer(panel, TABLES, kit="nokit", spec=SPEC)


@pytest.mark.parametrize("field, value", [
    ("i_tail", 0.0), ("i_ref", -1.0), ("cc_pf", math.nan), ("i_out", math.inf), ("boost_ratio", "12"),
    ("share_ratio", None), ("i_bias", True), ("pair_n", (30.0, 0.0)), ("pair_p", (math.nan, 2.0)),
    ("r0_units", 0), ("r0_units", 1.5)])
def test_bad_point_field(panel, field, value):
    with pytest.raises(sizing.SizingError, match=f"point: {field}"):
        sizing.size_buffer(panel, TABLES, point=replace(sizing.Point(), **{field: value}), spec=SPEC)


@pytest.mark.parametrize("i_fold", [0.5, 0.3])
def test_fold_not_above_half_the_tail(panel, i_fold):
    with pytest.raises(sizing.SizingError, match="i_fold"):
        sizing.size_buffer(panel, TABLES, point=sizing.Point(i_tail=1.0, i_fold=i_fold), spec=SPEC)


def test_bank_width_not_drawn(panel):
    with pytest.raises(sizing.SizingError, match="bank_width 0.7 "):
        sizing.size_buffer(panel, TABLES, point=sizing.Point(bank_width=0.7), spec=SPEC)


def test_row_time_other_than_the_32_inch(tmp_path):
    text = PANEL.read_text().replace('name = "panel_32in"', 'name = "fast_rows"').replace(
        "row_time_us = 3.6", "row_time_us = 3.5")
    path = tmp_path / "fast_rows.toml"
    path.write_text(text)
    with pytest.raises(sizing.SizingError, match="fast_rows: a row time of 3.5 us"):
        sizing.size_buffer(Panel.from_file(path), TABLES, spec=SPEC)


# 4. the sizes file round trip

def test_sizes_record_round_trip(shared, panel):
    record = json.loads(json.dumps(sizing.sizes_record(shared, panel)))
    parsed = sizes.parse(record)
    assert set(parsed.devices) == set(buffer.TOPOLOGY)
    for name in buffer.TOPOLOGY:
        device = parsed.devices[name]
        assert device == shared.devices[name]
        assert device.w > 0 and device.l > 0 and isinstance(device.stack, int) and device.stack >= 1
    assert parsed.capacitors == shared.capacitors
    assert (parsed.inpair_n.w, parsed.inpair_n.l) == shared.point.pair_n
    assert (parsed.bank.width, parsed.bank.r0_units) == (shared.point.bank_width, shared.point.r0_units)


def _without_mb(devices):
    del devices["MB"]


@pytest.mark.parametrize("change, message", [
    (_without_mb, "missing MB"),
    (lambda devices: devices.update(MXX=dict(devices["MB"])), "unknown MXX"),
    (lambda devices: devices["MFAU"].update(w_um=0), "buffer.devices.MFAU.w_um must be positive"),
])
def test_bad_buffer_section(shared, panel, change, message):
    record = json.loads(json.dumps(sizing.sizes_record(shared, panel)))
    change(record["buffer"]["devices"])
    with pytest.raises(sizes.SizesError, match=message):
        sizes.parse(record)


# device widths against I / J from the table

@pytest.mark.parametrize("name, current, gm_id, length", [("MB", 1.0, 9.31, 4.0), ("MPF", 1.0, 3.79, 80.0)])
def test_width_by_hand(shared, lookups, name, current, gm_id, length):
    # J at the table's longest length, 4 um, scaled by 4 / L past it; W = I / J, rounded to 0.05 um below
    # 10 um and 0.5 um above
    density = lookups["tt"]["n" if name == "MB" else "p"].at_gm_id("id", gm_id, 4.0, 1.0) * 4.0 / length
    width = current * 1e-6 / density
    device = shared.devices[name]
    assert device.l * device.stack == length
    assert device.w == pytest.approx(width, abs=(0.025 if width < 10 else 0.25) + 1e-9)


def test_copies_keep_their_ratio(lookups):
    point = sizing.Point(share_ratio=7.3, boost_ratio=9.0, threshold_ratio=2.5)
    devices = sizing.size_devices(point, lookups["tt"])
    base = devices["MPYU"].w
    for name, ratio in (("MFAU", 7.3), ("MFBD", 7.3), ("MPTU", 9.0), ("MPXU", 2.5), ("MPZU", 1.0)):
        copy_w = devices[name].w
        assert devices[name].l == devices["MPYU"].l
        assert copy_w == pytest.approx(base * ratio, abs=(0.025 if copy_w < 10 else 0.25) + 1e-9), name


def test_study_writes_a_refused_point_and_says_so(shared, panel, tmp_path):
    refused_on_write(shared, panel, tmp_path / "refused", "offset")
    written = sizing.write(shared, panel, tmp_path / "study", spec=SPEC, study=True)
    record = json.loads(written["sizes"].read_text())
    assert record["refused"] == [relation.name for relation in shared.misses] == ["offset", "latch"]
    assert "refused as a design point" in record["note"]
    assert written["netlist"].is_file()
