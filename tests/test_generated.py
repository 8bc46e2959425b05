"""The typed-out core must match its generator and the committed unit table."""

import sys
from pathlib import Path

import pytest

IP = Path(__file__).resolve().parents[1] / "ip"
sys.path.insert(0, str(IP))

import make_core  # noqa: E402


def test_core_matches_units():
    units = make_core.read_units(IP / "units.txt")
    assert (IP / "gruref_core.sp").read_text() == make_core.core(units)
    assert (IP / "units.sp").read_text() == make_core.params(units)


def test_core_counts():
    text = (IP / "gruref_core.sp").read_text()
    units = make_core.read_units(IP / "units.txt")
    assert text.count(" npn13G2 ") == 72
    assert text.count(" rhigh ") == units["n0"] + 2 * units["n1"] + units["n_out"] - make_core.MIDDLE_UNITS + make_core.TRIM_DEVICES
    assert text.count(" sg13_hv_nmos ") == 7
    assert " m=" not in text


def test_section_weights():
    weights = [make_core.WEIGHTS[f"b{bit}"] for bit in range(7)]
    assert weights == [2.0 ** (bit - 3) for bit in range(7)]
    assert all(series % 2 == 0 for _, series, _ in make_core.TRIM)


@pytest.mark.parametrize("line, message", [
    ("n0 = 16\nn1 = 123\nn_out = 96\n", "n_t050"),
    ("n0 = 16\nn1 = 123\nn_out = 96\nn_t050 = 96\n", "below"),
    ("n0 = 0\nn1 = 123\nn_out = 96\nn_t050 = 60\n", "n0"),
])
def test_bad_units_fail(tmp_path, line, message):
    path = tmp_path / "units.txt"
    path.write_text(line)
    with pytest.raises(SystemExit, match=message):
        make_core.read_units(path)
