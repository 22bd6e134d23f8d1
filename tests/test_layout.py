import klayout.db as db
import pytest

from ledgm import circuits, sizes
from ledgm.layout import cells

from conftest import ROOT


def top_labels(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    labels = set()
    for number in (67, 68, 69, 70):
        index = layout.find_layer(number, 5)
        if index is not None:
            labels |= {shape.text_string for shape in top.shapes(index).each() if shape.is_text()}
    return top.name, labels


@pytest.mark.parametrize("name", ["rgd_bank", "inpair_n", "inpair_p"])
def test_every_port_is_labelled_on_metal(built_cells, built, name):
    top, labels = top_labels(built_cells / f"{name}.gds")
    assert top == name
    assert labels == set(circuits.cells(built)[name].port_names)


def test_pair_row_is_common_centroid(built_cells):
    layout = db.Layout()
    layout.read(str(built_cells / "inpair_n.gds"))
    units = sorted(instance.dcplx_trans.disp.x for instance in layout.top_cell().each_inst()
                   if instance.cell.name == "pair_n_unit")
    assert len(units) == 6
    pitches = {round(b - a, 3) for a, b in zip(units, units[1:])}
    assert len(pitches) == 1


@pytest.mark.parametrize("case", ["buf32_wide.json", "buf32_narrow.json"])
def test_other_sizes_draw_and_label(tmp_path, sky130, case):
    design = sizes.load(ROOT / "tests" / "cases" / case)
    for name, path in cells.build(design, sky130, tmp_path).items():
        assert top_labels(path) == (name, set(circuits.cells(design)[name].port_names))
