"""Circuits of the buffer's cells, as instances of kit devices and of each other."""

from dataclasses import dataclass, field


@dataclass
class Instance:
    name: str
    symbol: str        # xschem symbol, kit devices as sky130_fd_pr/NAME.sym
    params: dict
    pins: dict         # symbol pin -> net


@dataclass
class Cell:
    name: str
    ports: list        # (name, direction), in symbol order
    instances: list = field(default_factory=list)

    @property
    def port_names(self):
        return [name for name, _ in self.ports]


def _fmt(value):
    return f"{value:g}"


def mos(name, kind, size, d, g, s, b, nf=1):
    model = f"{kind}fet_g5v0d10v5"
    params = {"W": _fmt(size.w), "L": _fmt(size.l), "nf": nf, "mult": 1, "model": model, "spiceprefix": "X"}
    return Instance(name, f"sky130_fd_pr/{model}.sym", params, {"D": d, "G": g, "S": s, "B": b})


def resistor(name, bank, p, m, body):
    params = {"L": _fmt(bank.unit_length), "model": bank.resistor, "spiceprefix": "X", "mult": 1}
    return Instance(name, f"sky130_fd_pr/{bank.resistor}.sym", params, {"P": p, "M": m, "B": body})


def bank_nodes(bank):
    """Nets of the resistor chain from BOT to TOP: R0, then segment k of 2**k units between N{k} and N{k+1}."""
    chain = ["BOT"] + [f"R0_{i}" for i in range(1, bank.r0_units)] + ["N0"]
    for k in range(bank.bits):
        end = "TOP" if k == bank.bits - 1 else f"N{k + 1}"
        chain += [f"S{k}_{i}" for i in range(1, 2 ** k)] + [end]
    return chain


def rgd_bank(bank):
    ports = [("TOP", "inout"), ("BOT", "inout")] + [(f"B{k}", "in") for k in range(bank.bits)]
    cell = Cell("rgd_bank", ports + [("VDD", "inout"), ("VSS", "inout")])
    chain = bank_nodes(bank)
    for i, (lower, upper) in enumerate(zip(chain, chain[1:])):
        cell.instances.append(resistor(f"R{i}", bank, upper, lower, "VSS"))
    for k in range(bank.bits):
        low = f"N{k}"
        high = "TOP" if k == bank.bits - 1 else f"N{k + 1}"
        # the segment is bypassed while its bit is 0
        cell.instances += [
            mos(f"MI1N{k}", "n", bank.inverter_n, f"BN{k}", f"B{k}", "VSS", "VSS"),
            mos(f"MI1P{k}", "p", bank.inverter_p, f"BN{k}", f"B{k}", "VDD", "VDD"),
            mos(f"MI2N{k}", "n", bank.inverter_n, f"BB{k}", f"BN{k}", "VSS", "VSS"),
            mos(f"MI2P{k}", "p", bank.inverter_p, f"BB{k}", f"BN{k}", "VDD", "VDD"),
            mos(f"MSN{k}", "n", bank.switch_n, low, f"BN{k}", high, "VSS"),
            mos(f"MSP{k}", "p", bank.switch_p, low, f"BB{k}", high, "VDD"),
        ]
    return cell


def bank_instance(name, bank, top, bottom, code):
    pins = {"TOP": top, "BOT": bottom, "VDD": "VDD", "VSS": "VSS"}
    pins |= {f"B{k}": f"{code}_{k}" for k in range(bank.bits)}
    return Instance(name, "rgd_bank.sym", {}, pins)


def inpair(sizes, kind):
    """inpair_n holds M1 (INP) and M2 (INN); inpair_p holds M3 (INP) and M4 (INN), with the banks crossed."""
    bank = sizes.bank
    if kind == "n":
        pair, first, second, body = sizes.inpair_n, 1, 2, "VSS"
        codes = ("RGD1", "RGD2")
    else:
        pair, first, second, body = sizes.inpair_p, 3, 4, "VDD"
        codes = ("RGD2", "RGD1")
    ports = [("INP", "in"), ("INN", "in"), (f"D{first}", "inout"), (f"D{second}", "inout"), ("TAIL", "inout")]
    ports += [(f"RGD1_{k}", "in") for k in range(bank.bits)] + [(f"RGD2_{k}", "in") for k in range(bank.bits)]
    cell = Cell(f"inpair_{kind}", ports + [("VDD", "inout"), ("VSS", "inout")])
    fingers = pair.units * pair.fingers
    for number, gate, code in ((first, "INP", codes[0]), (second, "INN", codes[1])):
        source = f"S{number}"
        cell.instances.append(mos(f"M{number}", kind, pair, f"D{number}", gate, source, body, nf=fingers))
        cell.instances.append(bank_instance(f"XB{number}", bank, source, "TAIL", code))
    return cell


def cells(sizes):
    return {"rgd_bank": rgd_bank(sizes.bank), "inpair_n": inpair(sizes, "n"), "inpair_p": inpair(sizes, "p")}
