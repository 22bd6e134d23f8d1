"""Device sizes of the buffer's cells, read from a sizes file and checked before anything is built."""

import json
from dataclasses import dataclass, field
from pathlib import Path

# widths that Magic's res_high_po generator draws
RESISTOR_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)

# smallest drawn W and L of the 5 V devices
MOS_W_MIN = 0.42
MOS_L_MIN = 0.5


class SizesError(Exception):
    pass


@dataclass(frozen=True)
class Mos:
    w: float
    l: float


@dataclass(frozen=True)
class Bank:
    width: float
    unit_length: float
    r0_units: int
    bits: int
    switch_n: Mos
    switch_p: Mos
    inverter_n: Mos
    inverter_p: Mos

    @property
    def resistor(self):
        return "res_high_po_" + f"{self.width:.2f}".replace(".", "p")


@dataclass(frozen=True)
class Pair:
    w: float
    l: float
    units: int
    fingers: int

    @property
    def finger_w(self):
        return self.w / (self.units * self.fingers)


@dataclass(frozen=True)
class Sizes:
    design: str
    kit: str
    bank: Bank
    inpair_n: Pair
    inpair_p: Pair
    path: str = ""
    # the whole buffer: {name: buffer.Device} and {name: (w, l)}; empty in a file that sizes only the cells
    devices: dict = field(default_factory=dict)
    capacitors: dict = field(default_factory=dict)


def _get(tree, path):
    node = tree
    for key in path.split("."):
        if not isinstance(node, dict) or key not in node:
            raise SizesError(f"{path} is missing")
        node = node[key]
    return node


def _positive(tree, path, integer=False):
    value = _get(tree, path)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizesError(f"{path} must be a number, not {value!r}")
    if integer and value != int(value):
        raise SizesError(f"{path} must be a whole number, not {value}")
    if value <= 0:
        raise SizesError(f"{path} must be positive, not {value}")
    return int(value) if integer else float(value)


def _mos(tree, path):
    w = _positive(tree, path + ".w_um")
    l = _positive(tree, path + ".l_um")
    if w < MOS_W_MIN:
        raise SizesError(f"{path}.w_um is {w}, below the 5 V devices' {MOS_W_MIN} um")
    if l < MOS_L_MIN:
        raise SizesError(f"{path}.l_um is {l}, below the 5 V devices' {MOS_L_MIN} um")
    return Mos(w, l)


def _pair(tree, path):
    mos = _mos(tree, path)
    units = _positive(tree, path + ".units", integer=True)
    fingers = _positive(tree, path + ".fingers", integer=True)
    # ABBA needs the units of each device in pairs
    if units % 2:
        raise SizesError(f"{path}.units must be even for a common-centroid row, not {units}")
    pair = Pair(mos.w, mos.l, units, fingers)
    if pair.finger_w < MOS_W_MIN:
        raise SizesError(f"{path}: a finger of {pair.finger_w:.3f} um is below {MOS_W_MIN} um")
    return pair


def parse(tree, path=""):
    if not isinstance(tree, dict):
        raise SizesError("a sizes file holds a JSON object")
    design = _get(tree, "design")
    kit = _get(tree, "kit")
    width = _positive(tree, "bank.width_um")
    if not any(abs(width - w) < 1e-9 for w in RESISTOR_WIDTHS):
        raise SizesError(f"bank.width_um is {width}; the generator draws {', '.join(map(str, RESISTOR_WIDTHS))}")
    bank = Bank(
        width=width,
        unit_length=_positive(tree, "bank.unit_length_um"),
        r0_units=_positive(tree, "bank.r0_units", integer=True),
        bits=_positive(tree, "bank.bits", integer=True),
        switch_n=_mos(tree, "bank.switch_n"),
        switch_p=_mos(tree, "bank.switch_p"),
        inverter_n=_mos(tree, "bank.inverter_n"),
        inverter_p=_mos(tree, "bank.inverter_p"),
    )
    devices, capacitors = {}, {}
    if "buffer" in tree:
        devices, capacitors = _buffer(tree)
    return Sizes(design, kit, bank, _pair(tree, "inpair_n"), _pair(tree, "inpair_p"), path, devices, capacitors)


def _buffer(tree):
    from . import buffer
    listed = _get(tree, "buffer.devices")
    if not isinstance(listed, dict):
        raise SizesError("buffer.devices must be an object")
    unknown = sorted(set(listed) - set(buffer.TOPOLOGY))
    missing = sorted(set(buffer.TOPOLOGY) - set(listed))
    if unknown or missing:
        raise SizesError(f"buffer.devices: {'unknown ' + ', '.join(unknown) if unknown else ''}"
                         f"{'; ' if unknown and missing else ''}{'missing ' + ', '.join(missing) if missing else ''}")
    devices = {}
    for name in buffer.TOPOLOGY:
        size = _mos(tree, f"buffer.devices.{name}")
        stack = _positive(tree, f"buffer.devices.{name}.stack", integer=True)
        devices[name] = buffer.Device(size.w, size.l, stack)
    capacitors = {}
    for name in buffer.CAPACITORS:
        capacitors[name] = (_positive(tree, f"buffer.capacitors.{name}.w_um"),
                            _positive(tree, f"buffer.capacitors.{name}.l_um"))
    return devices, capacitors


def load(path):
    path = Path(path)
    if not path.is_file():
        raise SizesError(f"{path}: no such sizes file")
    try:
        tree = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SizesError(f"{path}: not JSON ({error})") from None
    try:
        return parse(tree, str(path))
    except SizesError as error:
        raise SizesError(f"{path}: {error}") from None


def require_buffer(design):
    """The sizes given, once they hold every device and capacitor of the buffer's topology."""
    from . import buffer
    where = design.path or "the sizes"
    if not design.devices and not design.capacitors:
        raise SizesError(f"{where}: buffer is missing, so no device of {design.design} is sized "
                         f"(ledgm size writes them)")
    missing = [name for name in buffer.TOPOLOGY if name not in design.devices]
    missing += [name for name in buffer.CAPACITORS if name not in design.capacitors]
    if missing:
        raise SizesError(f"{where}: the buffer lacks {', '.join(missing)}")
    return design


def load_build(folder):
    """The sizes of a build folder (its sizes.json), which must size the whole buffer."""
    folder = Path(folder)
    if not folder.exists():
        raise SizesError(f"{folder}: no such build folder (ledgm size writes it)")
    if not folder.is_dir():
        raise SizesError(f"{folder} is not a build folder; give the folder that holds sizes.json")
    path = folder / "sizes.json"
    if not path.is_file():
        raise SizesError(f"{folder}: no sizes.json (ledgm size writes it)")
    return require_buffer(load(path))
