"""Placement, taps, guard rings and wiring of a cell, on klayout.db."""

import math
from collections import defaultdict
from dataclasses import dataclass

import klayout.db as db

from .tech import (CONTACT, CONTACT_PITCH, IMPLANT_OVER_TAP, LAYERS, MET2_END, MET2_SPACE, MET2_WIDTH,
                   MET3_END, MET3_MIN_LENGTH, MET3_SPACE, MET3_WIDTH, TAP_WIDTH, VIA, VIA2, VIA_PAD_LONG,
                   VIA_PAD_SHORT, snap)


# longest vertical from a pin straight onto a rail; farther pins go by a track
RAIL_REACH = 12.0
# how far past its tracks a riser between two zones may stand
RISER_REACH = 40.0
# A wide net's wires are 1.1 um on met2 and met3 (3.1 and 7.5 mA at the kit's average limits of 2.8 and
# 6.8 mA/um at 90 C), and it changes layer through three via2 (0.48 mA each) or three via1 (0.29 mA each).
WIDE = 1.1
WIDE_END = 0.6
VIA_STEP = 0.4


class RouteError(Exception):
    def __init__(self, message, net=None):
        super().__init__(message)
        self.net = net


@dataclass
class Rail:
    net: str
    x1: float
    x2: float
    y: float


@dataclass
class Wire:
    """A met2 vertical (at is its x) or a met3 track (at is its y), from low to high along it."""
    net: str
    at: float
    low: float
    high: float
    width: float = 0.0    # 0 for the layer's own width
    end: float = 0.0      # past the last via, 0 for the layer's own


def _blocked(wires, net, at, low, high, width, space, end, default_width, default_end):
    """Whether a wire would come too close to one of another net's, or run beside one of its own
    closer than the spacing; wires of one net on the same line merge."""
    for other in wires:
        if other.net == net and abs(other.at - at) < 1e-6:
            continue
        other_width = other.width or default_width
        other_end = other.end or default_end
        if abs(other.at - at) < (width + other_width) / 2 + space - 1e-9 and (
                low - end < other.high + other_end + space - 1e-9 and other.low - other_end < high + end + space - 1e-9):
            return True
    return False


class Lines:
    """The wires of a list that only grows, in bins by the line they run on.

    The router asks whether a wire is free some 300000 times for buf32, and a scan of every wire drawn
    took nine tenths of ledgm layout's time. Only wires closer than their widths and the spacing can
    block, so _blocked is given those bins alone and answers as it would for the whole list."""

    BIN = 2.0

    def __init__(self, wires, default_width):
        self.wires = wires
        self.default_width = default_width
        self.count = 0
        self.bins = defaultdict(list)
        self.widest = 0.0

    def near(self, at, width, space):
        for wire in self.wires[self.count:]:
            self.bins[math.floor(wire.at / self.BIN)].append(wire)
            self.widest = max(self.widest, wire.width or self.default_width)
        self.count = len(self.wires)
        reach = (width + self.widest) / 2 + space
        found = []
        for key in range(math.floor((at - reach) / self.BIN), math.floor((at + reach) / self.BIN) + 1):
            found += self.bins.get(key, ())
        return found


class Canvas:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.pins = defaultdict(list)
        self.rails = defaultdict(list)
        self.verticals = []
        self.tracks = []
        self.placements = defaultdict(list)  # device cell -> transformations of its instances
        self.zones = []  # y bands whose pins share a track; a net in several is joined by risers
        # wiring drawn before routing, which the router keeps clear of
        self.obstacles = []
        self.fixed_tracks = []
        self.wide = set()      # nets whose wires carry the output current
        self.heavy = set()     # (net, x, y) of pins that take their current straight to a track
        self._lines = {}

    # drawing
    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))

    def region(self, layer, region):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(region)

    def text(self, layer, string, x, y):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DText(string, snap(x), snap(y)))

    def square(self, layer, x, y, size):
        # centre on the grid first, so that every edge is on it too
        x, y = snap(x), snap(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via1(self, x, y, horizontal=False):
        x, y = snap(x), snap(y)
        long, short = (VIA_PAD_LONG, VIA_PAD_SHORT) if horizontal else (VIA_PAD_SHORT, VIA_PAD_LONG)
        self.box("met1", x - long / 2, y - short / 2, x + long / 2, y + short / 2)
        self.square("via", x, y, VIA)

    def bbox(self):
        return self.cell.dbbox()

    # devices
    def instance(self, device, x, y):
        """Place a device so that its reference x (first strip, or left edge) is at x and its diffusion
        (or body) starts at y."""
        reference = device.strips[0].center().x if device.strips else device.bbox.left
        base = device.diff.bottom if device.diff else device.bbox.bottom
        trans = db.DTrans(db.DVector(snap(x - reference), snap(y - base)))
        self.cell.insert(db.DCellInstArray(self.layout.cell(device.name).cell_index(), trans))
        self.placements[device.name].append(trans)
        return trans

    def mos(self, device, x, y, source, drain, gate, gate_side="left", heavy=False, gate_offset=0.6):
        """Place a transistor with its first source strip at x and its diffusion starting at y, and give
        every source, drain and gate its pin. A heavy device's source and drain strips get a column of
        via1 under a wide met2 pad, and their pins go straight to their net's track. Returns its drawn
        box, gate via included."""
        trans = self.instance(device, x, y)
        strips = [trans * box for box in device.strips]
        for index, strip in enumerate(strips):
            net = source if index % 2 == 0 else drain
            centre = strip.center()
            pin = (snap(centre.x), snap(centre.y))
            self.pins[net].append(pin)
            if not heavy:
                self.via1(centre.x, centre.y)
                continue
            count = max(1, min(4, int((strip.height() - 0.4) / VIA_STEP) + 1))
            ys = [pin[1] + (index - (count - 1) / 2) * VIA_STEP for index in range(count)]
            for at in ys:
                self.square("via", pin[0], at, VIA)
            self.box("met1", pin[0] - VIA_PAD_SHORT / 2, ys[0] - VIA_PAD_LONG / 2, pin[0] + VIA_PAD_SHORT / 2,
                     ys[-1] + VIA_PAD_LONG / 2)
            self.box("met2", pin[0] - WIDE / 2, ys[0] - WIDE_END, pin[0] + WIDE / 2, ys[-1] + WIDE_END)
            self.obstacles.append(Wire(net, pin[0], ys[0], ys[-1], WIDE, WIDE_END))
            self.heavy.add((net, *pin))
        gates = [trans * box for box in device.gates]
        bar = gates[0]
        for box in gates[1:]:
            bar += box
        if gate_side == "left":
            pad = snap(strips[0].center().x - gate_offset)
        else:
            pad = snap(strips[-1].center().x + gate_offset)
        # one bar over every finger's gate contact, run out to a via beside the device
        self.box("met1", min(bar.left, pad), bar.bottom, max(bar.right, pad), bar.top)
        gate_y = snap(bar.center().y)
        self.via1(pad, gate_y, horizontal=True)
        self.pins[gate].append((pad, gate_y))
        drawn = trans * device.bbox
        return db.DBox(min(drawn.left, pad - 0.3), drawn.bottom, max(drawn.right, pad + 0.3), bar.top + 0.2)

    def resistor(self, device, x, y):
        """Place a resistor with its left edge at x and its bottom at y; returns its bottom and top heads."""
        trans = self.instance(device, x, y)
        return [trans * box for box in device.heads]

    # taps
    def _contacts(self, low, high, at, vertical=False):
        """licon and mcon at their pitch from low to high, 0.2 um in from each end, along x at y = at
        (or along y at x = at)."""
        count = int((high - low - 2 * 0.2 - CONTACT) / CONTACT_PITCH) + 1
        # snap the first contact only, so the pitch stays exact
        start = snap((low + high) / 2 - (count - 1) * CONTACT_PITCH / 2)
        for index in range(count):
            along = start + index * CONTACT_PITCH
            x, y = (at, along) if vertical else (along, at)
            self.square("licon", x, y, CONTACT)
            self.square("mcon", x, y, CONTACT)

    def tap_rail(self, net, kind, x1, x2, y):
        """A horizontal tap strip with its contacts and met1, centred on y."""
        half = TAP_WIDTH / 2
        for layer in ("tap", "li", "met1"):
            self.box(layer, x1, y - half, x2, y + half)
        margin = IMPLANT_OVER_TAP
        self.box("psdm" if kind == "p" else "nsdm", x1 - margin, y - half - margin, x2 + margin, y + half + margin)
        self._contacts(x1, x2, y)
        self.rails[net].append(Rail(net, snap(x1), snap(x2), snap(y)))

    def ring(self, net, kind, x1, y1, x2, y2):
        """A guard ring whose inner edge is the box given; its top and bottom sides are rails."""
        width = TAP_WIDTH
        sides = [(x1 - width, y1 - width, x2 + width, y1), (x1 - width, y2, x2 + width, y2 + width),
                 (x1 - width, y1, x1, y2), (x2, y1, x2 + width, y2)]
        for side in sides:
            for layer in ("tap", "li", "met1"):
                self.box(layer, *side)
        self._contacts(x1 - width, x2 + width, y1 - width / 2)
        self._contacts(x1 - width, x2 + width, y2 + width / 2)
        self._contacts(y1, y2, x1 - width / 2, vertical=True)
        self._contacts(y1, y2, x2 + width / 2, vertical=True)
        margin = IMPLANT_OVER_TAP
        outer = db.DBox(x1 - width - margin, y1 - width - margin, x2 + width + margin, y2 + width + margin)
        inner = db.DBox(x1 + margin, y1 + margin, x2 - margin, y2 - margin)
        dbu = self.layout.dbu
        implant = db.Region(outer.to_itype(dbu)) - db.Region(inner.to_itype(dbu))
        self.region("psdm" if kind == "p" else "nsdm", implant)
        half = width / 2
        self.rails[net].append(Rail(net, snap(x1 - width), snap(x2 + width), snap(y1 - half)))
        self.rails[net].append(Rail(net, snap(x1 - width), snap(x2 + width), snap(y2 + half)))
        return db.DBox(x1 - width, y1 - width, x2 + width, y2 + width)

    # routing
    def _size(self, net, layer, wide=True):
        """Width and end of a wire: a wide net's tracks and risers are wide, and of its verticals those
        from heavy pins."""
        if wide and net in self.wide:
            return WIDE, WIDE_END
        return (MET2_WIDTH, MET2_END) if layer == "met2" else (MET3_WIDTH, MET3_END)

    def _near(self, name, default_width, at, width, space):
        """Wires of self.verticals or self.tracks that may come within space of a wire at `at`; a new list
        under that name gets new bins."""
        wires = getattr(self, name)
        lines = self._lines.get(name)
        if lines is None or lines.wires is not wires:
            lines = self._lines[name] = Lines(wires, default_width)
        return lines.near(at, width, space)

    def _vertical_free(self, net, x, y1, y2, planned=(), wide=False):
        y1, y2 = sorted((y1, y2))
        width, end = self._size(net, "met2", wide)
        near = self._near("verticals", MET2_WIDTH, x, width, MET2_SPACE)
        return not _blocked(near + list(planned), net, x, y1, y2, width, MET2_SPACE, end, MET2_WIDTH, MET2_END)

    def _track_free(self, net, y, x1, x2):
        # judged as drawn, a short track at its least length
        x1, x2 = sorted((x1, x2))
        if x2 - x1 < MET3_MIN_LENGTH:
            middle = (x1 + x2) / 2
            x1, x2 = middle - MET3_MIN_LENGTH / 2, middle + MET3_MIN_LENGTH / 2
        width, end = self._size(net, "met3")
        near = self._near("tracks", MET3_WIDTH, y, width, MET3_SPACE)
        return not _blocked(near, net, y, x1, x2, width, MET3_SPACE, end, MET3_WIDTH, MET3_END)

    def _add_vertical(self, net, x, y1, y2, wide=False):
        y1, y2 = sorted((y1, y2))
        width, end = self._size(net, "met2", wide)
        self.verticals.append(Wire(net, x, y1, y2, width, end))
        self._drawing.append(("met2", x - width / 2, y1 - end, x + width / 2, y2 + end))

    def _add_track(self, net, y, x1, x2):
        x1, x2 = sorted((x1, x2))
        if x2 - x1 < MET3_MIN_LENGTH:
            middle = (x1 + x2) / 2
            x1, x2 = middle - MET3_MIN_LENGTH / 2, middle + MET3_MIN_LENGTH / 2
        width, end = self._size(net, "met3")
        self.tracks.append(Wire(net, y, x1, x2, width, end))
        self._drawing.append(("met3", x1 - end, y - width / 2, x2 + end, y + width / 2))

    def _add_via(self, layer, x, y, wide=False):
        # a wide wire changes layer through three vias side by side, on one met1 bar where that is via1
        offsets = (-VIA_STEP, 0.0, VIA_STEP) if wide else (0.0,)
        for offset in offsets:
            self._drawing.append((layer, x + offset, y))
        if layer == "via1" and len(offsets) > 1:
            self._drawing.append(("met1", x - VIA_STEP - VIA_PAD_LONG / 2, y - VIA_PAD_SHORT / 2,
                                  x + VIA_STEP + VIA_PAD_LONG / 2, y + VIA_PAD_SHORT / 2))

    def _rail_drop(self, net, x, y):
        """Join a pin straight up or down to a nearby rail of its net, the nearest first."""
        for rail in sorted(self.rails[net], key=lambda rail: abs(rail.y - y)):
            if abs(rail.y - y) > RAIL_REACH:
                break
            if rail.x1 + 0.2 <= x <= rail.x2 - 0.2 and self._vertical_free(net, x, y, rail.y):
                self._add_vertical(net, x, y, rail.y)
                self._add_via("via1", x, rail.y)
                return True
        return False

    def _rail_points(self, net):
        """Points along each rail where a strap can come down, its ends first, out of the way of the rest."""
        for rail in self.rails[net]:
            steps = int((rail.x2 - rail.x1 - 0.4) / 0.21)
            xs = [snap(rail.x1 + 0.2 + step * 0.21) for step in range(steps + 1)]
            yield rail, sorted(xs, key=lambda x: min(x - rail.x1, rail.x2 - x))

    def _plan(self, net, y, pins, rails):
        """Verticals and the track span for a net on a track at y, or None where something is in the way."""
        verticals = []
        # a net's own verticals of this plan keep their spacing from each other too
        planned = []
        for x, pin_y in pins:
            wide = (net, x, pin_y) in self.heavy
            if not self._vertical_free(net, x, pin_y, y, planned, wide):
                return None
            verticals.append((x, pin_y))
            planned.append(Wire(net, x, min(pin_y, y), max(pin_y, y), *self._size(net, "met2", wide)))
        for rail, xs in rails:
            for x in xs:
                if self._vertical_free(net, x, rail.y, y, planned):
                    verticals.append((x, rail.y))
                    planned.append(Wire(net, x, min(rail.y, y), max(rail.y, y), *self._size(net, "met2", False)))
                    break
            else:
                return None
        xs = [x for x, _ in verticals]
        if not self._track_free(net, y, min(xs), max(xs)):
            return None
        return verticals

    def _route_net(self, net, pins, levels):
        # a net's rails are strapped to its track where it has leftover pins or more than one rail
        rails = self.rails.get(net, [])
        rails = list(self._rail_points(net)) if len(rails) > 1 or (pins and rails) else []
        if len(pins) + len(rails) < 2:
            for x, y in pins:
                self._add_vertical(net, x, y, y, (net, x, y) in self.heavy)
            return
        if not rails and len({x for x, _ in pins}) == 1:
            x = pins[0][0]
            ys = [y for _, y in pins]
            wide = any((net, x, y) in self.heavy for y in ys)
            if not self._vertical_free(net, x, min(ys), max(ys), wide=wide):
                raise RouteError(f"net {net}: its one vertical is blocked at x = {x}", net)
            self._add_vertical(net, x, min(ys), max(ys), wide)
            return
        groups = self._zoned(pins, rails)
        spans = [self._connect(net, group_pins, group_rails, levels) for group_pins, group_rails in groups]
        for lower, upper in zip(spans, spans[1:]):
            self._riser(net, lower, upper)

    def _zoned(self, pins, rails):
        """Pins and rail points grouped by the zone they sit in, bottom zone first; one group without zones."""
        if not self.zones:
            return [(pins, rails)]

        def zone(y):
            for index, (low, high) in enumerate(self.zones):
                if low <= y <= high:
                    return index
            return min(range(len(self.zones)), key=lambda index: min(abs(y - self.zones[index][0]),
                                                                     abs(y - self.zones[index][1])))

        groups = {}
        for pin in pins:
            groups.setdefault(zone(pin[1]), ([], []))[0].append(pin)
        for rail in rails:
            groups.setdefault(zone(rail[0].y), ([], []))[1].append(rail)
        return [groups[index] for index in sorted(groups)]

    def _connect(self, net, pins, rails, levels):
        """One track for the pins and rails given, or else each half of them by x on its own track with a
        riser between; returns the span of a track that holds them all."""
        span = self._track_for(net, pins, rails, levels)
        if span is not None:
            return span
        ends = sorted([(pin[0], "pin", pin) for pin in pins] + [(rail.x1, "rail", (rail, xs)) for rail, xs in rails],
                      key=lambda item: item[0])
        if len(ends) < 2:
            raise RouteError(f"net {net}: no free track for {len(pins)} pins and {len(rails)} rails", net)
        middle = len(ends) // 2
        halves = []
        for part in (ends[:middle], ends[middle:]):
            halves.append(self._connect(net, [item for _, kind, item in part if kind == "pin"],
                                        [item for _, kind, item in part if kind == "rail"], levels))
        self._riser(net, halves[0], halves[1])
        return halves[0]

    def _track_for(self, net, pins, rails, levels):
        """Commit one track of a net with the verticals of the pins and rails given; returns (y, x1, x2),
        or None where no level is free."""
        ys = [y for _, y in pins] + [rail.y for rail, _ in rails]
        centre = sum(ys) / len(ys)
        for y in sorted(levels, key=lambda level: abs(level - centre)):
            plan = self._plan(net, y, pins, rails)
            if plan is not None:
                break
        else:
            return None
        for index, (x, pin_y) in enumerate(plan):
            wide = index < len(pins) and (net, x, pin_y) in self.heavy
            self._add_vertical(net, x, pin_y, y, wide)
            self._add_via("via2", x, y, wide)
        for x, pin_y in plan[len(pins):]:
            self._add_via("via1", x, pin_y)
        xs = [x for x, _ in plan]
        self._add_track(net, y, min(xs), max(xs))
        return y, min(xs), max(xs)

    def _riser(self, net, lower, upper):
        """A vertical between two tracks of one net, each track run out to it where needed."""
        (y1, a1, a2), (y2, b1, b2) = lower, upper
        if abs(y1 - y2) < 1e-6 and not (a2 < b1 or b2 < a1):
            return
        low, high = min(a1, b1), max(a2, b2)
        candidates = []
        x = snap(low - RISER_REACH)
        while x <= high + RISER_REACH:
            cost = max(0.0, a1 - x, x - a2) + max(0.0, b1 - x, x - b2)
            candidates.append((cost, x))
            x = snap(x + 0.21)
        for _, x in sorted(candidates):
            wide = net in self.wide
            if not self._vertical_free(net, x, y1, y2, wide=wide):
                continue
            if not (self._track_free(net, y1, min(a1, x), max(a2, x))
                    and self._track_free(net, y2, min(b1, x), max(b2, x))):
                continue
            # tracks on neighbouring levels overlap once both reach x, which joins them without vias
            if abs(y1 - y2) >= VIA2 + 0.2:
                self._add_vertical(net, x, y1, y2, wide)
                self._add_via("via2", x, y1, wide)
                self._add_via("via2", x, y2, wide)
            if x < a1 or x > a2:
                self._add_track(net, y1, min(a1, x), max(a2, x))
            if x < b1 or x > b2:
                self._add_track(net, y2, min(b1, x), max(b2, x))
            return
        raise RouteError(f"net {net}: no riser between its tracks at {y1:g} and {y2:g}", net)

    def route(self, levels, attempts=60):
        """Route every net; levels are the heights a track may take.

        Each terminal gets a met2 vertical (via1 onto its met1) up or down to a met3 track of its net
        (via2), so two nets meet only where a vertical crosses a track, on different layers. A supply
        terminal drops onto a nearby rail of its net instead. A net that finds no way is routed first
        in the next attempt, up to the given number of attempts.
        """
        first = []
        for _ in range(attempts):
            self.verticals, self.tracks, self._drawing = [], [], []
            try:
                self._route_all(levels, first)
            except RouteError as error:
                net = error.net
                if net in first:
                    first.remove(net)
                first.insert(0, net)
                failure = error
                continue
            for item in self._drawing:
                if item[0] in ("met2", "met3"):
                    self.box(*item)
                elif item[0] == "via1":
                    self.via1(item[1], item[2], horizontal=True)
                elif item[0] == "met1":
                    self.box(*item)
                else:
                    self.square("via2", item[1], item[2], VIA2)
            return
        raise RouteError(f"{failure} (after {attempts} attempts)", failure.net)

    def _route_all(self, levels, first):
        # every pin keeps its spot, so no other net's vertical runs over it before its own net is routed
        self.verticals = list(self.obstacles)
        self.verticals += [Wire(net, x, y, y, *self._size(net, "met2", (net, x, y) in self.heavy))
                           for net, pins in self.pins.items() for x, y in set(pins)]
        self.tracks = list(self.fixed_tracks)
        leftover = {}
        for net in first:
            leftover[net] = self._drop(net)
        for net in sorted(set(self.pins) | set(self.rails)):
            if net not in leftover:
                leftover[net] = self._drop(net)
        # nets that failed before go first, then supply straps while the rails' ends are still free
        order = sorted(leftover, key=lambda net: (first.index(net) if net in first else len(first),
                                                  not self.rails.get(net), -len(leftover[net]), net))
        for net in order:
            self._route_net(net, leftover[net], levels)

    def _drop(self, net):
        pins = sorted(set(self.pins[net]))
        if self.rails.get(net):
            pins = [pin for pin in pins if (net, *pin) in self.heavy or not self._rail_drop(net, *pin)]
        return pins

    def label(self, net):
        """Label a port on its own metal: its track, else its rail, else its first pin."""
        tracks = [track for track in self.tracks if track.net == net]
        if tracks:
            track = tracks[0]
            self.text("met3.label", net, (track.low + track.high) / 2, track.at)
        elif self.rails.get(net):
            rail = self.rails[net][0]
            self.text("met1.label", net, (rail.x1 + rail.x2) / 2, rail.y)
        elif self.pins.get(net):
            x, y = self.pins[net][0]
            self.text("met1.label", net, x, y)
        else:
            raise RouteError(f"port {net} has no metal to label")
