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
