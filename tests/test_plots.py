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
          [(code, 0.7 + 0.001 * code, 0.7, 0.4) for code in range(128)])
    code, vref = plots.load_trim(tmp_path, 1)
    assert len(code) == 128 and vref[64] == pytest.approx(0.764)


def test_trim_with_a_missing_code_fails(tmp_path):
    write(tmp_path / "trim" / "tt_range_0.0" / "trim.dat",
          [(code, 0.4 + 0.001 * code, 0.7, 0.4) for code in range(128) if code != 63])
    with pytest.raises(ValueError):
        plots.load_trim(tmp_path, 0)


def test_model_line_comes_from_the_same_run(tmp_path):
    write(tmp_path / "model" / "fast_hot" / "model_dc_1.dat",
          [(t, 0.8 + 1e-6 * t, 8e-6) for t in (-20.0, 27.0, 85.0)])
    temperature, vref = plots.load_model(tmp_path, "fast_hot", 1)
    assert list(temperature) == [-20.0, 27.0, 85.0] and vref[-1] == pytest.approx(0.800085)
    with pytest.raises(ValueError):
        plots.load_model(tmp_path, "fast_hot", 0)
    with pytest.raises(ValueError):
        plots.load_model(tmp_path, "tt", 1)


def test_psrr_ac_reads_its_curve(tmp_path):
    frequency = np.logspace(1, 7, 121)
    write(tmp_path / "psrr_ac" / "fast_hot" / "psrr_ac.dat", [(f, 60 - np.log10(f)) for f in frequency])
    got_f, rejection_db = plots.load_psrr_ac(tmp_path, "fast_hot")
    assert got_f[0] == pytest.approx(10) and rejection_db[-1] == pytest.approx(53)


def test_psrr_ac_with_falling_frequency_fails(tmp_path):
    write(tmp_path / "psrr_ac" / "tt" / "psrr_ac.dat", [(f, 50.0) for f in (1e6, 1e3, 10.0)])
    with pytest.raises(ValueError):
        plots.load_psrr_ac(tmp_path, "tt")
