"""buf32 with wire resistance ("rc") against the sign-off run on wiring capacitance ("c") at one point each."""

import os
import re
import shutil
import subprocess
from collections import Counter, OrderedDict
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from conftest import ROOT, VALUES_HEADER, RunFolderError, sign_off_values
from ledgm import sim, trim

CONFIG = ROOT / "signoff" / "buf32.toml"
RC_CONFIG = ROOT / "tests" / "cases" / "buf32_rc.toml"
# The "c" figures come from make signoff's run (the signoff_run fixture). LEDGM_SIGNOFF_RUN names another
# folder of the same shape instead, such as the --out of signoff sim signoff/buf32.toml charge dc.
ELSEWHERE = "LEDGM_SIGNOFF_RUN"
HEADER = VALUES_HEADER

DC_CORNER, DC_VDD, DC_CODE = "sf_hot", 5.25, 31

# The charge deck takes two rates within 0.02 points as equal (noise_pts), and the two edges at code 0 lie
# 0.6 to 0.8 points apart at sf_hot, so this bound still fails a swapped edge.
RATE_BOUND_PTS = 0.02
# 0.05 mV is 3 % of the 1.86 mV that code 31 gives at sf_hot, 5.25 V, so a factor of 2 fails, and it lies
# above the -0.033 to +0.009 mV that wire resistance moved the dc error by in the scratch study.
ERROR_BOUND_MV = 0.05
# the one-code deck must give the sign-off run's own figure on the same netlist, to the solver's tolerance
SAME_NETLIST_MV = 0.001
# merged units still carry the extracted wiring and lose the drawn diffusion sizes, so they come back to the
# schematic's figure only to this much
MERGED_MV = 0.05


# the shared reader of the sign-off run raises the same error as the readers here
RunError = RunFolderError


# reading the sign-off run

def spec_folder(folder):
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise RunError(f"{spec}: no sign-off run of buf32; run make signoff first, or set LEDGM_SIGNOFF_RUN "
                       f"to the --out folder of a signoff sim of signoff/buf32.toml")
    return spec


def run_folder(spec, bench, corner, vdd):
    run = spec / bench / f"{corner}_vdd_{vdd:g}"
    if not (run / "run.log").is_file():
        raise RunError(f"{run}: no run of {bench} at {corner}, {vdd:g} V (make signoff runs every corner)")
    return run


def table(spec, row):
    """{where: [values in the order printed]} of one row in values.csv."""
    found = {}
    for name, where, value, _, _ in sign_off_values(spec / "values.csv"):
        if name == row:
            found.setdefault(where, []).append(value)
    if not found:
        raise RunError(f"{spec / 'values.csv'}: no row {row}")
    return found


def same(logged, listed, what):
    if len(logged) != len(listed) or any(abs(a - b) > 1e-9 * abs(b) for a, b in zip(logged, listed)):
        raise RunError(f"{what}: the run log gives {logged}, values.csv {listed}")


def tightest(rates):
    """The (corner, vdd) whose slower edge is the slowest, from {where: [rising, falling]} of values.csv."""
    def parse(where):
        match = re.fullmatch(rf"(\w+) vdd=({sim.NUMBER})", where)
        if not match:
            raise RunError(f"values.csv: charge_rate at {where!r}, not 'CORNER vdd=V'")
        return match.group(1), float(match.group(2))
    places = sorted(rates, key=lambda where: (min(rates[where]), where))
    return parse(places[0])


def reference_line(deck_text, where):
    """The longest routing line of a charge deck, which it runs first, at code 0 only."""
    found = re.findall(r"^compose lines values (.+)$", deck_text, re.M)
    if len(found) != 1:
        raise RunError(f"{where}: {len(found)} 'compose lines values' lines, not one")
    return float(found[0].split()[0])


def charge_rates(run):
    """{"rising", "falling"} in % of the reference line at code 0, as rate_pct prints them; the search's own
    line for that line and code must say the same."""
    log = run / "run.log"
    printed = sim.printed(log, ["rate_pct"])["rate_pct"]
    if len(printed) != 2:
        raise RunError(f"{log}: {len(printed)} values of rate_pct, not 2")
    ohms = reference_line((run / "run.sp").read_text(), run / "run.sp")
    echoed = []
    for count, line in enumerate(log.read_text().splitlines(), start=1):
        text = line.strip()
        if not text.startswith("charge:") or trim.RISING_LINE.match(text):
            continue
        match = trim.TRIED_LINE.match(text)
        if not match:
            raise RunError(f"{log}:{count}: unparsed line {text!r}")
        if float(match.group(1)) == ohms and int(match.group(2)) == 0:
            echoed.append((float(match.group(3)), float(match.group(4))))
    if len(echoed) != 1:
        raise RunError(f"{log}: {len(echoed)} lines for {ohms:g} Ohm at code 0, not one")
    # the search echoes six digits
    if any(abs(a - b) > 1e-5 * abs(b) for a, b in zip(echoed[0], printed)):
        raise RunError(f"{log}: rate_pct is {printed}, the line for {ohms:g} Ohm at code 0 says {echoed[0]}")
    return dict(zip(("rising", "falling"), printed))


def deck_codes(run):
    found = re.findall(r"^\s*foreach code((?: \d+)+)\s*$", (run / "run.sp").read_text(), re.M)
    if len(found) != 1:
        raise RunError(f"{run}/run.sp: {len(found)} loops over the codes, not one")
    return [int(code) for code in found[0].split()]


def dc_error(spec, corner, vdd, code):
    """error_mv of one code in the dc run at corner and vdd, found by the deck's loop over the codes; the run
    log and values.csv must agree."""
    run = run_folder(spec, "dc", corner, vdd)
    codes = deck_codes(run)
    logged = sim.printed(run / "run.log", ["error_mv"])["error_mv"]
    if len(logged) != len(codes):
        raise RunError(f"{run}/run.log: {len(logged)} values of error_mv, the deck loops over {len(codes)} codes")
    if code not in codes:
        raise RunError(f"{run}/run.sp: no code {code}")
    same(logged, table(spec, "dc_error").get(f"{corner} vdd={vdd:g}", []), f"{run}, dc_error")
    return logged[codes.index(code)]


def ran(run, deck_text):
    """The run's deck must be deck_text, so that a deck cut down from it is the one that the run used; signoff
    keeps the deck's lines between its title and .end, less comments."""
    def body(text):
        lines = [" ".join(line.split()) for line in text.splitlines()[1:]]
        return [line for line in lines if line and not line.startswith("*") and line.lower() != ".end"]
    wanted, used = body(deck_text), body((run / "run.sp").read_text())
    if not any(used[start:start + len(wanted)] == wanted for start in range(len(used) - len(wanted) + 1)):
        raise RunError(f"{run}/run.sp is not the deck in build/buf32; run make signoff again")


def census(netlist):
    """The transistors, resistors and capacitors that the layout draws, by model, width and length."""
    found = Counter()
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        models = [word for word in words if word.startswith("sky130_fd_pr__")]
        if line.startswith("X") and models:
            values = dict(word.split("=", 1) for word in words if "=" in word)
            found[(models[0], values.get("w"), values.get("l"))] += 1
    return found


# decks cut down for the rc runs

def one_code(deck, code):
    """The dc deck with its loop over the codes cut down to one code, and its sweep too where the deck sweeps
    the codes from first_code to last_code."""
    deck, count = re.subn(r"^(\s*)foreach code( \d+)+$", rf"\g<1>foreach code {code}", deck, flags=re.M)
    if count != 1:
        raise ValueError(f"the dc deck has {count} loops over the codes, not one")
    ends = [len(re.findall(rf"^\s*let {name} = \d+$", deck, re.M)) for name in ("first_code", "last_code")]
    if ends == [1, 1]:
        deck = re.sub(r"^(\s*let (?:first|last)_code =) \d+$", rf"\g<1> {code}", deck, flags=re.M)
    elif ends != [0, 0]:
        raise ValueError("the dc deck sets first_code and last_code other than once each")
    return deck


def reference_only(deck):
    """The charge deck stopped after its longest routing line, which runs at code 0 and sets the two rates;
    the spread figures need the other lines and are left out."""
    # the vectors keep one place for every line, because ngspice will not index a vector of one
    deck, count = re.subn(r"^(while line < count\n  let line_ohms = lines\[line\]\n)", r"let count = 1\n\g<1>",
                          deck, flags=re.M)
    prints = list(re.finditer(r"^print rate_pct\n", deck, re.M))
    if count != 1 or len(prints) != 2:
        raise ValueError("the charge deck needs one loop over the lines and two 'print rate_pct' lines")
    return deck[:prints[-1].end()] + ".endc\n.end\n"


def merged(netlist):
    """The extracted netlist with every group of parallel transistors (same nets, model and length) made one
    device of their summed width, as the schematic draws it; other lines are kept."""
    devices, others = OrderedDict(), []
    for line in netlist.splitlines():
        words = line.split()
        if not (line.startswith("X") and any(word.startswith("sky130_fd_pr__") and "fet" in word for word in words)):
            others.append(line)
            continue
        at = next(index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__"))
        drain, gate, source, body = words[1:at]
        values = dict(word.split("=", 1) for word in words[at + 1:])
        key = (words[at], tuple(sorted((drain, source))), gate, body, values["l"])
        if key in devices:
            devices[key][1] += float(values["w"])
        else:
            devices[key] = [(words[0], drain, gate, source, body), float(values["w"])]
    lines = [f"{name} {drain} {gate} {source} {body} {key[0]} w={width:g} l={key[4]}"
             for key, ((name, drain, gate, source, body), width) in devices.items()]
    end = max(index for index, line in enumerate(others) if line.lower().startswith(".ends"))
    return "\n".join(others[:end] + lines + others[end:]) + "\n"


# runs

def only_run(spec, bench, corner):
    (run,) = sim.runs(spec, bench, [corner]).values()
    return run


def rerun(spec, run, folder, netlist):
    """The sign-off run's dc deck, cut down to one code, again with another cells.spice; its error_mv."""
    folder.mkdir()
    (folder / "run.sp").write_text(one_code((run / "run.sp").read_text(), DC_CODE))
    (folder / "cells.spice").write_text(netlist)
    # signoff's own ngspice settings (ps compatibility among them) are in its spice folder
    settings = spec.parent / "spice"
    if not (settings / ".spiceinit").is_file():
        raise RunError(f"{settings}/.spiceinit: missing")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=1800,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(settings)))
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        pytest.fail(f"ngspice exited {done.returncode} in {folder}")
    values = sim.printed(folder / "run.log", ["error_mv"])["error_mv"]
    assert len(values) == 1, values
    return values[0]


@pytest.fixture(scope="module")
def wiring(request):
    """The spec folder of the run on "c"."""
    folder = os.environ.get(ELSEWHERE)
    if not folder:
        return request.getfixturevalue("signoff_run")
    try:
        return spec_folder(folder)
    except RunError as error:
        pytest.fail(str(error))


@pytest.fixture(scope="module")
def points(wiring, built_cells):
    """The "c" figures read from the sign-off run, and their run folders."""
    try:
        corner, vdd = tightest(table(wiring, "charge_rate"))
        charge = run_folder(wiring, "charge", corner, vdd)
        ran(charge, (built_cells / "charge.sp").read_text())
        dc = run_folder(wiring, "dc", DC_CORNER, DC_VDD)
        ran(dc, (built_cells / "dc.sp").read_text())
        rates = charge_rates(charge)
        same(list(rates.values()), table(wiring, "charge_rate")[f"{corner} vdd={vdd:g}"],
             f"{charge}, charge_rate")
        error = dc_error(wiring, DC_CORNER, DC_VDD, DC_CODE)
    except (RunError, sim.SimError) as problem:
        pytest.fail(str(problem))
    return {"charge": (corner, vdd, rates, charge), "dc": (error, dc)}


@pytest.fixture(scope="module")
def resistive(points, built_cells, tmp_path_factory):
    """The same two points on the rc extraction with cut-down decks. Each signoff sim extracts the layout
    again (about 40 s), so both benches share one where they run at the same corner and supply."""
    build = tmp_path_factory.mktemp("rc_decks")
    (build / "charge.sp").write_text(reference_only((built_cells / "charge.sp").read_text()))
    (build / "dc.sp").write_text(one_code((built_cells / "dc.sp").read_text(), DC_CODE))
    shutil.copy(built_cells / "buf32.spice", build)
    out = tmp_path_factory.mktemp("rc_runs")
    places = {}
    places.setdefault(points["charge"][:2], []).append("charge")
    places.setdefault((DC_CORNER, DC_VDD), []).append("dc")

    def run(place):
        corner, vdd = place
        spec = sim.run(RC_CONFIG, places[place], out / f"{corner}_{vdd:g}", build=build, cells=built_cells,
                       corner_names=[corner], vdd=[vdd])
        return {bench: only_run(spec, bench, corner) for bench in places[place]}

    here = os.getcwd()
    os.chdir(ROOT)
    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            found = {bench: folder for group in pool.map(run, places) for bench, folder in group.items()}
    finally:
        os.chdir(here)
    errors = sim.printed(found["dc"] / "run.log", ["error_mv"])["error_mv"]
    assert len(errors) == 1, errors
    return {"charge": (charge_rates(found["charge"]), found["charge"]), "dc": (errors[0], found["dc"])}


def test_charge_rate_with_wire_resistance(points, resistive):
    corner, vdd, on_c, c_run = points["charge"]
    rates, rc_run = resistive["charge"]
    assert census(rc_run / "cells.spice") == census(c_run / "cells.spice"), \
        f"{rc_run} and {c_run} extracted different layouts"
    shifts = {edge: rates[edge] - on_c[edge] for edge in on_c}
    print(f"charge_rate at code 0, {corner}, {vdd:g} V: " + ", ".join(
        f"{edge} c {on_c[edge]:.4f} %, rc {rates[edge]:.4f} %, rc - c {shifts[edge]:+.4f} points" for edge in on_c))
    for edge, shift in shifts.items():
        assert abs(shift) <= RATE_BOUND_PTS, f"{edge} edge: rc - c is {shift:+.4f} points"


def test_dc_error_with_wire_resistance(points, resistive):
    on_c, c_run = points["dc"]
    error, rc_run = resistive["dc"]
    assert census(rc_run / "cells.spice") == census(c_run / "cells.spice"), \
        f"{rc_run} and {c_run} extracted different layouts"
    print(f"dc_error at code {DC_CODE}, {DC_CORNER}, {DC_VDD:g} V: c {on_c:.4f} mV, rc {error:.4f} mV, "
          f"rc - c {error - on_c:+.4f} mV")
    assert abs(error - on_c) <= ERROR_BOUND_MV


def test_dc_error_against_the_schematic(wiring, points, built_cells, tmp_path):
    """The extracted figure differs from the schematic's through the units that the layout draws each device
    as: merging them back restores the schematic's figure, and wiring capacitance has no part in it."""
    extracted, run = points["dc"]
    build = tmp_path / "build"
    build.mkdir()
    (build / "dc.sp").write_text(one_code((built_cells / "dc.sp").read_text(), DC_CODE))
    shutil.copy(built_cells / "buf32.spice", build)
    here = os.getcwd()
    os.chdir(ROOT)
    try:
        spec = sim.run(CONFIG, ["dc"], tmp_path / "schematic", build=build, cells=built_cells,
                       corner_names=[DC_CORNER], vdd=[DC_VDD], schematic=True,
                       defines={"buf32_layout": built_cells / "buf32.gds"})
    finally:
        os.chdir(here)
    values = sim.printed(only_run(spec, "dc", DC_CORNER) / "run.log", ["error_mv"])["error_mv"]
    assert len(values) == 1, values
    schematic = values[0]

    netlist = (run / "cells.spice").read_text()
    without_c = rerun(wiring, run, tmp_path / "without_c", "\n".join(
        line for line in netlist.splitlines() if not line.startswith("Cw")) + "\n")
    as_drawn_in_schematic = rerun(wiring, run, tmp_path / "merged", merged(netlist))
    print(f"dc_error at code {DC_CODE}, {DC_CORNER}, {DC_VDD:g} V: schematic {schematic:.4f} mV, extracted (c) "
          f"{extracted:.4f} mV, c without wiring capacitance {without_c:.4f} mV, c with parallel units merged "
          f"{as_drawn_in_schematic:.4f} mV")
    assert abs(without_c - extracted) <= SAME_NETLIST_MV
    assert abs(as_drawn_in_schematic - schematic) <= MERGED_MV


# readers and cut-down decks on made-up runs

CHARGE_LINES = ["charge: R_Routing 1800 Ohm, code 0, rising 94.9812 %, falling 95.2267 %",
                "charge: R_Routing 1050 Ohm, code 0, rising 97.1 %, falling 97.3 %",
                "charge: R_Routing 1050 Ohm, the rising edge charges faster at a higher code",
                "trim: R_Routing 1050 Ohm, code 14",
                "rate_pct = 9.4981234560e+01",
                "rate_pct = 9.5226712340e+01"]
ERRORS = [0.01 * code for code in range(32)]


@pytest.fixture
def fake(tmp_path):
    """A sign-off run folder with a charge run at sf_hot, 4.75 V and a dc run at sf_hot, 5.25 V, whose decks
    are the templates' and whose figures are made up."""
    from ledgm import benches
    found = benches.rows()
    spec = tmp_path / "spec"
    charge = spec / "charge" / "sf_hot_vdd_4.75"
    dc = spec / "dc" / "sf_hot_vdd_5.25"
    for run, bench in ((charge, "charge"), (dc, "dc")):
        run.mkdir(parents=True)
        (run / "run.sp").write_text("* run at sf_hot\n" + benches.render(bench, found).split("\n", 1)[1])
    (charge / "run.log").write_text("\n".join(CHARGE_LINES) + "\n")
    (dc / "run.log").write_text("".join(f"error_mv = {value:.10e}\niq_ua = 2.2e+01\n" for value in ERRORS))
    rows = [HEADER, "charge_rate,sf_hot vdd=4.75,94.98123456,%,layout",
            "charge_rate,sf_hot vdd=4.75,95.22671234,%,layout"]
    rows += [f"dc_error,sf_hot vdd=5.25,{value!r},mV,layout" for value in ERRORS]
    # a sampled row's place holds a comma, in quotes
    rows.append('offset_low_code0,"sf_hot vdd=4.75, 3sigma of 20 samples",-9.14,mV,layout')
    (spec / "values.csv").write_text("\n".join(rows) + "\n")
    return spec


def test_readers_find_the_figures(fake):
    rates = charge_rates(fake / "charge" / "sf_hot_vdd_4.75")
    assert rates == {"rising": pytest.approx(94.98123456), "falling": pytest.approx(95.22671234)}
    assert table(fake, "charge_rate") == {"sf_hot vdd=4.75": [94.98123456, 95.22671234]}
    # code 31 is the 32nd value
    assert dc_error(fake, "sf_hot", 5.25, 31) == pytest.approx(0.31)
    assert dc_error(fake, "sf_hot", 5.25, 0) == 0.0


def test_a_missing_run_names_make_signoff(tmp_path, fake):
    with pytest.raises(RunError, match="make signoff"):
        spec_folder(tmp_path / "none")
    with pytest.raises(RunError, match="no run of dc at tt"):
        dc_error(fake, "tt", 5.25, 31)
    (fake / "values.csv").unlink()
    with pytest.raises(RunError, match="values.csv: missing"):
        dc_error(fake, "sf_hot", 5.25, 31)


def test_a_missing_log_fails(fake):
    (fake / "charge" / "sf_hot_vdd_4.75" / "run.log").unlink()
    with pytest.raises((RunError, sim.SimError), match="missing|no run"):
        charge_rates(fake / "charge" / "sf_hot_vdd_4.75")


@pytest.mark.parametrize("line, message", [
    ("charge: R_Routing 1800 Ohm, code 0, rising 94.9812 %", "unparsed"),
    ("rate_pct = 95.1 %", "unparsed"),
    ("rate_pct = nan", "unparsed"),
    ("Error: no such vector ref_rise", "Error"),
])
def test_a_garbled_charge_log_fails(fake, line, message):
    log = fake / "charge" / "sf_hot_vdd_4.75" / "run.log"
    log.write_text(log.read_text() + line + "\n")
    with pytest.raises((RunError, sim.SimError), match=message):
        charge_rates(log.parent)


@pytest.mark.parametrize("line", [
    "dc_error,sf_hot vdd=5.25,abc,mV,layout",
    "dc_error,sf_hot vdd=5.25,0.31,mV",
    "dc_error,sf_hot vdd=5.25,0.31,mV,schematic",
])
def test_a_garbled_table_fails(fake, line):
    with (fake / "values.csv").open("a") as values:
        values.write(line + "\n")
    with pytest.raises(RunError):
        dc_error(fake, "sf_hot", 5.25, 31)


def test_a_table_without_its_header_fails(fake):
    values = fake / "values.csv"
    values.write_text(values.read_text().split("\n", 1)[1])
    with pytest.raises(RunError, match="first line"):
        table(fake, "dc_error")


@pytest.mark.parametrize("bench, text, message", [
    ("charge", CHARGE_LINES[0], "2 lines for 1800 Ohm at code 0"),
    ("charge", CHARGE_LINES[-1], "3 values of rate_pct"),
    ("dc", "error_mv = 1.0e-01", "33 values of error_mv"),
])
def test_a_value_printed_twice_fails(fake, bench, text, message):
    run = fake / bench / ("sf_hot_vdd_4.75" if bench == "charge" else "sf_hot_vdd_5.25")
    log = run / "run.log"
    log.write_text(log.read_text() + text + "\n")
    with pytest.raises(RunError, match=message):
        charge_rates(run) if bench == "charge" else dc_error(fake, "sf_hot", 5.25, 31)


def test_a_table_that_differs_from_the_log_fails(fake):
    values = fake / "values.csv"
    values.write_text(values.read_text().replace(",0.31,", ",0.32,"))
    with pytest.raises(RunError, match="values.csv"):
        dc_error(fake, "sf_hot", 5.25, 31)


def test_a_rate_line_that_differs_from_rate_pct_fails(fake):
    log = fake / "charge" / "sf_hot_vdd_4.75" / "run.log"
    # the two edges swapped on the search's line
    log.write_text(log.read_text().replace("rising 94.9812 %, falling 95.2267 %",
                                           "rising 95.2267 %, falling 94.9812 %"))
    with pytest.raises(RunError, match="rate_pct is"):
        charge_rates(log.parent)


@pytest.mark.parametrize("first, second", [
    (("sf_hot vdd=4.75", [94.98, 95.23]), ("tt vdd=5.25", [95.40, 95.10])),
    (("tt vdd=5.25", [95.40, 95.10]), ("sf_hot vdd=4.75", [94.98, 95.23])),
    (("sf_hot vdd=4.75", [95.23, 94.98]), ("tt vdd=5.25", [95.10, 95.40])),
    (("tt vdd=5.25", [95.10, 95.40]), ("sf_hot vdd=4.75", [95.23, 94.98])),
])
def test_the_tightest_charge_point_is_the_slowest_edge(first, second):
    assert tightest(dict([first, second])) == ("sf_hot", 4.75)


SWEPT_CODES = """\
.control
let first_code = 0
let last_code = 31
dc vsweep 0.5 1343.5 1
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  print error_mv
end
.endc
"""


def test_cut_down_decks():
    from ledgm import benches
    found = benches.rows()
    dc = one_code(benches.render("dc", found), 31)
    assert len(re.findall(r"^\s*foreach code 31$", dc, re.M)) == 1
    swept = one_code(SWEPT_CODES, 31)
    assert "let first_code = 31\nlet last_code = 31\n" in swept and "foreach code 31\n" in swept
    charge = reference_only(benches.render("charge", found))
    assert "let count = 1\nwhile line < count\n  let line_ohms = lines[line]\n" in charge
    assert charge.endswith("print rate_pct\nlet rate_pct = ref_fall\nprint rate_pct\n.endc\n.end\n")
    assert "spread_ratio" not in charge.split("while line < count", 1)[1]
    with pytest.raises(ValueError):
        one_code(SWEPT_CODES.replace("let last_code = 31\n", ""), 31)
    with pytest.raises(ValueError):
        one_code("dc vin 0.2 4.3 0.1\n", 31)
    with pytest.raises(ValueError):
        reference_only(charge.replace("print rate_pct\n", "", 1))


def test_merging_sums_parallel_units_only():
    netlist = (".subckt buf32 a b\n"
               "X0 out pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=1 w=25.25 l=1\n"
               "X1 vdd pg out vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.25 l=1\n"
               "X2 out pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4\n"
               "Cw0 out 0 1f\n.ends\n")
    lines = merged(netlist).splitlines()
    assert "X0 out pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50.5 l=1" in lines
    assert "X2 out pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4" in lines
    assert "Cw0 out 0 1f" in lines and lines[-1] == ".ends"
