"""The decks as they are against the decks before the runs were made cheaper, at one corner and supply on
the schematic: the same figures within the tolerances below."""

import re
import shutil

import pytest

from conftest import ROOT
from ledgm import benches, sim

CONFIG = ROOT / "signoff" / "buf32.toml"
BEFORE = ROOT / "tests" / "cases" / "decks_before"
CORNER, VDD = "tt", 4.75
SAMPLES = 2

# fewer lines than the full deck, the same in both
LINES = "1800 300"

# An operating point is converged to within ngspice's reltol, so a figure that is solved on another path
# moves by a few uV; 0.1 mV is 1 % of the offset rows and 0.2 % of the latch rows. The rates are read at
# one time point of transients that start from the same operating points.
TOLERANCE = {
    "rate_pct": 0.01, "spread_ratio": 0.002, "spread_trimmed_pts": 0.01, "code_monotonic": 0,
    "rate_monotonic": 0,
    "offset_low_code0_mv": 0.1, "offset_mid_code0_mv": 0.1, "offset_high_code0_mv": 0.1,
    "offset_low_code31_mv": 0.1, "offset_mid_code31_mv": 0.1, "offset_high_code31_mv": 0.1,
    "offset_trimmed_mv": 0.1, "error_rise_mv": 0.1, "error_fall_mv": 0.1,
}
TRIM = re.compile(r"^(?:mc: offset trim RGD1 - RGD2 = (-?\d+)|trim: R_Routing (\S+) Ohm, code (\d+))$", re.M)


def rows():
    """The rows' about texts, with the latch figures also under the mc bench, which printed them before."""
    found = benches.rows()
    found |= {f"mc.{figure}": found[f"latch.{figure}"] for figure in ("error_rise_mv", "error_fall_mv")}
    return found


def write(folder, templates, names, overrides):
    folder.mkdir()
    shutil.copy(ROOT / "build" / "buf32" / "buf32.spice", folder)
    found = rows()
    for name in names:
        (folder / f"{name}.sp").write_text(benches.render(name, found, templates, overrides=overrides.get(name)))
    return folder


def figures(spec, bench):
    """{(run folder name, figure): [values]} and the trim codes each run printed."""
    values, codes = {}, {}
    for key, folder in sorted(sim.runs(spec, bench, [CORNER]).items(), key=lambda item: item[0][2] or 0):
        log = folder / "run.log"
        for figure, found in sim.printed(log, list(TOLERANCE)).items():
            if found:
                values[(folder.name, figure)] = found
        codes[folder.name] = TRIM.findall(log.read_text())
    return values, codes


@pytest.fixture(scope="module")
def runs(tmp_path_factory, built_cells):
    out = tmp_path_factory.mktemp("deck_change")
    overrides = {"charge": {"spread_ratio.routing": LINES}}
    before = write(out / "before", BEFORE, ["charge", "mc"], overrides)
    after = write(out / "after", benches.TEMPLATES, ["charge", "mc", "latch"], overrides)
    found = {}
    for name, build, sampled in (("before", before, ["mc"]), ("after", after, ["mc", "latch"])):
        plain = sim.run(CONFIG, ["charge"], out / f"{name}_plain", build=build, cells=built_cells,
                        corner_names=[CORNER], vdd=[VDD], samples=0, schematic=True)
        mismatch = sim.run(CONFIG, sampled, out / f"{name}_mc", build=build, cells=built_cells,
                           corner_names=[CORNER], vdd=[VDD], samples=SAMPLES, schematic=True)
        values, codes = {}, {}
        for spec, benches_run in ((plain, ["charge"]), (mismatch, sampled)):
            for bench in benches_run:
                more, trims = figures(spec, bench)
                values |= {(bench if bench != "latch" else "mc", *key): value for key, value in more.items()}
                codes |= {(bench if bench != "latch" else "mc", run): trim for run, trim in trims.items() if trim}
        found[name] = (values, codes)
    return found


def compare(before, after):
    """Lines for every figure that differs by more than its tolerance, or that one side lacks."""
    lines = [f"{key}: only {side}" for side, one, other in (("before", before, after), ("after", after, before))
             for key in sorted(set(one) - set(other))]
    for key in sorted(set(before) & set(after)):
        figure = key[-1]
        if len(before[key]) != len(after[key]):
            lines.append(f"{key}: {len(before[key])} values before, {len(after[key])} after")
            continue
        worst = max(abs(old - new) for old, new in zip(before[key], after[key]))
        if worst > TOLERANCE[figure]:
            lines.append(f"{key}: differs by {worst:.4g}, tolerance {TOLERANCE[figure]:g}")
    return lines


def test_compare_sees_a_change_past_its_tolerance():
    before = {("mc", "run", "offset_low_code0_mv"): [1.0], ("charge", "run", "rate_pct"): [95.0, 95.5]}
    inside = {("mc", "run", "offset_low_code0_mv"): [1.09], ("charge", "run", "rate_pct"): [95.009, 95.491]}
    assert compare(before, inside) == []
    past = {("mc", "run", "offset_low_code0_mv"): [1.1001], ("charge", "run", "rate_pct"): [95.0, 95.5101]}
    assert len(compare(before, past)) == 2 and len(compare(past, before)) == 2
    assert compare(before, {("mc", "run", "offset_low_code0_mv"): [1.0]}) == \
        ["('charge', 'run', 'rate_pct'): only before"]
    assert "2 values before, 1 after" in compare(before, {**before, ("charge", "run", "rate_pct"): [95.0]})[0]


def test_every_figure_is_the_same_as_before(runs):
    before, after = runs["before"][0], runs["after"][0]
    assert {key[-1] for key in after} == set(TOLERANCE)
    assert compare(before, after) == []


def test_the_searches_find_the_same_codes(runs):
    assert runs["before"][1] == runs["after"][1] and runs["after"][1]
