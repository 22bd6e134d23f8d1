import pytest

from ledgm import cli, kit

from conftest import listing, whole, write_build


def test_sky130_files(sky130):
    assert sky130.models.name == "sky130.lib.spice"
    assert sky130.xschemrc.is_file()
    assert sky130.magicrc.is_file()


def test_unknown_kit_fails(capsys):
    with pytest.raises(kit.KitError, match="'nokit' is not on this machine"):
        kit.Kit("nokit")
    assert cli.main(["bank", "build/extracted/rgd_bank.spice", "--kit", "nokit"]) == 2
    assert "nokit" in capsys.readouterr().err


@pytest.mark.parametrize("command", ["layout", "schematic"])
def test_unknown_kit_writes_nothing(tmp_path, capsys, command):
    folder = write_build(tmp_path / "buf32", whole())
    before = listing(folder)
    assert cli.main([command, str(folder), "--kit", "nokit"]) == 2
    assert "nokit" in capsys.readouterr().err
    assert listing(folder) == before


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.Kit("sky130")
