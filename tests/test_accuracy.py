import pytest

from ledgm import accuracy, tables


def test_error_pct():
    assert accuracy.error_pct(1.1e-6, 1.0e-6) == pytest.approx(10.0)
    assert accuracy.error_pct(0.9e-6, 1.0e-6) == pytest.approx(-10.0)
    with pytest.raises(tables.TablesError, match="zero"):
        accuracy.error_pct(1.0, 0.0)


def row(name, id_error, gm_error):
    return {"device": name, "id_error_pct": id_error, "gm_error_pct": gm_error}


def test_worst_in_both_orders():
    first, second = row("a", 1.0, -5.0), row("b", -3.0, 2.0)
    assert accuracy.worst([first, second])["device"] == "a"
    assert accuracy.worst([second, first])["device"] == "a"
    third = row("c", -6.0, 0.0)
    assert accuracy.worst([first, third])["device"] == "c"
    assert accuracy.worst([third, first])["device"] == "c"
    with pytest.raises(tables.TablesError):
        accuracy.worst([])


def test_missing_tables_fail_before_any_run(sky130, tmp_path):
    with pytest.raises(tables.TablesError, match="no table index"):
        accuracy.compare(sky130, tmp_path)


def test_command_fails_on_missing_tables(tmp_path, capsys):
    assert accuracy.main(["--tables", str(tmp_path), "--doc", str(tmp_path / "doc.md")]) == 2
    assert "no table index" in capsys.readouterr().err
    assert not (tmp_path / "doc.md").exists()
