"""Running the EDA tools that ledgm drives."""

import os
import subprocess


def cores():
    """The cores this process may run on. Under taskset or a CI runner's limit that is fewer than
    os.cpu_count(), and a pool sized by the machine would only crowd them."""
    return len(os.sched_getaffinity(0))


def run(command, error, cwd=None, env=None, timeout=600):
    """Run a tool to the end; a missing tool or a hung one raises error, a failure is left to the caller."""
    try:
        return subprocess.run(command, cwd=cwd, env=env, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise error(f"{command[0]} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise error(f"{command[0]} did not finish within {timeout} s") from None
