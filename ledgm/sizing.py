"""Sizing of the whole buffer from a panel file, the gm/ID tables and the Pelgrom coefficients.

A design point holds the currents, the boost, the Miller capacitance and the bank. Each device gets its
width from its current and inversion level through the gm/ID tables; the relations of the plan are then
evaluated at their worst corners, and a point that misses one is refused."""

import json
import math
import re
from dataclasses import asdict, dataclass, field
from pathlib import Path

from . import buffer, corners, kit as kits, spice, stepmodel, tables
from .sizes import MOS_W_MIN, RESISTOR_WIDTHS

# the table's longest length; a longer device is a stack of series devices of at most MAX_L each
TABLE_L = 4.0
MAX_L = 16.0
# |V_DS| at which every width is looked up
SIZING_VDS = 1.0
SPEC = corners.SPEC
STEP_LOAD_OHM = 3e3
STEP_LOAD_F = 220e-12
ROW_TIME_S = 3.6e-6
CHARGE_MIN_PCT = 95.0
OFFSET_MAX_MV = 10.0
IQ_MAX_UA = 30.0
PM_LOAD_F = 20e-12
PM_MIN_DEG = 45.0
LONG_ROUTING_KOHM = 1.8
SHORT_ROUTING_KOHM = 0.3


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    """The design choices; currents in uA, capacitance in pF, lengths in um."""
    i_ref: float = 1.0          # IBIAS
    i_tail: float = 1.0         # quiescent tail of each pair
    i_fold: float = 1.0         # each folding source, the pair's share plus the branch
    i_bias: float = 0.5         # cascode and class-AB bias branches
    i_detector: float = 1.0     # tail of each boost detector, the most one direction can add
    boost_ratio: float = 12.0   # tail boost over the detector's excess
    share_ratio: float = 20.0   # each folding share over the detector's excess
    threshold_ratio: float = 3.0
    i_out: float = 7.0          # quiescent output current, which sizes the output devices
    i_class_ab: float = 0.25    # each class-AB bias branch
    replica_ratio: float = 20.0 # output device over its replica in the class-AB bias
    control_ratio_n: float = 1.0  # class-AB bias diode over the NMOS control device it sets
    control_ratio_p: float = 6.0  # the same on the PMOS side
    cc_pf: float = 2.0          # both Miller capacitors together
    bank_width: float = 0.69
    unit_length: float = 28.0
    r0_units: int = 2
    pair_n: tuple = (30.0, 2.0)
    pair_p: tuple = (40.0, 4.0)

    def check(self):
        for name, value in asdict(self).items():
            values = value if isinstance(value, (tuple, list)) else (value,)
            for item in values:
                if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item) \
                        or item <= 0:
                    raise SizingError(f"point: {name} must be a positive number, not {value!r}")
        if self.i_fold <= self.i_tail / 2:
            raise SizingError(f"point: i_fold ({self.i_fold:g} uA) must exceed half the tail "
                              f"({self.i_tail / 2:g} uA), or the folding branch carries no current")
        for name in ("pair_n", "pair_p"):
            if not isinstance(getattr(self, name), (tuple, list)) or len(getattr(self, name)) != 2:
                raise SizingError(f"point: {name} must be (width, length) in um, not {getattr(self, name)!r}")
        if not any(abs(self.bank_width - width) < 1e-9 for width in RESISTOR_WIDTHS):
            raise SizingError(f"point: bank_width {self.bank_width:g} um is not one the generator draws")
        if int(self.r0_units) != self.r0_units:
            raise SizingError(f"point: r0_units must be a whole number, not {self.r0_units!r}")
        return self


# roles: name -> (length, stack, current in uA as a function of the point, gm/ID in 1/V)
# Inversion levels are the design's: strong inversion where matching or a bias voltage matters, weak
# inversion for the cascodes, the class-AB control and the output, whose gm counts.
def _roles(point):
    ref, tail, fold, bias = point.i_ref, point.i_tail, point.i_fold, point.i_bias
    branch = fold - tail / 2
    return {
        "MB": (4.0, 1, ref, 9.31), "MTN": (4.0, 1, tail, 9.31), "MBN1": (4.0, 1, ref, 9.31),
        "MBN4": (4.0, 1, fold, 9.31), "MBN2": (4.0, 1, bias, 9.31), "MBN3": (4.0, 1, point.i_class_ab, 9.31),
        "MTDU": (4.0, 1, point.i_detector, 9.31),
        "MBP": (4.0, 1, ref, 8.39), "MTP": (4.0, 1, tail, 8.39), "MBP2": (4.0, 1, bias, 8.39),
        "MBP3": (4.0, 1, point.i_class_ab, 8.39), "MTDD": (4.0, 1, point.i_detector, 8.39),
        "MPF": (MAX_L, 5, fold, 3.79), "M5": (MAX_L, 5, fold, 3.79), "M6": (MAX_L, 5, fold, 3.79),
        "MCP": (8.0, 1, bias, 2.7), "MCN": (16.0, 1, bias, 3.28),
        "M7": (1.0, 1, branch, 19.67), "M8": (1.0, 1, branch, 19.67),
        "M9": (MAX_L, 1, fold, 6.0), "M10": (MAX_L, 1, fold, 6.0),
        "M20": (1.0, 1, branch, 18.28), "M19": (1.0, 1, branch, 18.49),
        "MNO": (1.0, 1, point.i_out, 16.48), "MPO": (1.0, 1, point.i_out, 16.81),
        "MDU1": (MAX_L, 1, point.i_detector / 2, 4.66), "MDU2": (MAX_L, 1, point.i_detector / 2, 4.66),
        "MDD1": (8.0, 1, point.i_detector / 2, 3.79), "MDD2": (8.0, 1, point.i_detector / 2, 3.79),
        "MPYU": (1.0, 1, point.i_detector / 2, 15.02), "MNYD": (1.0, 1, point.i_detector / 2, 15.37),
    }


# copies of a diode: name -> (diode, ratio as a function of the point)
def _copies(point):
    boost, share, threshold = point.boost_ratio, point.share_ratio, point.threshold_ratio
    replica = point.replica_ratio
    return {
        # class-AB loop: replicas of the output devices and of the control devices
        "MRN1": ("MNO", 1 / replica), "MRP1": ("MPO", 1 / replica),
        "MRN2": ("M20", point.control_ratio_n), "MRP2": ("M19", point.control_ratio_p), "M14": ("M20", 1.0), "M13": ("M19", 1.0),
        # the NMOS cascodes, half the PMOS ones, whose weak inversion leaves the width free
        "M11": ("M7", 0.5), "M12": ("M7", 0.5),
        "MPXU": ("MPYU", threshold), "MNXD": ("MNYD", threshold),
        "MPZU": ("MPYU", 1.0), "MNZD": ("MNYD", 1.0),
        "MPBU": ("MPYU", 1.0), "MLU1": ("MPYU", 1.0), "MLU2": ("MPYU", 1.0), "MPDD": ("MPYU", 1.0),
        "MNS": ("MNYD", 1.0), "MNBD": ("MNYD", 1.0),
        "MFAU": ("MPYU", share), "MFBU": ("MPYU", share), "MFAD": ("MPYU", share), "MFBD": ("MPYU", share),
        "MPTU": ("MPYU", boost), "MPTD": ("MPYU", boost),
        "MNTU": ("MNYD", boost), "MNTD": ("MNYD", boost),
    }


@dataclass
class Relation:
    name: str
    value: float
    limit: float
    unit: str
    sense: str              # "min" or "max"
    where: str = ""
    notes: list = field(default_factory=list)

    @property
    def margin(self):
        return self.value - self.limit if self.sense == "min" else self.limit - self.value

    @property
    def met(self):
        return self.margin >= 0

    def line(self):
        bound = ">=" if self.sense == "min" else "<="
        return (f"{self.name:<16} {self.value:10.3f} {bound} {self.limit:<8g} {self.unit:<7} margin "
                f"{self.margin:+.3f} {self.unit}  ({self.where})")


@dataclass
class Result:
    point: Point
    devices: dict
    capacitors: dict
    relations: list
    passives: dict
    figures: dict

    @property
    def misses(self):
        return [relation for relation in self.relations if not relation.met]

    def table(self):
        return "\n".join(relation.line() for relation in self.relations)


def worst(values, key=lambda item: item):
    """The least of values by key; ties keep the first. Used for every worst-corner pick."""
    values = list(values)
    if not values:
        raise SizingError("nothing to pick the worst of")
    for item in values:
        figure = key(item)
        if not isinstance(figure, (int, float)) or not math.isfinite(figure):
            raise SizingError(f"a figure to compare is not a finite number: {item!r}")
    best = values[0]
    for item in values[1:]:
        if key(item) < key(best):
            best = item
    return best


# device sizes

def _density(lookup, length, gm_id, vds):
    """Current density (A/um) at gm/ID; past the table's longest length the square law scales it by L."""
    table_length = min(length, TABLE_L)
    try:
        density = lookup.at_gm_id("id", gm_id, table_length, vds)
    except tables.TablesError as error:
        raise SizingError(f"{lookup.device}: {error}") from None
    return density * table_length / length


def size_devices(point, lookups):
    devices = {}
    for name, (length, stack, current, gm_id) in _roles(point).items():
        kind = buffer.TOPOLOGY[name][0]
        density = _density(lookups[kind], length * stack, gm_id, SIZING_VDS)
        width = current * 1e-6 / density
        devices[name] = buffer.Device(max(_round(width), MOS_W_MIN), length, stack)
    for name, (diode, ratio) in _copies(point).items():
        base = devices[diode]
        devices[name] = buffer.Device(max(_round(base.w * ratio), MOS_W_MIN), base.l, 1)
    missing = sorted(set(buffer.TOPOLOGY) - set(devices))
    if missing:
        raise SizingError(f"no rule sizes {', '.join(missing)}")
    return devices


def _round(width):
    return round(width * 20) / 20 if width < 10 else round(width * 2) / 2


# passives at each corner, from the kit

LIBRARY = "libs.tech/combined"
PASSIVE_NAMES = {"nom": "typical", "high": "high", "low": "low"}


def corner_header(kit, corner):
    """The kit's continuous models with the corner's transistors, resistors and capacitors."""
    root = kit.root / LIBRARY
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    for name in (f"parameters_fet_{corner.process}", f"parameters_res_{corner.res}",
                 f"parameters_cap_{corner.cap}", "models_global", "models_fet", "models_bjt", "models_diodes",
                 "models_resistors", "models_capacitors"):
        lines.append(f'.include "{root}/continuous/{name}.spice"')
    res, cap = PASSIVE_NAMES[corner.res], PASSIVE_NAMES[corner.cap]
    for name in (f"corners/{corner.process}.spice", f"corners/{corner.process}/specialized_cells.spice",
                 f"rescap/res_{res}__cap_{cap}.spice", f"rescap/res_{res}__cap_{cap}__lin.spice"):
        lines.append(f'.include "{root}/{name}"')
    for line in lines[1:]:
        path = Path(line.split('"')[1])
        if not path.is_file():
            raise SizingError(f"kit {kit.name!r} has no {path}")
    lines.append(f".temp {corner.temp:g}")
    return "\n".join(lines)


def _passive_job(kit, corner, point, cap_side):
    width = f"{point.bank_width:.2f}".replace(".", "p")
    deck = "\n".join([
        f"* unit resistor and Miller capacitor at {corner.name}",
        corner_header(kit, corner),
        "VR r 0 1",
        f"XR r 0 0 sky130_fd_pr__res_high_po_{width} L={point.unit_length:g} mult=1 m=1",
        "VC c 0 dc 0 ac 1",
        f"XC c 0 sky130_fd_pr__cap_mim_m3_1 W={cap_side:g} L={cap_side:g} MF=1 m=1",
        ".control", "op", "print -1/i(vr)", "ac lin 1 1e6 1e6", "print imag(-i(vc))/(2*pi*1e6)", ".endc", ".end",
    ]) + "\n"

    def read(folder, stdout):
        numbers = re.findall(r"^\S+\s*=\s*(\S+)\s*$", stdout, re.M)
        found = []
        for value in numbers:
            try:
                found.append(float(value))
            except ValueError:
                pass
        if len(found) < 2:
            raise spice.SpiceError("printed no resistance and capacitance")
        return {"r_unit": found[0], "c_cap": found[-1]}

    return spice.Job(name=f"passives {corner.name}", deck=deck, read=read)


def passives(kit, chosen, point, cap_side, workers=None):
    jobs = [_passive_job(kit, corner, point, cap_side) for corner in chosen]
    results = spice.run_jobs(jobs, workers=workers, progress=False)
    return {corner.name: results[f"passives {corner.name}"] for corner in chosen}


def miller_side(point, density_f_um2):
    """Side of each square Miller capacitor for half of cc_pf, from the kit's capacitance per area."""
    area = point.cc_pf * 1e-12 / 2 / density_f_um2
    return round(math.sqrt(area) * 2) / 2


# the relations

def _lookups(folder, corner_name):
    return {"n": tables.Lookup(folder, "nfet_g5v0d10v5", corner_name),
            "p": tables.Lookup(folder, "pfet_g5v0d10v5", corner_name)}


def _vgs_for(lookup, length, density, vds, vsb=0.0):
    """|V_GS| at which the table gives current density (A/um), by bisection over the table's V_GS axis."""
    axis = lookup.axes["vgs"]
    low, high = float(axis[1]), float(axis[-1])
    for _ in range(80):
        middle = (low + high) / 2
        if lookup("id", length, middle, vds, vsb) < density:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def _pair_device(lookup, width, length, current, vds, vsb):
    """gm and V_GS of one input device at current (A), from the table."""
    vgs = _vgs_for(lookup, length, current / width, vds, vsb)
    return lookup("gm", length, vgs, vds, vsb) * width, vgs


def bank_ohms(point, passive, code):
    units = point.r0_units + code
    return units * passive["r_unit"]


def detector_window(point, devices, lookup):
    """|INP - INN| where the up detector's excess starts (I1 = threshold_ratio I2) and where it reaches 90 %
    of its tail current, from the table."""
    device = devices["MDU1"]
    tail = point.i_detector * 1e-6
    ratio = point.threshold_ratio

    def vgs(current):
        return _vgs_at(lookup, device, current)

    start = vgs(tail * ratio / (ratio + 1)) - vgs(tail / (ratio + 1))
    second = 0.1 * tail / (ratio + 1)
    full = vgs(tail - second) - vgs(second)
    return start, max(full, start + 0.01)


def _throttled_vgs(lookup, width, length, ceiling, bank, gate=4.3, head=0.2, vsb=3.0):
    """V_GS of the device that ends an edge, at the current its bank lets through:
    I = min(ceiling, (gate - V_GS(I) - head) / R), found by fixed-point iteration."""
    current = ceiling
    vgs = 0.0
    for _ in range(12):
        _, vgs = _pair_device(lookup, width, length, current, 0.4, vsb)
        current = min(ceiling, max((gate - vgs - head) / bank, 1e-9))
    return vgs


def step_model(point, lookups, passive, vdd, code, nominal, window=(0.1, 0.3)):
    """The step model of one corner: the bank, C_c and the devices' voltages from the corner's tables."""
    n_width, n_length = point.pair_n
    p_width, p_length = point.pair_p
    boosted = (point.i_tail + point.i_detector * point.boost_ratio) * 1e-6
    bank = bank_ohms(point, passive, code)
    gm, _ = _pair_device(lookups["n"], n_width, n_length, point.i_tail * 0.5e-6, 1.0, 1.0)
    # the gate that ends each edge carries the tail its bank lets through, with its source near 3 V from the body
    vgs_n = _throttled_vgs(lookups["n"], n_width, n_length, boosted, bank)
    vsg_p = _throttled_vgs(lookups["p"], p_width, p_length, boosted, bank, gate=vdd - 0.3)
    return stepmodel.StepModel(
        c_c=point.cc_pf * 1e-12, i_tail=point.i_tail * 1e-6, i_boost=point.i_detector * point.boost_ratio * 1e-6,
        v_on=window[0], v_full=window[1], r_bank=bank_ohms(point, nominal, code), gm=gm, v_gs_n=vgs_n,
        v_sg_p=vsg_p, v_tail_n=0.2, v_tail_p=0.2, vdd=vdd,
        res_factor=passive["r_unit"] / nominal["r_unit"], cap_factor=passive["c_cap"] / nominal["c_cap"])


def charge_relation(point, models):
    """Code 0, 1.8 kOhm, both edges, at each corner given; the least rate is the figure."""
    rates = []
    for where, model in models.items():
        rising, falling = stepmodel.rates(model, LONG_ROUTING_KOHM * 1e3, r_load=STEP_LOAD_OHM,
                                          c_load=STEP_LOAD_F, t_eval=ROW_TIME_S)
        rates += [(rising, f"{where}, rising"), (falling, f"{where}, falling")]
    value, where = worst(rates, key=lambda item: item[0])
    return Relation("charge_rate", value, CHARGE_MIN_PCT, "%", "min", where)


def lever_relation(point, pairs):
    """At each corner, the short channel at code 31 must charge no faster than the long one at code 0.

    pairs: {where: (model at code 0, model at code 31)}. The figure is the least gap, in points."""
    gaps = []
    for where, (fast, slow) in pairs.items():
        reference = stepmodel.rates(fast, LONG_ROUTING_KOHM * 1e3, r_load=STEP_LOAD_OHM, c_load=STEP_LOAD_F,
                                    t_eval=ROW_TIME_S)
        throttled = stepmodel.rates(slow, SHORT_ROUTING_KOHM * 1e3, r_load=STEP_LOAD_OHM, c_load=STEP_LOAD_F,
                                    t_eval=ROW_TIME_S)
        for edge, ref, short in zip(("rising", "falling"), reference, throttled):
            gaps.append((ref - short, f"{where}, {edge}"))
    value, where = worst(gaps, key=lambda item: item[0])
    return Relation("lever", value, 0.0, "points", "min", where)


def range_relation(point, lookups, passive, vdd, where):
    """The input range where both pairs work at code 31: the P pair's top less the N pair's bottom."""
    n_width, n_length = point.pair_n
    p_width, p_length = point.pair_p
    half = point.i_tail * 0.5e-6
    drop = half * bank_ohms(point, passive, 31)
    head = 0.2
    _, vgs_n = _pair_device(lookups["n"], n_width, n_length, half, 1.0, drop + head)
    _, vsg_p = _pair_device(lookups["p"], p_width, p_length, half, 1.0, drop + head)
    bottom = vgs_n + drop + head
    top = vdd - head - drop - vsg_p
    relation = Relation("common_range", top - bottom, 0.0, "V", "min", where)
    relation.notes.append(f"N pair from {bottom:.2f} V, P pair up to {top:.2f} V, V_drop {drop:.2f} V at code 31")
    return relation


def sigma_current(lookup, device, current_a, a_vt_mv_um):
    """Relative current mismatch of one device, A_VT / sqrt(WL) times gm/ID, from the table."""
    length = device.l * device.stack
    area = device.w * length
    gm_id = lookup("gm/id", min(length, TABLE_L), _vgs_at(lookup, device, current_a), 1.0)
    return a_vt_mv_um * 1e-3 / math.sqrt(area) * gm_id


def _vgs_at(lookup, device, current_a, vsb=0.0):
    length = device.l * device.stack
    table_length = min(length, TABLE_L)
    return _vgs_for(lookup, table_length, current_a / device.w * length / table_length, 1.0, vsb)


# offset and latch at both codes

# the pairs that work in each region of the input range (0.5, 2.2 and 4.0 V in the mc bench)
REGIONS = {"low": ("p",), "mid": ("n", "p"), "high": ("n",)}
CODES = (0, 31)
# the unmatched body currents are largest at the top of the supply
BODY_SUPPLY = 5.25
LATCH_SIGMAS = 4


def summing_pairs(point):
    """Matched pairs of the summing stage that carry current at balance: {(device, its twin): (current in
    uA in each region, the current source under a cascode or None)}. A cascode turns its threshold error
    into a current through the output conductance of the source it sits on."""
    half, fold = point.i_tail / 2, point.i_fold
    return {
        ("M5", "M6"): ({"low": fold, "mid": fold, "high": fold}, None),
        ("M9", "M10"): ({"low": fold + half, "mid": fold, "high": fold - half}, None),
        ("M7", "M8"): ({"low": fold, "mid": fold - half, "high": fold - half}, "M5"),
        ("M11", "M12"): ({"low": fold, "mid": fold - half, "high": fold - half}, "M9"),
    }


def boosted_pairs(point):
    """Matched pairs that carry boosted current while the boost is fully on at code 31, with that current
    (uA), for each direction of the boost. The pair itself can then deliver little more than its tail, so
    the shares flow on down the folding branches into the mirror."""
    half, fold = point.i_tail / 2, point.i_fold
    share = point.i_detector * point.share_ratio
    common = {("M5", "M6"): (fold, None), ("M7", "M8"): (fold + share, "M5"),
              ("M11", "M12"): (fold + share, "M9"), ("M9", "M10"): (fold + share + half, None)}
    return {"up": {("MFAU", "MFBU"): (share, None), **common},
            "down": {("MFAD", "MFBD"): (share, None), **common}}


MISMATCH_NAMES = ("nfet_g5v0d10v5", "pfet_g5v0d10v5", "res_high_po")


def _coefficients(pelgrom):
    """The Pelgrom coefficients the relations use; a missing or unusable one stops them."""
    missing = [name for name in MISMATCH_NAMES if name not in pelgrom]
    if missing:
        raise SizingError(f"no mismatch coefficient for {', '.join(missing)}")
    for name in MISMATCH_NAMES:
        value = pelgrom[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SizingError(f"the mismatch coefficient of {name} is {value!r}, not a positive number")
    return pelgrom


def _a_vt(pelgrom, kind):
    return pelgrom["nfet_g5v0d10v5" if kind == "n" else "pfet_g5v0d10v5"]


def _sigma_vt(device, a_vt_mv_um):
    """Threshold mismatch of one device (V), A_VT / sqrt(WL) over its whole stack."""
    return a_vt_mv_um * 1e-3 / math.sqrt(device.w * device.l * device.stack)


def _gds_at(lookup, device, current_a):
    """Output conductance of a device (S) at current; past the table's longest length it falls as 1 / L."""
    length = device.l * device.stack
    table_length = min(length, TABLE_L)
    vgs = _vgs_at(lookup, device, current_a)
    return lookup("gds", table_length, vgs, 1.0) * device.w * table_length / length * table_length / length


def current_errors(pairs, devices, lookups, pelgrom):
    """1 sigma of the difference current (A) of each matched pair at its current (uA)."""
    errors = {}
    for (first, second), (current_ua, source) in pairs.items():
        kind = buffer.TOPOLOGY[first][0]
        device = devices[first]
        current = current_ua * 1e-6
        if source is None:
            error = math.sqrt(2) * sigma_current(lookups[kind], device, current, _a_vt(pelgrom, kind)) * current
        else:
            below = devices[source]
            gds = _gds_at(lookups[buffer.TOPOLOGY[source][0]], below, current)
            error = math.sqrt(2) * _sigma_vt(device, _a_vt(pelgrom, kind)) * gds
        errors[f"{first}/{second}"] = error
    return errors


def pair_transconductance(point, lookups, passive, kind, code):
    """Gm = 1 / (1/gm + R0 + R_c) of one input pair at its quiescent half tail."""
    width, length = point.pair_n if kind == "n" else point.pair_p
    gm, _ = _pair_device(lookups[kind], width, length, point.i_tail * 0.5e-6, 1.0, 1.0)
    return 1 / (1 / gm + bank_ohms(point, passive, code))


def summing_errors(point, devices, lookups, pelgrom):
    """1 sigma of the difference current (A) of each summing-stage pair at its largest current."""
    largest = {names: (max(currents.values()), source)
               for names, (currents, source) in summing_pairs(point).items()}
    return current_errors(largest, devices, lookups, pelgrom)


def offset_terms(point, devices, lookups, passive, pelgrom, region, code, body_loss=0.0, errors=None):
    """Every term of the offset at one region and code: {name: 1 sigma in mV}, and the mean in mV.

    Each pair and its bank count with the pair's share of Gm; each summing-stage pair counts at its current
    in the region where that is largest, through the whole Gm of the region; body_loss (A) is the current
    that one folding branch loses and the other does not."""
    gms = {kind: pair_transconductance(point, lookups, passive, kind, code) for kind in REGIONS[region]}
    total = sum(gms.values())
    units = point.r0_units + code
    sigma_bank = math.sqrt(2) * pelgrom["res_high_po"] / 100 / math.sqrt(point.bank_width * point.unit_length * units)
    drop = point.i_tail * 0.5e-6 * bank_ohms(point, passive, code)
    terms = {}
    for kind, gm in gms.items():
        width, length = point.pair_n if kind == "n" else point.pair_p
        weight = gm / total
        terms[f"pair {kind}"] = weight * math.sqrt(2) * _a_vt(pelgrom, kind) / math.sqrt(width * length)
        terms[f"bank {kind}"] = weight * sigma_bank * drop * 1e3
    if errors is None:
        errors = summing_errors(point, devices, lookups, pelgrom)
    for name, error in errors.items():
        terms[name] = error / total * 1e3
    return terms, body_loss / total * 1e3


def offset_relation(point, devices, lookups_at, passives_at, pelgrom, losses):
    """|mean| + 3 sigma of the offset, worst over the corners given, the three regions and both codes.

    lookups_at, passives_at: {corner: ...}; losses: {corner: unmatched body current (A) at 5.25 V}."""
    _coefficients(pelgrom)
    cases = []
    for corner, lookups in lookups_at.items():
        errors = summing_errors(point, devices, lookups, pelgrom)
        for region in REGIONS:
            for code in CODES:
                terms, mean = offset_terms(point, devices, lookups, passives_at[corner], pelgrom, region, code,
                                           losses[corner], errors)
                sigma = math.sqrt(sum(value ** 2 for value in terms.values()))
                cases.append((abs(mean) + 3 * sigma, corner, region, code, terms, mean))
    value, corner, region, code, terms, mean = worst(cases, key=lambda case: -case[0])
    relation = Relation("offset", value, OFFSET_MAX_MV, "mV", "max", f"{corner}, {region}, code {code}")
    listed = ", ".join(f"{name} {sigma:.2f}" for name, sigma in terms.items())
    relation.notes.append(f"1 sigma in mV: {listed}; mean {mean:+.2f} mV from unmatched body currents at "
                          f"{BODY_SUPPLY:g} V")
    relation.notes.append("the folding shares and tail boosts are off at balance and carry no term")
    return relation


def latch_relation(point, devices, lookups_at, passives_at, pelgrom, windows):
    """4 sigma of the current error of every device carrying boosted current, through 1/Gm at code 31 of
    the weaker pair, against the detector's threshold: the boost must not hold itself on. The figure is
    the largest ratio over the corners and both directions of the boost."""
    _coefficients(pelgrom)
    cases = []
    for corner, lookups in lookups_at.items():
        weakest = min(pair_transconductance(point, lookups, passives_at[corner], kind, 31) for kind in ("n", "p"))
        for direction, pairs in boosted_pairs(point).items():
            errors = current_errors(pairs, devices, lookups, pelgrom)
            sigma = math.sqrt(sum(error ** 2 for error in errors.values()))
            voltage = LATCH_SIGMAS * sigma / weakest
            cases.append((voltage / windows[corner][0], corner, direction, errors, voltage, weakest))
    ratio, corner, direction, errors, voltage, weakest = worst(cases, key=lambda case: -case[0])
    relation = Relation("latch", ratio, 1.0, "x", "max", f"{corner}, boost {direction}, code 31")
    listed = ", ".join(f"{name} {error * 1e9:.1f}" for name, error in errors.items())
    relation.notes.append(f"1 sigma in nA: {listed}; {LATCH_SIGMAS} sigma through {1 / weakest / 1e3:.0f} kOhm is "
                          f"{voltage * 1e3:.0f} mV against a threshold of {windows[corner][0] * 1e3:.0f} mV")
    return relation


# body currents of the class-AB control and the floating source

def class_ab_biases(point, devices, lookups, vdd):
    """Terminal voltages and currents of M19/M20 and M13/M14 at balance in the low region, where the
    folding branches carry the most: {name: (kind, drain, gate, source, body, current)}, volts from VSS.

    The right branch current splits between M19 and M20 at the output current where the translinear loops
    through MPO and MNO let them carry it all; in the left branch the mirror sets B and M13 takes what M14
    leaves."""
    n, p = lookups["n"], lookups["p"]
    bias = point.i_class_ab * 1e-6
    branch = point.i_fold * 1e-6
    vgs = lambda lookup, name, current, vsb=0.0: _vgs_at(lookup, devices[name], current, vsb)

    def current(lookup, name, voltage, vsb):
        device = devices[name]
        if voltage <= 0:
            return 0.0
        length = min(device.l, TABLE_L)
        return lookup("id", length, voltage, 1.0, vsb) * device.w * length / device.l

    # the replicas' upper devices sit on the lower ones, so they carry body effect
    lower_n, lower_p = vgs(n, "MRN1", bias), vgs(p, "MRP1", bias)
    vbn = lower_n + vgs(n, "MRN2", bias, lower_n)
    vbp = vdd - lower_p - vgs(p, "MRP2", bias, lower_p)

    def right(out):
        pg, ng = vdd - vgs(p, "MPO", out), vgs(n, "MNO", out)
        return current(p, "M19", pg - vbp, vdd - pg), current(n, "M20", vbn - ng, ng), pg, ng

    # both control currents fall as the output current rises
    low, high = math.log(1e-9), math.log(1e-3)
    for _ in range(60):
        middle = (low + high) / 2
        i19, i20, _, _ = right(math.exp(middle))
        if i19 + i20 > branch:
            low = middle
        else:
            high = middle
    i19, i20, pg, ng = right(math.exp((low + high) / 2))
    b = vgs(n, "M9", (point.i_fold + point.i_tail / 2) * 1e-6)
    i14 = min(current(n, "M14", vbn - b, b), branch)
    i13 = branch - i14
    # A sets M13's body effect, so two passes
    a = vbp + vgs(p, "M13", max(i13, 1e-12))
    a = vbp + vgs(p, "M13", max(i13, 1e-12), vdd - a)
    return {"M20": ("n", pg, vbn, ng, 0.0, i20), "M19": ("p", ng, vbp, pg, vdd, i19),
            "M14": ("n", a, vbn, b, 0.0, i14), "M13": ("p", b, vbp, a, vdd, i13)}


def _body_job(kit, corner, devices, biases):
    lines = [f"* body currents of the class-AB control and floating source at {corner.name}",
             corner_header(kit, corner)]
    for name, (kind, drain, gate, source, body, _) in biases.items():
        device = devices[name]
        model = "nfet_g5v0d10v5" if kind == "n" else "pfet_g5v0d10v5"
        low = name.lower()
        lines += [f"VD{low} d{low} 0 {drain:.6g}", f"VG{low} g{low} 0 {gate:.6g}",
                  f"VS{low} s{low} 0 {source:.6g}", f"VB{low} b{low} 0 {body:.6g}",
                  f"X{low} d{low} g{low} s{low} b{low} sky130_fd_pr__{model} L={device.l:g} W={device.w:g} "
                  f"nf=1 m=1"]
    lines += [".control", "op"] + [f"print i(vb{name.lower()})" for name in biases] + [".endc", ".end"]

    def read(folder, stdout):
        found = {}
        for name in biases:
            match = re.search(rf"^i\(vb{name.lower()}\)\s*=\s*(\S+)\s*$", stdout, re.M | re.I)
            if not match:
                raise spice.SpiceError(f"printed no body current of {name}")
            try:
                found[name] = float(match.group(1))
            except ValueError:
                raise spice.SpiceError(f"unreadable body current of {name}: {match.group(1)!r}") from None
        return found

    return spice.Job(name=f"body currents {corner.name}", deck="\n".join(lines) + "\n", read=read)


def body_losses(kit, chosen, point, devices, lookups_at, workers=None):
    """The current that the right folding branch loses to the bodies of M19/M20 and the left branch does
    not lose to M13/M14 (A), at each corner at 5.25 V: a current leaving a branch through a body is the
    current into that body's source."""
    jobs = [_body_job(kit, corner, devices, class_ab_biases(point, devices, lookups_at[corner.name], BODY_SUPPLY))
            for corner in chosen]
    results = spice.run_jobs(jobs, workers=workers, progress=False)
    losses = {}
    for corner in chosen:
        body = results[f"body currents {corner.name}"]
        losses[corner.name] = (body["M19"] + body["M20"]) - (body["M13"] + body["M14"])
    return losses


def phase_relation(point, devices, lookups_at, passives_at):
    """Phase margin of the two-pole estimate at 20 pF, code 0, middle of the range: unity gain at
    Gm_mid / C_c with Gm_mid twice a pair's Gm, second pole at gm_out / 20 pF. Cascoded Miller compensation
    puts the second pole higher than this, so the estimate is a lower bound. The figure is the least."""
    margins = []
    for where, lookups in lookups_at.items():
        current = point.i_out * 1e-6
        gm_out = 0.0
        for name, kind in (("MNO", "n"), ("MPO", "p")):
            device = devices[name]
            gm_out += lookups[kind]("gm/id", device.l, _vgs_at(lookups[kind], device, current), 2.0) * current
        n_width, n_length = point.pair_n
        gm, _ = _pair_device(lookups["n"], n_width, n_length, point.i_tail * 0.5e-6, 1.0, 1.0)
        gm_mid = 2 / (1 / gm + point.r0_units * passives_at[where]["r_unit"])
        unity = gm_mid / (point.cc_pf * 1e-12 * passives_at[where]["c_cap"] / passives_at["tt"]["c_cap"])
        second = gm_out / PM_LOAD_F
        margins.append((90 - math.degrees(math.atan(unity / second)), where))
    value, where = worst(margins, key=lambda item: item[0])
    return Relation("phase_margin", value, PM_MIN_DEG, "deg", "min", f"{where}, code 0, 20 pF")


def supply_relation(point):
    """The quiescent currents drawn from VDD: IBIAS and the PMOS reference, the folding reference and both
    folding sources, the cascode and class-AB bias branches, the P tail (the N tail is fed through the
    folding sources), both detector tails and the output."""
    total = (2 * point.i_ref + 3 * point.i_fold + 2 * point.i_bias + 2 * point.i_class_ab + point.i_tail
             + 2 * point.i_detector + point.i_out)
    return Relation("supply_current", total, IQ_MAX_UA, "uA", "max", "sum at the design currents")


# the whole sizing

def _pelgrom(folder):
    path = Path(folder) / "mismatch.json"
    if not path.is_file():
        raise SizingError(f"{path}: no Pelgrom coefficients (run ledgm tables with its mismatch runs)")
    try:
        record = json.loads(path.read_text())
        devices = record["devices"]
        found = {"nfet_g5v0d10v5": float(devices["nfet_g5v0d10v5"]["A_VT"]["fit"]),
                 "pfet_g5v0d10v5": float(devices["pfet_g5v0d10v5"]["A_VT"]["fit"]),
                 "res_high_po": float(devices["res_high_po_0p69"]["A_R"]["fit"])}
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise SizingError(f"{path}: garbled or incomplete ({type(error).__name__}: {error})") from None
    for name, value in found.items():
        if not math.isfinite(value) or value <= 0:
            raise SizingError(f"{path}: the Pelgrom coefficient of {name} is {value!r}, not a positive number")
    return found


def size_buffer(panel, tables_folder="build/gmid", kit="sky130", point=None, spec=SPEC, workers=None):
    """Size the buffer for a panel. Returns a Result; misses are listed in Result.misses."""
    process = kit if isinstance(kit, kits.Kit) else kits.Kit(kit)
    point = (point or Point()).check()
    known = {corner.name: corner for corner in corners.load(spec)}
    needed = ("tt", "ss_hot", "ss_cold", "ff_cold", "sf_hot")
    absent = [name for name in needed if name not in known]
    if absent:
        raise SizingError(f"{spec}: no corner {', '.join(absent)}")
    if abs(panel.row_time_us * 1e-6 - ROW_TIME_S) > 1e-12:
        raise SizingError(f"{panel.name}: a row time of {panel.row_time_us:g} us; the 32-inch relations hold "
                          f"for {ROW_TIME_S * 1e6:g} us")
    lookups = {name: _lookups(tables_folder, name) for name in needed}
    pelgrom = _pelgrom(tables_folder)
    devices = size_devices(point, lookups["tt"])
    nominal_density = _cap_density(process, known["tt"], point, workers)
    side = miller_side(point, nominal_density)
    capacitors = {name: (side, side) for name in buffer.CAPACITORS}
    found = passives(process, [known[name] for name in needed], point, side, workers=workers)
    nominal = found["tt"]

    window = detector_window(point, devices, lookups["tt"]["n"])
    windows = {name: detector_window(point, devices, lookups[name]["n"]) for name in needed}
    losses = body_losses(process, [known[name] for name in needed], point, devices, lookups, workers=workers)

    def model(corner_name, vdd, code):
        return step_model(point, lookups[corner_name], found[corner_name], vdd, code, nominal, window)

    relations = [
        charge_relation(point, {f"{name}, 4.75 V": model(name, 4.75, 0) for name in ("ss_hot", "ss_cold")}),
        lever_relation(point, {f"ff_cold, {vdd:g} V": (model("ff_cold", vdd, 0), model("ff_cold", vdd, 31))
                               for vdd in (4.75, 5.25)}),
        range_relation(point, lookups["ss_cold"], found["ss_cold"], 4.75, "ss_cold, 4.75 V"),
        offset_relation(point, devices, lookups, found, pelgrom, losses),
        latch_relation(point, devices, lookups, found, pelgrom, windows),
        phase_relation(point, devices, {name: lookups[name] for name in ("ff_cold", "sf_hot")}, found),
        supply_relation(point),
    ]
    figures = {"miller_side_um": side, "r_unit_tt_ohm": nominal["r_unit"], "c_miller_tt_f": nominal["c_cap"],
               "r_code0_tt_ohm": bank_ohms(point, nominal, 0), "r_code31_tt_ohm": bank_ohms(point, nominal, 31),
               "boost_window_v": list(window)}
    return Result(point, devices, capacitors, relations, found, figures)


def _cap_density(kit, corner, point, workers):
    probe = 20.0
    found = passives(kit, [corner], point, probe, workers=workers)[corner.name]
    return found["c_cap"] / probe ** 2


def sizes_record(result, panel, kit_name="sky130"):
    """The sizes file: the cells' sections as the layout reads them, and the whole buffer."""
    point = result.point
    n_width, n_length = point.pair_n
    p_width, p_length = point.pair_p
    devices = result.devices
    record = {
        "design": "buf32",
        "kit": kit_name,
        "note": f"written by ledgm size for {panel.name}",
        "bank": {
            "width_um": point.bank_width, "unit_length_um": point.unit_length, "r0_units": int(point.r0_units),
            "bits": 5,
            "switch_n": {"w_um": 2.0, "l_um": 0.5}, "switch_p": {"w_um": 4.0, "l_um": 0.5},
            "inverter_n": {"w_um": 1.0, "l_um": 0.5}, "inverter_p": {"w_um": 2.0, "l_um": 0.5},
        },
        "inpair_n": {"w_um": n_width, "l_um": n_length, "units": 2, "fingers": 2},
        "inpair_p": {"w_um": p_width, "l_um": p_length, "units": 2, "fingers": 2},
        "buffer": {
            "devices": {name: {"w_um": device.w, "l_um": device.l, "stack": device.stack}
                        for name, device in devices.items()},
            "capacitors": {name: {"w_um": w, "l_um": l} for name, (w, l) in result.capacitors.items()},
        },
        "point": asdict(point),
        "relations": [{"name": r.name, "value": r.value, "limit": r.limit, "unit": r.unit, "sense": r.sense,
                       "margin": r.margin, "where": r.where, "notes": r.notes} for r in result.relations],
        "figures": result.figures,
    }
    return record


def write(result, panel, out, kit="sky130", spec=SPEC, study=False):
    """sizes.json, the cells and buf32 (schematics and netlist) and the bench decks, into out.

    A point that misses a relation is refused; with study it is written all the same so that the benches
    can measure it, and sizes.json lists it as refused with the relations it misses."""
    from . import benches, schematic, sizes
    missed = ", ".join(f"{r.name} ({r.margin:+.3f} {r.unit})" for r in result.misses)
    if result.misses and not study:
        raise SizingError("the point misses " + missed)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    process = kit if isinstance(kit, kits.Kit) else kits.Kit(kit)
    record = sizes_record(result, panel, process.name)
    if result.misses:
        record["refused"] = [relation.name for relation in result.misses]
        record["note"] += f"; refused as a design point (misses {missed}), written for study"
    path = out / "sizes.json"
    tables.publish(path, lambda temporary: temporary.write_text(json.dumps(record, indent=1) + "\n"))
    parsed = sizes.load(path)
    netlist = schematic.build_buffer(parsed, process, out)
    decks = benches.write_decks(out, limits=spec)
    return {"sizes": path, "netlist": netlist, **{name: deck for name, deck in zip(benches.DECKS, decks)}}
