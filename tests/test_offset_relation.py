import json
import math
import re
import statistics
from pathlib import Path

import pytest

from ledgm import benches, sim, sizes, sizing

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "buf32"
TABLES = ROOT / "build" / "gmid"
SAMPLES = 20

# The relation counts each summing-stage current at its largest and takes Pelgrom times gm/ID for the
# current mismatch, so it may read above the bench: 9.60 mV against 6.80 mV from the sign-off run on the
# extracted netlist (2026-12-21), against 6.10 mV from the schematic before. A relation off by a factor of 2 either way falls
# outside these bounds unless the 20-sample sigma is itself 30 % off.
BOUNDS = (0.65, 1.55)


def sized_point():
    record = json.loads((BUILD / "sizes.json").read_text())
    fields = {name: tuple(value) if isinstance(value, list) else value for name, value in record["point"].items()}
    return sizing.Point(**fields), sizes.load(BUILD / "sizes.json").devices, record


def test_relation_sigma_against_the_mc_bench(signoff_run):
    """The relation's sigma against the 20 samples of the sign-off run's mc bench at tt, 4.75 V."""
    point, devices, record = sized_point()
    about = benches.rows()["mc.offset_low_code31_mv"]
    level = float(re.search(r"at Vin ([\d.]+) V", about).group(1))
    assert level == pytest.approx(0.5)

    found = {key: folder for key, folder in sim.runs(signoff_run, "mc", ["tt"]).items()
             if key[0] == "tt" and key[1] == 4.75}
    offsets = []
    for key, folder in sorted(found.items(), key=lambda item: item[0][2] or 0):
        if key[2] is None:
            raise AssertionError(f"{folder}: a run without mismatch among the samples")
        values = sim.printed(folder / "run.log", ["offset_low_code31_mv"])["offset_low_code31_mv"]
        assert len(values) == 1, folder
        offsets += values
    assert len(offsets) == SAMPLES
    measured = statistics.stdev(offsets)

    lookups = sizing._lookups(TABLES, "tt")
    passive = {"r_unit": record["figures"]["r_unit_tt_ohm"]}
    terms, _ = sizing.offset_terms(point, devices, lookups, passive, sizing._pelgrom(TABLES), "low", 31)
    relation = math.sqrt(sum(value ** 2 for value in terms.values()))
    ratio = relation / measured
    print(f"offset at 0.5 V, code 31, tt, 4.75 V: relation sigma {relation:.2f} mV, mc sigma {measured:.2f} mV "
          f"over {SAMPLES} samples of the sign-off run, ratio {ratio:.2f}")
    assert BOUNDS[0] <= ratio <= BOUNDS[1]
