import pytest

from gruref import datasheet_table as ds


@pytest.fixture
def project(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/top.limits.toml").write_text(
        '[[spec]]\nname = "gain"\nfigure = "ac.gain_db"\nmin = 50\nunit = "dB"\nabout = "DC gain"\n'
        '[[spec]]\nname = "err"\nfigure = "model.err_mv"\nmax = 2\nunit = "mV"\nabout = "model error"\n')
    (tmp_path / "signoff/top.toml").write_text(
        'include = "signoff/top.limits.toml"\n'
        '[[spec]]\nname = "step"\nfigure = "trim.step_pct"\nmin = 0.1\nmax = 0.5\nunit = "%"\nabout = "trim step"\n')
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n"
                      "gain,tt,61.2,dB,extracted\ngain,fast_hot,55.03,dB,extracted\n"
                      "err,tt,0.106,mV,schematic\n")
    return tmp_path, values


def test_rows_follow_the_include_first(project, monkeypatch):
    root, _ = project
    monkeypatch.chdir(root)
    assert [row["name"] for row in ds.read_rows(["signoff/top.toml"])] == ["gain", "err", "step"]


def test_table_gives_spread_limit_source_and_run(project, monkeypatch):
    root, values = project
    monkeypatch.chdir(root)
    rows = ds.read_rows(["signoff/top.toml"])
    text, missing = ds.table(rows, ds.read_values(values), "S9")
    assert "     - 55.03 to 61.2" in text
    assert "     - at least 50" in text
    assert "     - model against transistors" in text
    assert "     - extracted core" in text
    assert text.count("     - S9") == 3
    assert missing == ["step"]
    assert "not measured" in text


def test_unparsed_value_fails(tmp_path):
    bad = tmp_path / "values.csv"
    bad.write_text("row,where,value,unit,netlist\ngain,tt,n/a,dB,extracted\n")
    with pytest.raises(ValueError, match="line 2"):
        ds.read_values(bad)


def test_missing_row_fails_the_command(project, monkeypatch):
    root, values = project
    monkeypatch.chdir(root)
    status = ds.main(["--run", "S9", "--values", str(values), "--config", "signoff/top.toml",
                      "--out", str(root / "out.rst")])
    assert status == 1
    assert (root / "out.rst").is_file()
