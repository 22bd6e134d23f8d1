import klayout.db as db
import pytest

from ledgm.layout.checks import CheckError, centroid_errors, centroids, port_errors

PITCH = 1000  # dbu


# centroid layouts

def unit(layout, name, gate=True):
    """A transistor whose gate (x 100..250, y 0..1000 in dbu) sits right of its origin."""
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(65, 20)).insert(db.Box(-400, 0, 400, 1000))
    if gate:
        cell.shapes(layout.layer(66, 20)).insert(db.Box(100, -200, 250, 1200))
    return cell


def write_row(path, order, shift=(0, 0), units=("A", "B", "C")):
    """Units in a row at PITCH with a dummy at each end; a letter is a device, shift moves the first one."""
    layout = db.Layout()
    layout.dbu = 0.001
    cells = {name: unit(layout, f"u_{name}") for name in units}
    dummy = unit(layout, "d_end")
    top = layout.create_cell("top")
    top.insert(db.CellInstArray(dummy.cell_index(), db.Trans(-PITCH, 0)))
    top.insert(db.CellInstArray(dummy.cell_index(), db.Trans(len(order) * PITCH, 0)))
    for slot, name in enumerate(order):
        dx, dy = shift if slot == 0 else (0, 0)
        top.insert(db.CellInstArray(cells[name].cell_index(), db.Trans(slot * PITCH + dx, dy)))
    layout.write(str(path))
    return path


def test_abba_with_dummies_passes(tmp_path):
    gds = write_row(tmp_path / "abba.gds", "ABCCBA")
    groups = {"mirror": ("A", "B"), "folding": ("A", "B", "C")}
    assert centroid_errors(gds, "top", groups) == []
    points = centroids(gds, "top", groups)
    assert points["folding"]["C"] == pytest.approx((2.675, 0.5))
    assert points["mirror"]["A"] == pytest.approx(points["mirror"]["B"])


@pytest.mark.parametrize("order", ["ABAB", "BABA", "AB", "BA", "ABCACB"])
def test_unequal_centroids_fail(tmp_path, order):
    gds = write_row(tmp_path / "row.gds", order)
    devices = tuple(sorted(set(order)))
    errors = centroid_errors(gds, "top", {"pair": devices})
    assert len(errors) == 1 and errors[0].startswith("pair:")


def test_spread_is_reported(tmp_path):
    gds = write_row(tmp_path / "row.gds", "BA")
    [error] = centroid_errors(gds, "top", {"pair": ("A", "B")})
    assert "1.0000 um in x" in error


@pytest.mark.parametrize("axis", [0, 1])
@pytest.mark.parametrize("move, passes", [(10, True), (12, False)])
def test_grid_limit(tmp_path, axis, move, passes):
    # one of two A units moved, so the A centroid moves by half of it
    shift = (move, 0) if axis == 0 else (0, move)
    gds = write_row(tmp_path / "row.gds", "ABBA", shift=shift)
    assert (centroid_errors(gds, "top", {"pair": ("A", "B")}, grid=0.005) == []) == passes


@pytest.mark.parametrize("trans", [db.Trans(db.Trans.M90, 350, 0), db.Trans(db.Trans.R180, 350, 1000),
                                   db.Trans(db.Trans.R90, 675, 325), db.Trans(db.Trans.M0, 0, 1000)])
def test_mirrored_and_rotated_units(tmp_path, trans):
    # each places the B gate where the A gate is, although the origins differ
    layout = db.Layout()
    layout.dbu = 0.001
    first, second = unit(layout, "u_A"), unit(layout, "u_B")
    top = layout.create_cell("top")
    top.insert(db.CellInstArray(first.cell_index(), db.Trans(0, 0)))
    top.insert(db.CellInstArray(second.cell_index(), trans))
    gds = tmp_path / "turned.gds"
    layout.write(str(gds))
    assert centroid_errors(gds, "top", {"pair": ("A", "B")}) == []
    assert centroids(gds, "top", {"pair": ("A", "B")})["pair"]["B"] == pytest.approx((0.175, 0.5))


def test_every_member_of_an_array_counts(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    first, second = unit(layout, "u_A"), unit(layout, "u_B")
    top = layout.create_cell("top")
    top.insert(db.CellInstArray(first.cell_index(), db.Trans(0, 0), db.Vector(3 * PITCH, 0), db.Vector(0, 0), 2, 1))
    top.insert(db.CellInstArray(second.cell_index(), db.Trans(PITCH, 0), db.Vector(PITCH, 0), db.Vector(0, 0), 2, 1))
    gds = tmp_path / "array.gds"
    layout.write(str(gds))
    assert centroid_errors(gds, "top", {"pair": ("A", "B")}) == []


def test_check_that_cannot_run_raises(tmp_path):
    gds = write_row(tmp_path / "row.gds", "ABBA")
    with pytest.raises(CheckError, match="no cell u_D"):
        centroid_errors(gds, "top", {"pair": ("A", "D")})
    with pytest.raises(CheckError, match="no instance of u_C"):
        centroid_errors(gds, "top", {"pair": ("A", "C")})
    with pytest.raises(CheckError, match="no cell other"):
        centroid_errors(gds, "other", {"pair": ("A", "B")})
    with pytest.raises(CheckError, match="no groups"):
        centroid_errors(gds, "top", {})
    with pytest.raises(CheckError, match="two devices"):
        centroid_errors(gds, "top", {"pair": ("A",)})
    with pytest.raises(CheckError, match="no such file"):
        centroid_errors(tmp_path / "none.gds", "top", {"pair": ("A", "B")})
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(bytes(range(256)) * 8)
    with pytest.raises(CheckError, match="unreadable"):
        centroids(garbled, "top", {"pair": ("A", "B")})


def test_unit_without_gate_raises(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    first, second = unit(layout, "u_A"), unit(layout, "u_B", gate=False)
    top = layout.create_cell("top")
    top.insert(db.CellInstArray(first.cell_index(), db.Trans(0, 0)))
    top.insert(db.CellInstArray(second.cell_index(), db.Trans(PITCH, 0)))
    gds = tmp_path / "nogate.gds"
    layout.write(str(gds))
    with pytest.raises(CheckError, match="no gate area"):
        centroid_errors(gds, "top", {"pair": ("A", "B")})


# port layouts

def write_ports(path, labels, in_metal=(0, 1000, 2000, 1400)):
    """A 10 x 5 um cell with IN on met1 at the left edge and OUT on met2 at the right; labels are
    (string, layer, datatype, x, y) in dbu."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    top.shapes(layout.layer(64, 20)).insert(db.Box(0, 0, 10000, 5000))
    top.shapes(layout.layer(68, 20)).insert(db.Box(*in_metal))
    top.shapes(layout.layer(69, 20)).insert(db.Box(8000, 2000, 10000, 2400))
    inner = layout.create_cell("inner")
    inner.shapes(layout.layer(68, 5)).insert(db.Text("VDD", 0, 0))
    top.insert(db.CellInstArray(inner.cell_index(), db.Trans(5000, 2500)))
    for string, layer, datatype, x, y in labels:
        top.shapes(layout.layer(layer, datatype)).insert(db.Text(string, x, y))
    layout.write(str(path))
    return path


GOOD = [("IN", 68, 5, 1000, 1200), ("OUT", 69, 5, 9000, 2200)]


def test_ports_on_the_edge_pass(tmp_path):
    assert port_errors(write_ports(tmp_path / "p.gds", GOOD), "top", ["IN", "OUT"]) == []
    drawing = [("IN", 68, 20, 1000, 1200), ("OUT", 69, 20, 9000, 2200)]
    assert port_errors(write_ports(tmp_path / "d.gds", drawing), "top", ["IN", "OUT"]) == []


def test_missing_label_fails(tmp_path):
    gds = write_ports(tmp_path / "p.gds", GOOD[:1])
    assert port_errors(gds, "top", ["IN", "OUT"]) == ["OUT: no label in top"]


def test_label_in_a_subcell_does_not_count(tmp_path):
    [error] = port_errors(write_ports(tmp_path / "p.gds", GOOD), "top", ["IN", "OUT", "VDD"])
    assert error.startswith("VDD: no label")


def test_duplicate_label_fails(tmp_path):
    gds = write_ports(tmp_path / "p.gds", GOOD + [("IN", 68, 5, 1500, 1200)])
    [error] = port_errors(gds, "top", ["IN", "OUT"])
    assert error.startswith("IN: 2 labels")


@pytest.mark.parametrize("tolerance, passes", [(0.0, False), (0.099, False), (0.1, True)])
def test_metal_short_of_the_edge(tmp_path, tolerance, passes):
    gds = write_ports(tmp_path / "p.gds", GOOD, in_metal=(100, 1000, 2000, 1400))
    errors = port_errors(gds, "top", ["IN", "OUT"], edge_tolerance=tolerance)
    assert (errors == []) == passes
    if not passes:
        assert len(errors) == 1 and "does not reach the edge" in errors[0]


@pytest.mark.parametrize("label, message", [
    (("IN", 66, 20, 1000, 1200), "not on a metal label layer"),
    (("IN", 68, 16, 1000, 1200), "not on a metal label layer"),
    (("IN", 68, 5, 5000, 4000), "not on drawn met1"),
    (("IN", 69, 5, 1000, 1200), "not on drawn met2"),
])
def test_misplaced_label_fails(tmp_path, label, message):
    [error] = port_errors(write_ports(tmp_path / "p.gds", [label, GOOD[1]]), "top", ["IN", "OUT"])
    assert error.startswith("IN:") and message in error


def test_metal_reaches_the_edge_through_a_subcell(tmp_path):
    gds = write_ports(tmp_path / "p.gds", GOOD, in_metal=(1000, 1000, 2000, 1400))
    layout = db.Layout()
    layout.read(str(gds))
    stub = layout.create_cell("stub")
    stub.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 1200, 400))
    layout.cell("top").insert(db.CellInstArray(stub.cell_index(), db.Trans(0, 1000)))
    layout.write(str(gds))
    assert port_errors(gds, "top", ["IN", "OUT"]) == []


def test_unreadable_port_input_raises(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02" + bytes(range(200)))
    with pytest.raises(CheckError):
        port_errors(garbled, "top", ["IN"])
    with pytest.raises(CheckError, match="no cell other"):
        port_errors(write_ports(tmp_path / "p.gds", GOOD), "other", ["IN"])
    with pytest.raises(CheckError, match="no ports"):
        port_errors(tmp_path / "p.gds", "top", [])
