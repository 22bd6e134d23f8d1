"""Devices drawn by Magic's sky130 generators, one Magic run for every distinct device."""

import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import tools
from .tech import LAYERS


class DeviceError(Exception):
    pass


@dataclass(frozen=True)
class Spec:
    name: str
    generator: str
    params: tuple     # (key, value) pairs for magic::gencell

    def tcl(self):
        return " ".join(f"{key} {value}" for key, value in self.params)


def mos(name, kind, finger_w, l, nf):
    # gate contacts on top only, so the bottom of each device stays free
    params = (("w", f"{finger_w:g}"), ("l", f"{l:g}"), ("nf", nf), ("m", 1), ("guard", 0),
              ("topc", 1), ("botc", 0))
    return Spec(name, f"sky130_fd_pr__{kind}fet_g5v0d10v5", params)


def resistor(name, model, length):
    width = float(model.rsplit("_", 1)[1].replace("p", "."))
    params = (("w", f"{width:g}"), ("l", f"{length:g}"), ("m", 1), ("nx", 1), ("guard", 0))
    return Spec(name, f"sky130_fd_pr__{model}", params)


@dataclass
class Device:
    """Terminal metal of a device cell, in the cell's own um."""
    name: str
    bbox: db.DBox
    diff: db.DBox = None
    strips: list = field(default_factory=list)   # met1 over source and drain, left to right
    gates: list = field(default_factory=list)    # met1 over the gate contacts
    heads: list = field(default_factory=list)    # a resistor's two end contacts, bottom first


def generate(kit, specs, gds_path):
    """Draw every spec into one GDS library with Magic."""
    gds_path = Path(gds_path).resolve()
    lines = ["load devices -silent"]
    for index, spec in enumerate(specs):
        # far apart, so no generator sees another's shapes
        x = index * 20000
        lines += [
            f"box {x} 0 {x} 0",
            f"magic::gencell sky130::{spec.generator} i_{spec.name} {spec.tcl()}",
            f"cellname rename [instance list celldef i_{spec.name}] {spec.name}",
        ]
    lines += [f"gds write {gds_path}", "quit -noprompt"]
    with tempfile.TemporaryDirectory(prefix="ledgm-magic-") as folder:
        script = Path(folder) / "devices.tcl"
        script.write_text("\n".join(lines) + "\n")
        command = ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc), str(script)]
        run = tools.run(command, DeviceError, cwd=folder)
    if run.returncode or not gds_path.is_file():
        raise DeviceError(f"Magic failed to draw the devices (exit {run.returncode}): {run.stderr.strip()[-500:]}")
    layout = db.Layout()
    layout.read(str(gds_path))
    missing = [spec.name for spec in specs if not layout.has_cell(spec.name)]
    if missing:
        raise DeviceError(f"Magic drew no cell for {', '.join(missing)}")
    return gds_path


def _boxes(layout, cell, layer):
    index = layout.find_layer(*LAYERS[layer])
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]


def terminals(layout, name):
    """Find the terminal metal of a generated device from its layers."""
    cell = layout.cell(name)
    device = Device(name, cell.dbbox())
    met1 = sorted(_boxes(layout, cell, "met1"), key=lambda box: (box.center().x, box.center().y))
    diffs = _boxes(layout, cell, "diff")
    if _boxes(layout, cell, "capm"):
        # a MIM capacitor: its plates are found by the floorplan that places it
        return device
    if diffs:
        device.diff = diffs[0]
        for box in diffs[1:]:
            device.diff += box
        for box in met1:
            if box.bottom >= device.diff.top:
                device.gates.append(box)
            elif box.top > device.diff.bottom and box.bottom < device.diff.top:
                device.strips.append(box)
        if not device.gates or len(device.strips) < 2:
            raise DeviceError(f"{name}: found {len(device.strips)} source/drain strips and {len(device.gates)} gate contacts")
    else:
        device.heads = sorted(met1, key=lambda box: box.center().y)
        if len(device.heads) != 2:
            raise DeviceError(f"{name}: a resistor needs two end contacts, found {len(device.heads)}")
    return device
