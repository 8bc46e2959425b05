"""Loaders of the datasheet plots."""

import numpy as np
import pytest

from gruref import plots


def write(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in rows))


def test_run_folder_takes_both_range_spellings(tmp_path):
    (tmp_path / "tc" / "tt_range_1").mkdir(parents=True)
    (tmp_path / "tc" / "fast_hot_range_0.0").mkdir(parents=True)
    assert plots.run_folder(tmp_path, "tc", "tt", 1).name == "tt_range_1"
    assert plots.run_folder(tmp_path, "tc", "fast_hot", 0).name == "fast_hot_range_0.0"
    with pytest.raises(ValueError):
        plots.run_folder(tmp_path, "tc", "tt", 0)
    with pytest.raises(ValueError):
        plots.run_folder(tmp_path, "loop", "tt", 0)


def test_tc_gives_vbe_beside_vref(tmp_path):
    temperature = np.arange(-20, 90, 5.0)
    write(tmp_path / "tc" / "tt_range_0" / "tc.dat",
          [(t, 0.5 + 1e-6 * t, 0.6 - 1.6e-3 * (t - 27)) for t in temperature])
    got_t, vref, vbe1 = plots.load_tc(tmp_path, "tt", 0)
    assert got_t[0] == -20 and got_t[-1] == 85
    assert vbe1[0] == pytest.approx(0.6 + 1.6e-3 * 47)
    assert vref[-1] == pytest.approx(0.500085)


def test_tc_without_vbe_fails(tmp_path):
    write(tmp_path / "tc" / "tt_range_0" / "tc.dat", [(t, 0.5) for t in (-20.0, 27.0, 85.0)])
    with pytest.raises(ValueError):
        plots.load_tc(tmp_path, "tt", 0)


def test_tc_with_falling_temperature_fails(tmp_path):
    write(tmp_path / "tc" / "tt_range_0" / "tc.dat", [(t, 0.5, 0.6) for t in (85.0, 27.0, -20.0)])
    with pytest.raises(ValueError):
        plots.load_tc(tmp_path, "tt", 0)


def test_trim_reads_every_code(tmp_path):
    write(tmp_path / "trim" / "tt_range_1.0" / "trim.dat",
          [(code, 0.7 + 0.002 * code, 0.7, 0.4) for code in range(64)])
    code, vref = plots.load_trim(tmp_path, 1)
    assert len(code) == 64 and vref[32] == pytest.approx(0.764)


def test_trim_with_a_missing_code_fails(tmp_path):
    write(tmp_path / "trim" / "tt_range_0.0" / "trim.dat",
          [(code, 0.4 + 0.002 * code, 0.7, 0.4) for code in range(64) if code != 31])
    with pytest.raises(ValueError):
        plots.load_trim(tmp_path, 0)


def test_table_reads_named_columns(tmp_path):
    path = tmp_path / "trim.csv"
    path.write_text("# made by a test\nrange,code,vref_v\n0,0,0.434\n1,63,0.865\n")
    rows = plots.load_table(path, {"range": int, "code": int, "vref_v": float})
    assert rows == [{"range": 0, "code": 0, "vref_v": 0.434}, {"range": 1, "code": 63, "vref_v": 0.865}]


@pytest.mark.parametrize("text", ["range,code\n0,1\n", "range,code,vref_v\n0,1,high\n", "range,code,vref_v\n"])
def test_table_garbled_fails(tmp_path, text):
    path = tmp_path / "trim.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        plots.load_table(path, {"range": int, "code": int, "vref_v": float})


def test_table_missing_fails(tmp_path):
    with pytest.raises(ValueError):
        plots.load_table(tmp_path / "none.csv", {"code": int})
