import json
from collections import defaultdict

import klayout.db as db
import pytest

from ledgm.buffer import PORTS
from ledgm.layout.buf32 import GROUPS, PARTS, UNIT_PREFIX, WIDE_NETS
from ledgm.layout.canvas import WIDE
from ledgm.layout.cells import Floorplan
from ledgm.layout.checks import centroid_errors, port_errors

TOP = "buf32"
LABEL = (69, 5)
MET2 = (69, 20)
NAMES = [name for name, _ in PORTS]


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell(TOP)


def edited(source, target, change):
    """A copy of source at target, changed by change(layout, top)."""
    layout, top = read(source)
    change(layout, top)
    layout.write(str(target))
    return target


def labels(layout, top):
    """The met2 labels of the top cell, by string: [point in dbu]."""
    found = defaultdict(list)
    for shape in top.shapes(layout.layer(*LABEL)).each(db.Shapes.STexts):
        found[shape.text_string].append(db.Point(shape.text.trans.disp.x, shape.text.trans.disp.y))
    return found


def label_shape(layout, top, name):
    [shape] = [shape for shape in top.shapes(layout.layer(*LABEL)).each(db.Shapes.STexts)
               if shape.text_string == name]
    return shape


def units(top, devices):
    """Displacements (dbu) of every unit instance of the given devices, by device."""
    cells = {UNIT_PREFIX + device: device for device in devices}
    found = defaultdict(list)
    for instance in top.each_inst():
        if instance.cell.name in cells:
            found[cells[instance.cell.name]].append(instance.trans.disp)
    return found


def pitch(top, devices):
    """Smallest x step (dbu) between neighbouring units of one row of a group."""
    rows = defaultdict(list)
    for points in units(top, devices).values():
        for point in points:
            rows[point.y].append(point.x)
    steps = [b - a for xs in rows.values() for a, b in zip(sorted(xs), sorted(xs)[1:]) if b > a]
    assert steps, f"no two units of {devices} share a row"
    return min(steps)


def shifted(source, target, group, device):
    """A copy with every unit of device moved right by its group's unit pitch."""
    def change(layout, top):
        step = pitch(top, GROUPS[group])
        moving = [instance for instance in top.each_inst() if instance.cell.name == UNIT_PREFIX + device]
        assert moving, f"no instance of {UNIT_PREFIX}{device} in {TOP}"
        for instance in moving:
            instance.transform(db.Trans(step, 0))
    return edited(source, target, change)


# common centroid

def test_matched_groups_share_a_centroid(built_cells):
    """Every matched group in buf32.gds is common-centroid (inpair_n/p use one pair_*_unit cell for both devices)."""
    assert centroid_errors(built_cells / "buf32.gds", TOP, GROUPS) == []


@pytest.mark.parametrize("group", sorted(GROUPS))
def test_group_shifted_by_one_unit_fails(built_cells, tmp_path, group):
    """Moving the first device of a group by one unit pitch breaks that group only."""
    gds = shifted(built_cells / "buf32.gds", tmp_path / "shifted.gds", group, GROUPS[group][0])
    errors = centroid_errors(gds, TOP, GROUPS)
    assert len(errors) == 1 and errors[0].startswith(f"{group}:")


def test_second_device_shifted_fails(built_cells, tmp_path):
    """Moving M2 instead of M1 breaks input_n as well."""
    gds = shifted(built_cells / "buf32.gds", tmp_path / "shifted.gds", "input_n", "M2")
    errors = centroid_errors(gds, TOP, GROUPS)
    assert len(errors) == 1 and errors[0].startswith("input_n:")


# ports

def test_ports_reach_the_top_edge(built_cells):
    """Every port of the plan is labelled once on met2 that reaches the edge of buf32."""
    assert port_errors(built_cells / "buf32.gds", TOP, NAMES) == []


def test_ports_run_along_the_top_edge_in_plan_order(built_cells):
    """The port labels sit in one line below the top edge, in the order of PORTS from left to right."""
    layout, top = read(built_cells / "buf32.gds")
    found = labels(layout, top)
    assert sorted(found) == sorted(NAMES)
    assert all(len(points) == 1 for points in found.values())
    points = [found[name][0] for name in NAMES]
    assert len({point.y for point in points}) == 1
    assert (top.bbox().top - points[0].y) * layout.dbu < 1.0
    xs = [point.x for point in points]
    assert all(a < b for a, b in zip(xs, xs[1:]))


def test_missing_out_label_fails(built_cells, tmp_path):
    """Deleting the OUT label is reported for OUT."""
    gds = edited(built_cells / "buf32.gds", tmp_path / "no_out.gds",
                 lambda layout, top: label_shape(layout, top, "OUT").delete())
    assert f"OUT: no label in {TOP}" in port_errors(gds, TOP, NAMES)


def test_duplicate_vdd_label_fails(built_cells, tmp_path):
    """A second VDD label on the VDD pin is reported for VDD."""
    def change(layout, top):
        point = labels(layout, top)["VDD"][0]
        top.shapes(layout.layer(*LABEL)).insert(db.Text("VDD", point.x, point.y - 200))
    gds = edited(built_cells / "buf32.gds", tmp_path / "two_vdd.gds", change)
    assert any(error.startswith("VDD: 2 labels") for error in port_errors(gds, TOP, NAMES))


@pytest.mark.xfail(strict=True, reason="port_errors accepts a label anywhere on met2 that reaches the edge, "
                                       "so the VDD label 2 um down its 4.1 um stub passes")
def test_label_moved_off_the_edge_fails(built_cells, tmp_path):
    """The VDD label moved 2 um down its own met2 stub, away from the top edge, is reported for VDD."""
    def change(layout, top):
        shape = label_shape(layout, top, "VDD")
        text = shape.text
        point = db.Point(text.trans.disp.x, text.trans.disp.y - round(2.0 / layout.dbu))
        metal = db.Region(top.begin_shapes_rec(layout.layer(*MET2))).merged()
        stub = [polygon for polygon in metal.each() if polygon.inside(text.trans.disp)]
        assert stub and stub[0].inside(point), "the moved VDD label is off its met2"
        shape.delete()
        top.shapes(layout.layer(*LABEL)).insert(db.Text("VDD", point.x, point.y))
    gds = edited(built_cells / "buf32.gds", tmp_path / "vdd_low.gds", change)
    assert any(error.startswith("VDD:") for error in port_errors(gds, TOP, NAMES))


# wide nets

def met2_width(layout, top, point):
    """Width (dbu) of the met2 crossing a label point, along x."""
    metal = db.Region(top.begin_shapes_rec(layout.layer(*MET2))).merged()
    edge = top.bbox()
    line = metal & db.Region(db.Box(edge.left, point.y, edge.right, point.y + 1))
    pieces = [piece.bbox() for piece in line.each() if piece.bbox().left <= point.x <= piece.bbox().right]
    assert pieces, f"no met2 at the label ({point.x}, {point.y})"
    return pieces[0].width()


def test_output_and_rails_are_wide(built_cells):
    """The met2 under the OUT, VDD and VSS labels is at least 1.1 um wide, and under INP only 0.3 um."""
    layout, top = read(built_cells / "buf32.gds")
    found = labels(layout, top)
    for name in WIDE_NETS:
        assert met2_width(layout, top, found[name][0]) >= round(WIDE / layout.dbu), name
    assert met2_width(layout, top, found["INP"][0]) == round(0.3 / layout.dbu)


# area

def test_area_breakdown_matches_the_layout(built_cells):
    """buf32.area.json gives the bounding box of buf32 and every part, and its rows add up."""
    table = json.loads((built_cells / "buf32.area.json").read_text())
    _, top = read(built_cells / "buf32.gds")
    box = top.dbbox()
    assert table["buf32"] == pytest.approx(box.width() * box.height(), abs=1.0)
    assert set(table) == {"buf32", "routing and spacing", *PARTS}
    assert all(table[part] > 0 for part in PARTS)
    assert sum(table[part] for part in PARTS) + table["routing and spacing"] == pytest.approx(table["buf32"], abs=1e-3)


# bank interleave

def slots_by_segment(arrangement):
    """Slot numbers of every bank's units, by segment and bank."""
    found = defaultdict(lambda: defaultdict(list))
    for slot, (bank, _, segment) in enumerate(arrangement):
        found[segment][bank].append(slot)
    return found


def test_two_banks_interleave_about_one_centroid(built):
    """Two banks share a mean slot in every even segment, and differ by one slot in the one-unit segment."""
    plan = Floorplan(db.Layout(), "inpair_n", built, {})
    bank = built.bank
    segments = slots_by_segment(plan.arrangement(2))
    assert [len(segments[segment][0]) for segment in sorted(segments)] == \
        [bank.r0_units] + [2 ** k for k in range(bank.bits)]
    for segment, banks in segments.items():
        first, second = banks[0], banks[1]
        assert len(first) == len(second)
        mean_first, mean_second = sum(first) / len(first), sum(second) / len(second)
        if len(first) % 2 == 0:
            assert mean_first == mean_second, segment
        elif len(first) == 1:
            assert abs(mean_first - mean_second) == 1, segment


def test_one_bank_runs_in_chain_order(built):
    """The array of rgd_bank holds its one bank's units in chain order, segment after segment."""
    plan = Floorplan(db.Layout(), "rgd_bank", built, {})
    arrangement = plan.arrangement(1)
    bank = built.bank
    assert {bank_index for bank_index, _, _ in arrangement} == {0}
    assert [unit for _, unit, _ in arrangement] == list(range(bank.r0_units + 2 ** bank.bits - 1))
    segments = [segment for _, _, segment in arrangement]
    assert segments == sorted(segments)
