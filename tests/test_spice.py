import pytest

from kraalhold.spice import SpiceError, lead_periods, read_columns, run_deck, signoff_environment, without_includes


def test_deck_that_runs_gives_its_log(tmp_path):
    text = run_deck(tmp_path, "divider", "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\necho \"vb $&v(b)\"\n.endc\n.end\n")
    assert "vb 0.75" in text
    assert (tmp_path / "divider.log").is_file() and (tmp_path / ".spiceinit").is_file()


def test_deck_with_an_error_fails(tmp_path):
    with pytest.raises(SpiceError, match="ngspice broken failed"):
        run_deck(tmp_path, "broken", "* broken\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet x = v(nowhere)\n.endc\n.end\n")


def test_table_columns(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("1 2 3\n4 5 6\n")
    assert read_columns(path, 3).shape == (2, 3)
    with pytest.raises(SpiceError, match="expected 4 columns"):
        read_columns(path, 4)


def test_missing_garbled_and_nan_tables_fail(tmp_path):
    with pytest.raises(SpiceError, match="wrote no"):
        read_columns(tmp_path / "none.txt", 1)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1 2\n3 oops\n")
    with pytest.raises(SpiceError, match="garbled"):
        read_columns(garbled, 2)
    nan = tmp_path / "nan.txt"
    nan.write_text("1 2\n3 nan\n")
    with pytest.raises(SpiceError, match="NaN"):
        read_columns(nan, 2)


def test_includes_are_dropped(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".include other.spice\n.subckt cell a b\nr1 a b 1k\n.ends cell\n")
    assert without_includes(path) == ".subckt cell a b\nr1 a b 1k\n.ends cell"


def test_lead_periods_follows_signoff_and_refuses_what_is_no_whole_period():
    assert lead_periods({}, 14) == 14
    assert lead_periods({"SIGNOFF_LEAD": "41"}, 14) == 41
    assert lead_periods({"SIGNOFF_LEAD": "34.0"}, 14) == 34
    for text in ("2", "3", "14.5", "16.5", "abc", ""):
        with pytest.raises(SpiceError, match="whole number"):
            lead_periods({"SIGNOFF_LEAD": text}, 14)


def test_signoff_environment_names_what_is_missing(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", "/tmp/run")
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert signoff_environment(("SIGNOFF_DIR",)) == {"SIGNOFF_DIR": "/tmp/run"}
    with pytest.raises(SpiceError, match="SIGNOFF_VDD"):
        signoff_environment(("SIGNOFF_DIR", "SIGNOFF_VDD"))
