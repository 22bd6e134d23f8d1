"""Running the EDA tools that ledgm drives."""

import subprocess


def run(command, error, cwd=None, env=None, timeout=600):
    """Run a tool to the end; a missing tool or a hung one raises error, a failure is left to the caller."""
    try:
        return subprocess.run(command, cwd=cwd, env=env, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise error(f"{command[0]} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise error(f"{command[0]} did not finish within {timeout} s") from None
