import json
import math
import re
import shutil
import statistics
from pathlib import Path

import pytest

from ledgm import benches, sim, sizes, sizing

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "buf32"
TABLES = ROOT / "build" / "gmid"
CONFIG = ROOT / "signoff" / "buf32.toml"
SAMPLES = 20

# The relation counts each summing-stage current at its largest and takes Pelgrom times gm/ID for the
# current mismatch, so it may read above the bench. A relation off by a factor of 2 either way falls
# outside these bounds unless the 20-sample sigma is itself 30 % off.
BOUNDS = (0.65, 1.55)

# the mc deck's operating point at code 31 and 0.5 V, alone
CONTROL = """.control
alter vcode1 dc = 31.5
alter vcode2 dc = 31.5
alter vin dc = {level}
op
let offset_low_code31_mv = 1e3 * (v(out) - v(inp))
print offset_low_code31_mv
.endc
.end
"""


def sized_point():
    record = json.loads((BUILD / "sizes.json").read_text())
    fields = {name: tuple(value) if isinstance(value, list) else value for name, value in record["point"].items()}
    return sizing.Point(**fields), sizes.load(BUILD / "sizes.json").devices, record


@pytest.mark.xfail(strict=True, reason="the relation reads 9.60 mV against 6.10 mV from the bench (ratio 1.57): "
                   "A_VT times the table's gm/ID overstates the current mismatch of the mirror in moderate "
                   "inversion (doc/sizing_buf32.md, The offset relation)")
def test_relation_sigma_against_the_mc_bench(tmp_path, built_cells):
    point, devices, record = sized_point()
    about = benches.rows()["mc.offset_low_code31_mv"]
    level = float(re.search(r"at Vin ([\d.]+) V", about).group(1))
    assert level == pytest.approx(0.5)

    # a copy of the build whose mc deck keeps only that operating point
    build = tmp_path / "build"
    build.mkdir()
    shutil.copy(BUILD / "buf32.spice", build / "buf32.spice")
    deck = (BUILD / "mc.sp").read_text().split(".control")[0]
    (build / "mc.sp").write_text(deck + CONTROL.format(level=level))
    spec = sim.run(CONFIG, ["mc"], tmp_path / "out", build=build, cells=built_cells, corner_names=["tt"], vdd=[4.75],
                   samples=SAMPLES, schematic=True)
    found = sim.runs(spec, "mc", ["tt"])
    offsets = []
    for key, folder in sorted(found.items(), key=lambda item: item[0][2]):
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
          f"over {SAMPLES} samples, ratio {ratio:.2f}")
    assert BOUNDS[0] <= ratio <= BOUNDS[1]
