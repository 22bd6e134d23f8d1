"""Benchmarks of ledgm's own runs, written into doc/benchmarks.md."""

import argparse
import os
import platform
import re
import shlex
import subprocess
import sys
import threading
import time
from datetime import datetime, timezone
from pathlib import Path

from . import tools

DOC = Path("doc/benchmarks.md")
PROGRESS = re.compile(r"^\[(\d+)/(\d+)\] ")
TARGET_S = 300


class BenchError(Exception):
    pass


def count_runs(stderr):
    """ngspice runs from the progress lines of a finished ledgm tables run; every job must have ended."""
    seen, total = set(), None
    for line in stderr.splitlines():
        match = PROGRESS.match(line)
        if match:
            done, count = int(match.group(1)), int(match.group(2))
            if total is not None and count != total:
                raise BenchError(f"progress lines disagree on the job count ({total} and {count})")
            total = count
            seen.add(done)
    if total is None:
        raise BenchError("the run printed no progress lines")
    if seen != set(range(1, total + 1)):
        raise BenchError(f"{len(seen)} of {total} jobs reported an end")
    return total


def tree_rss_kib(root):
    """Resident memory of a process and all its descendants, from /proc."""
    parents = {}
    sizes = {}
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            status = (entry / "status").read_text()
        except OSError:
            continue
        parent = re.search(r"^PPid:\s+(\d+)", status, re.M)
        rss = re.search(r"^VmRSS:\s+(\d+) kB", status, re.M)
        parents[int(entry.name)] = int(parent.group(1)) if parent else 0
        sizes[int(entry.name)] = int(rss.group(1)) if rss else 0
    members, grown = {root}, True
    while grown:
        grown = False
        for pid, parent in parents.items():
            if parent in members and pid not in members:
                members.add(pid)
                grown = True
    return sum(sizes.get(pid, 0) for pid in members)


def measure(command, interval=0.2, allowed=(0,)):
    """Run command; wall and CPU time, peak memory of its process tree and of its largest process.
    An exit status outside allowed is an error."""
    start = time.monotonic()
    process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    peak = [0]
    output = {}
    finished = threading.Event()

    def sample():
        # the tree's total is sampled, so a peak shorter than the interval can be missed
        while not finished.wait(interval):
            peak[0] = max(peak[0], tree_rss_kib(process.pid))

    def drain(name, stream):
        output[name] = stream.read()

    workers = [threading.Thread(target=sample, daemon=True),
               threading.Thread(target=drain, args=("stdout", process.stdout), daemon=True),
               threading.Thread(target=drain, args=("stderr", process.stderr), daemon=True)]
    for worker in workers:
        worker.start()
    # wait4 gives the usage of this command and its descendants alone, not of every child this process had
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    finished.set()
    for worker in workers:
        worker.join()
    wall = time.monotonic() - start
    if process.returncode not in allowed:
        raise BenchError(f"{shlex.join(command)} failed (exit {process.returncode}): "
                         f"{output.get('stderr', '').strip()[-400:]}")
    return {
        "wall_s": wall,
        "cpu_s": usage.ru_utime + usage.ru_stime,
        "peak_tree_mib": peak[0] / 1024,
        "peak_process_mib": usage.ru_maxrss / 1024,
        "stdout": output.get("stdout", ""),
        "stderr": output.get("stderr", ""),
        "returncode": process.returncode,
    }


def section(text, name, body):
    """text with the generated section `name` replaced by body, or added at the end."""
    begin, end = f"<!-- {name}: begin -->", f"<!-- {name}: end -->"
    block = f"{begin}\n{body.strip()}\n{end}"
    if text.count(begin) != text.count(end) or text.count(begin) > 1:
        raise BenchError(f"the markers of section {name} are not one begin and one end")
    if begin in text:
        head, rest = text.split(begin)
        if end not in rest:
            raise BenchError(f"section {name} ends before it begins")
        return head + block + rest.split(end, 1)[1]
    return text.rstrip("\n") + "\n\n" + block + "\n"


def cpu_model():
    try:
        for line in Path("/proc/cpuinfo").read_text().splitlines():
            if line.startswith("model name"):
                return line.split(":", 1)[1].strip()
    except OSError:
        pass
    return platform.processor() or "unknown"


def tables(out, workers, doc=DOC):
    command = [sys.executable, "-m", "ledgm", "tables", "--out", str(out), "--jobs", str(workers)]
    result = measure(command)
    runs = count_runs(result["stderr"])
    from . import spice
    shown = f"ledgm tables --out {out} --jobs {workers}"
    verdict = "met" if result["wall_s"] < TARGET_S else "not met"
    body = f"""
### ledgm tables

Generated by `make bench-tables` (ledgm/bench.py); the rows below are overwritten by each run.

| item | value |
|---|---|
| command | `{shown}` |
| run | {datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")}, {tools.cores()} cores ({cpu_model()}), {spice.version()} |
| ngspice runs | {runs} |
| wall time | {result["wall_s"]:.1f} s (target under {TARGET_S // 60} min: {verdict}) |
| CPU time | {result["cpu_s"]:.1f} s, all processes |
| peak memory | {result["peak_tree_mib"]:.0f} MiB for the whole process tree (sampled every 0.2 s), {result["peak_process_mib"]:.0f} MiB for the largest single process |
"""
    doc = Path(doc)
    text = doc.read_text() if doc.is_file() else "# Benchmarks\n"
    doc.write_text(section(text, "bench-tables", body))
    return result, runs


def count_bench_runs(spec):
    """{bench: ngspice runs} from the run folders that signoff leaves under spec/; each must hold a log."""
    spec = Path(spec)
    if not spec.is_dir():
        raise BenchError(f"{spec}: signoff left no runs")
    counts = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [run for run in bench.iterdir() if run.is_dir()]
        unlogged = [run.name for run in runs if not (run / "run.log").is_file()]
        if unlogged:
            raise BenchError(f"{bench}: runs without a log: {', '.join(sorted(unlogged)[:5])}")
        counts[bench.name] = len(runs)
    if not counts:
        raise BenchError(f"{spec}: signoff left no runs")
    return counts


def verdict_of(stdout):
    lines = [line for line in stdout.splitlines() if line.strip()]
    if not lines or not lines[-1].startswith("SIGNOFF "):
        raise BenchError("signoff run printed no verdict as its last line")
    return lines[-1]


def signoff(config, doc=DOC, defines=()):
    """A whole signoff run of config, timed, with its ngspice runs counted from the run folders. defines are
    NAME=VALUE settings of the configuration's [vars]; a run with any has a section of its own."""
    config = Path(config)
    name = config.stem
    options = [word for define in defines for word in ("-D", define)]
    for define in defines:
        if not re.fullmatch(r"\w+=\S*", define):
            raise BenchError(f"--define {define!r} is not NAME=VALUE")
    # SIGNOFF FAIL exits 1 and is still a whole run; an unreadable configuration (2) is not
    result = measure(["signoff", "run", str(config), *options], allowed=(0, 1))
    verdict = verdict_of(result["stdout"])
    counts = count_bench_runs(Path("build/signoff") / name / "spec")
    runs = sum(counts.values())
    per_bench = ", ".join(f"{bench} {count}" for bench, count in counts.items())
    two_core = result["cpu_s"] / 2 / 60
    shown = shlex.join(["signoff", "run", str(config), *options])
    title = f"signoff run of {name}" + (f" with {', '.join(defines)}" if defines else "")
    body = f"""
### {title}

Generated by `make bench-signoff` (ledgm/bench.py); the rows below are overwritten by each run.

| item | value |
|---|---|
| command | `{shown}` |
| run | {datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")}, {tools.cores()} cores ({cpu_model()}) |
| verdict | {verdict} |
| ngspice runs | {runs} ({per_bench}); the planted faults' runs are not in the run folders and not counted |
| wall time | {result["wall_s"]:.0f} s |
| CPU time | {result["cpu_s"]:.0f} s, all processes; {two_core:.0f} min of wall time on 2 cores if both are kept busy |
| peak memory | {result["peak_tree_mib"]:.0f} MiB for the whole process tree (sampled every 0.2 s), {result["peak_process_mib"]:.0f} MiB for the largest single process |
"""
    doc = Path(doc)
    text = doc.read_text() if doc.is_file() else "# Benchmarks\n"
    key = "-".join([f"bench-signoff-{name}", *(re.sub(r"[^\w.-]", "_", define) for define in defines)])
    doc.write_text(section(text, key, body))
    return result, counts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ledgm.bench")
    parser.add_argument("what", choices=["tables", "signoff"])
    parser.add_argument("--out", default="build/bench/gmid")
    parser.add_argument("--jobs", type=int, default=tools.cores(), help="ngspice processes at a time; default: "
                        "the cores this process may run on")
    parser.add_argument("--config", default="signoff/buf32.toml", help="for signoff: the configuration to run")
    parser.add_argument("--doc", default=str(DOC))
    parser.add_argument("--define", action="append", default=[], metavar="NAME=VALUE",
                        help="for signoff: a [vars] setting, passed as -D")
    args = parser.parse_args(argv)
    try:
        if args.what == "signoff":
            result, counts = signoff(args.config, args.doc, args.define)
            print(f"{sum(counts.values())} ngspice runs, {result['wall_s']:.0f} s wall, {result['cpu_s']:.0f} s CPU; "
                  f"written to {args.doc}")
            return 0
        result, runs = tables(args.out, args.jobs, args.doc)
    except BenchError as error:
        print(f"bench: {error}", file=sys.stderr)
        return 2
    print(f"{runs} ngspice runs, {result['wall_s']:.1f} s wall, {result['cpu_s']:.1f} s CPU, "
          f"peak {result['peak_tree_mib']:.0f} MiB (tree); written to {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
