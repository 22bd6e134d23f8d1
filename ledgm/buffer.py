"""The whole buffer buf32 at transistor level: topology, device sizes and the xschem cell."""

from dataclasses import dataclass

from .circuits import Cell, Instance, mos

PORTS = [("VDD", "inout"), ("VSS", "inout"), ("INP", "in"), ("INN", "in"), ("OUT", "out"), ("IBIAS", "in")]
PORTS += [(f"RGD1_{k}", "in") for k in range(5)] + [(f"RGD2_{k}", "in") for k in range(5)]

# name: (kind, drain, gate, source, what it is)
# A device with a stack count above 1 is drawn as that many equal devices in series, gates tied, so that
# a long current source keeps to the kit's longest bin.
TOPOLOGY = {
    # bias from IBIAS
    "MB": ("n", "IBIAS", "IBIAS", "VSS", "IBIAS diode"),
    "MTN": ("n", "TAILN", "IBIAS", "VSS", "N tail, quiescent"),
    "MBN1": ("n", "PB", "IBIAS", "VSS", "PMOS reference sink"),
    "MBP": ("p", "PB", "PB", "VDD", "PMOS reference diode"),
    "MTP": ("p", "TAILP", "PB", "VDD", "P tail, quiescent"),
    "MBN4": ("n", "PF", "IBIAS", "VSS", "folding reference sink"),
    "MPF": ("p", "PF", "PF", "VDD", "folding reference diode"),
    "MBN2": ("n", "VCP", "IBIAS", "VSS", "PMOS cascode bias sink"),
    "MCP": ("p", "VCP", "VCP", "VDD", "PMOS cascode bias diode"),
    "MBP2": ("p", "VCN", "PB", "VDD", "NMOS cascode bias source"),
    "MCN": ("n", "VCN", "VCN", "VSS", "NMOS cascode bias diode"),
    "MBN3": ("n", "VBP", "IBIAS", "VSS", "class-AB bias sink, P side"),
    "MRP1": ("p", "VRP", "VRP", "VDD", "replica of MPO"),
    "MRP2": ("p", "VBP", "VBP", "VRP", "replica of M19"),
    "MBP3": ("p", "VBN", "PB", "VDD", "class-AB bias source, N side"),
    "MRN1": ("n", "VRN", "VRN", "VSS", "replica of MNO"),
    "MRN2": ("n", "VBN", "VBN", "VRN", "replica of M20"),
    # folded-cascode summing stage
    "M5": ("p", "FA", "PF", "VDD", "folding source, left"),
    "M6": ("p", "FB", "PF", "VDD", "folding source, right"),
    "M7": ("p", "A", "VCP", "FA", "PMOS cascode, left"),
    "M8": ("p", "PG", "VCP", "FB", "PMOS cascode, right"),
    "M9": ("n", "GA", "B", "VSS", "mirror, left"),
    "M10": ("n", "GB", "B", "VSS", "mirror, right"),
    "M11": ("n", "B", "VCN", "GA", "NMOS cascode, left"),
    "M12": ("n", "NG", "VCN", "GB", "NMOS cascode, right"),
    "M13": ("p", "B", "VBP", "A", "floating source, P"),
    "M14": ("n", "A", "VBN", "B", "floating source, N"),
    "M19": ("p", "NG", "VBP", "PG", "class-AB control, P"),
    "M20": ("n", "PG", "VBN", "NG", "class-AB control, N"),
    "MPO": ("p", "OUT", "PG", "VDD", "output, P"),
    "MNO": ("n", "OUT", "NG", "VSS", "output, N"),
    # slew boost: up detector
    "MTDU": ("n", "TDU", "IBIAS", "VSS", "up detector tail"),
    "MDU1": ("n", "XU", "INP", "TDU", "up detector, INP"),
    "MDU2": ("n", "YU", "INN", "TDU", "up detector, INN"),
    "MPYU": ("p", "YU", "YU", "VDD", "up detector load diode"),
    "MPXU": ("p", "XU", "YU", "VDD", "up threshold mirror"),
    "MPZU": ("p", "XU", "XU", "VDD", "up excess diode"),
    # down detector
    "MTDD": ("p", "TDD", "PB", "VDD", "down detector tail"),
    "MDD1": ("p", "XD", "INP", "TDD", "down detector, INP"),
    "MDD2": ("p", "YD", "INN", "TDD", "down detector, INN"),
    "MNYD": ("n", "YD", "YD", "VSS", "down detector load diode"),
    "MNXD": ("n", "XD", "YD", "VSS", "down threshold mirror"),
    "MNZD": ("n", "XD", "XD", "VSS", "down excess diode"),
    # boost copies: up drives the shares and the P tail directly, the N tail through BNS
    "MFAU": ("p", "FA", "XU", "VDD", "folding share, left, up"),
    "MFBU": ("p", "FB", "XU", "VDD", "folding share, right, up"),
    "MPTU": ("p", "TAILP", "XU", "VDD", "P tail boost, up"),
    "MPBU": ("p", "U1", "XU", "VDD", "up copy towards BNS"),
    "MLU1": ("p", "U2", "U2", "U1", "level shift"),
    "MLU2": ("p", "BNS", "BNS", "U2", "level shift"),
    "MNS": ("n", "BNS", "BNS", "VSS", "N boost diode"),
    "MNTU": ("n", "TAILN", "BNS", "VSS", "N tail boost, up"),
    # down drives the N tail directly, the shares and the P tail through PDD
    "MNTD": ("n", "TAILN", "XD", "VSS", "N tail boost, down"),
    "MNBD": ("n", "PDD", "XD", "VSS", "down copy towards PDD"),
    "MPDD": ("p", "PDD", "PDD", "VDD", "P boost diode"),
    "MFAD": ("p", "FA", "PDD", "VDD", "folding share, left, down"),
    "MFBD": ("p", "FB", "PDD", "VDD", "folding share, right, down"),
    "MPTD": ("p", "TAILP", "PDD", "VDD", "P tail boost, down"),
}

# cascoded Miller capacitors, from each cascode's source to OUT; the top plate (c0) is on the cascode side
CAPACITORS = {"CC1": ("FB", "OUT"), "CC2": ("GB", "OUT")}


@dataclass(frozen=True)
class Device:
    w: float
    l: float
    stack: int = 1


def _stack(name, kind, device, drain, gate, source):
    """One instance, or a series chain from source to drain with inner nets NAME_1 .."""
    body = "VSS" if kind == "n" else "VDD"
    if device.stack == 1:
        return [mos(name, kind, device, drain, gate, source, body)]
    nets = [source] + [f"{name}_{index}" for index in range(1, device.stack)] + [drain]
    return [mos(f"{name}{chr(ord('A') + index)}", kind, device, nets[index + 1], gate, nets[index], body)
            for index in range(device.stack)]


def capacitor(name, width, length, top, bottom):
    params = {"W": f"{width:g}", "L": f"{length:g}", "MF": 1, "model": "cap_mim_m3_1", "spiceprefix": "X"}
    return Instance(name, "sky130_fd_pr/cap_mim_m3_1.sym", params, {"c0": top, "c1": bottom})


def pair_instance(name, kind, drains, tail):
    first, second = drains
    number = (1, 2) if kind == "n" else (3, 4)
    pins = {"INP": "INP", "INN": "INN", f"D{number[0]}": first, f"D{number[1]}": second, "TAIL": tail,
            "VDD": "VDD", "VSS": "VSS"}
    pins |= {f"RGD{bank}_{k}": f"RGD{bank}_{k}" for bank in (1, 2) for k in range(5)}
    return Instance(name, f"inpair_{kind}.sym", {}, pins)


def buf32(devices, capacitors):
    """The buffer cell from device sizes {name: Device} and capacitor sizes {name: (w, l)}."""
    missing = sorted(set(TOPOLOGY) - set(devices)) + sorted(set(CAPACITORS) - set(capacitors))
    if missing:
        raise KeyError(f"no size for {', '.join(missing)}")
    cell = Cell("buf32", list(PORTS))
    # both INP devices fold into the output branch
    cell.instances.append(pair_instance("XPN", "n", ("FB", "FA"), "TAILN"))
    cell.instances.append(pair_instance("XPP", "p", ("GB", "GA"), "TAILP"))
    for name, (kind, drain, gate, source, _) in TOPOLOGY.items():
        cell.instances += _stack(name, kind, devices[name], drain, gate, source)
    for name, (top, bottom) in CAPACITORS.items():
        width, length = capacitors[name]
        cell.instances.append(capacitor(name, width, length, top, bottom))
    return cell
