import json
import re
from dataclasses import replace

import pytest

from ledgm import buffer, cli, sizes

from conftest import START, listing, whole, write_build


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


# build folders, which ledgm schematic and ledgm layout take

def without(group, name):
    data = whole()
    del data["buffer"][group][name]
    return data


def test_whole_buffer_is_a_build(tmp_path):
    design = sizes.load_build(write_build(tmp_path / "buf32", whole()))
    assert sizes.require_buffer(design) is design
    assert set(design.devices) == set(buffer.TOPOLOGY)
    assert set(design.capacitors) == set(buffer.CAPACITORS)


def test_cells_alone_are_no_build(start, tmp_path):
    with pytest.raises(sizes.SizesError, match="buffer is missing"):
        sizes.require_buffer(start)
    with pytest.raises(sizes.SizesError, match="buffer is missing"):
        sizes.load_build(write_build(tmp_path / "buf32", tree()))


@pytest.mark.parametrize("group, name", [("devices", "M9"), ("devices", "MPTD"), ("capacitors", "CC2")])
def test_build_without_one_device_names_it(tmp_path, group, name):
    with pytest.raises(sizes.SizesError, match=rf"\b{name}\b"):
        sizes.load_build(write_build(tmp_path / "buf32", without(group, name)))


def test_sizes_without_one_device_names_it():
    # sizes edited in Python, past the file's own checks
    design = sizes.parse(whole())
    devices = {name: device for name, device in design.devices.items() if name != "M9"}
    with pytest.raises(sizes.SizesError, match="lacks M9$"):
        sizes.require_buffer(replace(design, devices=devices))
    capacitors = {"CC1": design.capacitors["CC1"]}
    with pytest.raises(sizes.SizesError, match="lacks CC2$"):
        sizes.require_buffer(replace(design, capacitors=capacitors))


def test_missing_folder_and_files(tmp_path):
    with pytest.raises(sizes.SizesError, match="no such build folder"):
        sizes.load_build(tmp_path / "absent")
    assert not (tmp_path / "absent").exists()
    (tmp_path / "empty").mkdir()
    with pytest.raises(sizes.SizesError, match="no sizes.json"):
        sizes.load_build(tmp_path / "empty")
    path = write_build(tmp_path / "buf32", whole()) / "sizes.json"
    with pytest.raises(sizes.SizesError, match="not a build folder"):
        sizes.load_build(path)
    garbled = write_build(tmp_path / "garbled", json.dumps(whole())[:-40])
    with pytest.raises(sizes.SizesError, match="not JSON"):
        sizes.load_build(garbled)


FOLDERS = {
    "no sizes.json": (None, "no sizes.json"),
    "garbled": (json.dumps(whole())[:-40], "not JSON"),
    "cells alone": (tree(), "buffer is missing"),
    "without M9": (without("devices", "M9"), "missing M9"),
    "without CC1": (without("capacitors", "CC1"), r"buffer\.capacitors\.CC1\.w_um is missing"),
    "negative size": ({**whole(), "inpair_n": {**tree()["inpair_n"], "l_um": -2.0}}, "inpair_n.l_um must be positive"),
}


@pytest.mark.parametrize("command", ["layout", "schematic"])
@pytest.mark.parametrize("case", FOLDERS)
def test_bad_build_folders_write_nothing(tmp_path, capsys, command, case):
    data, message = FOLDERS[case]
    folder = tmp_path / "buf32"
    if data is None:
        folder.mkdir()
        (folder / "buf32.spice").write_text("* netlist\n")
    else:
        write_build(folder, data)
    before = listing(folder)
    assert cli.main([command, str(folder)]) == 2
    assert re.search(message, capsys.readouterr().err)
    assert listing(folder) == before


@pytest.mark.parametrize("command", ["layout", "schematic"])
def test_a_missing_build_folder_is_not_made(tmp_path, capsys, command):
    assert cli.main([command, str(tmp_path / "build" / "buf32")]) == 2
    assert "no such build folder" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()
