import pytest

from ledgm import corners

GOOD = '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 5.0\ntemp = 27\n'


def test_the_locked_corners():
    found = corners.load()
    assert [corner.name for corner in found] == ["tt", "ss_hot", "ss_cold", "ff_cold", "sf_hot", "fs_cold"]
    assert {corner.name: (corner.process, corner.temp) for corner in found}["ss_cold"] == ("ss", -40)


@pytest.mark.parametrize("text, message", [
    ("[[corner]\nname = 1", "not TOML"),
    ("kind = 'analog'\n", "no \\[\\[corner\\]\\] entries"),
    (GOOD.replace('temp = 27\n', ''), "lacks or garbles"),
    (GOOD.replace('temp = 27', 'temp = "warm"'), "lacks or garbles"),
    (GOOD.replace('process = "tt"', 'process = "typ"'), "not one of"),
    (GOOD + GOOD, "appears twice"),
])
def test_garbled_limits_file(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(corners.CornerError, match=message):
        corners.load(path)


def test_missing_limits_file(tmp_path):
    with pytest.raises(corners.CornerError, match="no such limits file"):
        corners.load(tmp_path / "none.toml")


def test_pick_keeps_the_order_asked():
    found = corners.load()
    assert [corner.name for corner in corners.pick(found, ["fs_cold", "tt"])] == ["fs_cold", "tt"]
    assert [corner.name for corner in corners.pick(found, ["tt", "fs_cold"])] == ["tt", "fs_cold"]
    with pytest.raises(corners.CornerError, match="no corner nokit"):
        corners.pick(found, ["tt", "nokit"])
