import os
import sys

import pytest

from ledgm import bench


def test_count_runs():
    lines = "[2/3] b 1.0 s (1 s in all)\n[1/3] a 1.0 s (1 s in all)\nother line\n[3/3] c 1.0 s (2 s in all)\n"
    assert bench.count_runs(lines) == 3


@pytest.mark.parametrize("text, message", [
    ("", "no progress lines"),
    ("[1/3] a 1.0 s\n[3/3] c 1.0 s\n", "2 of 3"),
    ("[1/2] a 1.0 s\n[2/3] b 1.0 s\n", "disagree"),
])
def test_count_runs_refuses(text, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.count_runs(text)


def test_section_added_then_replaced():
    text = bench.section("# Benchmarks\n\nintro\n", "x", "first")
    assert text == "# Benchmarks\n\nintro\n\n<!-- x: begin -->\nfirst\n<!-- x: end -->\n"
    again = bench.section(text + "after\n", "x", "second")
    assert "first" not in again and "second" in again and again.endswith("after\n")
    assert bench.section(again, "y", "other").count("<!--") == 4


@pytest.mark.parametrize("text", ["<!-- x: begin -->\n", "<!-- x: end -->\n<!-- x: begin -->\n",
                                  "<!-- x: begin -->\n<!-- x: end -->\n<!-- x: begin -->\n<!-- x: end -->\n"])
def test_section_refuses_broken_markers(text):
    with pytest.raises(bench.BenchError):
        bench.section(text, "x", "body")


def test_measure_against_known_loads():
    # 300 MiB held for 1 s after 0.4 s of busy CPU: the figures must land near those, far from half or double
    program = ("import time\nend = time.process_time() + 0.4\nwhile time.process_time() < end: pass\n"
               "block = bytearray(300 * 1024 * 1024)\nfor k in range(0, len(block), 4096): block[k] = 1\n"
               "time.sleep(1.0)\n")
    result = bench.measure([sys.executable, "-c", program], interval=0.05)
    assert 1.3 < result["wall_s"] < 3.0
    assert 0.35 < result["cpu_s"] < 1.5
    assert 290 < result["peak_tree_mib"] < 450
    assert 290 < result["peak_process_mib"] < 450


def test_measure_refuses_a_failed_command():
    with pytest.raises(bench.BenchError, match="failed"):
        bench.measure([sys.executable, "-c", "raise SystemExit(3)"])


def test_measure_takes_an_allowed_failure():
    result = bench.measure([sys.executable, "-c", "raise SystemExit(1)"], allowed=(0, 1))
    assert result["returncode"] == 1


def test_bench_runs_counted_per_bench(tmp_path):
    for bench_name, runs in (("dc", 2), ("mc", 3)):
        for number in range(runs):
            run = tmp_path / bench_name / f"tt_vdd_4.75_sample_{number}"
            run.mkdir(parents=True)
            (run / "run.log").write_text("x\n")
    assert bench.count_bench_runs(tmp_path) == {"dc": 2, "mc": 3}


@pytest.mark.parametrize("make", ["nothing", "empty", "unlogged"])
def test_bench_runs_refuse_a_broken_folder(tmp_path, make):
    spec = tmp_path / "spec"
    if make != "nothing":
        spec.mkdir()
    if make == "unlogged":
        (spec / "dc" / "tt_vdd_4.75").mkdir(parents=True)
    with pytest.raises(bench.BenchError):
        bench.count_bench_runs(spec)


@pytest.mark.parametrize("stdout, fine", [
    ("spec ...\nSIGNOFF FAIL buf32 (not signed off): 5 passed\n", True),
    ("SIGNOFF PASS buf32\n\n", True),
    ("FAIL spec\n", False),
    ("", False),
])
def test_verdict_is_the_last_line(stdout, fine):
    if fine:
        assert bench.verdict_of(stdout).startswith("SIGNOFF ")
    else:
        with pytest.raises(bench.BenchError, match="verdict"):
            bench.verdict_of(stdout)


@pytest.mark.parametrize("define", ["buf32_layout", "no name=x", "=build/buf32/buf32.gds"])
def test_signoff_refuses_a_garbled_define(tmp_path, define):
    doc = tmp_path / "benchmarks.md"
    with pytest.raises(bench.BenchError, match="NAME=VALUE"):
        bench.signoff("signoff/buf32.toml", doc, [define])
    assert not doc.exists()


def test_jobs_default_to_the_cores_given(monkeypatch, tmp_path):
    seen = []

    def tables(out, workers, doc):
        seen.append(workers)
        return {"wall_s": 1.0, "cpu_s": 1.0, "peak_tree_mib": 1.0}, 1

    monkeypatch.setattr(bench, "tables", tables)
    for given in ({2, 3}, {0, 1, 2}):
        monkeypatch.setattr(os, "sched_getaffinity", lambda pid, given=given: set(given))
        assert bench.main(["tables", "--out", str(tmp_path), "--doc", str(tmp_path / "doc.md")]) == 0
    assert seen == [2, 3]
