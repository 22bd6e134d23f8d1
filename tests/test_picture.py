import struct
import subprocess
import sys

import klayout.db as db
import klayout.lay as lay
import pytest

from ledgm.layout import picture


def write_cell(path):
    """A 20 x 10 um n-well with one transistor, drawn only in a subcell, and a port label."""
    layout = db.Layout()
    layout.dbu = 0.001
    device = layout.create_cell("u_A")
    device.shapes(layout.layer(65, 20)).insert(db.Box(0, 0, 2000, 1000))
    device.shapes(layout.layer(66, 20)).insert(db.Box(900, -200, 1100, 1200))
    top = layout.create_cell("top")
    top.shapes(layout.layer(64, 20)).insert(db.Box(0, 0, 20000, 10000))
    top.shapes(layout.layer(68, 20)).insert(db.Box(0, 4000, 8000, 4400))
    top.shapes(layout.layer(68, 5)).insert(db.Text("IN", 1000, 4200))
    top.insert(db.CellInstArray(device.cell_index(), db.Trans(5000, 5000)))
    layout.write(str(path))
    return path


def test_picture_of_a_cell(tmp_path):
    png = picture.render(write_cell(tmp_path / "cell.gds"), tmp_path / "cell.png", width=400)
    data = png.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = struct.unpack(">II", data[16:24])
    assert width == 400 and 190 < height < 225
    assert len(data) < 300_000

    # diff and poly are only in the subcell, so seeing them shows the hierarchy was expanded
    image = lay.PixelBuffer.read_png(str(png))
    colours = {image.pixel(x, y) & 0xffffff for x in range(image.width()) for y in range(image.height())}
    for name in ("diff", "poly", "met1"):
        light = next(entry[2] for entry in picture.STYLE if entry[0] == name)
        assert light in colours, name


def test_dark_background(tmp_path):
    png = picture.render(write_cell(tmp_path / "cell.gds"), tmp_path / "cell.png", width=200, dark=True)
    assert lay.PixelBuffer.read_png(str(png)).pixel(0, 0) & 0xffffff == 0


@pytest.mark.parametrize("case, message", [("garbled", "unreadable"), ("missing", "no such file"),
                                           ("top", "no cell other")])
def test_bad_input_fails(tmp_path, capsys, case, message):
    gds = write_cell(tmp_path / "cell.gds")
    arguments = [str(gds), str(tmp_path / "cell.png")]
    if case == "garbled":
        gds.write_bytes(bytes(range(256)) * 4)
    elif case == "missing":
        arguments[0] = str(tmp_path / "none.gds")
    else:
        arguments += ["--top", "other"]
    assert picture.main(arguments) != 0
    assert message in capsys.readouterr().err
    assert not (tmp_path / "cell.png").exists()


def test_command_exit_code(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x00\x03" + bytes(100))
    done = subprocess.run([sys.executable, "-m", "ledgm.layout.picture", str(gds), str(tmp_path / "p.png")],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "picture:" in done.stderr
