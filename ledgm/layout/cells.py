"""Floorplans of rgd_bank, inpair_n and inpair_p."""

import json
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import circuits
from . import devices
from .canvas import Canvas, Wire
from .tech import LAYERS, MET3_END, MET3_WIDTH, NWELL_OVER_TAP, TAP_WIDTH, VIA2, snap

ROW_GAP = 1.6         # last strip of one device to the first of the next
TAP_CLEARANCE = 0.8   # diffusion edge to a tap strip
ARRAY_CLEARANCE = 5.0 # rows to the resistor array, a routing channel
PIN_CLEARANCE = 0.46  # a row pin to an array vertical
TRACK_STEP = 0.35


@dataclass
class BankNets:
    prefix: str       # internal nets of this bank
    top: str
    bottom: str
    code: str         # bit k is the net f"{code}{k}"


def device_specs(sizes):
    bank, n, p = sizes.bank, sizes.inpair_n, sizes.inpair_p
    return [
        devices.resistor("rgd_unit", bank.resistor, bank.unit_length),
        devices.mos("rgd_inv_n", "n", bank.inverter_n.w, bank.inverter_n.l, 1),
        devices.mos("rgd_inv_p", "p", bank.inverter_p.w, bank.inverter_p.l, 1),
        devices.mos("rgd_sw_n", "n", bank.switch_n.w, bank.switch_n.l, 1),
        devices.mos("rgd_sw_p", "p", bank.switch_p.w, bank.switch_p.l, 1),
        devices.mos("pair_n_unit", "n", n.finger_w, n.l, n.fingers),
        devices.mos("pair_p_unit", "p", p.finger_w, p.l, p.fingers),
    ]


def _span(device):
    """Strip-relative extent of a transistor: (left, right, top) with the first strip at 0 and the diffusion at 0."""
    first = device.strips[0].center().x
    last = device.strips[-1].center().x
    return device.bbox.left - first, last - first, device.bbox.top - device.diff.bottom


def _fill(canvas, layer, boxes, margin=0.0):
    box = boxes[0]
    for other in boxes[1:]:
        box += other
    canvas.box(layer, box.left - margin, box.bottom - margin, box.right + margin, box.top + margin)


def _layer_boxes(canvas, cell_name, layer, trans_list):
    """Where the given placements put the bounding box of one layer of a device cell."""
    layout = canvas.layout
    index = layout.find_layer(*LAYERS[layer])
    boxes = []
    if index is None:
        return boxes
    cell = layout.cell(cell_name)
    local = db.Region(cell.begin_shapes_rec(index)).bbox().to_dtype(layout.dbu)
    if local.empty():
        return boxes
    return [trans * local for trans in trans_list]


class Floorplan:
    def __init__(self, layout, name, sizes, parts):
        self.canvas = Canvas(layout, name)
        self.sizes = sizes
        self.parts = parts
        self.placed = self.canvas.placements
        self.no_tracks = []  # bands where no track may run

    def _counts(self):
        return {name: len(placements) for name, placements in self.placed.items()}

    def _new_boxes(self, before, names, layer):
        """Boxes of one layer of the given device cells placed since the counts in before."""
        found = []
        for name in names:
            found += _layer_boxes(self.canvas, name, layer, self.placed[name][before.get(name, 0):])
        return found

    def _mos(self, name, x, y, source, drain, gate, gate_side="left"):
        return self.canvas.mos(self.parts[name], x, y, source, drain, gate, gate_side)

    # switch rows
    def switch_rows(self, banks, x0, y0, keep_clear=()):
        """Inverters and transmission gates of every bit, NMOS above PMOS; returns the rows' box.
        No pin of a row lands within a wire's pitch of an x in keep_clear, where the array's verticals come down."""
        bank = self.sizes.bank
        inv_p, sw_p = self.parts["rgd_inv_p"], self.parts["rgd_sw_p"]
        before = self._counts()
        columns = []
        for k in range(bank.bits):
            for nets in banks:
                low = f"{nets.prefix}N{k}"
                high = nets.top if k == bank.bits - 1 else f"{nets.prefix}N{k + 1}"
                bn, bb, code = f"{nets.prefix}BN{k}", f"{nets.prefix}BB{k}", f"{nets.code}{k}"
                columns += [
                    (("rgd_inv_n", "VSS", bn, code, "left"), ("rgd_inv_p", "VDD", bn, code, "left")),
                    (("rgd_inv_n", "VSS", bb, bn, "left"), ("rgd_inv_p", "VDD", bb, bn, "left")),
                    (("rgd_sw_n", low, high, bn, "left"), ("rgd_sw_p", low, high, bb, "right")),
                ]
        # PMOS row at the bottom with its n-tap below it, then the p-tap and the NMOS row
        p_top = max(_span(inv_p)[2], _span(sw_p)[2])
        vdd_y = y0 + TAP_WIDTH / 2
        p_y = vdd_y + TAP_WIDTH / 2 + TAP_CLEARANCE
        well_top = p_y + p_top + 0.5
        vss_y = well_top + 1.2 + TAP_WIDTH / 2
        n_y = vss_y + TAP_WIDTH / 2 + TAP_CLEARANCE
        x = x0 + 1.0
        boxes = []
        for n_part, p_part in columns:
            offsets = []
            for name, _, _, _, side in (n_part, p_part):
                part = self.parts[name]
                last = _span(part)[1]
                offsets += [strip.center().x - part.strips[0].center().x for strip in part.strips]
                offsets.append(-0.6 if side == "left" else last + 0.6)
            while any(abs(x + offset - clear) < PIN_CLEARANCE for offset in offsets for clear in keep_clear):
                x = snap(x + 0.05)
            for (name, source, drain, gate, side), y in ((n_part, n_y), (p_part, p_y)):
                boxes.append(self._mos(name, x, y, source, drain, gate, side))
            width = max(_span(self.parts[n_part[0]])[1], _span(self.parts[p_part[0]])[1])
            # a gate via on the right needs the next device's gate via kept clear
            x += width + ROW_GAP + (0.8 if "right" in (n_part[4], p_part[4]) else 0.0)
        right = x - ROW_GAP + 1.0
        self.canvas.tap_rail("VDD", "n", x0, right, vdd_y)
        self.canvas.tap_rail("VSS", "p", x0, right, vss_y)
        self.canvas.box("nwell", x0 - NWELL_OVER_TAP, y0 - NWELL_OVER_TAP, right + NWELL_OVER_TAP, well_top)
        # implants over each row as one piece, so no two devices' implants sit closer than their spacing
        for layer in ("nsdm", "hvntm"):
            found = self._new_boxes(before, ("rgd_inv_n", "rgd_sw_n"), layer)
            if found:
                _fill(self.canvas, layer, found)
        _fill(self.canvas, "psdm", self._new_boxes(before, ("rgd_inv_p", "rgd_sw_p"), "psdm"))
        top = max(box.top for box in boxes)
        return db.DBox(x0 - NWELL_OVER_TAP, y0 - NWELL_OVER_TAP, right + NWELL_OVER_TAP, top)

    # resistor array
    def pitch(self):
        unit = self.parts["rgd_unit"]
        return snap(max(self.sizes.bank.width + 0.48, unit.heads[0].width() + 0.58))

    def arrangement(self, count):
        """The strips left to right between the dummies, as (bank, unit, segment), unit counting along
        the bank's chain from BOT. Within each segment the units of the banks alternate ABBA, so that the
        two banks' parts of every segment share a centroid; which bank leads alternates by segment."""
        bank = self.sizes.bank
        sizes = [bank.r0_units] + [2 ** k for k in range(bank.bits)]
        slots, first = [], 0
        for segment, size in enumerate(sizes):
            order = list(range(count)) if segment % 2 == 0 else list(reversed(range(count)))
            seen = [0] * count
            for index in range(size):
                for bank_index in (order if index % 2 == 0 else list(reversed(order))):
                    slots.append((bank_index, first + seen[bank_index], segment))
                    seen[bank_index] += 1
            first += size
        return slots

    def _runs(self, count):
        """Per bank and segment, the slots of its units in chain order (slot 0 is the left dummy)."""
        runs = {}
        for slot, (bank_index, unit, segment) in enumerate(self.arrangement(count), start=1):
            runs.setdefault((bank_index, segment), []).append((unit, slot))
        return runs

    def exits(self, count):
        """Where wires leave the array, as (slot, at_top, side, bank, link): the dummies at both ends, and
        each segment of each bank at the bottom head of its first strip and at the top or bottom head of
        its last. A unit enters at the bottom when it is an even one of its segment, so the last unit of a
        segment of odd size leaves by its top head, which drops through the gap on the given side of its
        strip, clear of the bottom heads' verticals; link indexes the bank's chain of nets."""
        strips = len(self.arrangement(count))
        exits = [(0, False, 0, None, None), (strips + 1, False, 0, None, None)]
        used_gaps = set()
        for (bank_index, _), units in sorted(self._runs(count).items(), key=lambda item: item[1][0][1]):
            first_unit, first_slot = units[0]
            last_unit, last_slot = units[-1]
            exits.append((first_slot, False, 0, bank_index, first_unit))
            if len(units) % 2 == 0:
                exits.append((last_slot, False, 0, bank_index, last_unit + 1))
            else:
                side = -1 if (last_slot - 1, last_slot) not in used_gaps else 1
                used_gaps.add((last_slot - 1, last_slot) if side < 0 else (last_slot, last_slot + 1))
                exits.append((last_slot, True, side, bank_index, last_unit + 1))
        return exits

    def jumpers(self, count):
        """(net link, bank, first slot, second slot, at_top) of every link inside a segment."""
        found = []
        for (bank_index, _), units in self._runs(count).items():
            for index, ((unit, slot), (_, following)) in enumerate(zip(units, units[1:])):
                found.append((unit + 1, bank_index, slot, following, index % 2 == 0))
        return found

    def array_pins(self, count, x0):
        """x of every vertical that leaves the array."""
        pitch = self.pitch()
        centre = x0 - self.parts["rgd_unit"].bbox.left
        return [centre + slot * pitch + side * pitch / 2 for slot, _, side, _, _ in self.exits(count)]

    def array(self, banks, x0, y0):
        """Unit strips in the interleaved order, each bank's segment a serpentine from its bottom head,
        with a dummy strip at each end, shorted along its length and tied to VSS. Neighbouring strips of
        one chain are joined on met1; a chain that steps over the other bank's strips crosses them on met3."""
        unit = self.parts["rgd_unit"]
        pitch = self.pitch()
        before = self._counts()
        chains = [self._chain(nets) for nets in banks]
        count = len(self.arrangement(len(banks)))
        heads = [self.canvas.resistor(unit, x0 + slot * pitch, y0) for slot in range(count + 2)]
        for bottom, top in (heads[0], heads[-1]):
            self.canvas.box("met1", bottom.left, bottom.bottom, top.right, top.top)
        for link, bank_index, slot, following, at_top in self.jumpers(len(banks)):
            this, other = heads[slot][1 if at_top else 0], heads[following][1 if at_top else 0]
            if following == slot + 1:
                self.canvas.box("met1", this.left, this.bottom, other.right, other.top)
            else:
                self._bridge(chains[bank_index][link], this.center(), other.center())
        for slot, at_top, side, bank_index, link in self.exits(len(banks)):
            net = "VSS" if bank_index is None else chains[bank_index][link]
            self._head_pin(net, heads[slot][1 if at_top else 0], side * pitch / 2)
        # one implant and one rpm over the whole array
        for layer in ("psdm", "rpm"):
            found = self._new_boxes(before, ("rgd_unit",), layer)
            if found:
                _fill(self.canvas, layer, found)
        return db.DBox(x0, y0, x0 + (count + 1) * pitch + unit.bbox.width(), y0 + unit.bbox.height())

    def _bridge(self, net, start, end):
        """A met3 link between two heads at the same height, on via1 and via2 stacks; the router keeps
        its verticals off the stacks' met2 and its tracks off the link."""
        y = snap(start.y)
        for point in (start, end):
            x = snap(point.x)
            self.canvas.via1(x, y, horizontal=True)
            # the size of a router vertical's end, which is how the router sees it
            self.canvas.box("met2", x - 0.15, y - 0.185, x + 0.15, y + 0.185)
            self.canvas.square("via2", x, y, VIA2)
            self.canvas.obstacles.append(Wire(net, x, y, y))
        x1, x2 = sorted((snap(start.x), snap(end.x)))
        self.canvas.box("met3", x1 - MET3_END, y - MET3_WIDTH / 2, x2 + MET3_END, y + MET3_WIDTH / 2)
        self.canvas.fixed_tracks.append(Wire(net, y, x1, x2))

    def _chain(self, nets):
        chain = circuits.bank_nodes(self.sizes.bank)
        names = {"TOP": nets.top, "BOT": nets.bottom}
        return [names.get(net, nets.prefix + net) for net in chain]

    def _head_pin(self, net, head, offset):
        """A pin on a strip's head: at its centre for a bottom head, or run out by offset into the gap
        beside it for a top head."""
        centre = head.center()
        if not offset:
            self.canvas.via1(centre.x, centre.y)
            self.canvas.pins[net].append((snap(centre.x), snap(centre.y)))
            return
        x = snap(centre.x + offset)
        self.canvas.box("met1", min(x, centre.x), head.top - 0.5, max(x, centre.x), head.top - 0.24)
        y = snap(head.top - 0.37)
        self.canvas.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.canvas.square("via", x, y, 0.15)
        self.canvas.pins[net].append((x, y))

    def pair(self, kind, centre, y0, nets, cells=None):
        """Dummy, A, B, B, A, dummy inside a guard ring centred on x = centre; nets maps A and B to
        (source, drain, gate), and cells maps A, B and dummy to device cells of one geometry."""
        cells = cells or {role: f"pair_{kind}_unit" for role in ("A", "B", "dummy")}
        device = self.parts[cells["A"]]
        before = self._counts()
        pairs = self.sizes.inpair_n if kind == "n" else self.sizes.inpair_p
        left, right, top = _span(device)
        supply = "VSS" if kind == "n" else "VDD"
        pattern = ["dummy"] + ["A", "B", "B", "A"] * (pairs.units // 2) + ["dummy"]
        margin = 1.2
        width = (len(pattern) - 1) * (right + ROW_GAP) + right - left + 0.8 + 2 * margin
        x0 = snap(centre - width / 2 - TAP_WIDTH)
        inner_x = x0 + TAP_WIDTH
        inner_y = y0 + TAP_WIDTH
        x = inner_x + margin + 0.8 - left
        y = inner_y + margin
        boxes = []
        for role in pattern:
            source, drain, gate = (supply, supply, supply) if role == "dummy" else nets[role]
            boxes.append(self._mos(cells[role], x, y, source, drain, gate))
            x += right + ROW_GAP
        inner_right = max(box.right for box in boxes) + margin
        inner_top = max(box.top for box in boxes) + margin
        ring = self.canvas.ring(supply, "p" if kind == "n" else "n", inner_x, inner_y, inner_right, inner_top)
        for layer in (("nsdm", "hvntm") if kind == "n" else ("psdm",)):
            found = self._new_boxes(before, set(cells.values()), layer)
            if found:
                _fill(self.canvas, layer, found)
        if kind == "p":
            self.canvas.box("nwell", ring.left - NWELL_OVER_TAP, ring.bottom - NWELL_OVER_TAP,
                            ring.right + NWELL_OVER_TAP, ring.top + NWELL_OVER_TAP)
            return ring.enlarged(db.DVector(NWELL_OVER_TAP, NWELL_OVER_TAP))
        return ring

    def finish(self, ports, hvi_boxes):
        for box in hvi_boxes:
            self.canvas.box("hvi", box.left, box.bottom, box.right, box.top)
        bbox = self.canvas.bbox()
        levels = []
        y = snap(bbox.bottom - 4.0)
        while y < bbox.top + 4.0:
            if not any(low < y < high for low, high in self.no_tracks):
                levels.append(y)
            y = snap(y + TRACK_STEP)
        self.canvas.route(levels)
        for port in ports:
            self.canvas.label(port)


def draw_bank_region(plan, banks, x0, y0):
    array_x = x0 + 0.5
    rows = plan.switch_rows(banks, x0, y0, plan.array_pins(len(banks), array_x))
    array = plan.array(banks, array_x, rows.top + ARRAY_CLEARANCE)
    plan.no_tracks.append((array.bottom + 0.2, array.top - 0.2))
    return rows, array


def rgd_bank(layout, sizes, parts):
    plan = Floorplan(layout, "rgd_bank", sizes, parts)
    nets = BankNets("", "TOP", "BOT", "B")
    rows, array = draw_bank_region(plan, [nets], 0.0, 0.0)
    plan.finish(circuits.rgd_bank(sizes.bank).port_names, [rows.enlarged(db.DVector(0.5, 0.3))])
    return plan.canvas


def inpair(layout, sizes, parts, kind):
    cell = circuits.inpair(sizes, kind)
    plan = Floorplan(layout, cell.name, sizes, parts)
    first, second = (1, 2) if kind == "n" else (3, 4)
    codes = ("RGD1_", "RGD2_") if kind == "n" else ("RGD2_", "RGD1_")
    banks = [BankNets(f"X{first}_", f"S{first}", "TAIL", codes[0]),
             BankNets(f"X{second}_", f"S{second}", "TAIL", codes[1])]
    rows, array = draw_bank_region(plan, banks, 0.0, 0.0)
    nets = {"A": (f"S{first}", f"D{first}", "INP"), "B": (f"S{second}", f"D{second}", "INN")}
    ring = plan.pair(kind, array.center().x, array.top + 2.5, nets)
    plan.finish(cell.port_names, [rows.enlarged(db.DVector(0.5, 0.3)), ring.enlarged(db.DVector(0.5, 0.5))])
    return plan.canvas


def build(sizes, kit, out_dir):
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    from . import buf32
    names = ["rgd_bank", "inpair_n", "inpair_p"]
    specs = device_specs(sizes)
    # the whole buffer only from a file that sizes it
    if sizes.devices:
        specs += buf32.device_specs(sizes)
        names.append("buf32")
    library = devices.generate(kit, specs, out_dir / "devices.gds")
    written = {}
    for name in names:
        layout = db.Layout()
        layout.read(str(library))
        parts = {cell.name: devices.terminals(layout, cell.name) for cell in layout.each_cell()
                 if cell.name != "devices"}
        layout.delete_cell(layout.cell("devices").cell_index())
        if name == "buf32":
            plan = buf32.draw(layout, sizes, parts)
            canvas = plan.canvas
            (out_dir / "buf32.area.json").write_text(json.dumps(buf32.areas(plan), indent=1) + "\n")
        elif name == "rgd_bank":
            canvas = rgd_bank(layout, sizes, parts)
        else:
            canvas = inpair(layout, sizes, parts, name[-1])
        # only the devices this cell uses stay in its file
        keep = {canvas.cell.cell_index()} | set(canvas.cell.called_cells())
        for cell in list(layout.each_cell()):
            if cell.cell_index() not in keep:
                layout.delete_cell(cell.cell_index())
        path = out_dir / f"{name}.gds"
        temporary = path.with_name(f".{name}.part.gds")
        layout.write(str(temporary))
        temporary.replace(path)
        written[name] = path
    return written
