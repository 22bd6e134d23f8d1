"""R(code) of the degeneration bank, measured on its extracted netlist with ngspice."""

import math
import re
import tempfile
from pathlib import Path

from . import spice

# corner -> section of the kit's model library and temperature; the resistors are at their nominal
CORNERS = {"tt": ("tt", 27)}


class BankError(Exception):
    pass


def _subckt_ports(netlist, name):
    match = re.search(rf"^\.subckt\s+{name}\s+(.*(?:\n\+.*)*)", netlist, re.M | re.I)
    if not match:
        raise BankError(f"the netlist holds no subcircuit {name}")
    return match.group(1).replace("\n+", " ").split()


def deck(kit, netlist, corner="tt", vdd=5.0, vbot=1.0, current=1e-6, bits=5):
    """The ngspice deck. It holds a copy of the bank for every code, each with BOT at vbot and its own
    test current pushed into TOP, so that one operating point gives them all."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BankError(f"{netlist}: no extracted netlist (run signoff extract first)")
    ports = _subckt_ports(netlist.read_text(), "rgd_bank")
    wanted = ["TOP", "BOT"] + [f"B{k}" for k in range(bits)] + ["VDD", "VSS"]
    if [port.upper() for port in ports] != wanted:
        raise BankError(f"rgd_bank has ports {' '.join(ports)}, not {' '.join(wanted)}")
    if corner not in CORNERS:
        raise BankError(f"no corner {corner!r}; known: {', '.join(CORNERS)}")
    process, temperature = CORNERS[corner]
    lines = [
        "* rgd_bank resistance at every code",
        f'.lib "{kit.models}" {process}',
        f'.include "{netlist.resolve()}"',
        f".temp {temperature}",
        ".options gmin=1e-15",
        f"VDD vdd 0 {vdd}",
        "VSS vss 0 0",
        f"VBOT bot 0 {vbot}",
        f"VHI hi 0 {vdd}",
    ]
    codes = 2 ** bits
    for code in range(codes):
        levels = ["hi" if code >> k & 1 else "vss" for k in range(bits)]
        lines.append(f"XB{code} top{code} bot {' '.join(levels)} vdd vss rgd_bank")
        lines.append(f"IT{code} 0 top{code} {current}")
    lines += [".control", "op"]
    for code in range(codes):
        lines.append(f"let r{code} = (v(top{code}) - v(bot)) / {current}")
        lines.append(f"print r{code}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(text, codes=32):
    """R for each code from ngspice's printout; any code missing or unreadable is an error."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*r(\d+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise BankError(f"unreadable value in ngspice output: {line.strip()!r}") from None
            if not math.isfinite(value) or value <= 0:
                raise BankError(f"ngspice gave R = {value} for code {match.group(1)}")
            found[int(match.group(1))] = value
    missing = [code for code in range(codes) if code not in found]
    if missing:
        raise BankError(f"ngspice printed no resistance for code(s) {', '.join(map(str, missing[:8]))}")
    return [found[code] for code in range(codes)]


def measure(kit, netlist, corner="tt", vdd=5.0, vbot=1.0, current=1e-6, bits=5, timeout=600):
    text = deck(kit, netlist, corner, vdd, vbot, current, bits)
    job = spice.Job(name=f"rgd_bank R(code) at {corner}", deck=text,
                    read=lambda folder, stdout: parse(stdout, 2 ** bits))
    with tempfile.TemporaryDirectory(prefix="ledgm-bank-") as folder:
        try:
            return spice.run_job(job, folder, timeout=timeout)
        except spice.SpiceError as error:
            raise BankError(str(error)) from None


def steps(values):
    """Smallest and largest rise of R from one code to the next."""
    rises = [upper - lower for lower, upper in zip(values, values[1:])]
    if not rises:
        raise BankError("R(code) needs two codes or more")
    return min(rises), max(rises)


def table(values):
    lines = ["code  R_kohm"]
    lines += [f"{code:4d}  {value / 1e3:8.2f}" for code, value in enumerate(values)]
    return "\n".join(lines)
