import json
import math
import re

import numpy as np
import pytest

from ledgm import kit, mismatch, spice

# The sample sigma of N normal pair differences has a relative standard error of about
# 1/sqrt(2(N-1)); an estimate against an exact value gets 3 of those, two independent estimates
# against each other 3 of their root-sum-square.
N = mismatch.PAIRS
RELATIVE_ERROR = 1 / math.sqrt(2 * (N - 1))
BAND = 3 * RELATIVE_ERROR
BAND_OF_TWO = 3 * math.sqrt(2) * RELATIVE_ERROR

# a third nfet area, with a seed that none of the jobs uses (they take SEED + 0 to SEED + 9)
EXTRA_SIZE = (5.0, 2.0)
EXTRA_SEED = mismatch.SEED + 100
REPEAT_SEEDS = (7001, 7001, 7002)

# the model's pair constants: sqrt(2) times sw_mm_vth0 per device, in mV*um
A_VT_MODEL = {"nfet_g5v0d10v5": math.sqrt(2) * 8.2, "pfet_g5v0d10v5": math.sqrt(2) * 12.0}


@pytest.fixture(scope="module")
def measured(sky130, tmp_path_factory):
    batch = mismatch.jobs(sky130)
    extra = mismatch.pair_job(sky130, "nfet_g5v0d10v5", *EXTRA_SIZE, seed=EXTRA_SEED)
    repeats = [mismatch.pair_job(sky130, "res_high_po", 0.69, 10, pairs=20, seed=seed) for seed in REPEAT_SEEDS]
    for number, job in enumerate(repeats):
        job.name += f"-repeat{number}"
    results = spice.run_jobs(batch + [extra] + repeats)
    record = mismatch.collect({job.name: results[job.name] for job in batch}, sky130)
    path = mismatch.write(tmp_path_factory.mktemp("mismatch") / "mismatch.json", record)
    return {"record": json.loads(path.read_text()), "extra": results[extra.name]["coefficients"],
            "repeats": [results[job.name]["coefficients"]["A_R"] for job in repeats]}


# statistics on made-up numbers

def test_sigma_hand_case():
    assert mismatch.sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(5 / 3))
    assert mismatch.sigma([4.0, 1.0, 3.0, 2.0]) == pytest.approx(math.sqrt(5 / 3))
    assert mismatch.sigma([2.0, 2.0]) == 0.0


@pytest.mark.parametrize("values", [[], [1.0], [1.0, math.nan], [1.0, math.inf, 2.0]])
def test_sigma_refuses(values):
    with pytest.raises(mismatch.MismatchError):
        mismatch.sigma(values)


def test_fit_hand_case():
    # A^2 = (2^2 * 1 + 1.5^2 * 4) / 2 = 6.5
    assert mismatch.fit([(1.0, 2.0), (4.0, 1.5)]) == pytest.approx(math.sqrt(6.5))
    assert mismatch.fit([(4.0, 1.5), (1.0, 2.0)]) == pytest.approx(math.sqrt(6.5))
    assert mismatch.fit([(2.0, 10 / math.sqrt(2)), (40.0, 10 / math.sqrt(40))]) == pytest.approx(10.0)
    assert mismatch.fit([(9.0, 1.0)]) == pytest.approx(3.0)


@pytest.mark.parametrize("points", [[], [(0.0, 1.0)], [(-1.0, 1.0)], [(1.0, math.nan)], [(math.inf, 1.0)],
                                    [(1.0, -0.5)]])
def test_fit_refuses(points):
    with pytest.raises(mismatch.MismatchError):
        mismatch.fit(points)


def test_threshold_hand_case():
    # an exponential is a straight line in log(I), so the interpolation is exact:
    # 1 nA * exp((V - 0.5)/0.05) = 100 nA at V = 0.5 + 0.05 ln 100
    vgs = np.arange(0, 1.0001, 0.01)
    current = 1e-9 * np.exp((vgs - 0.5) / 0.05)
    assert mismatch.threshold(vgs, current, 1e-7) == pytest.approx(0.5 + 0.05 * math.log(100), abs=1e-12)


def test_threshold_takes_the_first_crossing():
    vgs = [0.0, 0.1, 0.2, 0.3, 0.4]
    assert mismatch.threshold(vgs, [1e-9, 1e-7, 1e-9, 1e-9, 1e-7], 1e-7) == pytest.approx(0.1)
    assert mismatch.threshold(vgs, [1e-9, 1e-9, 1e-9, 1e-7, 1e-9], 1e-7) == pytest.approx(0.3)


@pytest.mark.parametrize("current", [[1e-9, 1e-8, 2e-8], [2e-7, 3e-7, 4e-7], [1e-9, -1e-12, 1e-6]])
def test_threshold_refuses(current):
    with pytest.raises(mismatch.MismatchError):
        mismatch.threshold([0.0, 0.1, 0.2], current, 1e-7)


@pytest.mark.parametrize("slopes", [[1, 4, 2, 6, 1], [1, 6, 2, 4, 1]])
def test_peak_slope_takes_the_greatest_in_either_order(slopes):
    vgs = np.arange(len(slopes) + 1) * 0.5
    current = np.concatenate([[0.0], np.cumsum(np.array(slopes) * 0.5)])
    assert mismatch.peak_slope(vgs, current) == pytest.approx(6.0)


@pytest.mark.parametrize("slopes", [[6, 1, 1, 1], [1, 1, 1, 6]])
def test_peak_slope_at_the_sweep_end_fails(slopes):
    vgs = np.arange(len(slopes) + 1) * 0.5
    current = np.concatenate([[0.0], np.cumsum(np.array(slopes) * 0.5)])
    with pytest.raises(mismatch.MismatchError, match="sweep's end"):
        mismatch.peak_slope(vgs, current)


# reading what ngspice left

def fet_currents(pairs):
    """A wrdata file of an nfet job: a smooth turn-on near 0.8 V and a falling mobility, so gm peaks inside."""
    start, stop, step = mismatch.SWEEP
    vgs = np.linspace(start, stop, round((stop - start) / step) + 1)
    columns = [vgs]
    for k in range(2 * pairs):
        overdrive = 0.07 * np.logaddexp(0, (vgs - 0.8 - 0.002 * k) / 0.07)
        columns.append(-1e-4 * overdrive * mismatch.VDS / (1 + 0.8 * overdrive))
    names = ["v-sweep"] + [f"i(vd{k})" for k in range(2 * pairs)]
    lines = [" ".join(f"{name:<15}" for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in np.array(columns).T]
    return "\n".join(lines) + "\n"


def garble(text, how):
    lines = text.splitlines()
    if how == "word":
        lines[200] = lines[200].replace(lines[200].split()[2], "garbage")
    elif how == "nan":
        lines[200] = lines[200].replace(lines[200].split()[2], "nan")
    elif how == "cut line":
        lines = lines[:300] + [lines[300][:40]]
    elif how == "cut rows":
        lines = lines[:300]
    elif how == "column":
        lines = [" ".join(line.split()[:-1]) for line in lines]
    elif how == "empty":
        lines = []
    return "\n".join(lines) + "\n"


def test_fet_read_of_a_good_file(sky130, tmp_path):
    job = mismatch.pair_job(sky130, "nfet_g5v0d10v5", 2, 1, pairs=2)
    (tmp_path / "currents.txt").write_text(fet_currents(2))
    result = job.read(tmp_path, "")
    assert result["entry"] == "nfet_g5v0d10v5"
    assert result["coefficients"]["A_VT"]["pairs"] == 2
    # every device is 2 mV above the one before it, so each pair differs by -2 mV; the log-linear
    # interpolation of a curve that is not quite exponential leaves a few uV
    vt = result["coefficients"]["A_VT"]
    assert vt["sigma"] < 0.01
    # 1e-5 A/V * overdrive / (1 + 0.8 overdrive) reaches 200 nA at an overdrive of 0.02 / (1 - 0.016) V
    overdrive = 0.02 / (1 - 0.8 * 0.02)
    first = 0.8 + 0.07 * math.log(math.exp(overdrive / 0.07) - 1)
    assert vt["mean"] == pytest.approx(first + 0.002 * 1.5, abs=5e-4)


@pytest.mark.parametrize("how", ["word", "nan", "cut line", "cut rows", "column", "empty", "missing"])
def test_fet_read_of_a_garbled_file_names_the_job(sky130, tmp_path, how):
    job = mismatch.pair_job(sky130, "nfet_g5v0d10v5", 2, 1, pairs=2)
    if how != "missing":
        (tmp_path / "currents.txt").write_text(garble(fet_currents(2), how))
    with pytest.raises(mismatch.MismatchError, match=re.escape(job.name)):
        job.read(tmp_path, "")


@pytest.mark.parametrize("device, file, text", [
    ("res_high_po", "voltages.txt", " r0 v(r0) v(r1) v(r2) v(r3)\n 5.2e-03 5.2e-03 5.3e-03 5.1e-03\n"),
    ("res_high_po", "voltages.txt", " r0 v(r0) v(r1) v(r2) v(r3)\n 5.2e-03 5.2e-03 5.3e-03 5.1e-03 0.0\n"),
    ("res_high_po", "voltages.txt", " r0 v(r0) v(r1) v(r2) v(r3)\n 5.2e-03 5.2e-03 5.3e-03 -5.1e-03 5.0e-03\n"),
    ("cap_mim_m3_1", "capacitances.txt", " frequency cap0 cap1 cap2 cap3\n 1e6 5.3e-14 5.3e-14 inf 5.3e-14\n"),
    ("cap_mim_m3_1", "capacitances.txt", " frequency cap0 cap1 cap2 cap3\n"),
])
def test_passive_read_of_a_garbled_file_names_the_job(sky130, tmp_path, device, file, text):
    job = mismatch.pair_job(sky130, device, 5, 5, pairs=2)
    (tmp_path / file).write_text(text)
    with pytest.raises(mismatch.MismatchError, match=re.escape(job.name)):
        job.read(tmp_path, "")


# refusals before any run

def test_unknown_device_fails_before_any_run(sky130, tmp_path, monkeypatch):
    def no_run(*args, **kwargs):
        raise AssertionError("ngspice was started")
    monkeypatch.setattr(spice, "run_jobs", no_run)
    monkeypatch.setattr(spice, "run_job", no_run)
    with pytest.raises(mismatch.MismatchError, match="nfet_g5v0d99v9"):
        mismatch.measure(sky130, ["nfet_g5v0d10v5", "nfet_g5v0d99v9"], tmp_path / "out")
    assert not (tmp_path / "out").exists()
    for device in ("res_generic_po", "sky130_fd_pr__nfet_g5v0d10v5", "cap_mim_m3_2"):
        with pytest.raises(mismatch.MismatchError, match="not a MOSFET"):
            mismatch.pair_job(sky130, device, 2, 1)


@pytest.mark.parametrize("pairs", [1, 0, -3, 2.5])
def test_too_few_pairs(sky130, pairs):
    with pytest.raises(mismatch.MismatchError, match="2 pairs or more"):
        mismatch.pair_job(sky130, "nfet_g5v0d10v5", 2, 1, pairs=pairs)
    with pytest.raises(mismatch.MismatchError, match="2 pairs or more"):
        mismatch.jobs(sky130, pairs=pairs)


@pytest.mark.parametrize("w, l", [(0, 1), (2, -1), (math.nan, 1), (2, math.inf)])
def test_sizes_above_zero(sky130, w, l):
    with pytest.raises(mismatch.MismatchError, match="above zero"):
        mismatch.pair_job(sky130, "nfet_g5v0d10v5", w, l)


def test_unknown_kit():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.Kit("nokit")


def test_seeds_differ_between_jobs_and_reach_the_deck(sky130):
    batch = mismatch.jobs(sky130, seed=40)
    seeds = [int(re.search(r"^\.options seed=(\d+)$", job.deck, re.M).group(1)) for job in batch]
    assert seeds == list(range(40, 40 + len(batch)))


def test_write_replaces_the_file_whole(tmp_path):
    path = tmp_path / "mismatch.json"
    path.write_text("old\n")
    with pytest.raises(ValueError):
        mismatch.write(path, {"fit": math.nan})
    assert path.read_text() == "old\n"
    mismatch.write(path, {"fit": 1.5})
    assert json.loads(path.read_text()) == {"fit": 1.5}
    assert [entry.name for entry in tmp_path.iterdir()] == ["mismatch.json"]


# the runs

def test_record(measured, sky130):
    record = measured["record"]
    assert record["kit"] == "sky130" and record["models"] == str(sky130.models)
    assert record["section"] == "tt_mm" and record["temperature"] == 27
    assert record["seed"] == mismatch.SEED and record["pairs"] == N
    assert sorted(record["devices"]) == ["cap_mim_m3_1", "nfet_g5v0d10v5", "pfet_g5v0d10v5",
                                         "res_high_po_0p69", "res_high_po_1p41"]
    assert {"coefficient", "fit"} <= set(record["methods"])
    seeds = set()
    for entry in record["devices"].values():
        for name, coefficient in entry.items():
            assert coefficient["unit"] == record["units"][name]
            assert len(coefficient["areas"]) == 2
            for area in coefficient["areas"]:
                assert area["pairs"] == N
                assert area["coefficient"] == pytest.approx(area["sigma"] * math.sqrt(area["w"] * area["l"]))
                seeds.add((area["w"], area["l"], area["seed"]))
            assert coefficient["fit"] == pytest.approx(
                mismatch.fit([(area["area"], area["sigma"]) for area in coefficient["areas"]]))
    assert len({seed for _, _, seed in seeds}) == 10


def test_vt_of_two_areas_predicts_a_third(measured):
    fitted = measured["record"]["devices"]["nfet_g5v0d10v5"]["A_VT"]["fit"]
    third = measured["extra"]["A_VT"]
    assert (third["w"], third["l"], third["seed"]) == (*EXTRA_SIZE, EXTRA_SEED)
    assert third["coefficient"] == pytest.approx(fitted, rel=BAND_OF_TWO)


@pytest.mark.parametrize("device", sorted(A_VT_MODEL))
def test_vt_against_the_model(measured, device):
    coefficient = measured["record"]["devices"][device]["A_VT"]
    assert coefficient["fit"] == pytest.approx(A_VT_MODEL[device], rel=BAND)
    for area in coefficient["areas"]:
        assert area["coefficient"] == pytest.approx(A_VT_MODEL[device], rel=BAND)


@pytest.mark.parametrize("device", sorted(A_VT_MODEL))
def test_beta_is_only_vt_seen_through_the_mobility(measured, device):
    # The model draws no beta term. The 5 V FETs' mobility falls with Vth (BSIM4 mobmod 0 uses
    # Vgsteff + 2 Vth), so the VT draw leaks into the largest gm, in step with dVT. The bound of
    # 1 %*um is small next to what A_VT alone does to the current: 2 * 11.6 mV*um / 0.2 V =
    # 11.6 %*um at 0.2 V overdrive.
    coefficient = measured["record"]["devices"][device]["A_beta"]
    assert coefficient["fit"] < 1.0
    for area in coefficient["areas"]:
        assert abs(area["correlation_with_vt"]) > 0.99


def resistor_hand(w, l):
    """Mean R and sigma of dR/R (%) of a pair of res_high_po, from the model's own formulas.

    Body: 325 ohm/sq over weff = w - 0.001 and leff = l + 0.247, at 27 C from tnom 30 C with
    tc1 = 0.514e-3 and tc2 = 0.122e-5. Head: 345.8312 ohm*um over weff + 0.1558. The body draws
    2.06 %/sqrt(w*l) and the head 6.3 %/sqrt(w) on their own, w and l as drawn; each moves R in
    proportion to its share of it."""
    weff, leff = w - 0.001, l + 0.247
    body = 325 * leff / weff * (1 + 0.514e-3 * (27 - 30) + 0.122e-5 * (27 - 30) ** 2)
    head = 345.8312 / (weff + 0.1558)
    total = body + head
    device = math.hypot(head / total * 6.3 / math.sqrt(w), body / total * 2.06 / math.sqrt(w * l))
    return total, math.sqrt(2) * device


@pytest.mark.parametrize("entry, w", [("res_high_po_0p69", 0.69), ("res_high_po_1p41", 1.41)])
def test_resistor_against_the_hand_estimate(measured, entry, w):
    # The hand estimate follows the model's formulas, and the mean R checks its split into head and
    # body; what is left is the sampling error of N pairs, so the band is the tolerance.
    coefficient = measured["record"]["devices"][entry]["A_R"]
    hand = []
    for area in coefficient["areas"]:
        assert area["w"] == w
        resistance, spread = resistor_hand(area["w"], area["l"])
        assert area["mean"] == pytest.approx(resistance, rel=0.005)
        assert area["sigma"] == pytest.approx(spread, rel=BAND)
        hand.append((area["area"], spread))
    assert coefficient["fit"] == pytest.approx(mismatch.fit(hand), rel=BAND)


def test_capacitor_against_the_hand_estimate(measured):
    # 2 fF/um^2 over (w + 0.15)(l + 0.15) and 0.47 %/sqrt of that area per device, so the coefficient
    # over the drawn area is sqrt(2) * 0.47 = 0.665 %*um less the 0.15 um the model adds, which
    # takes 3 % off at 5 x 5 um and 0.7 % at 20 x 20 um.
    coefficient = measured["record"]["devices"]["cap_mim_m3_1"]["A_C"]
    hand = []
    for area in coefficient["areas"]:
        drawn = (area["w"] + 0.15) * (area["l"] + 0.15)
        assert area["mean"] == pytest.approx(2e-15 * drawn, rel=1e-3)
        spread = math.sqrt(2) * 0.47 / math.sqrt(drawn)
        assert area["sigma"] == pytest.approx(spread, rel=BAND)
        hand.append((area["area"], spread))
    expected = math.sqrt(2) * 0.47 * math.sqrt(((5 / 5.15) ** 2 + (20 / 20.15) ** 2) / 2)
    assert mismatch.fit(hand) == pytest.approx(expected, rel=1e-6)
    assert coefficient["fit"] == pytest.approx(mismatch.fit(hand), rel=BAND)


def test_a_seed_repeats_its_draws(measured):
    first, again, other = measured["repeats"]
    assert first == again
    assert first["sigma"] != other["sigma"]
