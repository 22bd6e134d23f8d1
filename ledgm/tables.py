"""gm/ID lookup tables of the kit's transistors, swept with ngspice at the specification's corners."""

import hashlib
import json
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import spice

FORMAT = 1


@dataclass(frozen=True)
class Grid:
    l_um: tuple = (0.5, 1.0, 2.0, 4.0)
    vgs_stop: float = 5.0
    vgs_step: float = 0.025
    vds: tuple = (0.1, 0.2, 0.4, 0.8, 1.5, 2.5, 3.5, 4.5)
    vsb: tuple = (0.0, 1.0, 2.0, 3.0)

    @property
    def vgs(self):
        count = int(round(self.vgs_stop / self.vgs_step)) + 1
        return np.round(np.arange(count) * self.vgs_step, 6)

    def record(self):
        return {"l_um": list(self.l_um), "vgs": {"start": 0.0, "stop": self.vgs_stop, "step": self.vgs_step},
                "vds": list(self.vds), "vsb": list(self.vsb)}


GRID = Grid()

# every table is swept on one finger of this width and stored per um of width
WIDTH_UM = 5.0

# stored quantity -> unit; ID, the conductances and the capacitances are per um of width
QUANTITIES = {
    "id": "A/um", "gm": "S/um", "gds": "S/um", "gmb": "S/um",
    "cgg": "F/um", "cgs": "F/um", "cgd": "F/um", "cdd": "F/um",
    "vth": "V", "vdsat": "V",
}

# operating-point parameters saved from ngspice's BSIM4
RAW = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cdd", "cgso", "cgdo", "cgbo", "capbd")

# names of the gm/ID starter kit's .mat structures
MAT_NAMES = {"id": "ID", "gm": "GM", "gds": "GDS", "gmb": "GMB", "cgg": "CGG", "cgs": "CGS", "cgd": "CGD",
             "cdd": "CDD", "vth": "VT", "vdsat": "VDSAT"}


# surface potential (V) in the threshold's root law, used only to place the VSB nodes for interpolation
SURFACE_POTENTIAL = 0.9

# least conductance over ID (1/V) that the lookup keeps
RATIO_FLOOR = 1e-9


class TablesError(Exception):
    pass


def _span(values):
    values = np.asarray(values, dtype=float)
    if not np.any(np.isfinite(values)):
        return "nan"
    low, high = np.nanmin(values), np.nanmax(values)
    return f"{low:g}" if low == high else f"{low:g} .. {high:g}"


def _lagrange(nodes, values):
    """Weights of the polynomial through all nodes, one array per node."""
    weights = []
    for k, node in enumerate(nodes):
        weight = np.ones_like(values)
        for m, other in enumerate(nodes):
            if m != k:
                weight = weight * (values - other) / (node - other)
        weights.append(weight)
    return weights


# devices

@dataclass(frozen=True)
class Device:
    name: str
    subckt: str
    inner: str
    polarity: int


def device(kit, name):
    """A MOSFET of the kit by its short name (nfet_g5v0d10v5); anything else is an error."""
    if not re.fullmatch(r"[np]fet_\w+", name):
        raise TablesError(f"{name!r} is not a MOSFET name of kit {kit.name} (nfet_... or pfet_...)")
    models = kit.root / "libs.tech" / "combined" / "continuous" / "models_fet.spice"
    if not models.is_file():
        raise TablesError(f"kit {kit.name} has no {models}")
    subckt = f"sky130_fd_pr__{name}"
    text = models.read_text()
    match = re.search(rf"^\.subckt\s+{subckt}\s.*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise TablesError(f"kit {kit.name} has no device {name} (no subcircuit {subckt} in {models.name})")
    inner = re.findall(r"^(M\S+)", match.group(0), re.M)
    if len(inner) != 1:
        raise TablesError(f"{subckt} holds {len(inner)} transistors; the tables need exactly one")
    return Device(name, subckt, inner[0].lower(), 1 if name.startswith("n") else -1)


def geometry(width):
    """Source and drain of one finger as the kit's xschem symbol draws them."""
    return (f"nf=1 ad={0.29 * width:.4f} as={0.29 * width:.4f} pd={2 * (width + 0.29):.4f} "
            f"ps={2 * (width + 0.29):.4f} nrd={0.29 / width:.5f} nrs={0.29 / width:.5f} sa=0 sb=0 sd=0 mult=1")


# provenance

def library_files(kit, section):
    """The model library and the files its section includes."""
    library = kit.models
    text = library.read_text()
    match = re.search(rf"^\.lib\s+{section}\s*$(.*?)^\.endl", text, re.M | re.S | re.I)
    if not match:
        raise TablesError(f"{library} has no section {section}")
    includes = re.findall(r'^\.include\s+"?([^"\s]+)"?', match.group(1), re.M | re.I)
    return [library] + [library.parent / name for name in includes]


def library_hash(kit, sections):
    digest = hashlib.sha256()
    files = []
    for section in sections:
        for path in library_files(kit, section):
            if path in files:
                continue
            if not path.is_file():
                raise TablesError(f"the model library includes {path}, which does not exist")
            files.append(path)
            digest.update(str(path.relative_to(kit.models.parent)).encode() + b"\0" + path.read_bytes())
    return {"file": str(kit.models), "sections": list(sections), "files": len(files), "sha256": digest.hexdigest()}


# sweep

def job_name(device_name, length, corner_name):
    return f"{device_name} L={length:g} {corner_name}"


def sweep_deck(kit, part, length, corner, grid=GRID, width=WIDTH_UM):
    """One deck per device, length and corner: a copy of the transistor for every VDS and VSB, all on one
    swept gate. The p-channel deck is the n-channel one with every source turned round."""
    sign = part.polarity

    def source(name, node, value):
        # v(node) = sign * value
        return f"{name} {node} 0 {value:g}" if sign > 0 else f"{name} 0 {node} {value:g}"

    lines = [
        f"* gm/ID sweep of {part.name}, L = {length:g} um, W = {width:g} um, corner {corner.name}",
        f'.lib "{kit.models}" {corner.process}',
        f".temp {corner.temp:g}",
        source("VG", "g", 0),
    ]
    for i, vds in enumerate(grid.vds):
        lines.append(source(f"VD{i}", f"d{i}", vds))
    for j, vsb in enumerate(grid.vsb):
        lines.append(source(f"VB{j}", f"b{j}", -vsb))
    for i in range(len(grid.vds)):
        for j in range(len(grid.vsb)):
            lines.append(f"XD{i}B{j} d{i} g 0 b{j} {part.subckt} L={length:g} W={width:g} {geometry(width)}")
    lines.append(".control")
    saves = [f"@m.xd{i}b{j}.{part.inner}[{name}]" for i in range(len(grid.vds)) for j in range(len(grid.vsb))
             for name in RAW]
    for start in range(0, len(saves), 8):
        lines.append("save " + " ".join(saves[start:start + 8]))
    lines += [
        f"dc VG 0 {grid.vgs_stop:g} {grid.vgs_step:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
    ]
    for start in range(0, len(saves), 56):
        lines.append(f"wrdata sweep{start // 56}.txt " + " ".join(saves[start:start + 56]))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", math.ceil(len(saves) / 56)


def read_sweep(folder, part, grid=GRID, width=WIDTH_UM, files=1):
    """The job's quantities as arrays over (VGS, VDS, VSB), per um of width, magnitudes for either type."""
    vectors = {}
    scale = None
    for number in range(files):
        columns = spice.read_columns(Path(folder) / f"sweep{number}.txt")
        names = list(columns)
        sweep = np.array(columns[names[0]])
        if scale is None:
            scale = sweep
        elif not np.array_equal(sweep, scale):
            raise spice.SpiceError(f"sweep{number}.txt has another VGS scale than sweep0.txt")
        for name in names[1:]:
            match = re.fullmatch(rf"@m\.xd(\d+)b(\d+)\.{re.escape(part.inner)}\[(\w+)\]", name)
            if not match:
                raise spice.SpiceError(f"sweep{number}.txt has an unknown column {name!r}")
            vectors[int(match.group(1)), int(match.group(2)), match.group(3)] = np.array(columns[name])
    vgs = grid.vgs
    if scale is None or len(scale) != len(vgs) or not np.allclose(np.abs(scale), vgs, atol=1e-6):
        count = 0 if scale is None else len(scale)
        raise spice.SpiceError(f"the VGS sweep has {count} points, not the grid's {len(vgs)}")
    shape = (len(vgs), len(grid.vds), len(grid.vsb))
    raw = {name: np.empty(shape) for name in RAW}
    for i in range(len(grid.vds)):
        for j in range(len(grid.vsb)):
            for name in RAW:
                try:
                    raw[name][:, i, j] = vectors[i, j, name]
                except KeyError:
                    raise spice.SpiceError(f"no vector {name} for VDS {grid.vds[i]} V, VSB {grid.vsb[j]} V") from None
    for name, values in raw.items():
        if not np.all(np.isfinite(values)):
            raise spice.SpiceError(f"ngspice gave a value of {name} that is not a number")

    # BSIM4 in ngspice leaves the overlap and junction capacitances out of cgg, cgs, cgd and cdd
    table = {
        "id": np.abs(raw["id"]),
        "gm": raw["gm"],
        "gds": raw["gds"],
        "gmb": raw["gmbs"],
        "cgg": raw["cgg"] + raw["cgso"] + raw["cgdo"] + raw["cgbo"],
        "cgs": -raw["cgs"] + raw["cgso"],
        "cgd": -raw["cgd"] + raw["cgdo"],
        "cdd": raw["cdd"] + raw["cgdo"] + raw["capbd"],
        "vth": np.abs(raw["vth"]),
        "vdsat": np.abs(raw["vdsat"]),
    }
    for name in ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd"):
        table[name] = table[name] / width
    return table


def sweep_job(kit, part, length, corner, grid=GRID, width=WIDTH_UM):
    deck, files = sweep_deck(kit, part, length, corner, grid, width)
    return spice.Job(
        name=job_name(part.name, length, corner.name),
        deck=deck,
        read=lambda folder, stdout: read_sweep(folder, part, grid, width, files),
        outputs=[f"sweep{number}.txt" for number in range(files)],
    )


def point_deck(kit, part, length, corner, vgs, vds, vsb, width=WIDTH_UM):
    sign = part.polarity
    lines = [
        f"* operating point of {part.name}, L = {length:g} um, W = {width:g} um, corner {corner.name}",
        f'.lib "{kit.models}" {corner.process}',
        f".temp {corner.temp:g}",
        f"VG g 0 {sign * vgs:.6g}",
        f"VD d 0 {sign * vds:.6g}",
        f"VB b 0 {-sign * vsb:.6g}",
        f"X1 d g 0 b {part.subckt} L={length:g} W={width:g} {geometry(width)}",
        ".control",
        "op",
    ]
    lines += [f"print @m.x1.{part.inner}[{name}]" for name in RAW]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_point(stdout, part):
    found = {}
    for line in stdout.splitlines():
        match = re.match(rf"^@m\.x1\.{re.escape(part.inner)}\[(\w+)\]\s*=\s*(\S+)\s*$", line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise spice.SpiceError(f"unreadable value in {line.strip()!r}") from None
    missing = [name for name in RAW if name not in found]
    if missing:
        raise spice.SpiceError(f"ngspice printed no {', '.join(missing)}")
    return found


def point_job(kit, device_name, corner, length, vgs, vds, vsb=0.0, width=WIDTH_UM):
    part = device(kit, device_name)
    return spice.Job(name=f"{device_name} op L={length:g} VGS={vgs:g} VDS={vds:g} VSB={vsb:g} {corner.name}",
                     deck=point_deck(kit, part, length, corner, vgs, vds, vsb, width),
                     read=lambda folder, stdout: read_point(stdout, part))


def point(kit, device_name, corner, length, vgs, vds, vsb=0.0, width=WIDTH_UM):
    """ngspice's own operating-point parameters of one transistor, as it prints them (signed, whole device)."""
    import tempfile
    with tempfile.TemporaryDirectory(prefix="ledgm-op-") as scratch:
        return spice.run_job(point_job(kit, device_name, corner, length, vgs, vds, vsb, width), scratch)


# files

def table_stem(device_name, corner_name):
    return f"{device_name}_{corner_name}"


def publish(final, write):
    """write(path) fills a temporary file beside final, which is renamed to final only when write returns."""
    temporary = final.with_name(f".{final.name}.{os.getpid()}.tmp")
    try:
        write(temporary)
        os.replace(temporary, final)
    finally:
        temporary.unlink(missing_ok=True)
    return final


def write_table(out, part, corner, slices, grid=GRID, width=WIDTH_UM, lengths=None):
    """The .npz and the starter-kit .mat of one device at one corner, each written under a temporary name
    and renamed once complete. slices: {length: read_sweep result}."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    lengths = tuple(lengths or grid.l_um)
    missing = [length for length in lengths if length not in slices]
    if missing:
        raise TablesError(f"{part.name} at {corner.name}: no sweep for L = {', '.join(map(str, missing))} um")
    arrays = {name: np.stack([slices[length][name] for length in lengths]) for name in QUANTITIES}
    stem = table_stem(part.name, corner.name)

    def npz(path):
        with open(path, "wb") as handle:
            np.savez(handle, l_um=np.array(lengths), vgs=grid.vgs, vds=np.array(grid.vds), vsb=np.array(grid.vsb),
                     width_um=np.array(width), **arrays)

    written = publish(out / f"{stem}.npz", npz)
    mat = publish(out / f"{stem}.mat", lambda path: write_mat(path, part, corner, arrays, lengths, grid, width))
    return written, mat


def write_mat(path, part, corner, arrays, lengths, grid=GRID, width=WIDTH_UM):
    """The layout of the gm/ID starter kit: one structure (nch or pch) whose arrays run over (L, VGS, VDS, VSB),
    with absolute values for one device of width W."""
    from scipy.io import savemat

    structure = {
        "INFO": f"ledgm tables: {part.subckt}, corner {corner.name} ({corner.process}, {corner.temp:g} C); "
                f"L and W in um, TEMP in K, values for one finger of width W",
        "CORNER": corner.process.upper(),
        "TEMP": corner.temp + 273.15,
        "NFING": 1.0,
        "L": np.array(lengths, dtype=float).reshape(-1, 1),
        "W": float(width),
        "VGS": grid.vgs.reshape(-1, 1),
        "VDS": np.array(grid.vds, dtype=float).reshape(-1, 1),
        "VSB": np.array(grid.vsb, dtype=float).reshape(-1, 1),
    }
    for name, field in MAT_NAMES.items():
        scale = 1.0 if QUANTITIES[name] == "V" else width
        structure[field] = arrays[name] * scale
    with open(path, "wb") as handle:
        savemat(handle, {"nch" if part.polarity > 0 else "pch": structure}, do_compression=True)


def write_index(out, record):
    return publish(Path(out) / "index.json", lambda path: path.write_text(json.dumps(record, indent=1) + "\n"))


def index_record(kit, corners, tables, version, grid=GRID, width=WIDTH_UM, lengths=None):
    return {
        "format": FORMAT,
        "generator": "ledgm tables",
        "kit": kit.name,
        "kit_root": str(kit.root),
        "models": library_hash(kit, sorted({corner.process for corner in corners})),
        "ngspice": version,
        "grid": dict(grid.record(), l_um=list(lengths or grid.l_um)),
        "width_um": width,
        "geometry": "one finger; ad = as = 0.29 W, pd = ps = 2 (W + 0.29), nrd = nrs = 0.29 / W (um)",
        "quantities": QUANTITIES,
        "corners": {corner.name: {"process": corner.process, "temp": corner.temp} for corner in corners},
        "tables": tables,
    }


def build(kit, device_names, corners, out, workers=None, grid=GRID, lengths=None, mismatch=True, seed=None,
          progress=True):
    """Sweep every device at every corner and length, write the tables, the index and mismatch.json."""
    out = Path(out)
    lengths = tuple(lengths or grid.l_um)
    unknown = [length for length in lengths if length not in grid.l_um]
    if unknown:
        raise TablesError(f"L = {', '.join(map(str, unknown))} um is not on the grid {list(grid.l_um)}")
    parts = [device(kit, name) for name in device_names]
    if not parts:
        raise TablesError("no device given")
    version = spice.version()

    jobs = [sweep_job(kit, part, length, corner, grid) for part in parts for corner in corners for length in lengths]
    extra = []
    if mismatch:
        from . import mismatch as pelgrom
        options = {} if seed is None else {"seed": seed}
        extra = pelgrom.jobs(kit, [part.name for part in parts], **options)
    out.mkdir(parents=True, exist_ok=True)
    results = spice.run_jobs(jobs + extra, workers=workers, scratch=out / ".runs", progress=progress)

    tables = {}
    for part in parts:
        for corner in corners:
            slices = {length: results[job_name(part.name, length, corner.name)] for length in lengths}
            npz, mat = write_table(out, part, corner, slices, grid, lengths=lengths)
            tables.setdefault(part.name, {})[corner.name] = {"npz": npz.name, "mat": mat.name,
                                                              "process": corner.process, "temp": corner.temp}
    record = index_record(kit, corners, tables, version, grid, lengths=lengths)
    write_index(out, record)
    written = {"index": out / "index.json"}
    if mismatch:
        options = {} if seed is None else {"seed": seed}
        written["mismatch"] = pelgrom.write(out / "mismatch.json",
                                            pelgrom.collect({job.name: results[job.name] for job in extra}, kit,
                                                            **options))
    try:
        (out / ".runs").rmdir()
    except OSError:
        pass
    return written


# lookup

class Lookup:
    """Quantities of one device at one corner, from the tables in folder.

    lookup("gm", L, vgs, vds, vsb) gives gm per um of width; lookup.at_gm_id("id", gm_id, L, vds, vsb) gives
    the current density at a gm/ID. Voltages are magnitudes for either type (|VGS|, |VDS|, |VSB|)."""

    def __init__(self, folder, device_name, corner):
        folder = Path(folder)
        index_path = folder / "index.json"
        if not index_path.is_file():
            raise TablesError(f"{index_path}: no table index (run ledgm tables first)")
        try:
            index = json.loads(index_path.read_text())
            entry = index["tables"][device_name][corner]
            path = folder / entry["npz"]
            if index.get("format") != FORMAT:
                raise TablesError(f"{index_path}: format {index.get('format')}, not {FORMAT}")
        except json.JSONDecodeError as error:
            raise TablesError(f"{index_path}: not JSON ({error})") from None
        except KeyError:
            raise TablesError(f"{index_path}: no table of {device_name} at corner {corner}") from None
        except TypeError:
            raise TablesError(f"{index_path}: garbled table index") from None
        self.device = device_name
        self.corner = corner
        self.index = index
        self.path = path
        self._read(path)
        self._interpolators = {}
        if len(self.axes["vgs"]) < 4 or len(self.axes["vds"]) < 2:
            raise TablesError(f"{path}: too few VGS or VDS points to interpolate")

    def _read(self, path):
        if not path.is_file():
            raise TablesError(f"{path}: no such table")
        try:
            with np.load(path, allow_pickle=False) as data:
                arrays = {name: np.array(data[name], dtype=float) for name in data.files}
        except (OSError, ValueError, EOFError) as error:
            raise TablesError(f"{path}: not a table ({error})") from None
        except Exception as error:  # zipfile and pickle raise their own kinds on a damaged archive
            raise TablesError(f"{path}: not a table ({type(error).__name__}: {error})") from None
        axes = ("l_um", "vgs", "vds", "vsb")
        missing = [name for name in axes + tuple(QUANTITIES) if name not in arrays]
        if missing:
            raise TablesError(f"{path}: no array {', '.join(missing)}")
        self.axes = {name: arrays[name] for name in axes}
        shape = tuple(len(self.axes[name]) for name in axes)
        for name in QUANTITIES:
            if arrays[name].shape != shape:
                raise TablesError(f"{path}: {name} has shape {arrays[name].shape}, not {shape}")
            if not np.all(np.isfinite(arrays[name])):
                raise TablesError(f"{path}: {name} holds values that are not numbers")
        for name in axes:
            if not np.all(np.diff(self.axes[name]) > 0):
                raise TablesError(f"{path}: the {name} axis does not rise")
        if np.any(arrays["id"] <= 0):
            raise TablesError(f"{path}: ID is not positive everywhere")
        self.data = {name: arrays[name] for name in QUANTITIES}
        self.width_um = float(arrays.get("width_um", np.nan))

    # Each (L, VSB) node gets a cubic spline over (VGS, VDS) of a quantity that stays smooth from weak
    # inversion into triode: ln ID, the log of each conductance over ID, the capacitances and voltages as
    # they are. The conductances span decades along VDS, and a spline of them as they are swings below zero
    # between the VDS nodes in saturation.
    def _transformed(self, name):
        if name == "id":
            return np.log(self.data["id"])
        if name in ("gm", "gds", "gmb"):
            # deep in cut-off (ID far below 1e-20 A/um) ngspice gives gm = 0 or a gmb below 0; the ratio is
            # held at a floor there so that its log exists
            return np.log(np.maximum(self.data[name] / self.data["id"], RATIO_FLOOR))
        return self.data[name]

    def _splines(self, name):
        from scipy.interpolate import RectBivariateSpline
        if name not in self._interpolators:
            values = self._transformed(name)
            order = min(3, len(self.axes["vds"]) - 1)
            self._interpolators[name] = [
                [RectBivariateSpline(self.axes["vgs"], self.axes["vds"], values[a, :, :, b], kx=3, ky=order, s=0)
                 for b in range(len(self.axes["vsb"]))]
                for a in range(len(self.axes["l_um"]))]
        return self._interpolators[name]

    def _check(self, name, values):
        low, high = self.axes[name][0], self.axes[name][-1]
        values = np.atleast_1d(np.asarray(values, dtype=float))
        if not np.all(np.isfinite(values)):
            raise TablesError(f"{name} is not a number")
        tolerance = 1e-9 * max(1.0, abs(high))
        if np.any(values < low - tolerance) or np.any(values > high + tolerance):
            raise TablesError(f"{self.device} at {self.corner}: {name} = {_span(values)} is outside the table's "
                              f"{low:g} .. {high:g}")
        return np.clip(values, low, high)

    def _raw(self, name, length, vgs, vds, vsb):
        """The transformed quantity, interpolated; arrays broadcast against each other."""
        length, vgs, vds, vsb = np.broadcast_arrays(self._check("l_um", length), self._check("vgs", vgs),
                                                    self._check("vds", vds), self._check("vsb", vsb))
        vgs_axis = self.axes["vgs"]
        # Nodes are joined by the polynomial through all of them, in log L and in the root of VSB plus a surface
        # potential (the body effect's law, in which the threshold is nearly a low-order polynomial). Before
        # the curves of the nodes are mixed, each is shifted in VGS onto the threshold wanted, so that what is
        # mixed is a function of the overdrive; without that, ID in weak inversion is off by tens of percent
        # halfway between VSB nodes.
        l_weights = _lagrange(np.log(self.axes["l_um"]), np.log(length))
        b_weights = _lagrange(np.sqrt(SURFACE_POTENTIAL + self.axes["vsb"]), np.sqrt(SURFACE_POTENTIAL + vsb))
        thresholds = self._splines("vth")
        node_vth = [[spline.ev(vgs, vds) for spline in row] for row in thresholds]
        wanted = sum(l_weight * b_weight * node_vth[a][b]
                     for a, l_weight in enumerate(l_weights) for b, b_weight in enumerate(b_weights))
        if name == "vth":
            return wanted
        splines = self._splines(name)
        result = np.zeros(vgs.shape)
        for a, l_weight in enumerate(l_weights):
            for b, b_weight in enumerate(b_weights):
                weight = l_weight * b_weight
                if not np.any(weight):
                    continue
                shifted = np.clip(vgs - wanted + node_vth[a][b], vgs_axis[0], vgs_axis[-1])
                result = result + weight * splines[a][b].ev(shifted, vds)
        return result

    def __call__(self, quantity, length, vgs, vds, vsb=0.0):
        """quantity (or a ratio such as gm/id) at L (um), |VGS|, |VDS|, |VSB|."""
        if "/" in quantity:
            top, bottom = quantity.split("/", 1)
            return self(top, length, vgs, vds, vsb) / self(bottom, length, vgs, vds, vsb)
        if quantity not in QUANTITIES:
            raise TablesError(f"no quantity {quantity!r}; the tables hold {', '.join(QUANTITIES)}")
        value = self._raw(quantity, length, vgs, vds, vsb)
        if quantity == "id":
            value = np.exp(value)
        elif quantity in ("gm", "gds", "gmb"):
            value = np.exp(value + self._raw("id", length, vgs, vds, vsb))
        return value.item() if value.size == 1 else value

    def _branch(self, length, vds, vsb):
        """gm/ID along the VGS axis over the stretch at the top of the axis where it falls steadily.

        Deep in cut-off the leakage paths can give a gm/ID above the weak-inversion peak, so the branch is
        followed down from VGS = 5 V to the peak rather than started at the largest value."""
        vgs = self.axes["vgs"]
        gm_id = np.asarray(self("gm/id", length, vgs, vds, vsb))
        start = len(gm_id) - 1
        while start > 0 and gm_id[start - 1] > gm_id[start]:
            start -= 1
        if len(gm_id) - start < 2:
            raise TablesError(f"{self.device} at {self.corner}: gm/ID does not fall with VGS at the top of the table "
                              f"at L = {length:g}, VDS = {vds:g}, VSB = {vsb:g}")
        return vgs[start:], gm_id[start:]

    def vgs_at_gm_id(self, gm_id, length, vds, vsb=0.0):
        vgs, values = self._branch(length, vds, vsb)
        gm_id = np.atleast_1d(np.asarray(gm_id, dtype=float))
        if np.any(gm_id > values[0]) or np.any(gm_id < values[-1]) or not np.all(np.isfinite(gm_id)):
            raise TablesError(f"{self.device} at {self.corner}: gm/ID = {_span(gm_id)} is outside "
                              f"{values[-1]:.2f} .. {values[0]:.2f} 1/V at L = {length:g}, VDS = {vds:g}, "
                              f"VSB = {vsb:g}")
        # gm/ID falls along the branch, so both are reversed for np.interp
        result = np.interp(gm_id, values[::-1], vgs[::-1])
        return result.item() if result.size == 1 else result

    def at_gm_id(self, quantity, gm_id, length, vds, vsb=0.0):
        """quantity at the VGS that gives gm_id; "vgs" gives that VGS, "id" the current density in A/um."""
        vgs = self.vgs_at_gm_id(gm_id, length, vds, vsb)
        if quantity == "vgs":
            return vgs
        return self(quantity, length, vgs, vds, vsb)
