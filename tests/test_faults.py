import shlex
import subprocess
import tomllib

import pytest

from conftest import ROOT

CONFIG = tomllib.loads((ROOT / "signoff" / "buf32.toml").read_text())
LIMITS = tomllib.loads((ROOT / CONFIG["include"]).read_text())
PATCHES = [fault["patch"] for fault in CONFIG.get("fault", []) if "patch" in fault]
COMMANDS = [fault for fault in CONFIG.get("fault", []) if "command" in fault]
ROWS = {row["name"]: row for row in LIMITS.get("spec", []) + CONFIG.get("spec", [])}


def test_every_patch_is_listed():
    on_disk = sorted(str(path.relative_to(ROOT)) for path in (ROOT / "tests" / "faults").glob("*.patch"))
    assert on_disk == sorted(PATCHES)


@pytest.mark.parametrize("patch", PATCHES)
def test_patch_says_so_and_applies(patch):
    text = (ROOT / patch).read_text()
    assert text.lower().startswith("deliberate test bug")
    run = subprocess.run(["patch", "-p1", "--dry-run", "--quiet"], input=text, text=True, cwd=ROOT,
                         capture_output=True)
    assert run.returncode == 0, run.stdout + run.stderr


def _option(words, name):
    values = [value for option, value in zip(words, words[1:]) if option == name]
    assert len(values) == 1, f"{name} given {len(values)} times"
    return values[0]


# a fault's command runs its row's bench at one corner and one supply, and says that row missed
@pytest.mark.parametrize("fault", [fault for fault in COMMANDS if fault["command"].startswith("signoff sim")],
                         ids=lambda fault: fault["name"])
def test_command_runs_its_row_once(fault):
    words = shlex.split(fault["command"])
    assert words[2] == "signoff/buf32.toml"
    row = fault["says"].removeprefix("row ").removesuffix(", missed")
    assert fault["says"] == f"row {row}, missed" and row in ROWS and not ROWS[row].get("stretch")
    assert ROWS[row]["figure"].split(".")[0] == words[3]
    assert "," not in _option(words, "--corner")
    assert _option(words, "--at").startswith("vdd=") and "," not in _option(words, "--at")
