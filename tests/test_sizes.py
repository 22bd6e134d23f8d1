import json

import pytest

from ledgm import cli, sizes

from conftest import START


def tree():
    return json.loads(START.read_text())


def test_start_point_loads(start):
    assert start.bank.r0_units == 5
    assert start.bank.resistor == "res_high_po_0p69"
    assert start.inpair_n.finger_w == pytest.approx(7.5)
    assert start.inpair_p.finger_w == pytest.approx(12.5)


@pytest.mark.parametrize("path", ["bank.switch_n.w_um", "inpair_p.l_um", "bank.unit_length_um", "bank.r0_units"])
def test_missing_size_names_the_field(path):
    data = tree()
    *parents, key = path.split(".")
    node = data
    for parent in parents:
        node = node[parent]
    del node[key]
    with pytest.raises(sizes.SizesError, match=path.replace(".", r"\.") + " is missing"):
        sizes.parse(data)


@pytest.mark.parametrize("value", [0, -1.0, -0.001])
@pytest.mark.parametrize("path", ["bank.inverter_p.w_um", "inpair_n.w_um", "bank.unit_length_um"])
def test_zero_or_negative_size_names_the_field(path, value):
    data = tree()
    *parents, key = path.split(".")
    node = data
    for parent in parents:
        node = node[parent]
    node[key] = value
    with pytest.raises(sizes.SizesError, match=path.replace(".", r"\.") + " must be positive"):
        sizes.parse(data)


def test_kit_limits_just_past():
    data = tree()
    data["bank"]["switch_n"]["l_um"] = 0.495
    with pytest.raises(sizes.SizesError, match=r"bank\.switch_n\.l_um"):
        sizes.parse(data)
    data = tree()
    data["bank"]["switch_n"]["l_um"] = 0.5
    assert sizes.parse(data).bank.switch_n.l == 0.5
    data = tree()
    data["inpair_n"]["w_um"] = 0.41 * 4
    with pytest.raises(sizes.SizesError, match="finger"):
        sizes.parse(data)


def test_odd_units_and_unknown_width_fail():
    data = tree()
    data["inpair_p"]["units"] = 3
    with pytest.raises(sizes.SizesError, match=r"inpair_p\.units"):
        sizes.parse(data)
    data = tree()
    data["bank"]["width_um"] = 0.7
    with pytest.raises(sizes.SizesError, match=r"bank\.width_um"):
        sizes.parse(data)


def test_garbled_and_missing_files(tmp_path):
    broken = tmp_path / "broken.json"
    broken.write_text('{"design": "buf32", "bank": {')
    with pytest.raises(sizes.SizesError, match="not JSON"):
        sizes.load(broken)
    with pytest.raises(sizes.SizesError, match="no such sizes file"):
        sizes.load(tmp_path / "absent.json")
    text = tmp_path / "text.json"
    text.write_text('{"bank": {"width_um": "wide"}, "design": "x", "kit": "sky130"}')
    with pytest.raises(sizes.SizesError, match=r"bank\.width_um must be a number"):
        sizes.load(text)


@pytest.mark.parametrize("command", ["layout", "schematic"])
def test_bad_sizes_write_nothing(tmp_path, capsys, command):
    data = tree()
    data["inpair_n"]["l_um"] = -2.0
    bad = tmp_path / "bad.json"
    bad.write_text(json.dumps(data))
    out = tmp_path / "build" / "cells"
    assert cli.main([command, str(bad), "--out", str(out)]) == 2
    assert "inpair_n.l_um must be positive" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()
