import klayout.db as db
import pytest

from ledgm import circuits


@pytest.mark.parametrize("name", ["rgd_bank", "inpair_n", "inpair_p"])
def test_every_port_is_labelled_on_metal(built_cells, start, name):
    layout = db.Layout()
    layout.read(str(built_cells / f"{name}.gds"))
    top = layout.top_cell()
    assert top.name == name
    labels = set()
    for number in (67, 68, 69, 70):
        index = layout.find_layer(number, 5)
        if index is not None:
            labels |= {shape.text_string for shape in top.shapes(index).each() if shape.is_text()}
    assert labels == set(circuits.cells(start)[name].port_names)


def test_pair_row_is_common_centroid(built_cells):
    layout = db.Layout()
    layout.read(str(built_cells / "inpair_n.gds"))
    top = layout.top_cell()
    units = sorted(instance.dcplx_trans.disp.x for instance in top.each_inst()
                   if instance.cell.name == "pair_n_unit")
    assert len(units) == 6
    pitches = {round(b - a, 3) for a, b in zip(units, units[1:])}
    assert len(pitches) == 1
