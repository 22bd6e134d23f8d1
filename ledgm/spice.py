"""Batch ngspice runs: one process and one thread for each job, in a folder of its own."""

import re
import shutil
import sys
import tempfile
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from . import tools

# the kit wants ngspice's compatibility mode; every run keeps to one thread
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# lines that mean the run went wrong even when ngspice exits with 0
FAILURES = re.compile(
    r"\berror\b|timestep too small|no convergence|singular matrix|simulation\(s\) aborted|"
    r"unknown subckt|could not find|cannot find",
    re.I,
)


class SpiceError(Exception):
    pass


@dataclass
class Job:
    """A deck to run and a reader for what it leaves behind.

    read(folder, stdout) gets the run folder and ngspice's printout and returns the job's result."""

    name: str
    deck: str
    read: Callable
    outputs: list = field(default_factory=list)


def version():
    run = tools.run(["ngspice", "-v"], SpiceError, timeout=60)
    match = re.search(r"ngspice-(\S+)", run.stdout + run.stderr)
    if run.returncode or not match:
        raise SpiceError(f"ngspice -v gave no version: {(run.stdout + run.stderr).strip()[:200]!r}")
    return f"ngspice-{match.group(1)}"


def run_job(job, folder, timeout=1800):
    """Run one job in folder; any failure raises SpiceError naming the job."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "job.sp").write_text(job.deck)
    try:
        run = tools.run(["ngspice", "-b", "job.sp"], SpiceError, cwd=folder, timeout=timeout)
    except SpiceError as error:
        raise SpiceError(f"job {job.name}: {error}") from None
    (folder / "ngspice.out").write_text(run.stdout + run.stderr)
    failures = [line.strip() for line in (run.stdout + run.stderr).splitlines() if FAILURES.search(line)]
    if run.returncode or failures:
        detail = "; ".join(failures[:3]) or (run.stderr or run.stdout).strip()[-300:]
        raise SpiceError(f"job {job.name}: ngspice failed (exit {run.returncode}): {detail} (run folder {folder})")
    for name in job.outputs:
        if not (folder / name).is_file():
            raise SpiceError(f"job {job.name}: ngspice wrote no {name} (run folder {folder})")
    try:
        return job.read(folder, run.stdout)
    except SpiceError as error:
        raise SpiceError(f"job {job.name}: {error} (run folder {folder})") from None


def run_jobs(jobs, workers=None, scratch=None, progress=True):
    """Run jobs on a pool of `workers` threads, each driving one ngspice process; by default one for each
    core that this process may run on.

    Returns {job name: result} once all have finished. The first failure cancels what has not
    started and is raised; its run folder is kept so that the deck and the printout can be read.
    progress is True for a line on stderr as each job ends, False for none, or a stream."""
    if workers is None:
        workers = tools.cores()
    if progress is True:
        progress = sys.stderr
    if not isinstance(workers, int) or workers < 1:
        raise SpiceError(f"the worker count must be 1 or more, not {workers}")
    names = [job.name for job in jobs]
    if len(set(names)) != len(names):
        raise SpiceError("two jobs have the same name")
    scratch = Path(scratch or tempfile.gettempdir())
    scratch.mkdir(parents=True, exist_ok=True)
    results = {}
    started = time.monotonic()

    def one(job):
        folder = Path(tempfile.mkdtemp(prefix=re.sub(r"[^\w.-]+", "_", job.name) + "-", dir=scratch))
        began = time.monotonic()
        result = run_job(job, folder)
        shutil.rmtree(folder, ignore_errors=True)
        return result, time.monotonic() - began

    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(one, job): job for job in jobs}
        pending = set(futures)
        while pending:
            done, pending = wait(pending, return_when=FIRST_EXCEPTION)
            for future in done:
                if future.exception():
                    pool.shutdown(wait=True, cancel_futures=True)
                    raise future.exception()
                job = futures[future]
                results[job.name], took = future.result()
                if progress:
                    print(f"[{len(results)}/{len(jobs)}] {job.name} {took:.1f} s "
                          f"({time.monotonic() - started:.0f} s in all)", file=progress, flush=True)
    return results


def read_columns(path):
    """Vectors written by wrdata with wr_singlescale and wr_vecnames: {name: list of floats}."""
    path = Path(path)
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise SpiceError(f"{path.name} holds no data")
    names = lines[0].split()
    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], start=2):
        values = line.split()
        if len(values) != len(names):
            raise SpiceError(f"{path.name} line {number}: {len(values)} values under {len(names)} names")
        try:
            for column, value in zip(columns, values):
                column.append(float(value))
        except ValueError:
            raise SpiceError(f"{path.name} line {number}: unreadable value in {line[:80]!r}") from None
    return {name.lower(): column for name, column in zip(names, columns)}
