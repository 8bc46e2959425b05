"""Known-answer and bad-input tests of the box-method TC."""


import numpy as np
import pytest

from gruref.tc import box_tc_ppm

from cli import BAD_CASES, CASES, FIGURE, figure, run_measure


TEMPERATURE = np.arange(-20.0, 85.0 + 2.5, 5.0)
V0 = 0.8
T0 = 40.0


def parabola(curvature):
    return V0 * (1 - curvature * (TEMPERATURE - T0) ** 2)


def expected_parabola(curvature):
    # The peak is at T0 = 40 C and the farther end, -20 C, is 60 C away, so the
    # box height is V0 a 3600. Over the 22 points, (T - T0) / 5 runs from -12 to 9,
    # so the mean of (T - T0)^2 is 25 (650 + 285) / 22 = 1062.5.
    return 1e6 * curvature * 3600 / (105 * (1 - 1062.5 * curvature))


# known answers
def test_grid():
    assert TEMPERATURE.size == 22
    assert TEMPERATURE[0] == -20.0 and TEMPERATURE[-1] == 85.0


def test_parabola():
    curvature = 6e-7
    result = box_tc_ppm(TEMPERATURE, parabola(curvature))
    assert 19.0 < result < 22.0
    assert result == pytest.approx(expected_parabola(curvature), rel=1e-6)


def test_double_curvature_doubles():
    single = box_tc_ppm(TEMPERATURE, parabola(6e-7))
    double = box_tc_ppm(TEMPERATURE, parabola(12e-7))
    assert double == pytest.approx(expected_parabola(12e-7), rel=1e-6)
    assert double / single == pytest.approx(2.0, rel=2e-3)


@pytest.mark.parametrize("slope", [1e-5, -1e-5])
def test_linear_ramp_sign(slope):
    # centred on the mid temperature, so both slopes share the same mean
    vref = V0 + slope * (TEMPERATURE - 32.5)
    assert box_tc_ppm(TEMPERATURE, vref) == pytest.approx(12.5, rel=1e-6)


def test_flat_is_zero():
    assert box_tc_ppm(TEMPERATURE, np.full(TEMPERATURE.size, V0)) == 0.0


# bad inputs to the function
@pytest.mark.parametrize("temperature, vref", [
    ([0.0, 50.0], [0.8, 0.8]),
    ([0.0, 50.0, 100.0], [0.8, 0.8]),
    ([0.0, 100.0, 50.0], [0.8, 0.8, 0.8]),
    ([0.0, 50.0, 50.0], [0.8, 0.8, 0.8]),
    ([0.0, 50.0, 100.0], [0.8, float("nan"), 0.8]),
    ([0.0, 50.0, float("inf")], [0.8, 0.8, 0.8]),
    ([0.0, 50.0, 100.0], [-0.8, -0.8, -0.8]),
    ([0.0, 50.0, 100.0], [0.0, 0.0, 0.0]),
])
def test_function_rejects(temperature, vref):
    with pytest.raises(ValueError):
        box_tc_ppm(temperature, vref)


# command line
def test_cli_parabola(tmp_path):
    curvature = 6e-7
    path = tmp_path / "tc.txt"
    np.savetxt(path, np.column_stack([TEMPERATURE, parabola(curvature)]),
               header="temp-sweep v(vref)", comments="")
    result = run_measure("tc", str(path))
    assert figure(result, "tc_ppm") == pytest.approx(expected_parabola(curvature), rel=1e-5)


def test_cli_relative_to_signoff_dir(tmp_path):
    path = tmp_path / "tc.txt"
    np.savetxt(path, np.column_stack([TEMPERATURE, parabola(6e-7)]))
    result = run_measure("tc", "tc.txt", env_extra={"SIGNOFF_DIR": str(tmp_path)})
    assert figure(result, "tc_ppm") == pytest.approx(expected_parabola(6e-7), rel=1e-5)


def test_cli_relative_to_working_directory():
    figure(run_measure("tc", "tests/cases/good.txt"), "tc_ppm")


@pytest.mark.parametrize("name", BAD_CASES)
def test_cli_rejects(name):
    result = run_measure("tc", str(CASES / name))
    assert result.returncode != 0
    assert not FIGURE.search(result.stdout)
    assert result.stderr.strip()
