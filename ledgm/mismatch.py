"""Pelgrom coefficients of the kit's devices from fixed-seed mismatch runs at tt."""

import json
import math
import os
import re
from pathlib import Path

import numpy as np

from . import spice, tables

SECTION = "tt_mm"
TEMPERATURE = 27
SEED = 1
PAIRS = 400

FETS = ("nfet_g5v0d10v5", "pfet_g5v0d10v5")
FET_SIZES = ((2.0, 1.0), (10.0, 4.0))
RESISTOR = "res_high_po"
RESISTOR_WIDTHS = (0.69, 1.41)
RESISTOR_LENGTHS = (10.0, 40.0)
CAPACITOR = "cap_mim_m3_1"
CAPACITOR_SIZES = ((5.0, 5.0), (20.0, 20.0))

# fet bench: |VDS|, gate sweep (start, stop, step) and the threshold current per square
VDS = 0.1
SWEEP = (0.0, 2.5, 0.005)
CURRENT_PER_SQUARE = 100e-9

RESISTOR_CURRENT = 1e-6
FREQUENCY = 1e6

# coefficient -> units of the coefficient, of sigma at one area and of the mean at one area
UNITS = {
    "A_VT": {"unit": "mV*um", "sigma_unit": "mV", "mean_unit": "V"},
    "A_beta": {"unit": "%*um", "sigma_unit": "%", "mean_unit": "A/V^2"},
    "A_R": {"unit": "%*um", "sigma_unit": "%", "mean_unit": "ohm"},
    "A_C": {"unit": "%*um", "sigma_unit": "%", "mean_unit": "F"},
}

METHODS = {
    "A_VT": f"dVT = VT1 - VT2 of each pair; VT is the gate voltage at ID = {CURRENT_PER_SQUARE * 1e9:g} nA * W/L "
            f"and |VDS| = {VDS:g} V, interpolated linearly in log(ID) between sweep points",
    "A_beta": f"dbeta/beta = (beta1 - beta2) / mean of each pair; beta is the largest dID/dVGS of the sweep "
              f"divided by |VDS| = {VDS:g} V; correlation_with_vt is the correlation of dbeta/beta with dVT "
              f"over the pairs",
    "A_R": f"dR/R of each pair; R = V/I with {RESISTOR_CURRENT:g} A into each resistor at the operating point",
    "A_C": f"dC/C of each pair; C = -imag(I)/(2 pi f) of the source driving each capacitor at f = {FREQUENCY:g} Hz",
    "coefficient": "sigma of the pair difference at one area times sqrt(W*L), W and L as drawn",
    "fit": "A from a least-squares fit of sigma^2 = A^2/(W*L) over the areas, each weighted by the inverse "
           "variance of its sigma^2 (which goes as sigma^4 for equal pair counts); that is the root mean square "
           "of the coefficients of the areas. Where sigma does not fall as 1/sqrt(W*L) (res_high_po, whose head "
           "mismatch goes with 1/sqrt(W)) the coefficients of the areas differ and the fit lies between them",
}


class MismatchError(Exception):
    pass


def sigma(values):
    """Sample standard deviation."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise MismatchError(f"a sigma needs 2 samples or more, not {values.size}")
    if not np.all(np.isfinite(values)):
        raise MismatchError("a sample for sigma is not a finite number")
    return float(np.std(values, ddof=1))


def fit(points):
    """A of sigma^2 = A^2/area over (area, sigma) points, weighted by the inverse variance of each sigma^2.

    An unweighted fit would lean almost wholly on the smallest area, whose sigma^2 is the largest number."""
    if not points:
        raise MismatchError("a Pelgrom fit needs one area or more")
    for area, spread in points:
        if not (math.isfinite(area) and area > 0):
            raise MismatchError(f"a Pelgrom fit needs areas above zero, not {area}")
        if not (math.isfinite(spread) and spread >= 0):
            raise MismatchError(f"a Pelgrom fit needs finite sigmas of zero or more, not {spread}")
    return math.sqrt(sum(spread**2 * area for area, spread in points) / len(points))


def threshold(vgs, current, target):
    """Gate voltage where the drain current first reaches target, interpolated linearly in log(current)."""
    vgs, current = np.asarray(vgs, dtype=float), np.asarray(current, dtype=float)
    above = np.flatnonzero(current >= target)
    if not above.size:
        raise MismatchError(f"the drain current never reaches {target:.3g} A (at most {current.max():.3g} A)")
    k = above[0]
    if k == 0:
        raise MismatchError(f"the drain current is {current[0]:.3g} A at the sweep's start, above {target:.3g} A")
    if current[k - 1] <= 0:
        raise MismatchError(f"the drain current is {current[k - 1]:.3g} A at {vgs[k - 1]:.3g} V, not above zero")
    low, high = math.log(current[k - 1]), math.log(current[k])
    return float(vgs[k - 1] + (math.log(target) - low) / (high - low) * (vgs[k] - vgs[k - 1]))


def peak_slope(vgs, current):
    """Largest dI/dV between neighbouring sweep points; a peak at either end of the sweep is an error."""
    vgs, current = np.asarray(vgs, dtype=float), np.asarray(current, dtype=float)
    if vgs.size < 4:
        raise MismatchError(f"a peak slope needs 4 sweep points or more, not {vgs.size}")
    slopes = np.diff(current) / np.diff(vgs)
    k = int(np.argmax(slopes))
    if k == 0 or k == slopes.size - 1:
        raise MismatchError(f"dI/dV is largest at the sweep's end ({vgs[k]:.3g} V), so the sweep misses its peak")
    return float(slopes[k])


def fet(kit, device):
    """The kit's MOSFET of that name; anything else is refused before a deck is written."""
    try:
        return tables.device(kit, device)
    except tables.TablesError as error:
        raise MismatchError(f"{device} is not a MOSFET of kit {kit.name!r}: {error}") from None


def _columns(name, path, names, rows):
    try:
        columns = spice.read_columns(path)
    except (spice.SpiceError, OSError) as error:
        raise MismatchError(f"job {name}: {error}") from None
    missing = [column for column in names if column not in columns]
    if missing:
        raise MismatchError(f"job {name}: {path.name} lacks {', '.join(missing[:3])}")
    found = {column: np.array(columns[column]) for column in names}
    for column, values in found.items():
        if values.size != rows:
            raise MismatchError(f"job {name}: {path.name} holds {values.size} rows, not {rows}")
        if not np.all(np.isfinite(values)):
            raise MismatchError(f"job {name}: {path.name} column {column} holds a value that is not finite")
    return found


def _area(w, l, pairs, seed, differences, mean):
    spread = sigma(differences)
    return {"w": w, "l": l, "area": round(w * l, 9), "pairs": pairs, "seed": seed, "sigma": spread,
            "coefficient": spread * math.sqrt(w * l), "mean": mean}


def _header(kit, title, seed):
    return [f"* {title}", f'.lib "{kit.models}" {SECTION}', f".temp {TEMPERATURE}", f".options seed={seed}"]


def _relative(values):
    first, second = values[0::2], values[1::2]
    return 100 * (first - second) / ((first + second) / 2)


def _fet_job(kit, device, w, l, pairs, seed):
    name = f"mismatch-{device}-w{w:g}-l{l:g}"
    # a pfet's gate and drain go negative from its source and body at 0 V
    polarity = -1 if "pfet" in device else 1
    start, stop, step = SWEEP
    points = round((stop - start) / step) + 1
    lines = _header(kit, f"{device} W={w:g} L={l:g}: {pairs} pairs, drain currents over the gate sweep", seed)
    lines.append("VG g 0 0")
    for k in range(2 * pairs):
        lines.append(f"XM{k} d{k} g 0 0 sky130_fd_pr__{device} L={l:g} W={w:g} {tables.geometry(w)}")
        lines.append(f"VD{k} d{k} 0 {polarity * VDS:g}")
    currents = [f"i(vd{k})" for k in range(2 * pairs)]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"dc VG {polarity * start:g} {polarity * stop:g} {polarity * step:g}",
              "wrdata currents.txt " + " ".join(currents), ".endc", ".end"]

    def read(folder, stdout):
        columns = _columns(name, Path(folder) / "currents.txt", ["v-sweep"] + currents, points)
        vgs = polarity * columns["v-sweep"]
        target = CURRENT_PER_SQUARE * w / l
        thresholds, betas = [], []
        for k, column in enumerate(currents):
            current = -polarity * columns[column]
            try:
                thresholds.append(threshold(vgs, current, target))
                betas.append(peak_slope(vgs, current) / VDS)
            except MismatchError as error:
                raise MismatchError(f"job {name}: XM{k}: {error}") from None
        thresholds, betas = np.array(thresholds), np.array(betas)
        vt = 1e3 * (thresholds[0::2] - thresholds[1::2])
        beta = _relative(betas)
        coefficients = {"A_VT": _area(w, l, pairs, seed, vt, float(thresholds.mean())),
                        "A_beta": _area(w, l, pairs, seed, beta, float(betas.mean()))}
        coefficients["A_beta"]["correlation_with_vt"] = float(np.corrcoef(vt, beta)[0, 1])
        return {"entry": device, "coefficients": coefficients}

    return spice.Job(name, "\n".join(lines) + "\n", read, ["currents.txt"])


def _resistor_job(kit, w, l, pairs, seed):
    name = f"mismatch-{RESISTOR}-w{w:g}-l{l:g}"
    lines = _header(kit, f"{RESISTOR} W={w:g} L={l:g}: {pairs} pairs, each resistor fed {RESISTOR_CURRENT:g} A", seed)
    for k in range(2 * pairs):
        lines.append(f"XR{k} r{k} 0 0 sky130_fd_pr__{RESISTOR} w={w:g} l={l:g}")
        lines.append(f"IR{k} 0 r{k} {RESISTOR_CURRENT:g}")
    voltages = [f"v(r{k})" for k in range(2 * pairs)]
    # after op wrdata repeats the first vector as a scale column of its own name, so columns are read by name
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "op",
              "wrdata voltages.txt " + " ".join(voltages), ".endc", ".end"]

    def read(folder, stdout):
        columns = _columns(name, Path(folder) / "voltages.txt", voltages, 1)
        resistances = np.array([columns[column][0] for column in voltages]) / RESISTOR_CURRENT
        if np.any(resistances <= 0):
            raise MismatchError(f"job {name}: a resistance is not above zero")
        # named as the kit names its fixed-width cells, res_high_po_0p69 for W = 0.69 um
        entry = f"{RESISTOR}_{w:.2f}".replace(".", "p")
        return {"entry": entry, "coefficients": {
            "A_R": _area(w, l, pairs, seed, _relative(resistances), float(resistances.mean()))}}

    return spice.Job(name, "\n".join(lines) + "\n", read, ["voltages.txt"])


def _capacitor_job(kit, w, l, pairs, seed):
    name = f"mismatch-{CAPACITOR}-w{w:g}-l{l:g}"
    lines = _header(kit, f"{CAPACITOR} W={w:g} L={l:g}: {pairs} pairs, each capacitor driven by its own ac source",
                    seed)
    for k in range(2 * pairs):
        lines.append(f"XC{k} t{k} 0 sky130_fd_pr__{CAPACITOR} w={w:g} l={l:g}")
        lines.append(f"VC{k} t{k} 0 dc 0 ac 1")
    capacitances = [f"cap{k}" for k in range(2 * pairs)]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    lines += [f"let cap{k} = -imag(i(vc{k})) / {2 * math.pi * FREQUENCY:.12g}" for k in range(2 * pairs)]
    lines += ["wrdata capacitances.txt " + " ".join(capacitances), ".endc", ".end"]

    def read(folder, stdout):
        columns = _columns(name, Path(folder) / "capacitances.txt", capacitances, 1)
        values = np.array([columns[column][0] for column in capacitances])
        if np.any(values <= 0):
            raise MismatchError(f"job {name}: a capacitance is not above zero")
        return {"entry": CAPACITOR, "coefficients": {
            "A_C": _area(w, l, pairs, seed, _relative(values), float(values.mean()))}}

    return spice.Job(name, "\n".join(lines) + "\n", read, ["capacitances.txt"])


def pair_job(kit, device, w, l, pairs=PAIRS, seed=SEED):
    """One deck of `pairs` pairs of device at W x L (um); its read gives the record of that area."""
    if not (isinstance(pairs, int) and pairs >= 2):
        raise MismatchError(f"a sigma needs 2 pairs or more, not {pairs}")
    if not (isinstance(seed, int) and seed > 0):
        raise MismatchError(f"the seed must be a whole number above zero, not {seed!r}")
    for label, value in (("W", w), ("L", l)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise MismatchError(f"{device}: {label} must be above zero, not {value!r}")
    w, l = float(w), float(l)
    if device == RESISTOR:
        return _resistor_job(kit, w, l, pairs, seed)
    if device == CAPACITOR:
        return _capacitor_job(kit, w, l, pairs, seed)
    fet(kit, device)
    return _fet_job(kit, device, w, l, pairs, seed)


def jobs(kit, devices=FETS, seed=SEED, pairs=PAIRS):
    """The jobs for every coefficient: each FET of devices, res_high_po and cap_mim_m3_1.

    Job k of the list runs with seed + k."""
    for device in devices:
        fet(kit, device)
    sizes = [(device, w, l) for device in devices for w, l in FET_SIZES]
    sizes += [(RESISTOR, w, l) for w in RESISTOR_WIDTHS for l in RESISTOR_LENGTHS]
    sizes += [(CAPACITOR, w, l) for w, l in CAPACITOR_SIZES]
    return [pair_job(kit, device, w, l, pairs, seed + k) for k, (device, w, l) in enumerate(sizes)]


def collect(results, kit, seed=SEED, pairs=PAIRS):
    """The content of mismatch.json from {job name: result of the job's read}."""
    entries = {}
    for name in sorted(results):
        result = results[name]
        entry = entries.setdefault(result["entry"], {})
        for coefficient, area in result["coefficients"].items():
            entry.setdefault(coefficient, {**UNITS[coefficient], "areas": []})["areas"].append(area)
    for entry in entries.values():
        for record in entry.values():
            record["areas"].sort(key=lambda area: (area["area"], area["w"]))
            record["fit"] = fit([(area["area"], area["sigma"]) for area in record["areas"]])
    return {
        "kit": kit.name,
        "models": str(kit.models),
        "section": SECTION,
        "temperature": TEMPERATURE,
        "seed": seed,
        "pairs": pairs,
        "units": {"w": "um", "l": "um", "area": "um^2", "temperature": "C",
                  **{coefficient: units["unit"] for coefficient, units in UNITS.items()}},
        "methods": METHODS,
        "devices": dict(sorted(entries.items())),
    }


def write(path, record):
    """JSON to a temporary name beside path, renamed to path once complete."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    return tables.publish(path, lambda temporary: temporary.write_text(json.dumps(record, indent=2, allow_nan=False)
                                                                       + "\n"))


def measure(kit, devices=FETS, out_folder="build/mismatch", workers=None, seed=SEED, pairs=PAIRS,
            progress=True):
    """Run every job and write out_folder/mismatch.json; returns its content."""
    batch = jobs(kit, devices, seed, pairs)
    record = collect(spice.run_jobs(batch, workers=workers, progress=progress), kit, seed, pairs)
    write(Path(out_folder) / "mismatch.json", record)
    return record
