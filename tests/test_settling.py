"""Known-answer and bad-input tests of the toggle and start-up settling."""

import math

import numpy as np
import pytest

from gruref.settling import settling_time, startup_settle, toggle_settle

from cli import BAD_CASES, CASES, FIGURE, figure, run_measure


# 10 ns grid over 600 us
TIME = np.linspace(0.0, 600e-6, 60001)
EDGES = [200e-6, 400e-6]


def toggle_trace(tau_rise, tau_fall, low=0.5, high=0.8):
    rise = high - (high - low) * np.exp(-np.clip(TIME - EDGES[0], 0, None) / tau_rise)
    fall = low + (high - low) * np.exp(-np.clip(TIME - EDGES[1], 0, None) / tau_fall)
    return np.where(TIME < EDGES[0], low, np.where(TIME < EDGES[1], rise, fall))


def analytic(tau, step, final, band=0.01):
    return tau * math.log(abs(step) / (band * abs(final)))


def startup_trace(nominal, tau, delay=5e-6):
    return np.where(TIME < delay, 0.0, nominal * (1 - np.exp(-(TIME - delay) / tau)))


# toggle known answers
def test_toggle_edges():
    rise, fall = toggle_settle(TIME, toggle_trace(3e-6, 5e-6), EDGES)
    assert rise == pytest.approx(analytic(3e-6, 0.3, 0.8), rel=0.01)
    assert fall == pytest.approx(analytic(5e-6, -0.3, 0.5), rel=0.01)


@pytest.mark.parametrize("tau_rise, tau_fall, slower", [
    (3e-6, 5e-6, 1),
    (8e-6, 2e-6, 0),
])
def test_toggle_worst_is_slower_edge(tau_rise, tau_fall, slower):
    times = toggle_settle(TIME, toggle_trace(tau_rise, tau_fall), EDGES)
    expected = [analytic(tau_rise, 0.3, 0.8), analytic(tau_fall, -0.3, 0.5)]
    assert times == pytest.approx(expected, rel=0.01)
    assert max(times) == pytest.approx(expected[slower], rel=0.01)
    assert times[slower] > 1.5 * times[1 - slower]


def test_toggle_shifted_edge():
    value = toggle_trace(3e-6, 5e-6)
    rise = toggle_settle(TIME, value, EDGES)[0]
    early = toggle_settle(TIME, value, [190e-6, 400e-6])[0]
    late = toggle_settle(TIME, value, [205e-6, 400e-6])[0]
    assert early == pytest.approx(rise + 10e-6, rel=0.01)
    assert late == pytest.approx(rise - 5e-6, rel=0.01)


def test_toggle_wrong_edge_order():
    with pytest.raises(ValueError):
        toggle_settle(TIME, toggle_trace(3e-6, 5e-6), EDGES[::-1])


def test_toggle_edges_misplaced():
    # each edge given 100 us early measures from the wrong instant
    value = toggle_trace(3e-6, 5e-6)
    rise, fall = toggle_settle(TIME, value, [100e-6, 300e-6])
    assert rise == pytest.approx(100e-6 + analytic(3e-6, 0.3, 0.8), rel=0.01)
    assert fall == pytest.approx(100e-6 + analytic(5e-6, -0.3, 0.5), rel=0.01)


def test_settling_flat_is_zero():
    assert settling_time(TIME, np.full(TIME.size, 0.5), 100e-6) == 0.0


@pytest.mark.parametrize("value, expected", [
    ([0.0, 0.98, 1.0, 1.0, 1.0], 1.5e-6),
    ([0.0, 1.03, 1.0, 1.0, 1.0], 1e-6 + 2e-6 / 3),
    ([0.0, 1.0, 1.05, 1.0, 1.0], 2.8e-6),
])
def test_settling_last_entry(value, expected):
    # band edges at 0.99 and 1.01, crossed between samples
    time = np.array([0.0, 1e-6, 2e-6, 3e-6, 4e-6])
    assert settling_time(time, value, 0.0) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("t_edge, t_end", [
    (-1e-6, None),
    (700e-6, None),
    (200e-6, 700e-6),
    (200e-6, 200e-6),
    (300e-6, 200e-6),
    (200e-6, 200.005e-6),
])
def test_settling_bad_window(t_edge, t_end):
    with pytest.raises(ValueError):
        settling_time(TIME, toggle_trace(3e-6, 5e-6), t_edge, t_end)


@pytest.mark.parametrize("time, value", [
    ([0.0], [0.5]),
    ([0.0, 1e-6, 2e-6], [0.5, 0.5]),
    ([0.0, 2e-6, 1e-6], [0.5, 0.5, 0.5]),
    ([0.0, 1e-6, 1e-6], [0.5, 0.5, 0.5]),
    ([0.0, 1e-6, 2e-6], [0.5, float("nan"), 0.5]),
])
def test_settling_bad_trace(time, value):
    with pytest.raises(ValueError):
        settling_time(time, value, 0.0)


# start-up known answers
@pytest.mark.parametrize("nominal", [0.5, 0.8])
def test_startup_analytic(nominal):
    result = startup_settle(TIME, startup_trace(nominal, 4e-6), nominal, pulling=False)
    assert result == pytest.approx(5e-6 + 4e-6 * math.log(100), rel=0.01)


@pytest.mark.parametrize("final_ratio", [1.05, 0.95])
def test_startup_off_nominal_is_run_length(final_ratio, capsys):
    value = startup_trace(0.5 * final_ratio, 4e-6)
    assert startup_settle(TIME, value, 0.5, pulling=False) == pytest.approx(600e-6)
    assert "run length" in capsys.readouterr().err


def test_startup_pulling_is_run_length(capsys):
    assert startup_settle(TIME, startup_trace(0.5, 4e-6), 0.5, pulling=True) == pytest.approx(600e-6)
    assert "pulls" in capsys.readouterr().err


def test_startup_dead_is_run_length():
    assert startup_settle(TIME, np.zeros(TIME.size), 0.5, pulling=False) == pytest.approx(600e-6)


@pytest.mark.parametrize("nominal", [0.0, -0.5, float("nan")])
def test_startup_bad_nominal(nominal):
    with pytest.raises(ValueError):
        startup_settle(TIME, startup_trace(0.5, 4e-6), nominal, pulling=False)


# command line
def write_trace(path, *columns, header):
    np.savetxt(path, np.column_stack([TIME, *columns]), header=header, comments="", fmt="%.12e")


def test_cli_toggle(tmp_path):
    path = tmp_path / "toggle.txt"
    write_trace(path, toggle_trace(3e-6, 5e-6), np.zeros(TIME.size), header="time v(vref) v(range)")
    result = run_measure("toggle", str(path), "--edges", "200e-6,400e-6")
    assert figure(result, "settle_us") == pytest.approx(analytic(5e-6, -0.3, 0.5) * 1e6, rel=0.01)


def test_cli_toggle_first_edge_slower(tmp_path):
    path = tmp_path / "toggle.txt"
    write_trace(path, toggle_trace(8e-6, 2e-6), header="time v(vref)")
    result = run_measure("toggle", "toggle.txt", "--edges", "200e-6,400e-6",
                         env_extra={"SIGNOFF_DIR": str(tmp_path)})
    assert figure(result, "settle_us") == pytest.approx(analytic(8e-6, 0.3, 0.8) * 1e6, rel=0.01)


def write_startup(path, nominal, final_pull=0.0):
    pull = np.where(TIME < 20e-6, 1.2, final_pull)
    write_trace(path, startup_trace(nominal, 4e-6), pull, header="time v(vref) v(pull)")


@pytest.mark.parametrize("signoff_range, nominal", [("0", 0.5), ("1", 0.8), ("0.0", 0.5), ("1.0", 0.8)])
def test_cli_startup_range(tmp_path, signoff_range, nominal):
    write_startup(tmp_path / "startup.txt", nominal)
    result = run_measure("startup", "startup.txt",
                         env_extra={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_RANGE": signoff_range})
    expected = (5e-6 + 4e-6 * math.log(100)) * 1e6
    assert figure(result, "t_settle_us") == pytest.approx(expected, rel=0.01)


def test_cli_startup_wrong_range(tmp_path):
    write_startup(tmp_path / "startup.txt", 0.5)
    result = run_measure("startup", str(tmp_path / "startup.txt"), env_extra={"SIGNOFF_RANGE": "1"})
    assert figure(result, "t_settle_us") == pytest.approx(600.0)
    assert "run length" in result.stderr


def test_cli_startup_nominal_option_wins(tmp_path):
    write_startup(tmp_path / "startup.txt", 0.8)
    result = run_measure("startup", str(tmp_path / "startup.txt"), "--nominal", "0.8",
                         env_extra={"SIGNOFF_RANGE": "0"})
    assert figure(result, "t_settle_us") < 100.0


@pytest.mark.parametrize("final_pull, pull_limit, expected", [
    (0.5, None, 600.0),
    (0.5, "0.6", None),
    (0.1, None, None),
    (0.1, "0.05", 600.0),
])
def test_cli_startup_pull(tmp_path, final_pull, pull_limit, expected):
    write_startup(tmp_path / "startup.txt", 0.5, final_pull)
    options = ["--pull-limit", pull_limit] if pull_limit else []
    result = run_measure("startup", str(tmp_path / "startup.txt"), "--nominal", "0.5", *options)
    value = figure(result, "t_settle_us")
    if expected is None:
        assert value == pytest.approx((5e-6 + 4e-6 * math.log(100)) * 1e6, rel=0.01)
    else:
        assert value == pytest.approx(expected)


def test_cli_startup_dead(tmp_path):
    path = tmp_path / "startup.txt"
    write_trace(path, np.zeros(TIME.size), np.full(TIME.size, 1.2), header="time v(vref) v(pull)")
    result = run_measure("startup", str(path), "--nominal", "0.5")
    assert figure(result, "t_settle_us") == pytest.approx(600.0)


@pytest.mark.parametrize("signoff_range", [None, "2", "0.5", "1.00", "x"])
def test_cli_startup_without_nominal(signoff_range):
    env = {"SIGNOFF_RANGE": signoff_range} if signoff_range else {}
    result = run_measure("startup", str(CASES / "good.txt"), env_extra=env)
    assert result.returncode != 0
    assert not FIGURE.search(result.stdout)
    assert "nominal" in result.stderr or "SIGNOFF_RANGE" in result.stderr


def test_cli_startup_needs_pull_column(tmp_path):
    path = tmp_path / "startup.txt"
    write_trace(path, startup_trace(0.5, 4e-6), header="time v(vref)")
    result = run_measure("startup", str(path), "--nominal", "0.5")
    assert result.returncode != 0
    assert not FIGURE.search(result.stdout)


@pytest.mark.parametrize("edges", ["400e-6,200e-6", "200e-6,abc", "200e-6,nan", "700e-6"])
def test_cli_toggle_bad_edges(edges):
    result = run_measure("toggle", str(CASES / "good.txt"), "--edges", edges)
    assert result.returncode != 0
    assert not FIGURE.search(result.stdout)


# bad files, checked against a good file of the same shape
@pytest.mark.parametrize("kind, options", [
    ("toggle", ["--edges", "200e-6,400e-6"]),
    ("startup", ["--nominal", "0.5"]),
])
def test_cli_good_case(kind, options):
    figure(run_measure(kind, str(CASES / "good.txt"), *options),
           "settle_us" if kind == "toggle" else "t_settle_us")


@pytest.mark.parametrize("name", BAD_CASES)
@pytest.mark.parametrize("kind, options", [
    ("toggle", ["--edges", "200e-6,400e-6"]),
    ("startup", ["--nominal", "0.5"]),
])
def test_cli_rejects(kind, options, name):
    result = run_measure(kind, str(CASES / name), *options)
    assert result.returncode != 0
    assert not FIGURE.search(result.stdout)
    assert result.stderr.strip()


# several ramps in one bench
def write_startup_tau(path, nominal, tau):
    pull = np.where(TIME < 20e-6, 1.2, 0.0)
    write_trace(path, startup_trace(nominal, tau), pull, header="time v(vref) v(pull)")


@pytest.mark.parametrize("order", [(2e-6, 6e-6), (6e-6, 2e-6)])
def test_cli_startup_slowest_of_several(tmp_path, order):
    names = []
    for index, tau in enumerate(order):
        names.append(f"ramp_{index}.txt")
        write_startup_tau(tmp_path / names[-1], 0.8, tau)
    result = run_measure("startup", *names, "--nominal", "0.8", env_extra={"SIGNOFF_DIR": str(tmp_path)})
    expected = (5e-6 + 6e-6 * math.log(100)) * 1e6
    assert figure(result, "t_settle_us") == pytest.approx(expected, rel=0.01)


def test_cli_startup_one_bad_of_several(tmp_path):
    write_startup_tau(tmp_path / "ramp_0.txt", 0.8, 2e-6)
    result = run_measure("startup", "ramp_0.txt", str(CASES / "garbled.txt"), "--nominal", "0.8",
                         env_extra={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert not FIGURE.search(result.stdout)


def test_cli_startup_one_stuck_of_several(tmp_path):
    write_startup_tau(tmp_path / "ramp_0.txt", 0.8, 2e-6)
    write_startup_tau(tmp_path / "ramp_1.txt", 0.5, 2e-6)
    result = run_measure("startup", "ramp_0.txt", "ramp_1.txt", "--nominal", "0.8",
                         env_extra={"SIGNOFF_DIR": str(tmp_path)})
    assert figure(result, "t_settle_us") == pytest.approx(600.0)
