"""PNG pictures of a GDS cell, drawn by KLayout without a window."""

import argparse
import sys
from pathlib import Path

import klayout.lay as lay

from . import checks

# KLayout's own stipple numbers
SOLID, HOLLOW, DOTTED, COARSE_DOTS, LIGHT_LEFT, SPARSE_LEFT, LIGHT_RIGHT, SPARSE_RIGHT, CROSS, LIGHT_CROSS = (
    0, 1, 2, 3, 5, 7, 9, 11, 12, 13)

# name, GDS layer, colour on white, colour on black, stipple; drawn bottom first
STYLE = [
    ("nwell", (64, 20), 0x00b060, 0x00cc66, COARSE_DOTS),
    ("diff", (65, 20), 0x00b000, 0x00ff00, LIGHT_RIGHT),
    ("tap", (65, 44), 0xb0a000, 0xd9cc00, LIGHT_RIGHT),
    ("diff.res", (65, 13), 0x008040, 0x40ff80, LIGHT_CROSS),
    ("poly", (66, 20), 0xff0000, 0xff0000, LIGHT_LEFT),
    ("poly.res", (66, 13), 0xa00000, 0xff6060, LIGHT_CROSS),
    ("rpm", (86, 20), 0x4080ff, 0x96c8ff, HOLLOW),
    ("urpm", (79, 20), 0x2060c0, 0x80a0ff, HOLLOW),
    ("li", (67, 20), 0xa07030, 0xffe6bf, DOTTED),
    ("met1", (68, 20), 0x0000ff, 0x4060ff, SPARSE_LEFT),
    ("met2", (69, 20), 0xff00ff, 0xff00ff, SPARSE_RIGHT),
    ("met3", (70, 20), 0x00a0a0, 0x00ffff, LIGHT_CROSS),
    ("met4", (71, 20), 0x5e00e6, 0x9060ff, SPARSE_LEFT),
    ("met5", (72, 20), 0x9a8c00, 0xd9cc00, SPARSE_RIGHT),
    ("capm", (89, 44), 0x607080, 0xc3ccd9, CROSS),
    ("li.label", (67, 5), 0xa07030, 0xffe6bf, HOLLOW),
    ("met1.label", (68, 5), 0x0000ff, 0x4060ff, HOLLOW),
    ("met2.label", (69, 5), 0xff00ff, 0xff00ff, HOLLOW),
    ("met3.label", (70, 5), 0x00a0a0, 0x00ffff, HOLLOW),
    ("met4.label", (71, 5), 0x5e00e6, 0x9060ff, HOLLOW),
    ("met5.label", (72, 5), 0x9a8c00, 0xd9cc00, HOLLOW),
]

# a cell this much taller than wide is drawn narrower, to keep the file small
TALLEST = 2.0


class PictureError(Exception):
    pass


def _top(gds_path, top):
    """The name of the cell to draw, after reading the file once to refuse a bad one plainly."""
    path = Path(gds_path)
    try:
        layout = checks.read(path)
    except checks.CheckError as error:
        raise PictureError(str(error)) from None

    if top is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise PictureError(f"{path}: {len(tops)} top cells ({names}), so name one with --top")
        cell = tops[0]
    else:
        cell = layout.cell(top)
        if cell is None:
            raise PictureError(f"{path}: no cell {top}")
    if cell.bbox().empty():
        raise PictureError(f"{path}: cell {cell.name} is empty")
    return cell.name, cell.dbbox()


def render(gds_path, png_path, top=None, width=1200, dark=False):
    """Draw a cell, every level of it, fitted into a PNG width pixels wide; returns the PNG path."""
    if not 16 <= width <= 8000:
        raise PictureError(f"width {width} px is outside 16 to 8000")
    name, box = _top(gds_path, top)
    box = box.enlarged(0.02 * max(box.width(), box.height()))
    height = round(width * box.height() / box.width())
    if height > TALLEST * width:
        height = round(TALLEST * width)
        width = max(16, round(height * box.width() / box.height()))
    height = max(16, height)

    view = lay.LayoutView()
    view.set_config("background-color", "#000000" if dark else "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(str(gds_path), False)
    view.select_cell(view.cellview(index).layout().cell(name).cell_index(), index)

    view.clear_layers()
    for label, (layer, datatype), light, black, stipple in STYLE:
        properties = lay.LayerPropertiesNode()
        properties.name = label
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.fill_color = properties.frame_color = black if dark else light
        properties.dither_pattern = stipple
        view.insert_layer(view.end_layers(), properties)

    view.max_hier()
    view.zoom_box(box)

    # One pass with hatched fills keeps a 1200 px picture of a full cell under 100 kB. Oversampling
    # and solid or transparent fills add shades that the PNG compresses far worse.
    png_path = Path(png_path)
    png_path.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png_path), width, height, 0, 1, 0, box, False)
    if not png_path.is_file() or png_path.stat().st_size == 0:
        raise PictureError(f"KLayout wrote no picture to {png_path}")
    return png_path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ledgm.layout.picture", description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--top", help="cell to draw (default: the only top cell)")
    parser.add_argument("--width", type=int, default=1200, help="image width in pixels")
    parser.add_argument("--dark", action="store_true", help="black background")
    args = parser.parse_args(argv)
    try:
        path = render(args.gds, args.png, args.top, args.width, args.dark)
    except PictureError as error:
        print(f"picture: {error}", file=sys.stderr)
        return 2
    print(f"{path} ({path.stat().st_size / 1000:.0f} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
