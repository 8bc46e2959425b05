"""Transistor points of the model bench from the power-up and the seeded temperature sweeps."""

import pytest

from gruref.model_bench import BenchError, transistor_rows

LOG = "tran done\nnodeset: 1894 nodes into compare_1_dc.sp\nop done\n"
TEMPS = [-20, -5, 10, 27, 40, 55, 70, 85]


def vref_at(temp):
    return 0.8 + 2e-6 * (temp - 27) ** 2


def state(temp, pull=0.03):
    return f"{temp:g} {vref_at(temp):.9f} 0.827 0.45 {pull:g} {8e-6 + 1e-9 * temp:.6e}\n"


def write_run(folder, keep=27, bad_temp=None, first=None):
    (folder / "compare_1.log").write_text(LOG)
    (folder / "compare_1_powerup.dat").write_text(state(keep))
    down = range(keep, -21, -1)
    up = range(keep if first is None else first, 86)
    (folder / "compare_1_down.dat").write_text(
        "".join(state(t, 0.5 if t == bad_temp else 0.03) for t in down))
    (folder / "compare_1_up.dat").write_text(
        "".join(state(t, 0.5 if t == bad_temp else 0.03) for t in up))


def test_points_at_every_compare_temperature(tmp_path):
    write_run(tmp_path)
    rows = transistor_rows(tmp_path, 1, TEMPS, 27)
    assert [row["temp"] for row in rows] == TEMPS
    assert rows[0]["vref"] == pytest.approx(vref_at(-20), abs=1e-9)
    assert rows[-1]["idd"] == pytest.approx(8.085e-6)


def test_power_up_at_the_cold_end_needs_no_down_sweep(tmp_path):
    write_run(tmp_path, keep=-20)
    (tmp_path / "compare_1_down.dat").unlink()
    rows = transistor_rows(tmp_path, 1, TEMPS, -20)
    assert rows[3]["vref"] == pytest.approx(vref_at(27), abs=1e-9)


def test_start_up_still_on_fails(tmp_path):
    write_run(tmp_path, bad_temp=70)
    with pytest.raises(ValueError):
        transistor_rows(tmp_path, 1, TEMPS, 27)


def test_sweep_from_another_temperature_fails(tmp_path):
    write_run(tmp_path, first=26)
    with pytest.raises(BenchError):
        transistor_rows(tmp_path, 1, TEMPS, 27)


def test_missing_sweep_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "compare_1_up.dat").unlink()
    with pytest.raises(ValueError):
        transistor_rows(tmp_path, 1, TEMPS, 27)


def test_fallback_in_the_log_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "compare_1.log").write_text(LOG + "Starting gmin stepping\n")
    with pytest.raises(ValueError):
        transistor_rows(tmp_path, 1, TEMPS, 27)


def test_missing_compare_temperature_fails(tmp_path):
    write_run(tmp_path)
    with pytest.raises(BenchError):
        transistor_rows(tmp_path, 1, sorted(TEMPS + [27.5]), 27)
