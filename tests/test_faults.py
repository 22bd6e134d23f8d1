import subprocess
import tomllib

import pytest

from conftest import ROOT

CONFIG = tomllib.loads((ROOT / "signoff" / "buf32.toml").read_text())
PATCHES = [fault["patch"] for fault in CONFIG.get("fault", []) if "patch" in fault]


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
