import re

from ledgm import circuits, cli, schematic

from conftest import whole, write_build


def subckt(text, name):
    match = re.search(rf"^\.subckt {name} (.*?)$(.*?)^\.ends", text, re.M | re.S)
    assert match, f"no subcircuit {name}"
    return match.group(1).split(), match.group(2)


def test_bank_chain(start):
    chain = circuits.bank_nodes(start.bank)
    assert chain[0] == "BOT" and chain[-1] == "TOP"
    assert len(chain) - 1 == start.bank.r0_units + 2 ** start.bank.bits - 1
    assert chain[start.bank.r0_units] == "N0"


def test_rgd_bank_netlist(built_cells, built):
    ports, body = subckt((built_cells / "rgd_bank.spice").read_text(), "rgd_bank")
    assert ports == ["TOP", "BOT", "B0", "B1", "B2", "B3", "B4", "VDD", "VSS"]
    unit = f"{built.bank.unit_length:g}"
    units = built.bank.r0_units + 2 ** built.bank.bits - 1
    assert len(re.findall(rf"^XR\d+ .* sky130_fd_pr__res_high_po_0p69 L={unit} ", body, re.M)) == units
    # bit 4 bypasses the 16-unit segment between N4 and TOP, switched by BN4 and BB4
    assert re.search(r"^XMSN4 N4 BN4 TOP VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 ", body, re.M)
    assert re.search(r"^XMSP4 N4 BB4 TOP VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 ", body, re.M)
    assert re.search(r"^XMI1N4 BN4 B4 VSS VSS ", body, re.M)
    assert re.search(r"^XMI2P4 BB4 BN4 VDD VDD ", body, re.M)


def test_pairs_and_crossed_banks(built_cells, built):
    ports, body = subckt((built_cells / "inpair_n.spice").read_text(), "inpair_n")
    assert ports[:5] == ["INP", "INN", "D1", "D2", "TAIL"]
    pair = built.inpair_n
    assert re.search(rf"^XM1 D1 INP S1 VSS sky130_fd_pr__nfet_g5v0d10v5 L={pair.l:g} W={pair.w:g} nf=4", body, re.M)
    assert re.search(r"^XB1 S1 TAIL RGD1_0 RGD1_1 RGD1_2 RGD1_3 RGD1_4 VDD VSS rgd_bank", body, re.M)
    assert re.search(r"^XB2 S2 TAIL RGD2_0 .* rgd_bank", body, re.M)
    ports, body = subckt((built_cells / "inpair_p.spice").read_text(), "inpair_p")
    pair = built.inpair_p
    assert re.search(rf"^XM3 D3 INP S3 VDD sky130_fd_pr__pfet_g5v0d10v5 L={pair.l:g} W={pair.w:g} nf=4", body, re.M)
    # crossed: RGD2 degenerates M3 (INP) and RGD1 degenerates M4 (INN)
    assert re.search(r"^XB3 S3 TAIL RGD2_0 .* rgd_bank", body, re.M)
    assert re.search(r"^XB4 S4 TAIL RGD1_0 .* rgd_bank", body, re.M)


def test_symbol_pins(sky130):
    pins = schematic.symbol_pins(sky130.xschem_symbols / "sky130_fd_pr" / "nfet_g5v0d10v5.sym")
    assert pins == {"D": (20.0, -30.0), "G": (-20.0, 0.0), "S": (20.0, 30.0), "B": (20.0, 0.0)}


def test_command_writes_the_cells_into_the_build_folder(tmp_path, capsys):
    folder = write_build(tmp_path / "buf32", whole())
    text = (folder / "sizes.json").read_text()
    assert cli.main(["schematic", str(folder)]) == 0
    printed = capsys.readouterr().out
    for name in ("rgd_bank", "inpair_n", "inpair_p"):
        assert f"{name}: {folder / name}.spice" in printed
        assert subckt((folder / f"{name}.spice").read_text(), name)
    assert (folder / "sizes.json").read_text() == text
    assert [path.name for path in tmp_path.iterdir()] == ["buf32"]
