"""Known-answer and bad-input tests of the power-down figures."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from gruref.pd import window_mean, window_peak, recoveries

from cli import BAD_CASES, CASES, FIGURE, ROOT

# 50 ns grid over 301 us, with the pd bench's edges: power-up at 0, PD pulses from 50 to 100 us
# and from 200 to 201 us
TIME = np.linspace(0.0, 301e-6, 6021)
DOWN = [(90e-6, 100e-6)]
POWERUP = (0.0, 50e-6)
WINDOWS = [(100e-6, 200e-6), (201e-6, 301e-6)]
HIGH = [(50.1e-6, 100.1e-6), (200.1e-6, 201.1e-6)]
OPERATING = [50e-6, 200e-6]
RUN_US = 301.0


def pd_trace(nominal, taus, delay=5e-6):
    """VREF at 0 V with PD high, rising with its own delay and time constant after each fall and
    held up to the next rise."""
    vref = np.zeros(TIME.size)
    for (fall, end), tau in zip([POWERUP] + WINDOWS, taus):
        after = (TIME >= fall + delay) & (TIME <= end + 1e-9)
        vref[after] = nominal * (1 - np.exp(-(TIME[after] - fall - delay) / tau))
    return vref


def analytic_us(tau, delay=5e-6):
    return (delay + tau * math.log(100)) * 1e6


def current_trace():
    high = np.zeros(TIME.size, dtype=bool)
    for start, end in HIGH:
        high |= (TIME >= start) & (TIME < end)
    return np.where(high, 5e-9, 8.3e-6)


def pull_trace(late=None):
    pull = np.zeros(TIME.size)
    for fall, _ in [POWERUP] + WINDOWS:
        pull[(TIME >= fall) & (TIME < fall + 10e-6)] = 0.6
    if late is not None:
        pull[TIME >= late] = 0.6
    return pull


def write(path, vref, current=None, pull=None):
    current = current_trace() if current is None else current
    pull = pull_trace() if pull is None else pull
    np.savetxt(path, np.column_stack([TIME, vref, current, pull]),
               header="time v(vref) i(vidd) injecting", comments="", fmt="%.12e")


def run_pd(path, *extra, env_extra=None):
    env = {key: value for key, value in os.environ.items() if key not in ("SIGNOFF_DIR", "SIGNOFF_RANGE")}
    env.update(env_extra or {})
    options = ["--operating", "50e-6,200e-6", "--down", "90e-6:100e-6", "--wake", "100e-6:200e-6",
               "--pulse", "201e-6:301e-6"]
    return subprocess.run([sys.executable, "-m", "gruref.pd", str(path), *options, *extra], cwd=ROOT,
                          env=env, capture_output=True, text=True, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    pairs = [line.split("=") for line in result.stdout.splitlines() if FIGURE.match(line)]
    return {key.strip(): float(value) for key, value in pairs}


# window helpers
def test_window_mean_uneven_grid():
    time = np.array([0.0, 1e-6, 1.5e-6, 4e-6])
    value = np.array([0.0, 2.0, 2.0, 2.0])
    assert window_mean(time, value, 0.0, 4e-6) == pytest.approx((1.0 + 6.0) / 4.0)
    assert window_mean(time, value, 1e-6, 4e-6) == pytest.approx(2.0)


def test_window_peak_takes_magnitude():
    time = np.array([0.0, 1e-6, 2e-6, 3e-6])
    assert window_peak(time, np.array([0.0, -3e-3, 1e-3, 0.0]), 0.0, 3e-6) == pytest.approx(3e-3)


@pytest.mark.parametrize("start, end", [(-1e-6, 10e-6), (360e-6, 380e-6), (10.00001e-6, 10.00002e-6)])
def test_window_outside(start, end):
    with pytest.raises(ValueError):
        window_mean(TIME, current_trace(), start, end)


# recovery known answers; taus are the power-up's, the wake's and the 1 us pulse's
TAUS = [4e-6, 6e-6, 3e-6]


@pytest.mark.parametrize("nominal", [0.5, 0.8])
def test_recoveries_analytic(nominal):
    times = recoveries(TIME, pd_trace(nominal, TAUS), pull_trace(), WINDOWS, nominal, OPERATING)
    assert [1e6 * value for value in times] == pytest.approx([analytic_us(tau) for tau in TAUS[1:]], rel=0.01)


def test_dead_wake_is_run_length(capsys):
    vref = pd_trace(0.8, TAUS)
    vref[(TIME >= 100e-6) & (TIME < 200e-6)] = 0.0
    times = recoveries(TIME, vref, pull_trace(), WINDOWS, 0.8, OPERATING)
    assert times[0] == pytest.approx(301e-6)
    assert "run length" in capsys.readouterr().err


def test_slow_wake_is_run_length():
    # still 0.3 % short of its final value at the end of the window, so the 1 us pulse too
    # starts before the reference runs
    times = recoveries(TIME, pd_trace(0.8, [4e-6, 17.5e-6, 3e-6]), pull_trace(), WINDOWS, 0.8, OPERATING)
    assert times == pytest.approx([301e-6] * 2)


def test_injecting_at_window_end_is_run_length():
    times = recoveries(TIME, pd_trace(0.8, TAUS), pull_trace(late=250e-6), WINDOWS, 0.8, OPERATING)
    assert times[1] == pytest.approx(301e-6)
    assert times[0] < 40e-6


def test_level_spread_is_run_length():
    vref = pd_trace(0.8, TAUS)
    vref[TIME >= 201e-6] *= 1.005
    times = recoveries(TIME, vref, pull_trace(), WINDOWS, 0.8, OPERATING)
    assert times == pytest.approx([301e-6] * 2)


def test_not_running_before_pulse_is_run_length(capsys):
    # a power-up so slow that VREF is 2 % short when PD first rises
    vref = pd_trace(0.8, TAUS)
    powerup = TIME < 50.1e-6
    vref[powerup] = np.minimum(vref[powerup], 0.8 * 0.98)
    times = recoveries(TIME, vref, pull_trace(), WINDOWS, 0.8, OPERATING)
    assert times == pytest.approx([301e-6] * 2)
    assert "not yet running" in capsys.readouterr().err


# command line
def test_cli_figures(tmp_path):
    write(tmp_path / "pd.dat", pd_trace(0.8, TAUS))
    values = figures(run_pd("pd.dat", env_extra={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_RANGE": "1.0"}))
    assert values["current_na"] == pytest.approx(5.0)
    assert values["vref_mv"] == pytest.approx(0.0)
    assert values["wake_us"] == pytest.approx(analytic_us(6e-6), rel=0.01)
    assert values["pulse_us"] == pytest.approx(analytic_us(6e-6), rel=0.01)
    assert values["pulse_us_1"] == pytest.approx(analytic_us(3e-6), rel=0.01)


def test_cli_pulse_slower_than_wake(tmp_path):
    write(tmp_path / "pd.dat", pd_trace(0.5, [4e-6, 3e-6, 8e-6]))
    values = figures(run_pd(tmp_path / "pd.dat", "--nominal", "0.5"))
    assert values["wake_us"] == pytest.approx(analytic_us(3e-6), rel=0.01)
    assert values["pulse_us"] == pytest.approx(analytic_us(8e-6), rel=0.01)


def test_cli_current_mean(tmp_path):
    current = current_trace()
    current[(TIME >= 95e-6) & (TIME <= 100e-6)] = 45e-9
    write(tmp_path / "pd.dat", pd_trace(0.5, TAUS), current=current)
    values = figures(run_pd(tmp_path / "pd.dat", "--nominal", "0.5"))
    assert values["current_na"] == pytest.approx(25.0, rel=0.01)


def test_cli_wrong_range_is_run_length(tmp_path):
    write(tmp_path / "pd.dat", pd_trace(0.5, TAUS))
    values = figures(run_pd(tmp_path / "pd.dat", env_extra={"SIGNOFF_RANGE": "1"}))
    assert values["wake_us"] == pytest.approx(RUN_US)
    assert values["pulse_us"] == pytest.approx(RUN_US)


@pytest.mark.parametrize("option, value", [("--wake", "200e-6:100e-6"), ("--pulse", "201e-6"),
                                           ("--down", "90e-6:nan"), ("--wake", "100e-6:400e-6"),
                                           ("--operating", "50e-6,x")])
def test_cli_bad_windows(tmp_path, option, value):
    write(tmp_path / "pd.dat", pd_trace(0.5, TAUS))
    result = run_pd(tmp_path / "pd.dat", "--nominal", "0.5", option, value)
    assert result.returncode != 0
    assert not FIGURE.search(result.stdout)


def test_cli_without_nominal(tmp_path):
    write(tmp_path / "pd.dat", pd_trace(0.5, TAUS))
    result = run_pd(tmp_path / "pd.dat")
    assert result.returncode != 0
    assert not FIGURE.search(result.stdout)


@pytest.mark.parametrize("name", BAD_CASES + ["good.txt"])
def test_cli_rejects(name):
    # good.txt has three columns, one short of the bench's four
    result = run_pd(CASES / name, "--nominal", "0.5")
    assert result.returncode != 0
    assert not FIGURE.search(result.stdout)
    assert result.stderr.strip()
