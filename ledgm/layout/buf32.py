"""Floorplan of the whole buffer buf32, drawn flat from the same devices and floorplan steps as its cells."""

import math
from dataclasses import dataclass

import klayout.db as db

from .. import buffer
from . import devices
from .canvas import WIDE_END
from .cells import ROW_GAP, BankNets, Floorplan, _fill, _span, draw_bank_region
from .tech import LAYERS, NWELL_OVER_TAP, TAP_WIDTH, snap

# every unit of a matched device is an instance of u_DEVICE, and a dummy one of d_BLOCK_...
UNIT_PREFIX = "u_"
DUMMY_PREFIX = "d_"

MAX_FINGER = 12.0     # taller fingers are split, so no unit is much taller than the rows beside it
RING_MARGIN = 1.2     # devices to the inner edge of their guard ring
ROW_SPACE = 2.4       # between the rows of one block, with a tap strip in the middle
BLOCK_GAP = 3.0       # between the outer edges (well included) of two blocks
PORT_MARGIN = 6.0     # last device row to the port pins on the top edge

# Blocks bottom to top, left to right; each row is read left to right. A device that appears k times in
# its block is split into k equal parallel units, or, when it is a series stack, k is its stack.
# Matched blocks are placed about a common centroid; "d" is a dummy the size of its neighbour.
# folding: MPF (R), M5 (A) and M6 (B) as 3 x 5 series units whose centroids all sit on the middle unit
MATCHED = {
    "folding": ("p", [["d", "M5", "M6", "M5", "MPF", "MPF", "d"],
                      ["d", "M6", "M6", "MPF", "M5", "M6", "d"],
                      ["d", "MPF", "MPF", "M5", "M5", "M6", "d"]]),
    "cascode_p": ("p", [["d", "M7", "M8", "M8", "M7", "d"]]),
    "shares": ("p", [["d", "MFAU", "MFBU", "MFAD", "MFBD", "MFBD", "MFAD", "MFBU", "MFAU", "d"]]),
    "mirror": ("n", [["d", "M9", "M10", "d"], ["d", "M10", "M9", "d"]]),
    "cascode_n": ("n", [["d", "M11", "M12", "M12", "M11", "d"]]),
    "detector_n": ("n", [["d", "MDU1", "MDU2", "d"], ["d", "MDU2", "MDU1", "d"]]),
    "detector_p": ("p", [["d", "MDD1", "MDD2", "d"], ["d", "MDD2", "MDD1", "d"]]),
    "control_n": ("n", [["d", "M14", "MRN2", "M20", "M20", "MRN2", "M14", "d"]]),
    "control_p": ("p", [["d", "MRP2", "M13", "M19", "M19", "M13", "MRP2", "d"]]),
    "replica_n": ("n", [["d", "MNO", "MRN1", "MNO", "d"]]),
    "replica_p": ("p", [["d", "MPO", "MRP1", "MPO", "d"]]),
}
OTHERS = {
    "bias_n": ("n", [["d", "MBN2", "MBN3", "MTN", "MBN1", "MB", "MBN4", "MTDU", "MCN", "d"]]),
    "bias_p": ("p", [["d", "MBP2", "MTP", "MBP", "MTDD", "MBP3", "MCP", "d"]]),
    "boost_n": ("n", [["d", "MNYD", "MNXD", "MNZD", "MNS", "MNBD", "MNTU", "MNTD", "d"]]),
    "boost_p": ("p", [["d", "MPYU", "MPXU", "MPZU", "MPBU", "MLU1", "MLU2", "MPDD", "MPTU", "MPTD", "d"]]),
}
# shelves above the two input pairs, bottom to top; the output stage sits under OUT's pin on the top edge
SHELVES = [
    ["folding", "shares", "cascode_p", "cascode_n"],
    ["mirror", "detector_n", "detector_p", "boost_n"],
    ["bias_n", "bias_p", "boost_p", "control_n"],
    ["control_p", "replica_p", "replica_n", "CC1", "CC2"],
]
# the output devices, whose source and drain wires carry the load's current
OUTPUT = ("MPO", "MNO")
# OUT, and the rails of the output devices, are drawn for the largest output current: the 4.3 V step across
# the shortest routing line (0.3 kOhm) and the data line's 3 kOhm, 1.3 mA
WIDE_NETS = ("OUT", "VDD", "VSS")
# parts of the area breakdown
PARTS = {
    "input pairs": ("pair_n", "pair_p"),
    "banks and their switches": ("bank_n", "bank_p"),
    "summing stage": ("folding", "cascode_p", "cascode_n", "mirror"),
    "class-AB control and output": ("control_p", "control_n", "replica_p", "replica_n"),
    "slew boost": ("shares", "detector_p", "detector_n", "boost_p", "boost_n"),
    "bias": ("bias_p", "bias_n"),
    "Miller capacitors": ("CC1", "CC2"),
}
GROUPS = {name: tuple(dict.fromkeys(token for row in rows for token in row if token != "d"))
          for name, (_, rows) in MATCHED.items()}
GROUPS |= {"input_n": ("M1", "M2"), "input_p": ("M3", "M4")}


class LayoutError(Exception):
    pass


@dataclass(frozen=True)
class Unit:
    kind: str
    finger_w: float
    l: float
    nf: int

    @property
    def cell(self):
        return f"{self.kind}_{self.finger_w:g}_{self.l:g}_{self.nf}".replace(".", "p")


def _unit(kind, w, l):
    # long devices stay one finger, since a finger of theirs is wider than it is tall
    nf = max(1, math.ceil(w / MAX_FINGER - 1e-9)) if l <= 2.0 else 1
    return Unit(kind, round(w / nf, 4), l, nf)


def split(design):
    """Unit geometry of every device, and how many parallel units it is drawn as."""
    counts = {}
    for _, rows in list(MATCHED.values()) + list(OTHERS.values()):
        for row in rows:
            for token in row:
                if token != "d":
                    counts[token] = counts.get(token, 0) + 1
    missing = sorted(set(buffer.TOPOLOGY) - set(counts))
    if missing:
        raise LayoutError(f"the floorplan places no {', '.join(missing)}")
    units = {}
    for name, count in counts.items():
        size = design.devices[name]
        if count % size.stack:
            raise LayoutError(f"{name}: {count} units do not make a stack of {size.stack}")
        parallel = count // size.stack
        units[name] = (_unit(buffer.TOPOLOGY[name][0], size.w / parallel, size.l), parallel)
    return units


def device_specs(design):
    specs = {}
    for unit, _ in split(design).values():
        specs[unit.cell] = devices.mos(unit.cell, unit.kind, unit.finger_w, unit.l, unit.nf)
    for name, (width, length) in design.capacitors.items():
        cell = f"cap_{width:g}_{length:g}".replace(".", "p")
        specs[cell] = devices.Spec(cell, "sky130_fd_pr__cap_mim_m3_1",
                                   (("w", f"{width:g}"), ("l", f"{length:g}"), ("nx", 1), ("ny", 1)))
    return list(specs.values())


def alias(layout, parts, source, name):
    """A copy of a device cell under its own name, so that the GDS tells which device a unit is."""
    if name in parts:
        return parts[name]
    cell = layout.create_cell(name)
    cell.copy_tree(layout.cell(source))
    parts[name] = devices.terminals(layout, name)
    return parts[name]


@dataclass
class Slot:
    cell: str
    source: str
    drain: str
    gate: str
    heavy: bool = False


class Buf32(Floorplan):
    def __init__(self, layout, design, parts):
        super().__init__(layout, "buf32", design, parts)
        self.units = split(design)
        self.boxes = {}
        self.hvi = []
        self.canvas.wide = set(WIDE_NETS)

    # device blocks
    def slots(self, block, kind, rows):
        """Each token of a block's rows as a slot with its nets; stacks take their series nets in order."""
        supply = "VSS" if kind == "n" else "VDD"
        seen = {}
        placed = []
        for number, row in enumerate(rows):
            line = []
            for token in row:
                if token == "d":
                    line.append(None)
                    continue
                unit, parallel = self.units[token]
                _, drain, gate, source, _ = buffer.TOPOLOGY[token]
                stack = self.sizes.devices[token].stack
                order = seen.get(token, 0)
                seen[token] = order + 1
                if stack > 1:
                    element = order // parallel
                    nets = [source] + [f"{token}_{number}" for number in range(1, stack)] + [drain]
                    source, drain = nets[element], nets[element + 1]
                name = UNIT_PREFIX + token if block in MATCHED else unit.cell
                alias(self.canvas.layout, self.parts, unit.cell, name)
                line.append(Slot(name, source, drain, gate, token in OUTPUT))
            # a dummy copies its neighbour
            for index, slot in enumerate(line):
                if slot is None:
                    neighbour = line[index + 1] if index == 0 else line[index - 1]
                    name = f"{DUMMY_PREFIX}{block}_{number}_{index}"
                    alias(self.canvas.layout, self.parts, neighbour.cell, name)
                    line[index] = Slot(name, supply, supply, supply)
            placed.append(line)
        return placed

    def _row_extent(self, line):
        """Width of a row from its first device's left edge, and the x of each slot's first strip."""
        gap, offset = _spacing(line)
        xs, x = [], 0.0
        left = None
        for slot in line:
            part = self.parts[slot.cell]
            low, last, _ = _span(part)
            if left is None:
                left = min(low, -offset - 0.16)
                x = -left
            xs.append(x)
            x += last + gap
        right = xs[-1] + _span(self.parts[line[-1].cell])[1] + max(self.parts[line[-1].cell].bbox.right
                                                                   - self.parts[line[-1].cell].strips[-1].center().x, 0.3)
        return right, xs

    def _row_height(self, line):
        """Below and above the row's centre line, each device's diffusion centred on it."""
        below = above = 0.0
        for slot in line:
            part = self.parts[slot.cell]
            half = part.diff.height() / 2
            below = max(below, half + (part.diff.bottom - part.bbox.bottom))
            above = max(above, half + (part.bbox.top - part.diff.top) + 0.2)
        return below, above

    def device_block(self, name, x0, y0, dry=False):
        kind, rows = (MATCHED.get(name) or OTHERS[name])
        lines = self.slots(name, kind, rows)
        widths = [self._row_extent(line) for line in lines]
        inner_width = max(width for width, _ in widths) + 2 * RING_MARGIN
        heights = [self._row_height(line) for line in lines]
        inner_height = sum(below + above for below, above in heights) + ROW_SPACE * (len(lines) - 1) \
            + 2 * RING_MARGIN
        outer = TAP_WIDTH + (NWELL_OVER_TAP if kind == "p" else 0.0)
        size = (inner_width + 2 * outer, inner_height + 2 * outer)
        if dry:
            return size
        inner_x, inner_y = snap(x0 + outer), snap(y0 + outer)
        centre_x = inner_x + inner_width / 2
        # rows top to bottom, as written, each with its own implant so that the taps between rows keep theirs
        y = inner_y + inner_height - RING_MARGIN
        for line, (width, xs), (below, above) in zip(lines, widths, heights):
            before = self._counts()
            centre_y = y - above
            start = snap(centre_x - width / 2)
            for slot, x in zip(line, xs):
                part = self.parts[slot.cell]
                bottom = snap(centre_y - part.diff.height() / 2)
                self.canvas.mos(self.parts[slot.cell], start + x, bottom, slot.source, slot.drain, slot.gate,
                                heavy=slot.heavy, gate_offset=_spacing(line)[1])
            for layer in (("nsdm", "hvntm") if kind == "n" else ("psdm",)):
                found = self._new_boxes(before, {slot.cell for slot in line}, layer)
                if found:
                    _fill(self.canvas, layer, found)
            y = centre_y - below - ROW_SPACE
            # a tap between rows keeps every diffusion within the latch-up distance of one
            if line is not lines[-1]:
                self.canvas.tap_rail("VSS" if kind == "n" else "VDD", "p" if kind == "n" else "n",
                                     inner_x, inner_x + inner_width, snap(y + ROW_SPACE / 2))
        supply = "VSS" if kind == "n" else "VDD"
        ring = self.canvas.ring(supply, "p" if kind == "n" else "n", inner_x, inner_y,
                                inner_x + inner_width, inner_y + inner_height)
        if kind == "p":
            self.canvas.box("nwell", ring.left - NWELL_OVER_TAP, ring.bottom - NWELL_OVER_TAP,
                            ring.right + NWELL_OVER_TAP, ring.top + NWELL_OVER_TAP)
        box = db.DBox(x0, y0, x0 + size[0], y0 + size[1])
        self.boxes[name] = box
        self.hvi.append(ring.enlarged(db.DVector(0.5, 0.5)))
        return box

    # Miller capacitors
    def capacitor(self, name, x0, y0, dry=False):
        width, length = self.sizes.capacitors[name]
        cell = f"cap_{width:g}_{length:g}".replace(".", "p")
        part = self.parts[cell]
        size = (part.bbox.width(), part.bbox.height() + CAP_PINS)
        if dry:
            return size
        top, bottom = buffer.CAPACITORS[name]
        trans = self.canvas.instance(part, x0, y0 + CAP_PINS)
        plates = cap_plates(self.canvas.layout, cell)
        plate = trans * plates["bottom"]
        strap = trans * plates["top"]
        # bottom plate: three via2 in the strip beside the top plate, one pin each on a common vertical
        x = snap(plate.right - 0.7)
        for index in range(3):
            y = snap(plate.bottom + 0.6 + 0.45 * index)
            self.canvas.square("via2", x, y, 0.2)
            self.canvas.pins[bottom].append((x, y))
            self.canvas.heavy.add((bottom, x, y))
        # top plate: met4 run out below the bottom plate, down to a met3 pad and a met2 pin
        x = snap(strap.center().x)
        pad_y = snap(plate.bottom - 2.4)
        self.canvas.box("met4", x - 0.6, pad_y - 0.4, x + 0.6, strap.bottom + 1.0)
        for dx in (-0.25, 0.25):
            self.canvas.square("via3", x + dx, pad_y, 0.2)
        self.canvas.box("met3", x - 0.6, pad_y - 0.4, x + 0.6, pad_y + 0.4)
        self.canvas.square("via2", x, pad_y, 0.2)
        self.canvas.pins[top].append((x, pad_y))
        box = db.DBox(x0, y0, x0 + size[0], y0 + size[1])
        self.boxes[name] = box
        # no other met3 within the bottom plate's spacing
        self.no_tracks.append((y0 - 0.4, y0 + size[1] + 1.6))
        return box


def _spacing(line):
    """Strip to strip between neighbours, and strip to gate pad: wider in a row with heavy devices, whose
    wide met2 pads need room beside the gate pads."""
    if any(slot.heavy for slot in line):
        return HEAVY_GAP, HEAVY_GATE
    return ROW_GAP, 0.6


HEAVY_GAP = 2.6
HEAVY_GATE = 1.0
CAP_PINS = 3.5   # below a capacitor, for its top plate's pad


def cap_plates(layout, cell):
    """The bottom plate (met3) and the top plate's met4 of a MIM cell, in its own um."""
    target = layout.cell(cell)
    met3 = db.Region(target.begin_shapes_rec(layout.find_layer(*LAYERS["met3"]))).merged()
    met4 = db.Region(target.begin_shapes_rec(layout.find_layer(*LAYERS["met4"]))).merged()
    capm = db.Region(target.begin_shapes_rec(layout.find_layer(*LAYERS["capm"]))).merged()
    tops = [polygon for polygon in met4.each() if not (db.Region(polygon) & capm).is_empty()]
    if met3.count() != 1 or len(tops) != 1:
        raise LayoutError(f"{cell}: expected one bottom plate and one top-plate strap, found "
                          f"{met3.count()} and {len(tops)}")
    dbu = layout.dbu
    return {"bottom": met3.bbox().to_dtype(dbu), "top": tops[0].bbox().to_dtype(dbu)}


def pair_region(plan, kind, x0, y0):
    """An input pair with its two banks, as inpair_n or inpair_p draws it, on the buffer's nets."""
    first, second = (1, 2) if kind == "n" else (3, 4)
    codes = ("RGD1_", "RGD2_") if kind == "n" else ("RGD2_", "RGD1_")
    tail = "TAILN" if kind == "n" else "TAILP"
    drains = {1: "FB", 2: "FA", 3: "GB", 4: "GA"}
    banks = [BankNets(f"X{first}_", f"S{first}", tail, codes[0]),
             BankNets(f"X{second}_", f"S{second}", tail, codes[1])]
    rows, array = draw_bank_region(plan, banks, x0, y0)
    plan.no_tracks.append((array.bottom + 0.2, array.top - 0.2))
    source = f"pair_{kind}_unit"
    cells = {"A": f"{UNIT_PREFIX}M{first}", "B": f"{UNIT_PREFIX}M{second}", "dummy": f"{DUMMY_PREFIX}input_{kind}"}
    for name in cells.values():
        alias(plan.canvas.layout, plan.parts, source, name)
    nets = {"A": (f"S{first}", drains[first], "INP"), "B": (f"S{second}", drains[second], "INN")}
    ring = plan.pair(kind, array.center().x, array.top + 2.5, nets, cells)
    plan.hvi += [rows.enlarged(db.DVector(0.5, 0.3)), ring.enlarged(db.DVector(0.5, 0.5))]
    plan.boxes[f"bank_{kind}"] = rows + array
    plan.boxes[f"pair_{kind}"] = ring
    return rows + array + ring


def _place(plan, name, x, y, dry=False):
    if name in buffer.CAPACITORS:
        return plan.capacitor(name, x, y, dry)
    return plan.device_block(name, x, y, dry)


def draw(layout, design, parts):
    """The buffer's floorplan on one canvas: pairs at the bottom, the shelves above, the ports on the top edge."""
    plan = Buf32(layout, design, parts)
    box_n = pair_region(plan, "n", 0.0, 0.0)
    box_p = pair_region(plan, "p", snap(box_n.right + BLOCK_GAP + 1.0), 0.0)
    width = box_p.right - box_n.left
    y = snap(max(box_n.top, box_p.top) + BLOCK_GAP)
    zones = [(min(box_n.bottom, box_p.bottom), max(box_n.top, box_p.top))]
    for shelf in SHELVES:
        sizes = {name: _place(plan, name, 0, 0, dry=True) for name in shelf}
        used = sum(w for w, _ in sizes.values()) + BLOCK_GAP * (len(shelf) - 1)
        if used > width + 1e-6:
            width = used
        x = box_n.left
        for name in shelf:
            _place(plan, name, snap(x), y)
            x += sizes[name][0] + BLOCK_GAP
        zones.append((y, y + max(h for _, h in sizes.values())))
        y = snap(y + max(h for _, h in sizes.values()) + BLOCK_GAP)
    top = max(box.top for box in plan.boxes.values())
    bottom = min(box.bottom for box in plan.boxes.values())
    port_y = snap(top + PORT_MARGIN)
    # the port pins join the top shelf's tracks
    zones[-1] = (zones[-1][0], port_y + 1.0)
    plan.canvas.zones = zones
    names = [name for name, _ in buffer.PORTS]
    step = (width - 4.0) / (len(names) - 1)
    ports = {}
    for index, name in enumerate(names):
        x = snap(box_n.left + 2.0 + index * step)
        plan.canvas.pins[name].append((x, port_y))
        if name in WIDE_NETS:
            plan.canvas.heavy.add((name, x, port_y))
        ports[name] = (x, port_y)
    for box in plan.hvi:
        plan.canvas.box("hvi", box.left, box.bottom, box.right, box.top)
    levels = []
    level = snap(bottom - 4.0)
    while level < port_y - 1.0:
        if not any(low < level < high for low, high in plan.no_tracks):
            levels.append(level)
        level = snap(level + 0.35)
    plan.canvas.route(levels)
    # every pin reaches the top edge, which the wide pins set
    for name, (x, y) in ports.items():
        if name not in WIDE_NETS:
            plan.canvas.box("met2", x - 0.15, y, x + 0.15, y + WIDE_END)
        plan.canvas.text("met2.label", name, x, y)
    return plan


def areas(plan):
    """um2 of the bounding box, of each part's blocks (guard rings and wells included), and of the rest,
    which is spacing, routing channels and the port pins."""
    box = plan.canvas.bbox()
    table = {"buf32": box.width() * box.height()}
    for part, names in PARTS.items():
        table[part] = sum(plan.boxes[name].width() * plan.boxes[name].height() for name in names)
    table["routing and spacing"] = table["buf32"] - sum(table[part] for part in PARTS)
    return table
