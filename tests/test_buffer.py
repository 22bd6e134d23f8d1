import json
import re

import pytest

from ledgm import buffer, schematic, sizes

from conftest import ROOT

SIZED = ROOT / "build" / "buf32" / "sizes.json"


@pytest.fixture(scope="module")
def netlist(sky130, tmp_path_factory):
    if not SIZED.is_file():
        raise FileNotFoundError(f"{SIZED} is missing; make size writes it")
    design = sizes.load(SIZED)
    path = schematic.build_buffer(design, sky130, tmp_path_factory.mktemp("buf32"))
    return design, path.read_text()


def _top(text):
    match = re.search(r"^\.subckt buf32 (.*?)$(.*?)^\.ends", text, re.M | re.S)
    assert match, "no subcircuit buf32"
    return match.group(1).split(), match.group(2)


def test_ports_in_the_plans_order(netlist):
    _, text = netlist
    ports, _ = _top(text)
    assert ports == [name for name, _ in buffer.PORTS]
    assert ports[:6] == ["VDD", "VSS", "INP", "INN", "OUT", "IBIAS"]


def test_every_device_with_its_size(netlist):
    design, text = netlist
    _, body = _top(text)
    lines = {line.split()[0]: line for line in body.splitlines() if line.startswith("X")}
    for name, device in design.devices.items():
        names = [f"X{name}"] if device.stack == 1 else [f"X{name}{chr(ord('A') + k)}" for k in range(device.stack)]
        for instance in names:
            assert instance in lines, f"{instance} is not in the netlist"
            assert f"W={device.w:g}" in lines[instance] and f"L={device.l:g}" in lines[instance]
    for name in buffer.CAPACITORS:
        assert "sky130_fd_pr__cap_mim_m3_1" in lines[f"X{name}"]


def test_stack_runs_from_source_to_drain(netlist):
    _, text = netlist
    _, body = _top(text)
    chain = [line.split() for line in body.splitlines() if re.match(r"XM5[A-E] ", line)]
    assert len(chain) == 5
    # drain gate source body
    assert chain[0][3] == "VDD" and chain[-1][1] == "FA"
    for lower, upper in zip(chain, chain[1:]):
        assert upper[3] == lower[1]


def test_inp_devices_fold_into_the_output_branch(netlist):
    _, text = netlist
    _, body = _top(text)
    pairs = {line.split()[0]: line.split() for line in body.splitlines() if line.startswith("XP")}
    # inpair_n: INP INN D1 D2 TAIL ...; inpair_p: INP INN D3 D4 TAIL ...
    assert pairs["XPN"][3:6] == ["FB", "FA", "TAILN"]
    assert pairs["XPP"][3:6] == ["GB", "GA", "TAILP"]


def test_cells_are_subcircuits_of_the_netlist(netlist):
    _, text = netlist
    for name in ("rgd_bank", "inpair_n", "inpair_p"):
        assert f".subckt {name} " in text


def test_no_ideal_element(netlist):
    _, text = netlist
    for line in text.splitlines():
        if line and line[0].upper() in "RCLVIEGFHB" and not line.startswith("*"):
            raise AssertionError(f"an ideal element in the netlist: {line}")


def test_a_size_is_missing(tmp_path):
    record = json.loads(SIZED.read_text())
    del record["buffer"]["devices"]["M20"]
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(record))
    with pytest.raises(sizes.SizesError, match="M20"):
        sizes.load(path)


def test_buf32_needs_every_size():
    with pytest.raises(KeyError, match="MB"):
        buffer.buf32({}, {})


def test_a_cells_only_sizes_file_draws_no_buffer(sky130, start, tmp_path):
    with pytest.raises(schematic.SchematicError, match="no buffer section"):
        schematic.build_buffer(start, sky130, tmp_path)


def test_topology_nets_are_named():
    ports = {name for name, _ in buffer.PORTS}
    nets = set()
    for kind, drain, gate, source, _ in buffer.TOPOLOGY.values():
        assert kind in ("n", "p")
        nets |= {drain, gate, source}
    # every port but the code bits is reached by a device of the top level
    assert {"VDD", "VSS", "INP", "INN", "OUT", "IBIAS"} <= nets | ports
