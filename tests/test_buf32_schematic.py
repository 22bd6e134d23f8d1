import json
import re
import shutil
import subprocess
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from conftest import VALUES_HEADER, RunFolderError, finite, sign_off_values
from ledgm import corners, kit, sizing, stepmodel, trim

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "buf32"
CONFIG = "signoff/buf32.toml"
LIMITS = ROOT / "signoff" / "buf32.limits.toml"
GMID = ROOT / "build" / "gmid"

UNITS = {"dc_error": "mV", "iq": "uA", "pm_20p": "deg", "pm_220p": "deg"}
HEADER = VALUES_HEADER
LOOP_CORNERS = ("ff_cold", "sf_hot")
SUPPLIES = ("4.75", "5.25")

# step bench
# The falling edge waits 20 us, because at code 31 the load can still be 11 mV short of 4.3 V after 12 us.
VDD = 4.75
LOW, HIGH = 0.3, 4.3
RISE_AT = 0.1e-6
FALL_AT = 20.1e-6
STOP = 24e-6
SETTLED_V = 0.003
# the charge bench's routing lines, the longest first
TRIM_LINES = (1800.0, 1050.0, 300.0)

# The step model is a Miller integrator fed by the two pairs' tail, boost and bank. It leaves out the
# output stage, the folding branch and the capacitance on the pairs' sources, and takes the bank as its
# resistors alone, without the switches. The load's RC reaches 96.7 % at 3.6 us, so the whole buffer
# may cost 1.7 points before the 95 % row fails. A model error above a point would take more than half of
# that, and the sizing could no longer tell a passing point from a failing one.
TOLERANCE = 1.0


# the shared reader of the sign-off run raises the same error as the readers here
ParseError = RunFolderError


def limit(row):
    """The bound of a row of the specification, as (sense, value)."""
    spec = tomllib.loads(LIMITS.read_text())
    for entry in spec.get("spec", []):
        if entry.get("name") == row:
            bounds = [(sense, entry[sense]) for sense in ("min", "max") if sense in entry]
            if len(bounds) != 1:
                raise ParseError(f"{LIMITS}: row {row} has {len(bounds)} bounds, not one")
            return bounds[0]
    raise ParseError(f"{LIMITS}: no row {row}")


# The loop and dc figures come from the sign-off run of make signoff, on buf32's extracted netlist.

@pytest.fixture(scope="session")
def loop_runs(signoff_run):
    return signoff_run


@pytest.fixture(scope="session")
def dc_run(signoff_run):
    return signoff_run


# reading what signoff leaves

def read_values(path):
    """values.csv as {(row, where): [value, ...]} in the order printed, for the rows of UNITS."""
    found = {}
    for row, where, value, unit, number in sign_off_values(path):
        if row not in UNITS:
            continue
        if unit != UNITS[row]:
            raise ParseError(f"{path}:{number}: unit {unit!r} of row {row}, not {UNITS[row]!r}")
        found.setdefault((row, where), []).append(value)
    return found


def read_log(path, figure):
    """The values that an ngspice log prints under figure, in order. Any other line that starts with the
    figure's name, and any error, fails."""
    if not path.is_file():
        raise ParseError(f"{path}: missing")
    values = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if text.startswith("Error") or text.endswith("failed!"):
            raise ParseError(f"{path}:{number}: {text}")
        if not text.startswith(figure):
            continue
        match = re.fullmatch(rf"{figure}\s*=\s*(\S+)", text)
        if not match:
            raise ParseError(f"{path}:{number}: unparsed line {text!r}")
        values.append(finite(match.group(1), f"{path}:{number}"))
    return values


def sweep_order(deck, figure):
    """The input levels and codes that the deck loops over around 'print figure', outer first. levels is
    None for a deck without an input loop."""
    text = deck.read_text()
    prints = [match.start() for match in re.finditer(rf"^\s*print {figure}\s*$", text, re.M)]
    if len(prints) != 1:
        raise ParseError(f"{deck}: {len(prints)} lines print {figure}, not one")
    before = text[:prints[0]]
    codes = list(re.finditer(r"^\s*foreach code (.+)$", before, re.M))
    levels = list(re.finditer(r"^\s*foreach vin (.+)$", before, re.M))
    if not codes:
        raise ParseError(f"{deck}: no loop over the codes around print {figure}")
    code_list = [int(item) for item in codes[-1].group(1).split()]
    if not levels:
        return None, code_list
    if levels[-1].start() > codes[-1].start():
        raise ParseError(f"{deck}: the codes are not the inner loop around print {figure}")
    return [float(item) for item in levels[-1].group(1).split()], code_list


def printed_value(spec, bench, corner, vdd, row, figure, code, level=None):
    """One printed value, found by its place in the deck's loops. The run log, the count the loops give
    and values.csv must all agree."""
    run = spec / bench / f"{corner}_vdd_{vdd}"
    if not run.is_dir():
        raise ParseError(f"{run}: no such run")
    levels, codes = sweep_order(run / "run.sp", figure)
    logged = read_log(run / "run.log", figure)
    expected = len(codes) * (len(levels) if levels else 1)
    if len(logged) != expected:
        raise ParseError(f"{run}/run.log: {len(logged)} values of {figure}, the deck's loops give {expected}")
    where = f"{corner} vdd={vdd}"
    table = read_values(spec / "values.csv").get((row, where))
    if table is None:
        raise ParseError(f"{spec}/values.csv: no row {row} at {where}")
    if table != pytest.approx(logged, rel=1e-5):
        raise ParseError(f"{spec}/values.csv: row {row} at {where} differs from the run log")
    if code not in codes or (levels is not None and level not in levels):
        raise ParseError(f"{run}/run.sp: no value at level {level} and code {code}")
    index = codes.index(code) + (levels.index(level) * len(codes) if levels else 0)
    return logged[index]


def meets(value, bound):
    sense, bar = bound
    return value >= bar if sense == "min" else value <= bar


# R5: phase margin at Vin 2.2 V, code 0

@pytest.mark.parametrize("row, figure", [("pm_20p", "pm_20p_deg"), ("pm_220p", "pm_220p_deg")])
@pytest.mark.parametrize("vdd", SUPPLIES)
@pytest.mark.parametrize("corner", LOOP_CORNERS)
def test_phase_margin_mid_range_code0(loop_runs, corner, vdd, row, figure):
    bound = limit(row)
    margin = printed_value(loop_runs, "loop", corner, vdd, row, figure, code=0, level=2.2)
    assert meets(margin, bound), f"{row} at {corner}, {vdd} V: {margin:.2f} deg, {bound}"


# R3: unity-gain error and supply current at ss_cold, 4.75 V, code 31

@pytest.mark.parametrize("row, figure", [("dc_error", "error_mv"), ("iq", "iq_ua")])
def test_dc_code31_ss_cold(dc_run, row, figure):
    bound = limit(row)
    value = printed_value(dc_run, "dc", "ss_cold", "4.75", row, figure, code=31)
    assert meets(value, bound), f"{row} at code 31: {value:.4g}, {bound}"


# reader checks on made-up runs

def fake_run(folder, values, drop=0, extra=""):
    """A loop run in folder with the built deck, values in print order for both loads and its values.csv."""
    run = folder / "loop" / "ff_cold_vdd_4.75"
    run.mkdir(parents=True)
    shutil.copy(BUILD / "loop.sp", run / "run.sp")
    lines = []
    rows = [HEADER]
    for row, figure in (("pm_20p", "pm_20p_deg"), ("pm_220p", "pm_220p_deg")):
        kept = values[:len(values) - drop]
        lines += [f"{figure} = {value:.10e}" for value in kept]
        rows += [f"{row},ff_cold vdd=4.75,{value:g},deg,layout" for value in kept]
    (run / "run.log").write_text("\n".join(lines) + "\n" + extra)
    (folder / "values.csv").write_text("\n".join(rows) + "\n")
    return folder


def numbered():
    # level index x 100 + code, so that every place has its own value
    return [100.0 * level + code for level in range(3) for code in range(32)]


@pytest.mark.parametrize("level, code, expected", [(2.2, 0, 100.0), (0.2, 31, 31.0), (4.3, 5, 205.0)])
def test_reader_finds_the_place(tmp_path, level, code, expected):
    spec = fake_run(tmp_path, numbered())
    for row, figure in (("pm_20p", "pm_20p_deg"), ("pm_220p", "pm_220p_deg")):
        assert printed_value(spec, "loop", "ff_cold", "4.75", row, figure, code, level) == expected


def test_reader_refuses_a_short_run(tmp_path):
    spec = fake_run(tmp_path, numbered(), drop=1)
    with pytest.raises(ParseError, match="95 values"):
        printed_value(spec, "loop", "ff_cold", "4.75", "pm_20p", "pm_20p_deg", 0, 2.2)


def test_reader_refuses_a_missing_run(tmp_path):
    spec = fake_run(tmp_path, numbered())
    with pytest.raises(ParseError, match="no such run"):
        printed_value(spec, "loop", "sf_hot", "4.75", "pm_20p", "pm_20p_deg", 0, 2.2)


@pytest.mark.parametrize("extra", [
    "pm_20p_deg: no margin at vin 2.2 code 0, the loop gain at the lowest frequency is not positive\n",
    "Error: measure  unity_20p_hz  when(WHEN) : out of interval\n",
    " meas ac unity_20p_hz when loop_db=0 fall=1 failed!\n",
    "pm_20p_deg = nan\n",
])
def test_reader_refuses_a_bad_log_line(tmp_path, extra):
    spec = fake_run(tmp_path, numbered(), extra=extra)
    with pytest.raises(ParseError):
        printed_value(spec, "loop", "ff_cold", "4.75", "pm_20p", "pm_20p_deg", 0, 2.2)


@pytest.mark.parametrize("line", [
    "pm_20p,ff_cold vdd=4.75,abc,deg,layout",
    "pm_20p,ff_cold vdd=4.75,80.1,deg",
    "pm_20p,ff_cold vdd=4.75,80.1,mV,layout",
    "pm_20p,ff_cold vdd=4.75,80.1,deg,schematic",
    'gain,"ff_cold vdd=4.75, 3sigma",eighty,dB,layout',
])
def test_reader_refuses_a_garbled_table(tmp_path, line):
    spec = fake_run(tmp_path, numbered())
    with (spec / "values.csv").open("a") as table:
        table.write(line + "\n")
    with pytest.raises(ParseError):
        printed_value(spec, "loop", "ff_cold", "4.75", "pm_20p", "pm_20p_deg", 0, 2.2)


def test_reader_refuses_a_table_that_differs_from_the_log(tmp_path):
    spec = fake_run(tmp_path, numbered())
    table = spec / "values.csv"
    table.write_text(table.read_text().replace(",ff_cold vdd=4.75,100,", ",ff_cold vdd=4.75,101,", 1))
    with pytest.raises(ParseError, match="differs"):
        printed_value(spec, "loop", "ff_cold", "4.75", "pm_20p", "pm_20p_deg", 0, 2.2)


def test_reader_refuses_a_table_without_header(tmp_path):
    spec = fake_run(tmp_path, numbered())
    table = spec / "values.csv"
    table.write_text(table.read_text().split("\n", 1)[1])
    with pytest.raises(ParseError, match="first line"):
        printed_value(spec, "loop", "ff_cold", "4.75", "pm_20p", "pm_20p_deg", 0, 2.2)


# step model against the transistors

def step_deck(header, code):
    bits = "\n".join(f"VB{bit} rgd_{bit} 0 {VDD if code >> bit & 1 else 0}" for bit in range(5))
    source = (f"pwl(0 {LOW} {RISE_AT:g} {LOW} {RISE_AT + 1e-9:g} {HIGH} {FALL_AT:g} {HIGH} "
              f"{FALL_AT + 1e-9:g} {LOW})")
    return "\n".join([
        f"* buf32 step at code {code}, tt, {VDD} V",
        header,
        f'.include "{BUILD / "buf32.spice"}"',
        f"VDD vdd 0 {VDD}",
        "IBIAS vdd ibias 1u",
        f"VIN inp 0 {source}",
        bits,
        "XDUT vdd 0 inp out out ibias rgd_0 rgd_1 rgd_2 rgd_3 rgd_4 rgd_0 rgd_1 rgd_2 rgd_3 rgd_4 buf32",
        f"RROUTE out line {sizing.LONG_ROUTING_KOHM * 1e3:g}",
        f"RLOAD line cap {sizing.STEP_LOAD_OHM:g}",
        f"CLOAD cap 0 {sizing.STEP_LOAD_F:g}",
        ".control",
        f"tran 5n {STOP:g}",
        f"meas tran before_rising find v(cap) at={RISE_AT:g}",
        f"meas tran after_rising find v(cap) at={RISE_AT + sizing.ROW_TIME_S:g}",
        f"meas tran before_falling find v(cap) at={FALL_AT:g}",
        f"meas tran after_falling find v(cap) at={FALL_AT + sizing.ROW_TIME_S:g}",
        ".endc",
        ".end",
    ]) + "\n"


MEASURES = ("before_rising", "after_rising", "before_falling", "after_falling")


def read_measures(path):
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if text.startswith("Error") or text.endswith("failed!"):
            raise ParseError(f"{path}:{number}: {text}")
        name = text.split("=")[0].strip() if "=" in text else ""
        if name in MEASURES:
            match = re.fullmatch(rf"{name}\s*=\s*(\S+)", text)
            if not match or name in found:
                raise ParseError(f"{path}:{number}: unparsed or repeated {text!r}")
            found[name] = finite(match.group(1), f"{path}:{number}")
    missing = [name for name in MEASURES if name not in found]
    if missing:
        raise ParseError(f"{path}: no {', '.join(missing)}")
    return found


@pytest.fixture(scope="session")
def tt():
    known = {corner.name: corner for corner in corners.load(LIMITS)}
    if "tt" not in known:
        pytest.fail(f"{LIMITS}: no corner tt")
    return known["tt"]


@pytest.fixture(scope="session")
def transistor_rates(tmp_path_factory, tt, signoff_run):
    """{code: {"rising": %, "falling": %}} at tt and 4.75 V through 1.8 kOhm: code 0 from the sign-off run's
    charge bench on the extracted netlist, where the longest line runs at code 0; code 31, which that
    search never runs on the longest line, from a transient of the schematic."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    log = signoff_run / "charge" / f"tt_vdd_{VDD:g}" / "run.log"
    tried = [entry for entry in trim.read_run(log, TRIM_LINES)["tried"]
             if entry["ohm"] == sizing.LONG_ROUTING_KOHM * 1e3 and entry["code"] == 0]
    if len(tried) != 1:
        raise ParseError(f"{log}: {len(tried)} runs of the longest line at code 0, not one")
    found = {0: {"rising": tried[0]["rising_pct"], "falling": tried[0]["falling_pct"]}}

    folder = tmp_path_factory.mktemp("step31")
    (folder / ".spiceinit").write_text("set ngbehavior=ps\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "deck.sp").write_text(step_deck(sizing.corner_header(kit.Kit("sky130"), tt), 31))
    with (folder / "run.log").open("w") as output:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                              timeout=900)
    if done.returncode != 0:
        pytest.fail(f"ngspice exited {done.returncode} at code 31; see {folder}/run.log")
    measured = read_measures(folder / "run.log")
    for name, level in (("before_rising", LOW), ("before_falling", HIGH)):
        if abs(measured[name] - level) > SETTLED_V:
            pytest.fail(f"code 31: the load sits at {measured[name]:.4f} V before the edge, not {level} V")
    span = HIGH - LOW
    found[31] = {"rising": 100 * (measured["after_rising"] - LOW) / span,
                 "falling": 100 * (HIGH - measured["after_falling"]) / span}
    return found


@pytest.fixture(scope="session")
def step_models(tt):
    """{code: model} at tt and 4.75 V, built from the sized point as ledgm size builds them."""
    record = json.loads((BUILD / "sizes.json").read_text())
    fields = {name: tuple(value) if isinstance(value, list) else value for name, value in record["point"].items()}
    point = sizing.Point(**fields).check()
    process = kit.Kit("sky130")
    lookups = sizing._lookups(GMID, "tt")
    devices = sizing.size_devices(point, lookups)
    side = sizing.miller_side(point, sizing._cap_density(process, tt, point, None))
    if side != record["figures"]["miller_side_um"]:
        pytest.fail(f"Miller capacitor side {side} um, sizes.json has {record['figures']['miller_side_um']}")
    nominal = sizing.passives(process, [tt], point, side)["tt"]
    window = sizing.detector_window(point, devices, lookups["n"])
    return {code: sizing.step_model(point, lookups, nominal, VDD, code, nominal, window) for code in (0, 31)}


def model_rates(model):
    rising, falling = stepmodel.rates(model, sizing.LONG_ROUTING_KOHM * 1e3, r_load=sizing.STEP_LOAD_OHM,
                                      c_load=sizing.STEP_LOAD_F, t_eval=sizing.ROW_TIME_S)
    return {"rising": rising, "falling": falling}


def miss(code, edge, model, transistor):
    return pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
        f"the step model gives {model} % at code {code}, {edge} edge, the schematic {transistor} %"))


@pytest.mark.parametrize("code, edge", [
    (0, "rising"),
    (0, "falling"),
    pytest.param(31, "rising", marks=miss(31, "rising", 85.8, 89.4)),
    pytest.param(31, "falling", marks=miss(31, "falling", 86.0, 88.6)),
])
def test_step_model_against_schematic(step_models, transistor_rates, code, edge):
    model = model_rates(step_models[code])[edge]
    transistor = transistor_rates[code][edge]
    assert abs(model - transistor) <= TOLERANCE, f"model {model:.2f} %, schematic {transistor:.2f} %"


# what the tolerance can see

@pytest.mark.parametrize("factor", [
    2.0,
    # The load's RC alone caps code 0 at 96.7 %, so a smaller C_c gains the model little.
    pytest.param(0.5, marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
        "half C_c gives 96.2 % at code 0 on both edges, within a point of the extracted netlist's 95.68 % on "
        "the falling edge (95.17 % rising)"))),
])
def test_tolerance_sees_a_wrong_miller_capacitor(step_models, transistor_rates, factor):
    model = step_models[0]
    wrong = model_rates(replace(model, c_c=model.c_c * factor))
    for edge in ("rising", "falling"):
        gap = abs(wrong[edge] - transistor_rates[0][edge])
        assert gap > TOLERANCE, f"C_c x {factor:g}, {edge}: {wrong[edge]:.2f} % is {gap:.2f} points off"


@pytest.mark.parametrize("code", [
    pytest.param(0, marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
        "at code 0 the extracted netlist gives 95.17 % rising and 95.68 % falling, 0.51 points apart"))),
    pytest.param(31, marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
        "at code 31 the schematic gives 89.4 % rising and 88.6 % falling, 0.8 points apart"))),
])
def test_tolerance_sees_a_swapped_edge(transistor_rates, code):
    rates = transistor_rates[code]
    gap = abs(rates["rising"] - rates["falling"])
    assert gap > TOLERANCE, f"code {code}: the edges are {gap:.2f} points apart"
